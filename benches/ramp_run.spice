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
* Hold the step to 40 ns. The core's units run without self-heating, whose
* node left NaN in 40 to 60 ns steps at 125 C, and with VDDD late the ramp
* stopped at 100 ns steps at ss, bcs, 2.7 V and -40 C, and again at 50 ns
* steps once every leaf was extracted (see doc/design_notes.md).
tran 20n 100u 0 40n

* VREF and the injector's current at the end
meas tran vref_end find v(vref) at=99.9u
meas tran inject find @n.xdut.xstartup.xmi1.nsg13_hv_nmos[ids] at=99.9u
let vref_mv = vref_end * 1000
let i_startup_na = abs(inject) * 1e9
echo "vref_mv = $&vref_mv"
echo "i_startup_na = $&i_startup_na"
.endc
