* Ludref wake-up
.include ip/ludref.spice

* supplies
* VDD ramps up first, because an operating point with every current at
* zero stalls the npn13G2's self-heating model at hot corners
VDD vdd 0 PWL(0 0 10u {vdd})
VDDD vddd 0 {vddd}

* EN rises at 20 us with a 2 ns edge, code 16
VEN en_drive 0 PULSE(0 {vddd} 20u 2n 2n 1 2)
REN en_drive en 1k
VT4 t4_drive 0 {vddd}
RT4 t4_drive t4 1k
RT3 t3 0 1k
RT2 t2 0 1k
RT1 t1 0 1k
RT0 t0 0 1k

XDUT vdd vddd 0 en t4 t3 t2 t1 t0 vref ludref
XLOAD vref 0 cap_cmim w=36.45u l=36.45u

.control
save v(vref) v(xdut.x)
tran 5n 40u 0 50n
let vx_mv = v(xdut.x)[length(v(xdut.x)) - 1] * 1000
echo "vx_mv = $&vx_mv"
wrdata wake.txt v(vref)
.endc
.end
