* Ludref brown-out, the part that brownout.sp and brownout_slow.sp share
* The including deck sets the return time tback. EN and T4 follow VDDD,
* which stays up, so the code is 16.

* VDD ramps up in 10 us, falls to 0.3 V in 1 us at 40 us, stays there for
* 10 us and returns in tback
VDD vdd 0 PWL(0 0 10u {vdd} 40u {vdd} 41u 0.3 51u 0.3 {51u + tback} {vdd})
VDDD vddd 0 {vddd}
REN vddd en 1k
RT4 vddd t4 1k
RT3 t3 0 1k
RT2 t2 0 1k
RT1 t1 0 1k
RT0 t0 0 1k
XDUT vdd vddd 0 en t4 t3 t2 t1 t0 vref ludref
XLOAD vref 0 cap_cmim w=36.45u l=36.45u

.control
save v(vref) v(vdd) v(xdut.x)
* Hold the step to 100 ns as the ramp benches do. Both decks run 30 us past
* the slower return, so the faster one has 39 us after its return.
tran 20n 91u 0 100n

* VREF as VDD starts to fall, and its span over the 5 us before
meas tran vbefore find v(vref) at=40u
meas tran vhigh max v(vref) from=35u to=40u
meas tran vlow min v(vref) from=35u to=40u
let vref_before_mv = vbefore * 1000
let drift_before_mv = (vhigh - vlow) * 1000
echo "vref_before_mv = $&vref_before_mv"
echo "drift_before_mv = $&drift_before_mv"

* VREF and the running state at the end
let vref_end_mv = v(vref)[length(v(vref)) - 1] * 1000
echo "vref_end_mv = $&vref_end_mv"
let vx_mv = v(xdut.x)[length(v(xdut.x)) - 1] * 1000
echo "vx_mv = $&vx_mv"

* waveforms for the post script
wrdata brownout_vref.txt v(vref)
wrdata brownout_vdd.txt v(vdd)
.endc
