* Curvature correction source

.subckt ludref_curv PG PC Y1 VDD VSS

* extra I1, half a mirror unit into Y1
* Same device pair as the mirror's half-unit DVCC bias copy, so the
* correction's share of I1 is a ratio of matched mirror units. The core's
* RC string takes V_BE1 / RC from Y1 again, so Q1 carries 3.5 I - V_BE1 / RC,
* which grows about as T^0.68 where the mirror's 3 I alone stays flat.
XMCA AC PG VDD VDD sg13_hv_pmos w=3u l=12u
* cascode as the mirror's, keeps the copy flat against V(Y1) and VDD
XMCC Y1 PC AC VDD sg13_hv_pmos w=2u l=2u

.ends ludref_curv
