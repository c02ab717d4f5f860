* Ludref brown-out, VDD back in 1 us
.include ip/ludref.spice
.param tback = 1u
.include benches/brownout_run.spice
.end
