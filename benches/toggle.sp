* Ludref enable and trim toggling
.include ip/ludref.spice

* supplies, VDD ramped from 0 V
VDD vdd 0 PWL(0 0 10u {vdd})
VDDD vddd 0 {vddd}

* EN rises at 15 us, falls at 55 us and rises again at 65 us
VEN en_drive 0 PWL(0 0 15u 0 15.002u {vddd} 55u {vddd} 55.002u 0 65u 0 65.002u {vddd})
REN en_drive en 1k

* code 16, then 15 from 35 us to 45 us, so every trim pin switches both ways
VT4 t4_drive 0 PWL(0 {vddd} 35u {vddd} 35.002u 0 45u 0 45.002u {vddd})
VTL tl_drive 0 PWL(0 0 35u 0 35.002u {vddd} 45u {vddd} 45.002u 0)
RT4 t4_drive t4 1k
RT3 tl_drive t3 1k
RT2 tl_drive t2 1k
RT1 tl_drive t1 1k
RT0 tl_drive t0 1k

XDUT vdd vddd 0 en t4 t3 t2 t1 t0 vref ludref
XLOAD vref 0 cap_cmim w=36.45u l=36.45u

.control
save v(vref)
tran 20n 85u 0 50n
meas tran v16 find v(vref) at=34.9u
meas tran v15 find v(vref) at=44.9u
meas tran v16b find v(vref) at=54.9u
meas tran voff find v(vref) at=64.9u
meas tran vagain find v(vref) at=84.9u
let vref_on_mv = v16 * 1000
let step_down_mv = (v16 - v15) * 1000
let step_up_mv = (v16b - v15) * 1000
let vref_off_mv = voff * 1000
let vref_again_mv = vagain * 1000
echo "vref_on_mv = $&vref_on_mv"
echo "step_down_mv = $&step_down_mv"
echo "step_up_mv = $&step_up_mv"
echo "vref_off_mv = $&vref_off_mv"
echo "vref_again_mv = $&vref_again_mv"
.endc
.end
