* Ludref supply ramp
.include ip/ludref.spice

* first copy: VDD rises from 0 V in 10 us with VDDD already up
VDD1 vdd1 0 PWL(0 0 10u {vdd})
VDDD1 vddd1 0 {vddd}
REN1 vddd1 en1 1k
RT41 vddd1 t41 1k
RT31 t31 0 1k
RT21 t21 0 1k
RT11 t11 0 1k
RT01 t01 0 1k
XDUT1 vdd1 vddd1 0 en1 t41 t31 t21 t11 t01 vref1 ludref
XLOAD1 vref1 0 cap_cmim w=36.45u l=36.45u

* second copy: the same ramp with VDDD, EN and T4 raised 20 us late
VDD2 vdd2 0 PWL(0 0 10u {vdd})
VDDD2 vddd2 0 PWL(0 0 20u 0 20.002u {vddd})
REN2 vddd2 en2 1k
RT42 vddd2 t42 1k
RT32 t32 0 1k
RT22 t22 0 1k
RT12 t12 0 1k
RT02 t02 0 1k
XDUT2 vdd2 vddd2 0 en2 t42 t32 t22 t12 t02 vref2 ludref
XLOAD2 vref2 0 cap_cmim w=36.45u l=36.45u

.control
save v(vref1) v(vref2) @n.xdut1.xstartup.xmi1.nsg13_hv_nmos[ids] @n.xdut2.xstartup.xmi1.nsg13_hv_nmos[ids]
tran 20n 100u 0 100n

* VREF and the injector's current at the end
meas tran vref_one find v(vref1) at=99.9u
meas tran vref_two find v(vref2) at=99.9u
meas tran inject_one find @n.xdut1.xstartup.xmi1.nsg13_hv_nmos[ids] at=99.9u
meas tran inject_two find @n.xdut2.xstartup.xmi1.nsg13_hv_nmos[ids] at=99.9u
let vref_mv = vref_one * 1000
echo "vref_mv = $&vref_mv"
let vref_mv = vref_two * 1000
echo "vref_mv = $&vref_mv"
let i_startup_na = abs(inject_one) * 1e9
echo "i_startup_na = $&i_startup_na"
let i_startup_na = abs(inject_two) * 1e9
echo "i_startup_na = $&i_startup_na"
.endc
.end
