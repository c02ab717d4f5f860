# Design notes

Each entry is a design failure met while building Ludref: what failed, why, how it was mended, and the run that showed it. Runs named `signoff sim ... BENCH --corner C` were made with the configuration in signoff/ludref.toml on the schematic. Runs named "scratch" were plain ngspice decks outside the project that instantiated the blocks of ip/ directly.

## Mirror units left the saturation region by 0.13 V

The first mirror unit was 2/8 um. At 3.4 uA it ran with 0.96 V of overdrive, so its VDSAT was 0.63 V against 0.76 V of VSD, a margin of 0.13 V at the typical corner. The unit was widened to 4/8 um (overdrive 0.67 V, VDSAT 0.45 V), and the PMOS diode that makes PC was lengthened, which leaves the units 0.28 to 0.5 V above VDSAT at the three corners. Shown by the scratch operating-point dump of the whole loop at tt, 3.3 V, 27 C.

## The cascode bias pulled PC to 0.3 V at slow_cold

Two 0.3/10 um devices in series for the PC diode gave 0.9 V of unit VSD at typical but pulled PC to 0.30 V at ss, 2.7 V, -40 C, which left the NMOS copy that feeds the diode at the edge of saturation. The second device was shortened to 4 um (14 um of series length in all). Scratch operating-point dump at slow_cold.

## Pair B sat 53 mV from triode at fast_hot

Pair B has both gates near 0 V, so its drains must stay below its gates plus a threshold. At ff, 125 C the threshold falls to 0.53 V and the folded nodes sat at 0.40 V, leaving 53 mV of VDS above VDSAT. Pair B's bulk was moved from its sources to VDD. The body effect lifts its sources by about 0.15 V, and the margin is now above 0.2 V at every corner. Scratch operating-point dump at fast_hot.

## Operating points converged to zero current or not at all

The DVCC, mirror and core form a self-biased loop whose zero-current state is also a solution, and at ff, 125 C a plain operating point of the whole loop ran for over ten minutes without converging. Every DC bench now loads running-state guesses (benches/nodeset.spice and the node table in ludref/topdeck.py), and each bench prints V(X), the I x R3 drop that is 0.66 to 0.67 mV only when the loop runs. Scratch run at ff, 3.6 V, 125 C, then `signoff sim signoff/ludref.toml line --corner fast_hot`.

## A transient that starts with every current at zero failed at 125 C

The supply and wake decks first started at full VDD with EN low. At 125 C the transient's operating point failed with "timestep too small", because the npn13G2 self-heating model stalls with no current. Both decks now ramp VDD from 0 V over 10 us before EN rises, as the chip's supply does. `signoff sim signoff/ludref.toml supply --corner typical` (the ipd run at 125 C, 3.6 V) failed, and passed after the change.

## A DC temperature sweep after a transient started from a corrupted state

In one ngspice 45 session, a `dc temp` sweep that follows a transient began at VREF = 1.04 V at 25 C and pulled the neighbouring points with it, which gave a box TC of 6378 ppm/C. The same sweep from a fresh session was correct. The tc bench now issues `reset` before each sweep and sets the code and supply again. `signoff sim signoff/ludref.toml tc --corner typical`: 6378 ppm/C before, 38.9 ppm/C after.

## Each trim code cost a 15 s operating point

A DC sweep of the trim code flips the trim shifters' latches inside Newton iterations, and ngspice fell back to gmin stepping at every code, which took 15 s each and 8 minutes for a trim table. The trim table is now taken from one transient that holds each code for 2 us (a 2.5 mV step settles to 10 uV in that time at slow_cold). `signoff sim signoff/ludref.toml trim --corner typical`: 7 min 52 s before, 58 s after.

## The EN shifter's 50-device pull-up slowed every operating point

The first level shifter pulled its OUTB side up through 50 series 0.3/10 um devices to keep its ON current under 100 nA. The floating joints of that stack made each operating point of the whole reference several times slower (1.4 s against 0.36 s for two shifters alone). The stack became ten devices, which raises the EN shifter's ON current to a few hundred nA, still small beside the 30 uA that the reference draws while enabled. Scratch runs of two shifters alone. It is now one long device (see the next note).

## The operating point failed at fast_hot

In the first run of the whole CI, the line and loop benches found no operating point at fast_hot: gmin stepping, source stepping and the transient operating point all failed, and each failed attempt took four and a half minutes, so the loop bench's five analyses ran for over 20 minutes. The cause was the pull-up stack of the level shifters. On the five trim shifters the stack is off, so its nine joints float, held only by leakage and the 100 TOhm shunts. A scratch copy of the line deck with the stack removed from the trim shifters converged by dynamic gmin stepping with and without the shunts. The pull-up is now one 0.3/100 um device, which has no joints and passes about the same current as the stack (298 against 305 nA into a grounded LATCHB at typical and 3.3 V, a scratch deck of the two alone). `signoff sim signoff/ludref.toml line --corner fast_hot`: no operating point before, 490.05 mV in 6 s after; the loop bench at fast_hot: over 20 minutes without an operating point before, 83.9 degrees in 19 s after.

## The level shifter came up ON during a supply ramp

The first shifter draft settled ON for 1.5 us while VDD ramped from 0 V in 10 us at typical, before its pull-up corrected it. A 25 fF cap_cmim from LATCHB to VDD now lifts LATCHB with the ramp, and OUT stays below 13 mV at every corner. Scratch ramp runs of the shifter alone.

## Output settling uses most of the stretch wake-up time

With IOUT stepped on, VREF needs 3.0 us at code 16 and 3.2 us at code 31 to settle within 1 mV at slow_cold, because the tap resistance (172 kOhm at res_wcs) and 2.5 pF give a time constant of 0.44 us. The tree adds little. This meets the 10 us row and leaves the 3 us stretch row out of reach without more current in R5. Scratch runs of ludref_trim with an ideal current into TOP.

## VREF overshot to 1.86 V on wake-up

The first injector (2/0.45 um) pulled the PG line to ground within nanoseconds, before the latch could clear, so every mirror copy ran at hundreds of microamps and VREF rose to 1.86 V for about 1.5 us after EN at fast_hot. The converter's sampling input would have seen that. The injector is now 0.3/10 um, so PG falls at a few V/us and the sense current clears the latch near the operating point. VREF now peaks at 522 mV, and the settling time at typical fell from 4.2 to 3.9 us. Seen in the waveform of `signoff sim signoff/ludref.toml wake --corner fast_hot`, mended and checked with the same bench at typical.

## The mismatch samples found no operating point

With the kit's MOS mismatch library, gmin stepping and source stepping both failed on the whole reference, and all 30 samples of the trim bench stopped at the transient's operating point. The level shifters' latches and the high-impedance joints of their pull-up stacks were the trouble: the shifters alone converged only by source stepping. Every simulation now sets `rshunt=1e14`, a 100 TOhm resistor from each node to ground, which lets every sample converge and moves VREF by under 1 uV (461.2370 against 461.2365 mV at code 0 for 1e14 and 1e15 Ohm). The trim bench with 30 samples at typical: every sample failed before, every sample converged after.

## Untrimmed spread above its budget

The 30 mismatch samples give an untrimmed sigma of 11.1 mV at code 16, against the 4.3 mV that the plan budgets. A hand estimate puts most of it in the DVCC's folded sinks: 6/4 um NMOS devices at 2.55 uA have a threshold sigma near 2 mV between the pair and about twice the pairs' transconductance, which refers 3.7 mV to the input and about 7 mV to VREF through R5/R1. Every sample still trims to within 498.8 to 501.3 mV, with codes from 10 to 26. Longer sinks would cut this but need more headroom at FO and FD, or more tail current. `signoff sim signoff/ludref.toml trim --corner typical` with 30 samples. After the shifters' pull-up became one device, the samples drew other values: the CI run of commit 8a9398d gives a sigma of 11.87 mV (472.1 to 520.6 mV before trim), and every sample trims to within 499.17 to 501.19 mV with codes from 8 to 28. The spread stays open for the next revision of the DVCC.

## First-order temperature figures

The core has no curvature branch yet, so the box TC after trim is the first-order figure of the kit's npn13G2 with the real DVCC, mirror and resistor units. With ideal amplifier and mirror (a scratch deck of the core alone with ideal current sources), the best split of 106 and 470 units gave 37.7 ppm/C at typical. The whole reference gives the figures below, each after trimming at 27 C and 3.3 V and sweeping -40 to 125 C at the corner's supply, from `signoff sim signoff/ludref.toml tc --corner CORNER`.

| Corner | Code | Box TC |
| --- | --- | --- |
| typical | 18 | 38.9 ppm/C |
| slow_cold | 17 | 41.8 ppm/C |
| fast_hot | 18 | 47.2 ppm/C |

Over 30 mismatch samples at typical, the mean plus three sigma was 89.9 ppm/C in that run, and 95.1 ppm/C (samples from 34.3 to 90.3 ppm/C) in the CI run of commit 8a9398d, whose corner figures are within 0.2 ppm/C of the table. Every figure meets its row, and none meets the 25 ppm/C stretch row, which waits for the curvature branch.
