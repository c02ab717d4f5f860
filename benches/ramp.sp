* Ludref supply ramp
.include ip/ludref.spice

* VDD rises from 0 V in 10 us with VDDD already up
VDD vdd 0 PWL(0 0 10u {vdd})
VDDD vddd 0 {vddd}
.include benches/ramp_run.spice
.end
