* Ludref re-enable
.include ip/ludref.spice

* supplies
* VDD ramps up first, as in the wake deck
VDD vdd 0 PWL(0 0 10u {vdd})
VDDD vddd 0 {vddd}

* EN rises at 12 us, falls at 22 us and rises again at 24 us, 2 ns edges, code 16
VEN en_drive 0 PWL(0 0 12u 0 12.002u {vddd} 22u {vddd} 22.002u 0 24u 0 24.002u {vddd})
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
tran 5n 34u 0 50n

* VREF as EN falls, after the first wake-up
meas tran vfirst find v(vref) at=21.99u
let vref_first_mv = vfirst * 1000
echo "vref_first_mv = $&vref_first_mv"

* running state at the end
let vx_mv = v(xdut.x)[length(v(xdut.x)) - 1] * 1000
echo "vx_mv = $&vx_mv"
wrdata reenable.txt v(vref)
.endc
.end
