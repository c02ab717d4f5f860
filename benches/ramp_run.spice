* Ludref supply ramp, the part that ramp.sp and ramp_late.sp share
* The including deck sets VDD and VDDD; EN and T4 follow VDDD, so the code is 16.
REN vddd en 1k
RT4 vddd t4 1k
RT3 t3 0 1k
RT2 t2 0 1k
RT1 t1 0 1k
RT0 t0 0 1k
XDUT vdd vddd 0 en t4 t3 t2 t1 t0 vref ludref
XLOAD vref 0 cap_cmim w=36.45u l=36.45u

.control
save v(vref) @n.xdut.xstartup.xmi1.nsg13_hv_nmos[ids]
* Hold the step to 40 ns and raise gmin from 1e-12 to 1e-11 S. With VDDD
* late the core's units sit at zero current at -40 C while VDD rises, and
* with every leaf extracted the ramp stopped there at 50, 40 or 30 ns steps,
* each at one ss corner or crossing (see doc/design_notes.md). The higher
* gmin moves VREF by under 0.07 mV.
option gmin=1e-11
tran 20n 100u 0 40n

* VREF and the injector's current at the end
meas tran vref_end find v(vref) at=99.9u
meas tran inject find @n.xdut.xstartup.xmi1.nsg13_hv_nmos[ids] at=99.9u
let vref_mv = vref_end * 1000
let i_startup_na = abs(inject) * 1e9
echo "vref_mv = $&vref_mv"
echo "i_startup_na = $&i_startup_na"
.endc
