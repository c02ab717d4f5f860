* Ludref curvature correction alone: its copy against a mirror unit

VDD vdd 0 {vdd}

* PG from a diode-connected unit on the loop's current, as the X device holds it
XMREF pg pg vdd vdd sg13_hv_pmos w=6u l=12u
IREF pg 0 3.4u

* cascode bias from the mirror's long PMOS diode stack on a quarter of that current
XMPD1 pd pc vdd vdd sg13_hv_pmos w=0.3u l=10u
XMPD2 pc pc pd vdd sg13_hv_pmos w=0.3u l=4u
IPC pc 0 0.85u

* one whole mirror unit of kit devices on the same PG and PC
XMUA au pg vdd vdd sg13_hv_pmos w=6u l=12u
XMUC yu pc au vdd sg13_hv_pmos w=4u l=2u

* both into Y1 at V_BE1, which falls 1.4 mV/K from 689 mV at 27 C
BY y 0 V = 0.689 - 1.4m * (temper - 27)
VUNIT yu y 0
VCURV yc y 0

XDUT pg pc yc vdd 0 ludref_curv

.control
op
let unit_ua = i(vunit) * 1e6
let curv_ratio = i(vcurv) / i(vunit)
let pg_v = v(pg)
let pc_v = v(pc)
echo "unit_ua = $&unit_ua"
echo "curv_ratio = $&curv_ratio"
echo "pg_v = $&pg_v"
echo "pc_v = $&pc_v"
.endc
.end
