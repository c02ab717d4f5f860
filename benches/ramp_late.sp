* Ludref supply ramp with VDDD late
.include ip/ludref.spice

* VDD rises from 0 V in 10 us, and VDDD, EN and T4 follow 20 us later
VDD vdd 0 PWL(0 0 10u {vdd})
VDDD vddd 0 PWL(0 0 20u 0 20.002u {vddd})
.include benches/ramp_run.spice
.end
