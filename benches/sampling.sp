* Ludref sampling recovery
.include ip/ludref.spice

* supplies
* VDD rises from 0 V in 10 us with VDDD already up, as in the ramp bench
VDD vdd 0 PWL(0 0 10u {vdd})
VDDD vddd 0 {vddd}

* EN high and code 16, through 1 kOhm
REN vddd en 1k
RT4 vddd t4 1k
RT3 t3 0 1k
RT2 t2 0 1k
RT1 t1 0 1k
RT0 t0 0 1k

XDUT vdd vddd 0 en t4 t3 t2 t1 t0 vref ludref
XLOAD vref 0 cap_cmim w=36.45u l=36.45u

* next stage's sampling input
* The 2 pF sample capacitance is held at 0 V until 29.95 us, and the
* sampling switch closes 50 ns later, so the two switches never overlap.
* Each gate is driven by a kit inverter on VDD, which gives the edge its
* real rise time.
XSAMPLE vref sample_gate sample 0 sg13_hv_nmos w=4u l=0.6u
XCSAMPLE sample 0 cap_cmim w=36.45u l=36.45u
XCLEAR sample clear_gate 0 0 sg13_hv_nmos w=2u l=0.6u
VSAMPLE_IN sample_in 0 PULSE(0 {vdd} 30u 2n 2n 1 2)
VCLEAR_IN clear_in 0 PULSE(0 {vdd} 29.95u 2n 2n 1 2)
XSAMPLE_P sample_gate sample_nin vdd vdd sg13_hv_pmos w=2u l=0.5u
XSAMPLE_N sample_gate sample_nin 0 0 sg13_hv_nmos w=1u l=0.6u
XCLEAR_P clear_gate clear_in vdd vdd sg13_hv_pmos w=2u l=0.5u
XCLEAR_N clear_gate clear_in 0 0 sg13_hv_nmos w=1u l=0.6u

* invert the sampling drive, so that its gate rises at 30 us
XSAMPLE_IP sample_nin sample_in vdd vdd sg13_hv_pmos w=2u l=0.5u
XSAMPLE_IN sample_nin sample_in 0 0 sg13_hv_nmos w=1u l=0.6u

.control
save v(vref) v(sample_gate) v(sample) v(xdut.x)
* Hold the step to 50 ns, as in the wake bench. The recovery is taken by
* interpolation between time points, and 20 ns steps gave the same figures.
tran 5n 45u 0 50n
let vx_mv = v(xdut.x)[length(v(xdut.x)) - 1] * 1000
echo "vx_mv = $&vx_mv"
wrdata sampling.txt v(vref) v(sample_gate)
.endc
.end
