* Ludref core balance current

* bias I as a swept voltage in uA, copied by transconductors
* The DVCC forces V(X) = V(Y1) - V(Y2); the mirror and ludref_curv give 3.5 I into Y1 and I
* into Y2 and X. Each copy has 100 MOhm of source impedance.
VI i 0 3.3
GY1 0 y1 i 0 3.5u
GY2 0 y2 i 0 1u
GX 0 x i 0 1u
RY1 y1 0 100Meg
RY2 y2 0 100Meg
RX x 0 100Meg

XCORE y1 y2 x 0 ludref_core

* R5 at code 16, 200 trim units carrying I
.subckt r5_ten top bottom
X1 top n1 0 rppd w=1u l=2.6u
X2 n1 n2 0 rppd w=1u l=2.6u
X3 n2 n3 0 rppd w=1u l=2.6u
X4 n3 n4 0 rppd w=1u l=2.6u
X5 n4 n5 0 rppd w=1u l=2.6u
X6 n5 n6 0 rppd w=1u l=2.6u
X7 n6 n7 0 rppd w=1u l=2.6u
X8 n7 n8 0 rppd w=1u l=2.6u
X9 n8 n9 0 rppd w=1u l=2.6u
X10 n9 bottom 0 rppd w=1u l=2.6u
.ends r5_ten
XR5_01 r5 r5_01 r5_ten
XR5_02 r5_01 r5_02 r5_ten
XR5_03 r5_02 r5_03 r5_ten
XR5_04 r5_03 r5_04 r5_ten
XR5_05 r5_04 r5_05 r5_ten
XR5_06 r5_05 r5_06 r5_ten
XR5_07 r5_06 r5_07 r5_ten
XR5_08 r5_07 r5_08 r5_ten
XR5_09 r5_08 r5_09 r5_ten
XR5_10 r5_09 r5_10 r5_ten
XR5_11 r5_10 r5_11 r5_ten
XR5_12 r5_11 r5_12 r5_ten
XR5_13 r5_12 r5_13 r5_ten
XR5_14 r5_13 r5_14 r5_ten
XR5_15 r5_14 r5_15 r5_ten
XR5_16 r5_15 r5_16 r5_ten
XR5_17 r5_16 r5_17 r5_ten
XR5_18 r5_17 r5_18 r5_ten
XR5_19 r5_18 r5_19 r5_ten
XR5_20 r5_19 0 r5_ten
GR5 0 r5 i 0 1u

.control
set num_threads=1
save v(y1) v(y2) v(x) v(r5)

* sweep the leakage range from 1 nA to 50 nA and count its balance points
* The loop's zero-current state at 125 C leaves a few to 14 nA in the
* branches, so this range must hold no balance either.
dc vi 0.001 0.05 0.00025
let above_low = (v(y1) - v(y2) - v(x)) gt 0
let low_points = length(above_low)
let low_flips = abs(above_low[1,low_points-1] - above_low[0,low_points-2])
let low_balance = mean(low_flips) * length(low_flips)
set low_balance = "$&low_balance"
let vdiff_1na_uv = (v(y1)[0] - v(y2)[0] - v(x)[0]) * 1e6
echo "vdiff_1na_uv = $&vdiff_1na_uv"

* sweep I from 0.05 uA and find where the core balances
dc vi 0.05 8 0.02
let vdiff = v(y1) - v(y2) - v(x)
meas dc i_ua when vdiff=0
meas dc vr5 find v(r5) when vdiff=0
let vref16_mv = vr5 * 1000
echo "vref16_mv = $&vref16_mv"

* count the balance points
* RC pulls Y1 down at low current, so a second balance below the operating
* point would give the loop a third state beside zero and running.
let above = vdiff gt 0
let points = length(above)
let flips = abs(above[1,points-1] - above[0,points-2])
let balance_points = mean(flips) * length(flips) + $low_balance
echo "low_balance_points = $low_balance"
echo "balance_points = $&balance_points"
.endc
.end
