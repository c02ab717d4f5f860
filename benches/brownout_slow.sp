* Ludref brown-out, VDD back in 10 us
.include ip/ludref.spice
.param tback = 10u
.include benches/brownout_run.spice
.end
