* Ludref supply rejection and output impedance
.include ip/ludref.spice
.include benches/nodeset.spice

* supplies, with the AC drive on VDD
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

* test current into VREF, off until the impedance sweep
IZ 0 vref DC 0 AC 0

.control
* check the running state
op
let vx_mv = v(xdut.x) * 1000
echo "vx_mv = $&vx_mv"

* sweep the supply, with 1 mHz standing for DC
* tf would give DC directly, but it stops ngspice with a segmentation fault
* on this netlist.
ac dec 20 1m 10meg
let rejection = -db(v(vref))
wrdata psrr.txt rejection
let psrr_dc_db = rejection[0]
meas ac psrr_1k_db find rejection at=1e3
meas ac psrr_100k_db find rejection at=1e5
meas ac psrr_1m_db find rejection at=1e6
echo "psrr_dc_db = $&psrr_dc_db"
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_1m_db = $&psrr_1m_db"

* drive 1 A into VREF, the 2 pF load in parallel
alter vdd acmag = 0
alter iz acmag = 1
ac dec 20 1m 10meg
let zout_kohm = mag(v(vref)) / 1000
wrdata zout.txt zout_kohm
let zout_dc_kohm = zout_kohm[0]
meas ac zout_1k_kohm find zout_kohm at=1e3
meas ac zout_100k_kohm find zout_kohm at=1e5
meas ac zout_1m_kohm find zout_kohm at=1e6
echo "zout_dc_kohm = $&zout_dc_kohm"
echo "zout_1k_kohm = $&zout_1k_kohm"
echo "zout_100k_kohm = $&zout_100k_kohm"
echo "zout_1m_kohm = $&zout_1m_kohm"
.endc
.end
