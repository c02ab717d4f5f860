* Ludref start-up alone: sense current at which the injection ends

* supply, and EN raised at 2 us at the VDD level, as the shifter drives it
VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 2u 0 2.1u {vdd})
VENB enb 0 PWL(0 {vdd} 2u {vdd} 2.1u 0)

* PG held 1.4 V below VDD, near its operating point, through an ammeter
VPG vdd pg_hold 1.4
VPGM pg_hold pg 0

* PC held at the level of the mirror's cascode bias, from a replica of its
* diode stack on the running sense current (a quarter unit, 0.85 uA)
XMPD1 pd pc_replica vdd vdd sg13_hv_pmos w=0.3u l=10u
XMPD2 pc_replica pc_replica pd vdd sg13_hv_pmos w=0.3u l=4u
IPC pc_replica 0 0.85u
EPC pc 0 pc_replica 0 1

* sense current into ISU, zero until 10 us, then rising by 10 nA/us
IISU 0 isu PWL(0 0 10u 0 210u 2u)

XDUT pg pc isu en enb vdd 0 ludref_startup

.control
tran 0.1u 210u 0 0.2u
meas tran inject_a find i(vpgm) at=9u
meas tran pc_v find v(pc) at=9u
let tenth = 0.1 * inject_a
meas tran trip_s when i(vpgm)=tenth fall=1
let inject_ua = inject_a * 1e6
let trip_ua = (trip_s - 10u) / 200u * 2
echo "inject_ua = $&inject_ua"
echo "trip_ua = $&trip_ua"
.endc
.end
