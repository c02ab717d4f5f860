* Ludref trim alone: step from code 16 to code 15

* IOUT of the two mirror units as an ideal current into TOP
ITOP 0 top 6.75u

* trim pins at 3.3 V logic, code 16
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 3.3
VTB0 tb0 0 3.3
VTB1 tb1 0 3.3
VTB2 tb2 0 3.3
VTB3 tb3 0 3.3
VTB4 tb4 0 0

XDUT top vref t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 0 ludref_trim

.control
set num_threads=1
save v(vref) v(top)

* code 16, kept in the first plot
op
let vref16_mv = v(vref) * 1000
let top_mv = v(top) * 1000

* code 15, every pin flipped
alter vt0 dc = 3.3
alter vt1 dc = 3.3
alter vt2 dc = 3.3
alter vt3 dc = 3.3
alter vt4 dc = 0
alter vtb0 dc = 0
alter vtb1 dc = 0
alter vtb2 dc = 0
alter vtb3 dc = 0
alter vtb4 dc = 3.3
op
let vref15_mv = v(vref) * 1000
let vref16_mv = op1.vref16_mv
let top_mv = op1.top_mv
let step_mv = vref16_mv - vref15_mv
echo "vref16_mv = $&vref16_mv"
echo "vref15_mv = $&vref15_mv"
echo "top_mv = $&top_mv"
echo "step_mv = $&step_mv"
.endc
.end
