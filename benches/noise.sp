* Ludref output noise
.include ip/ludref.spice
.include benches/nodeset.spice

* ngspice refuses a noise analysis under KLU, so Sparse is set here in case
* an option or init line ever selects KLU.
.option sparse

* supplies
* VDD names the noise input, which must have an AC value. No figure reads
* the input-referred noise.
VDD vdd 0 {vdd} AC 1
VDDD vddd 0 {vddd}

* EN high and code 16, through 1 kOhm
VEN en_drive 0 {vddd}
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
* check the running state
op
let vx_mv = v(xdut.x) * 1000
echo "vx_mv = $&vx_mv"

* sweep the output noise, 20 points a decade from 1 Hz
* The rppd bodies carry their thermal noise. A lone w=1u l=100u rppd of
* 25.76 kOhm gave 20.66 nV/rtHz at 27 C (4kTR), and the trim tree's share
* at VREF, 52 nV/rtHz at 1 kHz, matches 4kT times its 159 kOhm.
noise v(vref) vdd dec 20 1 1meg
setplot noise1
wrdata noise.txt onoise_spectrum

* read 10 Hz, 1 kHz and 100 kHz, points 20, 60 and 100
let en_10hz_nv = onoise_spectrum[20] * 1e9
let en_1khz_nv = onoise_spectrum[60] * 1e9
let en_100khz_nv = onoise_spectrum[100] * 1e9
echo "en_10hz_nv = $&en_10hz_nv"
echo "en_1khz_nv = $&en_1khz_nv"
echo "en_100khz_nv = $&en_100khz_nv"

* integrate the power from 10 Hz to 100 kHz
* The trapezoids agree with a separate noise run's onoise_total to 0.03 %.
let power = integ(onoise_spectrum * onoise_spectrum)
let vn_uv_rms = sqrt(power[100] - power[20]) * 1e6
echo "vn_uv_rms = $&vn_uv_rms"
.endc
.end
