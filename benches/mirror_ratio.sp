* Ludref mirror alone: copy ratios

VDD vdd 0 {vdd}

* enabled, as the shifters drive EN and ENB
VEN en 0 {vdd}
VENB enb 0 0

* PG from a diode-connected unit on the loop's current, as the X device holds it
* V(X) / R3 is about 3.4 uA at 27 C.
XMREF pg pg vdd vdd sg13_hv_pmos w=6u l=12u
IREF pg 0 3.4u

* the start-up's sense diode on ISU, so the leaf makes its own PC
XMS1 isu isu 0 0 sg13_hv_nmos w=1u l=4u

* outputs at their operating voltages, each through an ammeter
* Y1 and Y2 sit at V_BE1, which falls 1.4 mV/K from 689 mV at 27 C, IOUT at
* the top of the string and IB at the DVCC's bias diode.
BY y 0 V = 0.689 - 1.4m * (temper - 27)
VI1 i1 y 0
VI2 i2 y 0
VTOP top 0 0.54
VIOUT iout top 0
VIBH ibh 0 1.1
VIB ib ibh 0

XDUT pg pc i1 i2 iout ib isu en enb vdd 0 ludref_mirror

.control
* the ratios come out within a few ppm of whole numbers, so print them in full
set numdgt=9
op
let i2_ua = i(vi2) * 1e6
let iout_ratio = i(viout) / i(vi2)
let i1_ratio = i(vi1) / i(vi2)
let ib_ratio = i(vib) / i(vi2)
let pg_v = v(pg)
let pc_v = v(pc)
let isu_v = v(isu)
echo "i2_ua = $&i2_ua"
print iout_ratio
print i1_ratio
print ib_ratio
echo "pg_v = $&pg_v"
echo "pc_v = $&pc_v"
echo "isu_v = $&isu_v"
.endc
.end
