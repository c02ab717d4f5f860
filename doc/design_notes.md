# Design notes

Each entry is a design failure met while building Ludref: what failed, why, how it was mended, and the run that showed it. Runs named `signoff sim ... BENCH --corner C` were made with the configuration in signoff/ludref.toml, on the schematic until ludref_dvcc was drawn and on its extracted netlist after that. Runs named "scratch" were plain ngspice decks outside the project that instantiated the blocks of ip/ directly.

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

The first circuit gave an untrimmed sigma of 11.87 mV at code 16 over 30 mismatch samples (CI run of commit 8a9398d), against a budget of 4.3 mV. At fast_hot the untrimmed mean is the lowest of the corners, so a three-sigma part fell below the 463 mV from which code 31 still reaches 498 mV.

The spread was split by device group with `make shares` (benches/shares.py). It copies the project, sets the kit's per-instance switch `mm_ok=0` on every device outside one group, and takes VREF at code 16 from the line bench's operating point over the 30 fixed seeds at typical. Each group is a separate set of random draws, so the shares need not add up to 100 %.

| Group | Devices | a431dc2 | share | f4e1253 | share |
| --- | --- | --- | --- | --- | --- |
| all | every device | 11.87 mV | 100 % | 4.02 mV | 100 % |
| dvcc_sinks | XMN1, XMN2 | 9.36 mV | 62 % | 1.22 mV | 9 % |
| dvcc_pairs | XMA1, XMA2, XMB1, XMB2 | 2.40 mV | 4 % | 1.20 mV | 9 % |
| dvcc_degeneration | XRN1, XRN2, XRNB | | | 0.48 mV | 1 % |
| dvcc_load | XMPL1, XMPL2 | | | 0.70 mV | 3 % |
| dvcc_rest | every other DVCC device | 1.42 mV | 1 % | 0.02 mV | 0 % |
| core_hbt | Q1 and Q2 units | 2.83 mV | 6 % | 2.83 mV | 50 % |
| core_resistors | R1, R2, R3 | 0.23 mV | 0 % | 0.23 mV | 0 % |
| mirror | ludref_mirror | 1.59 mV | 2 % | 1.05 mV | 7 % |
| trim | R5 string and tree | 0.44 mV | 0 % | 0.44 mV | 1 % |
| shifters_startup | ludref_ls, ludref_startup | 0.00 mV | 0 % | 0.00 mV | 0 % |

The a431dc2 column is the first circuit and the f4e1253 column the resized DVCC, both from `make shares`; the second took 8 minutes on three cores. In a431dc2 the load mirror was part of dvcc_rest. The operating point explains the sinks' share. The 6/4 um sinks had 2.0 mV of threshold sigma between them, and at 2.56 uA their transconductance (22.7 uS) was 2.5 times that of a pair device (9.1 uS). That referred 5 mV to the DVCC's input and, through R5/R1 (1.9), 9.4 mV to VREF.

Three attempts were made.

1. Sinks 12/30 um (W/L 0.4, so 0.4 V of overdrive and a transconductance ratio of 1.5), the cascode diode XMNC lengthened to hold FO near 0.5 V, pairs at four times the area, the load mirror at four times and the mirror units at 2.25 times. The spread estimate was about 3.6 mV, but the wake-up at typical grew from 3.9 to 6.9 us with a 602 mV peak. The gates of the sinks and their bias diode put about 3 pF on IB. After EN rose, the tails conducted as soon as PG fell, while IB took more than a microsecond to charge, so the pairs drove FO and FD up to the tail nodes. The cascodes were then off, PG floated low, and VREF overshot until the fold nodes had discharged. Scratch runs of the wake deck with each change alone showed the sinks' gate area adding 1.4 us and the mirror units' gate area on PG 0.9 us, while the larger pairs alone made the wake slightly faster.
2. Sinks at their first 6/4 um size with 100 kOhm of rppd degeneration (w=0.5u l=192u), which divides their threshold mismatch by 1 + gm R (3.3) without adding gate area, the bias diode degenerated in proportion, XMNC lengthened to 30 um to lift FO to 0.65 V, and the compensation cap cut from 40 x 40 to 30 x 30 um so that PG carries the same total capacitance with the larger mirror gates. The wake was back at 3.8 us, but `make shares` gave 5.41 mV in all: the sinks still 2.47 mV and the narrow resistors' own mismatch about 1 mV.
3. Sinks at 12/8 um (four times the area at the same W/L) with w=1u l=384u degeneration (100 kOhm) and the bias diode at 8/8 um with w=1u l=576u. This gives 4.02 mV in `make shares` and 4.02 mV in `signoff sim signoff/ludref.toml trim --corner typical --samples 30` (mean 495.41 mV, 485.79 to 501.61 mV before trim). After trim every sample lies within 498.97 to 501.18 mV (mean 500.00 mV, sigma 0.71 mV) with codes from 15 to 22. At fast_hot the untrimmed mean is 490.06 mV, so mean minus three sigma is 478 mV, well above 463 mV. The wake at typical takes 4.19 us, and the reference loop keeps 71.6 to 74.3 degrees at the three corners, all on the schematic.

The degenerated sinks need 0.26 V more at FO and FD. The operating points of the three corners (scratch dumps of every DVCC and mirror device) leave the sinks 0.15 to 0.28 V above VDSAT, pair B at least 0.46 V and pair A at least 0.23 V, the last at fast_hot where V(Y1) is lowest. The HBTs now carry half the variance. The plan fixes them at four and 32 units, so the next cut would come from more Q1 units, which changes the drawn core. The project row vref_untrimmed_sigma_budget holds the sigma to 4.3 mV in CI.

## First-order temperature figures

The core has no curvature branch yet, so the box TC after trim is the first-order figure of the kit's npn13G2 with the real DVCC, mirror and resistor units. With ideal amplifier and mirror (a scratch deck of the core alone with ideal current sources), the best split of 106 and 470 units gave 37.7 ppm/C at typical. The whole reference gives the figures below, each after trimming at 27 C and 3.3 V and sweeping -40 to 125 C at the corner's supply, from `signoff sim signoff/ludref.toml tc --corner CORNER`.

| Corner | Code | Box TC |
| --- | --- | --- |
| typical | 18 | 38.9 ppm/C |
| slow_cold | 17 | 41.8 ppm/C |
| fast_hot | 18 | 47.2 ppm/C |

Over 30 mismatch samples at typical, the mean plus three sigma was 89.9 ppm/C in that run, and 95.1 ppm/C (samples from 34.3 to 90.3 ppm/C) in the CI run of commit 8a9398d, whose corner figures are within 0.2 ppm/C of the table. Every figure meets its row, and none meets the 25 ppm/C stretch row, which waits for the curvature branch.

## Short devices were below the rated gate length

The level shifters, the power-down switches of the DVCC and mirror, the start-up latch and the trim tree used 0.45 um NMOS and 0.4 um PMOS devices, while the process specification rates sg13_hv for 3.3 V of VGS only from 0.6 um (NMOS) and 0.5 um (PMOS), and their gates see the full supply. Every such device now has the rated length. The longer channels do not lower the stress of a 3.6 V supply across the gate oxide.

| Devices | Before | After | Reason |
| --- | --- | --- | --- |
| ludref_ls XMN_SET, XMN_RESET | 2/0.45 | 6/0.6 | keeps the flip margin (below) |
| ludref_ls XMN_INV, XMP_INV | 0.5/0.45, 1/0.4 | 0.7/0.6, 1.5/0.5 | same drive, PMOS twice the NMOS |
| ludref_ls XMN_OUT(B), XMP_OUT(B) | 1/0.45, 2/0.4 | 1.2/0.6, 2.5/0.5 | same drive at full gate swing |
| ludref_dvcc XMEN, XMEB, XMEC | 1/0.45 | 1/0.5, 1/0.6, 1/0.6 | length only |
| ludref_mirror XMEP, XMES | 1/0.45 | 1/0.5, 1/0.6 | length only |
| ludref_startup latch, reset, XMI2 | 1/0.45, 2/0.45 | 1/0.5 (PMOS), 1/0.6 and 2/0.6 (NMOS) | length only |
| ludref_trim switches | 1/0.45 | 1/0.6 | length only |

The shifter's pull-down is the device that matters. At ss, -40 C and VDDD 1.08 V it has about 0.23 V of overdrive, and a 2/0.6 um device sinks 50 uA against 69 uA for the old 2/0.45 um one, 27 % less. A 4/0.6 um device restores the current at 1.08 V (71 uA, against 10.4 uA for the 0.3/4 um load PMOS at VDD 3.6 V), but narrow devices gain less than their width at this overdrive, and it loses more towards threshold. In a scratch deck of two shifters alone at ss, -40 C and VDD 3.6 V, with VDDD stepped down, the old shifter still flipped at 0.83 V, the 4/0.6 um one stopped at 0.84 V, and the 6/0.6 um one flipped at 0.83 V again, so that size was taken. The trim switches now have about 2.3 kOhm each at slow_cold (scratch, VGS 2.2 V) against 1.7 kOhm, which adds about 3 kOhm to a tap of 170 kOhm and carries no DC current.

At the three corners every row still holds on the schematic. The figures below come from `signoff sim signoff/ludref.toml BENCH --corner CORNER` for each bench (the toggle bench at slow_cold with `--at vdd=3.6`), and the ramp, ramp_late, supply and vddd benches from the decks of the next note. The power-down current at fast_hot fell from 8.15 nA (CI run of commit 8a9398d) to 4.49 nA, because the longer switches leak less.

| Figure | typical | slow_cold | fast_hot |
| --- | --- | --- | --- |
| trim code, VREF after trim (mV) | 18, 500.54 | 17, 500.76 | 18, 498.81 |
| VREF at code 16 (mV) | 495.60 | 498.30 | 493.88 |
| trim step (mV), range (%) | 2.478, 7.749 | 2.490, 7.747 | 2.469, 7.750 |
| line regulation (mV/V) | 0.024 | 0.033 | 0.014 |
| wake settling (us), peak (mV) | 3.96, 520.4 | 3.87, 495.1 | 4.45, 513.3 |
| ramp VREF (mV), VDDD up and VDDD late | 495.60, 495.60 | 495.05, 495.05 | 490.06, 490.06 |
| start-up current once running (nA) | 3.1e-7 | 3.1e-11 | 8.9e-4 |
| iq at 27 C, 3.3 V (uA) | 29.96 | 27.61 | 32.83 |
| ipd, VDDD absent, VDDD lost at 125 C, 3.6 V (nA) | 1.89, 1.90, 1.78 | 1.00, 1.06, 0.95 | 4.49, 4.37, 4.27 |
| reference loop, X loop phase margin (deg) | 83.0, 88.8 | 82.2, 89.2 | 83.9, 87.6 |

The toggle bench at ss, -40 C, VDD 3.6 V and VDDD 1.08 V gives 495.08 mV after EN falls and rises again, 0.002 mV while EN is low, and trim steps of 2.4755 mV down and 2.4754 mV up, the same as before.

The clean run of every row that `signoff run signoff/ludref.toml --only lock,rebuilt,faults` makes before planting its fault met every binding row on the schematic, with model_agreement still unmeasured. Its 30 mismatch samples at typical trim to 499.16 to 501.19 mV, with an untrimmed sigma of 11.87 mV and a box TC of 95.1 ppm/C mean plus three sigma, as before the change. The planted start-up fault was still caught.

## The supply transients stopped in an npn13G2 at ff and 125 C

At the crossings, the supply deck, which then held two references, stopped with 'Timestep too small' in Q1 of the second copy just after VDDD was lost: at 50.2 us with the old device sizes at ff, bcs, 2.7 V and at ff, wcs, 3.6 V (both 125 C), and at 50.17 us with the new sizes at ff, wcs, 3.6 V. The same stop had been seen at ff, bcs, 2.7 V and 125 C in the ramp deck at 20.3 us and in the supply deck at 30.3 us, each just after VDDD rose late, and those two did not recur here. Splitting the copies into decks of their own did not cure it, because the deck with the VDDD loss alone still stopped at 50.28 us at ff, bcs, 2.7 V and 125 C.

The waveform up to that point shows the core at rest (Q1 at 2.7 uA and 17 mK of self-heating). The EN shifter's pull-up raises LATCHB slowly after VDDD goes, the step grows to 40 to 60 ns, and the failure comes as the latch starts its regenerative flip. The operating point of every deck at 125 C prints ngspice's note that the self-heating temperature limiter received NaN, and that limiter (DEVlimitlog) replaces a NaN by zero only the first time in a run. A NaN in a thermal node during a failed step is therefore kept, and each retry fails until the step reaches 1.25e-19 s, with Q1 named. The same deck runs through with selft=0 on the core's units, and with the step held to 10 ns.

Two changes were made to the benches, because an instance parameter of the schematic would not reach the netlist that signoff extracts from the layout of the core:

- Each supply transient holds one reference. The late-VDDD ramp is the ramp_late bench, and the VDDD loss is the vddd bench. With two copies in one deck at ff, wcs, 3.6 V and 125 C, the run still crawled around the VDDD loss with 10 ns steps (ended unfinished after 12 minutes) and took 449 s with a 1 us VDDD edge, while either copy alone finished in 10 to 15 s with 100 ns steps.
- The ramp, ramp_late, supply and vddd decks hold the step to 10 ns, about two thermal time constants of an npn13G2 unit (11 K/mW and 0.43 pJ/K).

The fix is sound because it changes no element or model of the circuit and applies to an extracted netlist unchanged, and it leaves the figures where they were. The VDD current after VDDD is lost at ff, bcs, 2.7 V and 125 C is 3.1203 nA with 10 ns steps and 3.1203 nA with selft=0 and 100 ns steps, and the fast_hot figures of the supply bench match the earlier two-copy runs to four digits. The self-heating that the model adds is a few hundredths of a kelvin at these currents. The price is run time: the vddd deck at that crossing takes 46 s, against 10 s with selft=0.

The ff, bcs, 2.7 V, 125 C case is kept in CI as the fast corner at 2.7 V (rows start_ramp_vddd_late_low_battery_hot and ipd_vddd_lost). The ff, wcs, 3.6 V, 125 C case cannot be written as a row of the sign-off configuration, whose fast corner has bcs passives, so it stays in the crossings run.

## Wake-up overshoot and tail at the crossings

The start-up injector XMI1 has its gate on SUG, which follows VDD, and the latch cuts it off once the sense branch carries about a quarter of its current. The injector therefore pulls PG down harder at a high supply, and how far PG has gone when the latch clears sets the shape of the wake-up. The figures come from scratch copies of the wake deck with more nodes saved, on the schematic before the DVCC resize, at the crossings of the crossings run and at fast_hot. That working commit (519b0aa) was not kept in history, so these figures cannot be made again from a commit of this repository; the resized circuit's own figures follow in the next two notes.

| Case | Latch clears | PG then, and at rest | VREF peak | Settling |
| --- | --- | --- | --- | --- |
| ss, wcs, 3.6 V, -40 C | 20.45 us | 2.064 V, 2.216 V | 600.6 mV | 4.00 us |
| ff, bcs, 3.6 V, 125 C (fast_hot) | 20.52 us | 2.263 V, 2.256 V | 513.3 mV | 4.45 us |
| ff, bcs, 2.7 V, 125 C | 20.78 us | 1.585 V, 1.356 V | 490.0 mV | 6.12 us |

At ss, 3.6 V and -40 C the cold latch is slow, so PG has gone 0.15 V past its operating point when the injector stops, and VREF overshoots to 600.6 mV (21 %) before the loop pulls it back. At ff, 2.7 V and 125 C the injector gets 0.9 V less gate drive (5.3 against 9.8 uA at the start) and the latch clears while PG is still 0.23 V above its operating point and PC 1.8 V above its own. The cascode bias PC is a quarter-unit branch with the gates of every cascode on it, so it settles late, and until it does, the X device and the mirror units sit near the edge of saturation at 2.7 V. From there the reference loop closes the rest on its own, with a closed-loop time constant of about 0.75 us. The tail halves about every 0.5 us at both fast_hot and this crossing, close to the 0.85 us that the loop's 188 kHz unity-gain frequency gives. About 5.4 time constants are needed from roughly 220 mV short, against about 3 from 22 mV over at fast_hot, which gives 6.1 against 4.4 us. Nothing overshoots, because the loop approaches from below with 84 degrees of phase margin.

A scratch run with XMI1 twice as wide cut the tail at ff, 2.7 V and 125 C to 4.81 us, but raised the overshoot at ss, 3.6 V and -40 C to 737 mV. Both crossings meet the 10 us row, so the injector was left as it is, and wake.peak_mv now reports the peak.

## Crossings

Before the corners count as closed, the benches are run at the four crossings that the corners leave out. VDDD follows the process (1.08 V at ss, 1.32 V at ff). The trim figures are taken at 27 C and 3.3 V, as at the corners.

| Crossing | Process, passives | VDD, temperature |
| --- | --- | --- |
| slow_cold_high | ss, wcs | 3.6 V, -40 C |
| fast_hot_low | ff, bcs | 2.7 V, 125 C |
| slow_cold_bcs | ss, bcs | 2.7 V, -40 C |
| fast_hot_wcs | ff, wcs | 3.6 V, 125 C |

The table comes from `make crossings JOBS=5` (crossings/ludref_crossings.toml) on commit f4e1253, with ludref_core and ludref_dvcc extracted from their layouts and every other block on its schematic. It took 27 minutes on five cores.

| Crossing | Code | VREF trimmed (mV) | VREF code 16 (mV) | Line (mV/V) | Wake (us) | Wake peak (mV) | Ramp VREF (mV) | Start-up (nA) | Ramp VREF, VDDD late (mV) | Start-up, VDDD late (nA) | IQ (uA) | IPD (nA) | IPD, VDDD lost (nA) | PM reference (deg) | PM X (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 17 | 500.77 | 498.31 | 0.035 | 4.13 | 843.2 | 495.10 | 3.1e-11 | 495.10 | 3.1e-11 | 27.68 | 0.06 | 0.07 | 69.9 | 88.8 |
| fast_hot_low | 18 | 498.82 | 493.89 | 0.015 | 3.92 | 490.3 | 490.05 | 8.9e-04 | 490.05 | 8.9e-04 | 31.95 | 3.56 | 3.34 | 72.6 | 88.3 |
| slow_cold_bcs | 18 | 498.82 | 493.88 | 0.035 | 3.78 | 517.2 | 491.72 | 3.1e-11 | 491.72 | 3.1e-11 | 32.60 | 0.05 | 0.06 | 69.6 | 89.3 |
| fast_hot_wcs | 17 | 500.78 | 498.31 | 0.014 | 5.85 | 671.8 | 496.21 | 8.9e-04 | 496.21 | 8.9e-04 | 27.13 | 4.71 | 4.48 | 73.0 | 87.7 |

IQ and IPD are taken at the crossing's own supply and temperature, not at the conditions of the iq and ipd rows. V(X) lay between 0.656 and 0.677 mV in the line, loop and wake benches at every crossing, so each ran in its operating state. Every figure is within the specification's limit for it.

The first run of the crossings, on the schematic before the DVCC resize (the same working commit, not kept in history), gave wake-up times of 3.46 to 6.12 us with peaks of 490.0 to 600.6 mV and reference-loop margins of 82.0 to 84.2 degrees. The resized DVCC lowers the margins to 69.6 to 73.0 degrees and shortens the tail at fast_hot_low from 6.12 to 3.92 us, but raises the overshoot at a full battery (next note).

## Wake-up overshoot at a full battery

After the DVCC resize the wake-up overshoots further at 3.6 V. The start-up injector's gate is on SUG, which follows VDD, so it pulls PG down about twice as hard at 3.6 V as at 2.7 V, and the DVCC, whose sink bias IB now charges about 0.85 pF of gate, takes longer to pull PG back. VREF still settles well within the 10 us row. The peaks below come from `signoff sim signoff/ludref.toml wake --corner typical,slow_cold,fast_hot --at vdd=2.7,3.6 --schematic` on commit f4e1253, and the 0.3/20 um rows from the same command on a scratch copy of that commit with only XMI1's length changed.

| Injector XMI1 | typical 2.7 V | typical 3.6 V | slow_cold 2.7 V | slow_cold 3.6 V | fast_hot 2.7 V | fast_hot 3.6 V |
| --- | --- | --- | --- | --- | --- | --- |
| 0.3/10 um, peak | 507 mV | 719 mV | 533 mV | 824 mV | 490 mV | 612 mV |
| 0.3/10 um, settling | 4.36 us | 4.20 us | 4.30 us | 4.14 us | 4.61 us | 5.10 us |
| 0.3/20 um, peak | 496 mV | 629 mV | 502 mV | 703 mV | 490 mV | 544 mV |
| 0.3/20 um, settling | 3.85 us | 4.50 us | 4.67 us | 4.39 us | 6.21 us | 5.30 us |

With both leaves extracted, the crossings run gives 843 mV at ss, wcs, 3.6 V and -40 C. A weaker injector trades the overshoot against the tail at ff and 2.7 V, so it was left at 0.3/10 um. The cure at the cause is an injector current that does not follow VDD, which changes the start-up and is left for its next revision. The specification sets no limit on the peak, and the wake bench reports it as wake.peak_mv.

## PMOS and resistor implants left slivers under pSD.b

The first DVCC layout had 191 pSD.b and 114 EXTB.b errors. The PMOS devices stood 0.5 um apart, which leaves 0.14 um between the pSD that each PCell draws, and the rppd segments stood at a 1.4 um pitch, which leaves 0.22 um of pSD and 0.2 um of EXTBlock between them, all under the 0.31 um rule. Each PMOS block now has one pSD over all its devices, and the segments sit at a 1.36 um pitch, so their pSD, SalBlock and EXTBlock abut and merge. Shown by `signoff run signoff/ludref_dvcc.toml --only drc,lvs`.

## The tie rings left Metal1 notches at their corners

The same run gave 56 M1.b errors at the corners of the ptap1 and ntap1 rings. The PCells inset their own metal by different amounts on a strip's long and short sides, so the four strips of a ring met with steps and gaps of 0.05 to 0.06 um. A single Metal1 ring with a 0.03 um inset is now drawn over the four strips. Shown by the same run, which then reported no M1.b error.

## Short tracks and trunk ends failed the metal rules

Three nets with one pin (X, EN and PC) had Metal2 tracks 0.5 um long, 0.13 um2 against the 0.144 um2 minimum area (M2.d), and 26 Metal3 trunk ends left 0.035 um of metal beyond their last Via2, where M3.c1 asks 0.05 um. Tracks now overhang their outermost via by 0.35 um and trunks by 0.2 um. The Metal2 pads of the guard rings' ties failed M2.d in the same way once the guards were added, and are now 0.4 um square. Shown by `signoff run signoff/ludref_dvcc.toml --only drc,lvs`.

## The lone-DVCC bench settled with its X device off

The first run of the lone-DVCC bench found PG at 3.22 V and V(X) at 6e-9 mV. The tails and the bias current hang from PG, so PG at VDD with every current off is also a solution, and the operating point found it. The bench now sets running-state guesses for PG and the inner nodes (DD, SA, SB, FO, FD and NC), which the extracted netlist keeps under their schematic names. `signoff sim signoff/ludref_dvcc.toml xloop --corner typical`: V(X) 6e-9 mV before, 0.67 mV after.

## A fixed bias current hid the X loop's low-frequency gain

With IB fed by a fixed 1.7 uA bench current, the lone DVCC's X loop read 12.8 dB of gain at 1 Hz and 103 degrees of margin at 642 Hz. The mirror's IB is a cascoded half unit on PG, so the sinks' current follows PG, and that path sets the loop gain below the crossover. The bench now feeds IB from such a copy built of kit devices and reads 34.4 dB and 88.9 degrees, as the whole reference's loop bench reads for its lone DVCC (88.8 degrees). `signoff sim signoff/ludref_dvcc.toml xloop --corner typical` before and after the change.

## One operating point of the extracted core took 31 s

The first `signoff sim signoff/ludref.toml line --corner typical` with the extracted core ran for over ten minutes without a result, where the schematic takes 6 s. Magic extracts the body of each rppd unit as a net of its own, so the core's netlist holds 601 body nets that reach the rest of the circuit only through 7409 coupling capacitors. In an operating point each body net is held by rshunt (1e14 Ohm) alone, and its 1e-14 S lies below ngspice's default pivot tolerance of 1e-13, so the solver refused those pivots and its ordering filled in (451,000 entries for 5,711 equations). One operating point of the core alone took 31 s, 14 s of it reordering and 17 s factoring. Every simulation now sets `pivtol=1e-15`, which gives 40,000 fill-in entries and 1 s for the same point with the same node voltages. The KLU solver was tried first and needed 0.08 s, but with it 7 of the first 27 mismatch samples of the trim bench found no operating point, and 8 of 27 failed in the same way with the schematic core, all of which converge with the default solver. Scratch operating-point decks copied from the folders of `signoff sim signoff/ludref_core.toml core --corner typical` and of the trim bench's samples, then `signoff sim signoff/ludref.toml line --corner typical`: 495.60 mV in 25 s.

## The extracted core slows the whole reference five to 28 times

With `pivtol=1e-15` the operating points of all 30 mismatch samples converged in scratch copies of the trim deck with the extracted core. Each factorisation still handles 44,000 entries against 8,000 with the schematic core, because the coupling capacitors of the body nets knit the rows into one mesh. A scratch copy of the trim deck's 64 us transient took 139 s against 28 s with the schematic core (4573 timepoints in both), and `signoff sim signoff/ludref.toml trim --corner typical --samples 0` took 778 s against 28 s, with the same trimmed VREF of 500.55 mV at code 18. KLU ran the same transient in 59 s but loses the mismatch samples, as the entry above says. The 33 trim runs alone would then need about 7 hours of CPU time, or about 54 minutes on 8 cores, against the 30 minutes that CI may take. A full `signoff run signoff/ludref.toml` with the extracted core has therefore not been made, and this stays open until the simulated view of the core is lighter.

The figures above came before the DVCC was drawn and with the machine shared by other runs. In the CI run of commit e9f09d1, with both leaves extracted and 8 cores to itself, the spec check of signoff/ludref.toml took 2478 s and the whole of CI 2780 s. `signoff sim signoff/ludref.toml trim --corner typical --samples 0 -j 1` on one core took 288 s with both leaves extracted and 47 s with `--schematic` (commit f4e1253, with five other cores busy with the crossings run). On an earlier working commit with the same circuit, which was not kept in history, a scratch copy of the same trim run took 216 s with Magic's netlist, 95 s with the core's body nets tied to VSS, and 35 s on the schematic. The rows are judged on signoff's own extraction as it stands, and the CI time stays open in signoff/pending.

## Hop sides lost their alternation and shorted the strings

A rewrite of the resistor threading gave every unit of a row its entry at the bottom, where consecutive units must enter on alternate sides. The hops then joined both ends of some units, and `signoff run signoff/ludref_core.toml --only drc,lvs` found 577 separate rppd units against 3 merged strings in the schematic, with 39 resistor ends shorted to VSS. The side is now taken from the unit's position in its row's chain, and the same run matched 613 devices and 4 ports.

## The unit V_BE law missed Q2's current by up to 0.3 mV

The first core fit took the usual V_BE(T) of one unit with an ideality and its temperature term, fitted to the Y1 port alone (0.75 to 4.5 uA a unit), and gave 0.07 mV of residual there. At Y2, where each Q2 unit runs near 40 nA, the same law left 0.07 to 0.28 mV, depending on temperature, as a per-temperature fit with a free offset showed. A joint fit that also took the port curves below 0.5 times the nominal current, where I_R1 falls to a few nA, did not converge (136 mV of residual). The law now has a term in the square of ln(I / 1 uA), the fit takes both ports together from 0.55 to 1.6 times the nominal current, and its largest residual is 0.18 mV. Scratch fits on the core port curves of `signoff sim signoff/ludref.toml model --corner typical`, then the same bench, which gave 0.045 mV of model error at typical.

## The model's wake-up rang where the transistors do not

The first wake form, two onset lags and a second-order stage, fitted the typical waveform with 17.9 % of largest residual, and the model settled in 7.87 us against the transistors' 4.26 us. The transistors overshoot to 644 mV and then decay without ringing, with a time constant near 0.37 us, which an underdamped second-order stage can follow only by ringing. A kick stage (KICK and TAU_KICK), which adds KICK times the difference between the response and its own lag, now follows the second-order stage, and the fit weighs the part after the peak three times, because that part sets the settling time. `signoff sim signoff/ludref.toml model --corner typical` before the change, and the CI run of commit 05cb55d after it: the model settles in 4.80 us against 4.26 us at typical, 5.42 against 4.42 us at slow_cold and 5.07 against 5.09 us at fast_hot. The onset still rises earlier than the transistors' (up to 18 % of the final value near 0.5 us after EN), so the model's wake is a fitted figure, and the datasheet quotes the transistors' settling time.

## The trim tables took most of the CI time

Each tc run and each trim run of a mismatch sample stepped the whole reference through all 32 codes in a 64 us transient, about 5 minutes on the extracted core, to use one or two codes of the table. The tc bench and the trim bench's samples now run code 16, guess the trimmed code from the ideal tap ratio (184 + code units), and step through that code and its neighbours until the nearest code to 500 mV has both neighbours measured. Because VREF rises with the code, this is the code that the full table gives. The trim bench keeps the full table at the corners, where the step and the range need it. `signoff sim signoff/ludref.toml tc --corner typical`: 83 s in place of about 5 minutes, code 18 and 39.049 ppm/C as in the CI run of commit e9f09d1. The model bench starts from the model's own code in the same way. The CI run of commit 05cb55d then took 1814 s on 8 cores in place of 3230 s, with the spec check at 1378 s in place of 2866 s, the planted faults at 343 s (the model_box fault reruns the model bench at three corners) and pytest at 55 s. That is still 14 s over the 30 minutes that the specification aims at, and the CI run of commit 9fa06f6, with the same figures, took 1916 s (spec check 1425 s, faults 410 s). The CI time stays in signoff/pending after this first recorded attempt. The next candidates are the model bench's 40 us wake-up transient and its core sweep, which set the fault's time.

## Magic's resistor bodies slowed every extracted run

Magic writes the body of every rppd unit as a net of its own, which reaches the circuit only through coupling capacitors and signoff's 1e15 Ohm tie to ground (601 nets in the first core, 58 in the DVCC). Those nets made a trim run on the extracted leaves take 237 s against 125 s once they were removed (one core, `signoff sim signoff/ludref.toml trim --corner typical --samples 0 -j 1` on commit f0bb428 with a scratch copy of each view, on a machine shared with other runs). The body is the resistor itself, so Magic's view puts the unit's coupling in series with a node that has no DC path, which the circuit does not have. Each leaf is now simulated from the project's own view (layout/lumped_view.py, run by `make extracted`). It reads signoff's extraction and Magic's .ext records, which name the unit of each body, and splits every capacitor of a body net equally between the two terminals of its unit. All of Magic's capacitance is carried over, except the shares that a split puts between a net and itself, which hold no charge (45.4 of 745.4 fF in that core, 19.6 of 788.8 fF in the DVCC). signoff matches the view against the schematic (613 devices and 4 ports in that core), and every figure of the trim run agreed with Magic's view to 1 uV.

The first version of the view was slower than Magic's (400 s for the same run). ngspice breaks ties between pivots by the order of the elements, and the order in which the split capacitors were written gave 81,000 fill-in entries against 45,000 for Magic's netlist. The view now writes one capacitor for each pair of nets, sorted by name, which gives 28,000. This is a property of the ordering and not a guarantee, so the fill-in should be checked again after a large layout change.

## The curvature correction

The first-order core bows by about 3.7 mV over -40 to 125 C (39.0, 41.8 and 47.2 ppm/C after trim at the corners, CI run of commit 05cb55d). The correction makes Q1's current grow with temperature, so the current ratio that sets delta-VBE gains the convex term that the V_BE bow needs. ludref_curv feeds half a mirror unit more into Y1 (3.5 I in all), and a string RC of the core's own rppd unit runs from Y1 to VSS and takes V_BE1 / RC out of that feed again. Because V_BE1 falls with temperature, Q1's current rises, about as T^0.68 against the flat 3 I of the first circuit. The strength is set by two ratios of matched parts (the half unit against the mirror, RC against R2), nothing in it sees VDD, and RC draws no current while the reference is off. The curv bench prints the exponent from Q1's current at -40 and 125 C, and the core bench counts the balance points of the core with ideal copies of I, which stay at one at every corner, so RC adds no state to the loop.

A scratch deck of the core with ideal copies of I (the DVCC as a transconductance of 1/R3) showed what each form of the correction can do, with R1 and R2 refitted for each. A string from Y1 alone lowers Q1's current, so delta-VBE shrinks and the untrimmed spread grows. A flat current into Q2's node, or a PTAT copy added to Q1, gives an exponent below one for the current it costs, while the bow needs about 1.5. Feeding more of I1 and taking it back through RC gives the largest exponent for its supply current, because the string removes a current that falls with temperature.

The same scratch deck showed a limit that no correction removes. The HBT corners move V_BE1 at 27 C by +5.8 mV (wcs) and -3.7 mV (bcs), and a change of IS is a PTAT change of V_BE, which the R5 trim scales but cannot tilt. It adds about 8 to 10 ppm/C of slope at slow_cold and fast_hot with opposite signs, so the R1 to R2 split can only balance the two.

Each attempt below was run with `signoff sim signoff/ludref.toml tc --corner C --schematic --samples 0` at the three corners, on scratch copies of the working tree that differ only in the counts of ip/ludref_core.py. The spread is the untrimmed sigma of `signoff sim signoff/ludref.toml trim --corner typical --schematic --samples 30`, with the default draw and `--seed 2`.

| Q1, Q2 | RC | R1, R2 | typical | slow_cold | fast_hot | sigma, seed 1 and 2 |
| --- | --- | --- | --- | --- | --- | --- |
| 4, 32 (first circuit, f0bb428) | none | 106, 470 | 38.9 | 41.8 | 47.2 | 4.02, 3.79 mV |
| 4, 32 | 200 | 102, 450 | 20.1 | 29.0 | 27.7 | |
| 4, 32 | 170 | 100, 444 | 18.2 | 29.4 | 19.9 | |
| 4, 32 | 160 | 100, 441 | 15.4 | 23.1 | 23.2 | 4.76, 3.43 mV |
| 8, 92 | 160 | 105, 436 | 14.5 | 21.4 | 22.8 | 4.19, 3.70 mV |
| 8, 92 | 150 | 104, 431 | 12.2 | 20.5 | 20.5 | 4.36 mV |
| 8, 92 | 140 | 103, 425 (built) | 10.3 | 19.1 | 18.6 | 4.23 mV |

With four Q1 units the correction raised the spread by about a fifth on the first draw. Q1 then carries about half of its old current, so each change of I moves V_BE1 twice as far, and by a hand estimate the positive feedback through Q1 (the loop's own path from I1 into Y1) rises from about 0.12 to 0.25, which multiplies every error by 1.33 in place of 1.14. The shares of `benches/shares.py` on that circuit (30 samples, scratch copy) gave 3.19 mV for the HBTs, 1.43 mV for the DVCC's sinks, 1.40 mV for its pairs, 1.13 mV for the mirror and 0.07 mV for the correction's own parts. Q1 is therefore eight units and Q2 92, drawn as a 10 x 10 common centroid with Q1 in a point-symmetric cluster of eight at the centre and a ring of 44 dummies, and the density ratio of 11.5 raises delta-VBE so that R1 and every offset's gain to VREF fall. A wider DVCC pair was tried as well (40/8 um), but its quads no longer fitted the drawn rows (24 Cnt.b errors in `signoff run signoff/ludref_dvcc.toml --only drc,lvs` and 54 % more area), so the DVCC was left as drawn.

The built split puts VREF at code 16 near 507 mV at typical, close to the middle of the 465 to 543 mV that the trim can correct, so the trimmed codes lie near 13.

Every bench of signoff/ludref.toml was then run once at typical on both views, on commit 698548e (RC 140), with `signoff sim signoff/ludref.toml BENCH --corner typical --samples 0 -j 1`, all 28 runs at once on 8 cores. Magic's view was made in a scratch copy with the extracted keys removed. The times are the CPU seconds of each run, which the shared machine inflates, so only their ratio carries over.

| Bench | Lumped view (s) | Magic's view (s) | Figures that differ, lumped against Magic |
| --- | --- | --- | --- |
| trim | 292 | 471 | none |
| tc | 83 | 129 | none |
| model | 224 | 333 | model_settle 5.052 against 5.066 us |
| line | 30 | 45 | none |
| wake | 118 | 172 | wake_time 4.694 against 4.727 us |
| ramp | 372 | 578 | none |
| ramp_late | 710 | 1103 | none |
| supply | 588 | 901 | ipd 2.1781 against 2.1782 nA |
| vddd | 655 | 987 | ipd_vddd_lost at 2.7 V 1.5789 against 1.5790 nA |
| loop | 79 | 127 | pm_reference_loop 71.91 against 72.28 deg |
| toggle | 169 | 252 | none |
| noise | 29 | 41 | noise_100khz 272.8 against 272.4 nV/rtHz, noise_integrated 97.77 against 97.73 uV |
| psrr | 40 | 67 | psrr_100khz 34.13 against 34.15 dB, psrr_1mhz 28.46 against 28.45 dB |
| curv | 30 | 44 | none |
| all | 3419 | 5250 | |

Every DC figure agrees to the printed digit. The small differences come from where the body capacitance sits, on the unit's ends in place of its middle, which moves the fast part of the wake-up and the loop's phase by a few tenths.

## The correction's share of the spread

`make shares` on commit 698548e (the built correction, 8 and 92 HBT units, RC 140) took 15 minutes on three cores. Its line bench reads VREF at code 16 on the schematic over the 30 default seeds, with the kit's per-instance mismatch switch off outside one group at a time.

| Group | Devices | Sigma at VREF | Share of the variance |
| --- | --- | --- | --- |
| all | every device | 4.23 mV | 100 % |
| dvcc_sinks | XMN1, XMN2 | 1.43 mV | 11 % |
| dvcc_pairs | XMA1, XMA2, XMB1, XMB2 | 1.41 mV | 11 % |
| dvcc_degeneration | XRN1, XRN2, XRNB | 0.57 mV | 2 % |
| dvcc_load | XMPL1, XMPL2 | 0.83 mV | 4 % |
| dvcc_rest | every other DVCC device | 0.03 mV | 0 % |
| core_hbt | Q1 and Q2 units | 2.42 mV | 33 % |
| core_resistors | R1, R2, R3 | 0.29 mV | 0 % |
| curvature | RC and ludref_curv | 0.06 mV | 0 % |
| mirror | ludref_mirror | 1.15 mV | 7 % |
| trim | R5 string and tree | 0.45 mV | 1 % |
| shifters_startup | ludref_ls, ludref_startup | 0.00 mV | 0 % |

The correction's own parts add almost nothing. Its cost is the higher gain from every other group to VREF, which the larger HBT array pays back (core_hbt 2.42 mV against 2.83 mV in the first circuit and 3.19 mV with the correction on four Q1 units). The same circuit with the drawn leaves extracted, which draws its mismatch in another order, gives 3.29 mV on the default seeds and 3.65 mV with `--seed 2` (`signoff sim signoff/ludref.toml trim --corner typical --samples 30`, with and without `--seed 2`), against 3.45 mV for the first circuit in the CI run of commit 05cb55d.

## The correction's supply current

ludref_curv draws half a mirror unit, 1.72 uA at typical. The split that balances the box TC also puts VREF at code 16 near 507 mV, so I is about 2 % above the first circuit's, and the supply current at typical is 32.32 uA (supply bench in the comparison above) against the 32 uA that the plan budgets and the 40 uA limit. Scaling R1, R2 and RC together by 1.9 % (105, 433 and 143 units) lowered it to 31.71 uA, but the rounding to whole units tilted the box TC to 12.0, 17.5 and 20.7 ppm/C (`signoff sim signoff/ludref.toml tc --corner C --schematic --samples 0` and the supply bench at typical, scratch copy), so fast_hot left the 20 ppm/C budget. The built counts keep the box TC inside its budget and leave the supply current 0.32 uA over its budget.

## Crossings with the correction

`make crossings JOBS=7` on commit 762aba0 took 24 minutes on seven cores, with ludref_core and ludref_dvcc on their lumped extracted views and every other block on its schematic. The box TC is taken after a trim at 27 C and 3.3 V, over -40 to 125 C at the crossing's supply, and Alpha is the curv bench's exponent of Q1's current.

| Crossing | Code | VREF trimmed (mV) | VREF code 16 (mV) | Box TC (ppm/C) | Alpha | Line (mV/V) | Wake (us) | Wake peak (mV) | Ramp VREF (mV) | Start-up (nA) | Ramp VREF, VDDD late (mV) | Start-up, VDDD late (nA) | IQ (uA) | IPD (nA) | IPD, VDDD lost (nA) | PM reference (deg) | PM X (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 12 | 499.52 | 509.74 | 18.9 | 0.681 | 0.042 | 4.29 | 844.5 | 508.36 | 3.1e-11 | 508.36 | 3.1e-11 | 30.03 | 0.07 | 0.08 | 70.7 | 88.8 |
| fast_hot_low | 14 | 500.20 | 505.25 | 18.4 | 0.685 | 0.018 | 5.62 | 503.7 | 503.74 | 8.9e-04 | 503.74 | 8.9e-04 | 34.70 | 3.59 | 3.38 | 73.2 | 88.2 |
| slow_cold_bcs | 14 | 500.18 | 505.24 | 18.1 | 0.685 | 0.043 | 4.06 | 526.3 | 504.86 | 3.1e-11 | 504.86 | 3.1e-11 | 35.39 | 0.06 | 0.07 | 70.4 | 89.3 |
| fast_hot_wcs | 12 | 499.53 | 509.75 | 18.9 | 0.680 | 0.017 | 6.57 | 681.8 | 509.85 | 8.9e-04 | 509.85 | 8.9e-04 | 29.45 | 4.82 | 4.60 | 73.6 | 87.7 |

The box TC holds its 20 ppm/C budget at every crossing, and the correction's exponent moves by under 1 % over them. Every figure is inside the specification's limit for it. The wake-up still overshoots to 844.5 mV at slow_cold_high and takes 6.57 us at fast_hot_wcs, which the start-up's redesign must mend. The vddd deck at fast_hot_wcs ran for about 14 of the 24 minutes, because the transient crawls through the VDDD loss at ff, wcs, 3.6 V and 125 C, as the note on the supply transients describes.

## CI grew with the larger core

The first clean-clone CI run with the correction and the lumped view (commit db491a7) passed every row but took 1904 s on 8 cores, with 1347 s in the spec check and 445 s in the planted faults, against the 1200 s budget. The run folders' times add up to 10,478 core-seconds: the tc and trim benches with their 30 samples 2589 and 2525 s, the four supply transients (ramp, ramp_late, supply and vddd) 3539 s in eleven runs, and the model bench 750 s. The lumped view had cut each run by about a third, but the core now holds 100 working and 44 dummy HBT units in place of 36 and 28, each with the kit's self-heating node, and the supply transients still held their steps to 10 ns for that node's sake.

Scratch copies of the ramp deck at typical from that run, simulated by ngspice alone, separated the causes:

| Deck | Run time | VREF |
| --- | --- | --- |
| as in CI | 232 s | 506.995 mV |
| shorted dummies removed | 185 s | 506.995 mV |
| dummies removed, selft=0 | 215 s | 507.014 mV |
| selft=0 on every unit | 234 s | 507.014 mV |
| dummies removed, selft=0, 100 ns steps | 32 s | 507.014 mV |

Self-heating costs little by itself, but it is the reason for the 10 ns steps, so three changes were made. Every npn13G2 of the core runs with selft=0, in the generator's schematic and in the lumped view, which copies the schematic's switch. A unit dissipates under 1 uW, about 0.01 K at the kit's 11 K/mW, and VREF moved by 0.02 mV. The lumped view drops every device whose terminals all lie on one net (44 HBT and 28 rppd dummies in the core), which carry no current and hold no charge, and signoff still matches the view with the schematic. The ramp, ramp_late, supply and vddd decks take 100 ns steps again. `signoff sim signoff/ludref.toml BENCH --corner fast_hot` then took 46 s for ramp, 57 s for ramp_late, 60 s for supply and 62 s for vddd (each bench's runs at fast_hot together), against 341, 339, 373 and 278 s for the longest of those runs alone in that CI, with the same figures to 0.02 mV and 0.01 nA. The tc bench at the three corners gave 10.47, 18.95 and 18.78 ppm/C, against 10.31, 19.14 and 18.62 ppm/C with self-heating on.

The CI run of commit c4addc7, with these changes, took 976 s on 8 cores: 679 s for the spec check, 234 s for the three planted faults of signoff/ludref.toml, and the rest for the build, the 216 pytest cases and the two leaf configurations. Every row was met and all three configurations ended in SIGNOFF PASS. Its draw of the 30 mismatch samples is not the draw of commit 698548e, because the dummies no longer take part in it, and gave an untrimmed sigma of 4.04 mV, and 3.38 mV with `--seed 2` (`signoff sim signoff/ludref.toml trim --corner typical --samples 30 --seed 2` on the same commit).

The CI run of commit b50e8b0, which changed only documents and the lumped view's test runner, took 924 s (spec check 615 s, faults 242 s) with the same figures in every row.

## The reference stayed off after a brown-out at fast_hot

The brownout and brownout_slow benches hold EN high at code 16 with the 2 pF load, ramp VDD up in 10 us, let it fall to 0.3 V in 1 us at 40 us, hold it there for 10 us and bring it back in 1 us (brownout) or 10 us (brownout_slow). The settling time runs from the moment VDD is back at its full value to the last time VREF leaves a 1 mV band around its value before the brown-out. The end of the run is never taken as the final value, so a stuck reference prints recovered = 0 and no settling time, and both rows fail.

At fast_hot the reference did not come back at 2.7 V or at 3.6 V. VREF fell to 1.1 to 1.7 mV and stayed there to the end of the run, 30 to 39 us after VDD returned. A scratch copy of the fast_hot deck with the start-up's nodes saved shows the cause. The latch was cleared (SUG at 0 V, SUGB at VDD) before the dip, and at 0.3 V SUGB still sat above SUG, so the latch kept its state. As VDD came back, the preset cap lifted SUG to only 0.26 V before the keeper XMN4 pulled it back to 0 V, so the injector never turned on. PG followed VDD to 3.17 V and every mirror copy stayed off. Because EN never fell, the EN preset could not help. The start-up's redesign must preset the latch on every VDD return, and the rows stand in signoff/pending until it lands.

| Return | Corner | VREF before (mV) | Settling (us) | Peak above (mV) | VREF at the end (mV) |
| --- | --- | --- | --- | --- | --- |
| 1 us | typical | 507.01 | 3.42 | 43.02 | 507.01 |
| 1 us | slow_cold | 508.34 | 3.22 | 14.05 | 508.34 |
| 1 us | fast_hot, 3.6 V | 503.78 | none | 0 | 1.66 |
| 1 us | fast_hot, 2.7 V | 503.76 | none | 0 | 1.10 |
| 10 us | typical | 507.01 | 1.43 | 8.29 | 507.01 |
| 10 us | slow_cold | 508.34 | 1.32 | 10.07 | 508.34 |
| 10 us | fast_hot, 3.6 V | 503.78 | none | 0 | 1.67 |
| 10 us | fast_hot, 2.7 V | 503.76 | none | 0 | 1.11 |

Where the core restarts, the start-up's kick overshoots by up to 43 mV after a 1 us return, which also fails the 10 mV peak row. Like the wake-up's, this overshoot grows with the supply. With VDD at 3.6 V it reached 78.2 mV at typical and 101.8 mV at slow_cold (`signoff sim signoff/ludref.toml brownout --corner typical,slow_cold -j 2` on commit 22e131b, whose fast_hot rows also ran at 2.7 and 3.6 V there). After a 10 us return most of the restart happens while VDD is still rising, so VREF is within its band soon after VDD reaches full value. The figures come from `signoff sim signoff/ludref.toml brownout --corner typical,slow_cold,fast_hot -j 3`, the same for brownout_slow, and both again with `--corner fast_hot --at vdd=2.7`, on commit 2e2324a with the extracted core and DVCC and every other block on its schematic.

With the proportional start-up, whose run memory VL re-arms it when VDD returns from a dip as long as the benches' 10 us at 0.3 V (the note on the start-up below; the datasheet gives the shorter dip that leaves it off), the reference comes back at every corner and return time (`signoff sim signoff/ludref.toml brownout brownout_slow --corner typical,slow_cold,fast_hot -j 8` on commit f6f53d0, which also ran the fast_hot rows' 2.7 V at the other corners):

| Return | Corner | Settling (us) | Peak above (mV) |
| --- | --- | --- | --- |
| 1 us | typical | 2.57 | 0 |
| 1 us | slow_cold | 2.42 | 0 |
| 1 us | fast_hot, 3.6 V | 3.17 | 0 |
| 1 us | fast_hot, 2.7 V | 3.91 | 0 |
| 10 us | typical | 0.68 | 6.46 |
| 10 us | slow_cold | 0.55 | 4.97 |
| 10 us | fast_hot, 3.6 V | 0.97 | 7.32 |
| 10 us | fast_hot, 2.7 V | 0.75 | 0 |

With a 10 us return the core restarts while VDD is still rising, so the settling time, counted from the moment VDD is back, is short. Scratch decks with VDD dipping to 0.8, 1.2, 1.5, 1.8 and 2.1 V in place of 0.3 V, run on the start-up's first sizes (ten sense diodes and a 260 kOhm reference) with the earlier DVCC, brought the reference back at fast_hot at 2.7 V, and at 1.2 and 1.8 V at fast_hot at 3.6 V and at slow_cold, so the run memory re-armed the start-up whenever such a 10 us dip stopped the core.

## Overshoot above the final value on wake-up and re-enable

The wake bench printed only the absolute peak of VREF. It now also prints overshoot_mv, the peak after the EN edge less the final value, and the re-enable bench prints the same figures after EN falls for 2 us and rises again. Both come from ludref/settling.py, which the brown-out post script uses too, so the three benches measure alike. The figure is zero when VREF approaches from below. The wake_overshoot and reenable_overshoot rows hold it to 10 mV (2 %).

| Bench | Figure | typical | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| wake | settling (us) | 4.69 | 4.69 | 5.76 |
| wake | peak above final (mV) | 140.18 | 39.26 | 118.07 |
| reenable | settling (us) | 4.91 | 4.89 | 5.98 |
| reenable | peak above final (mV) | 140.24 | 25.54 | 112.69 |

Today's start-up overshoots by far more than 10 mV on both edges, so both rows stand in signoff/pending. On a re-enable the latch is preset by EN, the injector kicks PG again, and the loop, which still holds part of its charge after 2 us, overshoots about as far as on the first wake-up. The figures come from `signoff sim signoff/ludref.toml wake --corner typical,slow_cold,fast_hot -j 3` and the same for reenable, on commit 2e2324a with the extracted core and DVCC.

With the built start-up and the DVCC's reset switches, neither edge overshoots at any corner: the wake-up settles in 3.19, 3.27 and 3.61 us and the re-enable in 2.89, 3.09 and 3.43 us at typical, slow_cold and fast_hot, both from below (`signoff sim signoff/ludref.toml wake reenable --corner typical,slow_cold,fast_hot -j 8` on commit f6f53d0).

## The core's balance count did not reach the leakage currents

The core bench counted balance points from 0.05 to 8 uA, while the loop's zero-current state at 125 C leaves 2 to 14 nA in its branches. A second sweep from 1 to 50 nA in 0.25 nA steps now runs before the first, and its sign changes are added to the count. The count stays one at every corner (`signoff run signoff/ludref_core.toml --only spec` on commit c8409f2, the drawn core's lumped view, 30 s). Below the operating point the core sits on the side of V(Y1) - V(Y2) > V(X). The difference is 48, 53 and 61 uV at 1 nA (typical, slow_cold, fast_hot), nearly proportional to the current, because the units are still off and the resistors set every node.

The same difference peaks at 84 to 93 mV near 1.5 to 1.7 uA before it falls through zero at the operating point (scratch copies of the bench's runs with a max measure added). The count is taken with an ideal DVCC. An input offset that lowers V(X) below V(Y1) - V(Y2) by Vos would add a balance point on the rising side, at about Vos / (50 uV/nA), so a few mV of offset gives one at tens of nA. The count does not tell whether such a point is a stable state of the whole loop, and that question is left open.

## A false step in the tc tables near 55 C

Every tc table had a step between 55 and 60 C that its neighbours did not have, for example -30, -54 and -42 uV for the steps from 50 to 65 C at typical. It came from the solver's reltol of 1e-4, which allows 50 uV of error at 0.5 V, so a point can be accepted on an early Newton iteration. The tc bench now sets reltol=1e-6 for its two temperature sweeps alone, through the session after each reset. The trim search that precedes them keeps the project's options, because it took 83 s in place of 43 s at 1e-6 and found the same codes with the same VREF to 1 uV.

| Corner | Steps 50 to 65 C, before (uV) | After (uV) | Box TC before (ppm/C) | After (ppm/C) | VREF at 125 C before, after (mV) |
| --- | --- | --- | --- | --- | --- |
| typical | -30, -54, -42 | -30, -36, -42 | 10.470 | 10.312 | 498.548, 498.561 |
| slow_cold | 0, +13, +6 | +19, +12, +6 | 18.952 | 19.155 | 499.664, 499.677 |
| fast_hot | -60, -86, -72 | -60, -67, -72 | 18.779 | 18.617 | 498.726, 498.739 |

The tables are from `signoff sim signoff/ludref.toml tc --corner typical,slow_cold,fast_hot -j 3` on commit 57ad647 (before) and 5869683 (after), with the extracted core and DVCC. The cost was measured by three scratch runs of the tc steps at typical side by side: the two sweeps took 26 s at 1e-6 against 24 s at 1e-4, inside the noise of the shared machine, and the trim search 41 to 43 s in both.

The line bench's deck now sets reltol=1e-6 too. Its supply sweep was already accurate, because each 50 mV step moves VREF by only about 1.5 uV, and the points moved by at most 5 nV. Its figure had another error. The regulation was taken from meas results, which ngspice rounds to 0.1 uV, so the 27 uV span read 27.3 uV. The deck now takes the span from the vector, which gives 0.030281, 0.041981 and 0.017846 mV/V in place of 0.030333, 0.042 and 0.017778 (`signoff sim signoff/ludref.toml line --corner typical,slow_cold,fast_hot -j 3`, commits 57ad647 and 5869683). The run time stayed at 16 to 37 s a corner.

## VREF turns upward above 115 C at slow_cold

At slow_cold VREF rises from 499.607 mV at 115 C to 499.677 mV at 125 C after falling over the rest of the hot end. The cause is the collector-substrate leakage of Q2's 92 units. Each unit carries about 17 nA at 125 C, and the kit's npn13G2 model gives a substrate current of 85 pA a unit there (34 pA at 115 C, 13.5 pA at 105 C), so Q2 loses 7.8 nA, 0.5 % of its current. With less current in its junction, V_BE2 falls, delta-VBE rises, and so does I. Q1's units leak the same 85 pA each, but at 0.8 uA a unit that is a 0.01 % effect.

The suspects were checked on scratch decks of the whole reference with every block on its schematic, the slow_cold models at 2.7 V, code 12 and reltol=1e-6, on commit 5869683. A second copy of a device with its emitters left open draws only that device's junction leakage, which doubles it.

| Suspect | Quantity at 125 C | Effect of doubling it on VREF at 115 / 125 C |
| --- | --- | --- |
| Q2's collector-substrate leakage | 85 pA a unit, 7.8 nA in all | +136 / +339 uV |
| Q1's collector-substrate leakage | 85 pA a unit, 0.68 nA in all | -4 / -9 uV |
| drain junctions of the mirror's I2 and IOUT cascodes | 18 pA each against 3.13 uA | under 3 uV by hand (6 ppm of each copy) |
| switch tree into VREF | 65 fA through the on switch, 5.5 nV of drop | none |

Without Q2's leakage the table would keep falling to 125 C, so this leakage alone makes the turn. If the kit's leakage were twice as large, the box TC at slow_cold would rise from 19.15 to 22.31 ppm/C, which keeps 37.7 ppm/C of margin to the 60 ppm/C limit and 2.7 ppm/C to the 25 ppm/C stretch row, but exceeds the correction's 20 ppm/C budget (tc_box_budget) by 2.3 ppm/C. At fast_hot the same doubling lowers the box TC from 18.62 to 15.82 ppm/C, because there the leakage lifts the falling hot end. Note that Q2's units run far below the currents from which the kit's model was fitted, so this leakage is an extrapolation of the model, like the rest of the hot end.

## The sampling capacitance took up to 4.4 us to recover

When the converter connects a discharged 2 pF sampling capacitance to VREF, the charge is shared with the 2 pF load, so VREF falls to about 270 mV, and IOUT then recharges both capacitances through the tap. With one IOUT unit into the single-unit string, the tap and tree came to about 160 kOhm at code 16, and VREF took 3.16 to 4.42 us to come back within 1 mV (3.73 us at typical) and 4.48 to 6.29 us to come back within 0.1 mV. That allows a conversion only every 4.4 us at slow_cold. The sampling bench (benches/sampling.sp) on a scratch copy of commit 57ad647 with the bench added, `signoff sim signoff/ludref.toml sampling --corner typical,slow_cold,fast_hot -j 3 --samples 0`, extracted core.

The recovery is set by the output's own RC. A scratch deck of ludref_trim alone with an ideal 6.6 uA into TOP at slow_cold recovers in 2.38 us, against 2.36 us for the whole reference, so the loop adds almost nothing to it. IOUT now takes two mirror units, and each segment of R5 is two w=1u l=2.6u units in parallel, so VREF keeps its value, its 0.5 % step and its -8 to +7.5 % range, while the string below the tap halves to about 74 kOhm. The tree keeps its 1 um switches (ip/ludref_trim.py gives the scratch figures), so its 11.6 kOhm is now 14 % of the 85 kOhm at VREF. VREF now recovers to within 1 mV in 1.73 to 2.36 us (2.01 us at typical) and to within 0.1 mV in 2.46 to 3.37 us, with the same dip, in the same bench on commit 338e37c.

The wake-up does not get shorter with the output pole. The second unit's 6/12 um gate loads PG, which lowers the reference loop's crossover from 172, 215 and 124 kHz to 162, 203 and 116 kHz at typical, slow_cold and fast_hot and raises its phase margin by about a degree (`signoff sim signoff/ludref.toml loop --corner typical,slow_cold,fast_hot -j 3 --samples 0` on commits 57ad647 and 338e37c). The wake bench gives 4.63, 4.38 and 5.99 us against 4.69, 4.69 and 5.76 us in the CI run of commit c4addc7, faster at slow_cold and slower at fast_hot, where the loop is slowest, and a peak of 672 mV at typical against 647 mV. The wake-up stays set by the start-up and the loop. The second IOUT unit raises the supply current at typical from 32.32 to 35.76 uA, inside the 36 uA that the plan budgets for the faster wake-up. The fast_hot process draws 39.18 uA at 27 C and 3.3 V, which the iq row does not judge, and 4.94 nA powered down at 125 C and 3.6 V (`signoff sim signoff/ludref.toml supply --corner C --samples 0` on the same commit).

## The curvature bench would have read I_RC and KC from IOUT

benches/curv.sp took the loop current I as IOUT, so the second IOUT unit doubled its I_RC and halved its KC. With the deck of commit 51b230e on the paired string (`signoff sim signoff/ludref.toml curv --corner typical --samples 0`, scratch copy of commit 338e37c), it read I_RC as 14.49 uA at -40 C, KC as 0.255 and Q1's current at -40 C as -2.42 uA, and ngspice stopped on the logarithm of the exponent, so curv_strength was not measured. The deck now takes I as IOUT / 2, and tests/test_curv_bench.py checks the divisor against the mirror's IOUT units and the string's parallel units. The fixed deck gives 0.682, 0.681 and 0.685 at the three corners, as before the change (`signoff sim signoff/ludref.toml curv --corner typical,slow_cold,fast_hot -j 3 --samples 0`, extracted core).

## The first sampling runs found VREF unsettled before the edge

The sampling bench's first post script took the switch's edge where its gate crossed half of VDD and read VREF over the 2 us before it. All three corners stopped with VREF moving by 0.8 to 1.5 mV in that window. The sampling switch conducts once its gate passes V(VREF) plus a threshold, near a third of VDD, and the gate's 0.3 ns rise lifts VREF by about 0.9 mV through the switch's overlap capacitance before that. The edge is now taken where the gate has risen by a tenth of VDD, and the settled value is read over a window that ends 10 ns before it (ludref/sampling.py).

## The model comparison ran at the project's reltol

The model bench compares the model with the whole reference every 5 C. At the project's reltol=1e-4 ngspice may leave VREF up to 50 uV from its solution at 0.5 V, and every tc table showed a step of 15 to 20 uV between 55 and 60 C, which set a floor under model_agreement and moved the transistors' box TC. The bench's own decks of the whole reference and of the model now carry `.option reltol=1e-6` after the header. At typical, the step between 55 and 60 C went from 18 uV to none, the agreement from 0.052 to 0.040 mV, and the transistors' box TC from 10.467 to 10.309 ppm/C, against 10.413 ppm/C for the model. The trim search and temperature sweep of the whole reference took 124 s in place of 72 s, on a machine shared with other runs. `signoff sim signoff/ludref.toml model --corner typical --samples 0` on a scratch copy of commit 09069e9 with reltol=1e-4 in the bench, and `signoff sim signoff/ludref.toml model --corner typical,slow_cold,fast_hot -j 3 --samples 0` on commit 09069e9, extracted core.

## The VDDD loss stopped at fast_hot and 3.6 V with two IOUT units

With IOUT on two mirror units, the vddd bench at fast_hot, 125 C and 3.6 V stopped with 'Timestep too small' at 50.165 us, 165 ns after VDDD was lost, as the EN shifter's latch began its regenerative flip (ENH at 3.54 V). ngspice named a unit of Q2 in the core, or the node ENH. The same bench at 2.7 V, and every other corner, ran through. The parent commit 57ad647 runs through with 4.60 nA, commit 51b230e (two IOUT units, single-unit string) stops at the same time, and so does the paired string, so the second unit's change of the matrix brings it out and the string does not. A scratch copy of the deck stopped there with 100 and 50 ns steps and ran through with 20 ns steps, so the vddd deck now holds its step to 20 ns. `signoff sim signoff/ludref.toml vddd --corner fast_hot --samples 0 -j 2` stopped on commit 338e37c and gave 4.77 nA with VDDD absent and 3.44 and 4.72 nA after VDDD is lost (2.7 and 3.6 V) on commit 07e9a54, in 151 s for both runs against 57 s with 100 ns steps on the parent commit. The step change costs that time in CI, and the cause of the failed steps inside the flip is not known. With the proportional start-up and the DVCC's reset switches, the same deck runs through with 100 ns steps again, in 47 s at fast_hot and 3.6 V (scratch run, DVCC on its schematic), and `signoff sim signoff/ludref.toml vddd --corner typical,slow_cold,fast_hot -j 8` on commit f6f53d0 gives 5.39 nA with VDDD absent and 5.34 nA after VDDD is lost at fast_hot and 3.6 V, so the deck takes 100 ns steps again.

## The loop bench left out the curvature correction

benches/loop.sp wires the blocks itself, and it had no ludref_curv. Its half mirror unit was missing from PG, and its current into Y1, part of the loop's positive feedback path through Q1, was missing from the core, so V(X) read 0.651 mV against the 0.684 mV of every other DC bench. The correction is now in the reference loop, the lone DVCC's mirror load has a copy of it (with 60 kOhm for the 3.5 units of I1), and benches/dvcc_xloop.sp loads PG with its half unit too. These are the figures of `signoff sim signoff/ludref.toml loop --corner typical,slow_cold,fast_hot -j 3` on commit 57ad647 (before) and 4d3f677 (after), with the extracted DVCC.

| Loop bench | typical | slow_cold | fast_hot |
| --- | --- | --- | --- |
| V(X), before | 0.651 mV | 0.655 mV | 0.646 mV |
| crossover, before | 171.6 kHz | 214.7 kHz | 123.7 kHz |
| phase margin, before | 71.9 deg | 70.7 deg | 73.1 deg |
| V(X), after | 0.684 mV | 0.687 mV | 0.680 mV |
| crossover, after | 188.0 kHz | 240.3 kHz | 132.5 kHz |
| phase margin, after | 71.9 deg | 70.6 deg | 73.3 deg |

## The reference loop was too slow for the wake-up

The wake-up's overshoot decays with the reference loop's own time constant, which was 0.85 us at typical and 1.2 us at fast_hot with the crossovers above, and VREF follows the loop current one to one. The loop's dominant pole is PG, which carried the 30 x 30 um XCC (1.35 pF) and about 620 um2 of PMOS gate (1.9 pF), driven by pair A's transconductance at a fixed tail current.

Raising the crossover uncovered a second path around the loop. The sinks' bias IB comes from the mirror's half-unit copy on PG, so it follows PG, and the sinks pass that change to FO at once but to FD only through the load mirror, whose pole sat near 2.5 MHz with 2/16 um devices. The difference reaches PG late. A scratch copy of the loop bench with IB fed from an ideal source read 84.8 degrees at fast_hot against 74.8 degrees (schematic DVCC, before any change), and the gap grows with the crossover. A cap on IB mends the phase but makes IB charge slowly after EN rises. The tails then drive FO and FD up to the tail nodes, the cascodes turn off and PG hangs low, as in the earlier note on the untrimmed spread.

The DVCC was changed in four places (commit 9315cd0):

| Device | Before | After | Reason |
| --- | --- | --- | --- |
| pairs A and B | 20/8 um | 40/8 um | a quarter more gm at the same tail current, and half the pairs' offset variance |
| tails XMTA, XMTB | 3/12 um | 1.4/6 um | 59 um2 less gate on PG at the same current |
| cascode-bias copy XMPC | 1.5/12 um | 0.7/6 um | 14 um2 less gate on PG |
| load mirror XMPL1, XMPL2 | 2/16 um | 1/8 um | four times faster mirror pole, which keeps the IB path small at the crossover |
| XCC | 30 x 30 um | 15 x 15 um | 0.34 pF holds the margin at typical above 70 degrees |

The extracted DVCC measures 101.65 x 137.73 um (14,000 um2) and passes `signoff run signoff/ludref_dvcc.toml` (pm_x_loop_drawn 88.4, 88.9 and 87.3 degrees, LU.b 8.03 um). With it, `signoff sim signoff/ludref.toml loop --corner typical,slow_cold,fast_hot -j 2` gives the figures below, and at typical the wake bench gives 3.24 us with a 696 mV peak (4.69 us and 647 mV before), the supply bench 32.32 uA and the line bench 0.023 mV/V.

| Loop bench | typical | slow_cold | fast_hot |
| --- | --- | --- | --- |
| crossover | 378.5 kHz | 498.7 kHz | 257.4 kHz |
| phase margin | 71.0 deg | 66.7 deg | 75.1 deg |
| X loop margin | 88.4 deg | 88.9 deg | 87.5 deg |

The trim bench with 30 samples at typical (`signoff sim signoff/ludref.toml trim --corner typical --samples 30`) gives an untrimmed sigma of 3.91 mV at code 16 (500.31 to 516.99 mV) and 498.89 to 501.19 mV after trim (codes 9 to 16). The same bench gave 4.14 mV for commit c6e3c45, with the wider pairs and the 2/16 um load mirror, and 4.04 mV in the CI run of commit c4addc7. The hand estimate for the smaller load mirror was about 0.16 mV more than 4.14 mV, so the difference lies within the draw of 30 samples, which also changes with the extracted DVCC's device order.

The wake bench at slow_cold and fast_hot (`signoff sim signoff/ludref.toml wake --corner slow_cold,fast_hot -j 2`) gives 3.29 us with a 576 mV peak and 3.72 us with a 673 mV peak, against 4.69 us and 548 mV and 5.76 us and 622 mV in the CI run of commit c4addc7. The peak grew because PG carries about 1.2 pF less, so the start-up's injector pulls it down faster. The injector is being redesigned, so the DVCC was not tuned against it.

`signoff sim crossings/ludref_crossings.toml loop --corner slow_cold_high,fast_hot_low,slow_cold_bcs,fast_hot_wcs -j 2` on the same commit gives these figures.

| Crossing | Crossover | Phase margin | X loop margin |
| --- | --- | --- | --- |
| slow_cold_high | 499.5 kHz | 66.7 deg | 88.5 deg |
| fast_hot_low | 256.1 kHz | 75.2 deg | 87.8 deg |
| slow_cold_bcs | 525.4 kHz | 68.0 deg | 89.1 deg |
| fast_hot_wcs | 244.3 kHz | 74.4 deg | 87.3 deg |

A second IOUT unit adds 72 um2 of gate to PG, which by hand lowers every crossover by about a tenth and raises the margins.

### Attempts at 0.4 MHz at fast_hot

The plan asks for about 0.4 MHz at fast_hot with 70 degrees of margin at typical. These attempts fell short. Each was a scratch copy of the loop bench with the DVCC changed as listed, on its schematic unless the row says extracted.

| Attempt | typical | slow_cold | fast_hot | Why it fell short |
| --- | --- | --- | --- | --- |
| XCC removed, nothing else | 297 kHz, 65.9 deg | | 202 kHz, 68.5 deg | the IB path leaves typical under 70 degrees |
| XCC removed, tails 1.5/6 um, pairs 40/8 um | 409 kHz, 59.2 deg | 542 kHz, 54.8 deg | 276 kHz, 63.5 deg | under 55 degrees at slow_cold |
| the same with 2.65 pF from IB to VSS (42 x 42 um), extracted | 343 kHz, 71.1 deg | 472 kHz, 68.1 deg | 227 kHz, 71.7 deg | wake-up 8.45 us with a 957 mV peak, because IB took 4 us to charge |
| the same with the cap on the bias diode's source | 372 kHz, 66.8 deg | 502 kHz, 64.4 deg | 253 kHz, 68.0 deg | under 70 degrees, and a 4.48 us wake-up |
| pairs 80/8 um with 1.35 pF on IB | 438 kHz, 63.0 deg | 592 kHz, 58.5 deg | 294 kHz, 65.9 deg | the larger pairs' own capacitance costs more phase than their gm gains |
| load mirror 1/8 um and no XCC, extracted | 440 kHz, 68.2 deg | 587 kHz, 63.2 deg | 295 kHz, 73.0 deg | under 70 degrees at typical |
| the same with pairs 80/8 um and a 20 x 20 um XCC, extracted | 411 kHz, 66.8 deg | 539 kHz, 60.9 deg | | under 70 degrees at typical |
| load mirror 2/16 um with a 30 x 30 um XCC, extracted | 252 kHz, 68.5 deg | 325 kHz, 65.9 deg | | under 70 degrees, and slower |

With IB fed from an ideal source, the extracted loop with the 1/8 um mirror and no XCC still lags 16 degrees beyond its dominant pole at 440 kHz at typical, from the core's Y2 network, the fold nodes and the load mirror. Pair A runs near weak inversion, so its gm falls with temperature, and fast_hot crosses at about 0.68 times the typical frequency. 0.4 MHz at fast_hot therefore means about 0.6 MHz at typical, where the trend of these runs leaves about 60 degrees. A faster load mirror would close part of the gap, but its share of the untrimmed spread grows as its area falls.

## Taller DVCC rows broke Cnt.b at the tie rings' corners

With 40/8 um pairs the pair row grew, and `signoff run signoff/ludref_dvcc.toml --only drc,lvs` found 36 Cnt.b errors, all at the corners of the tie and guard rings. The PCells centre their contacts along each strip, so a side strip's first contact landed 0.155 um from the end strip's last one for some row heights. The layout script now raises each row's top in 10 nm steps until every ring corner keeps 0.2 um between contacts. The same run then found no Cnt.b error.

## A trunk beside a guard tie of its own net left a Metal3 notch

The same run found one M3.b and one V2.b error, where the VSS trunk stood 0.07 um from the Metal3 column of a VSS guard tie. The trunk placement skipped every obstacle of its own net. The guard ties' columns now keep every trunk at its pitch, those of their own net too, and the run passed DRC and LVS.

## The start-up overshot because its latch cleared late and PC lagged PG

The first start-up pulled PG down through a 0.3/10 um injector whose gate was the latch node SUG at VDD, and cleared its latch when four times the sense current overpowered a 0.3/10 um keeper. SUG carried a 36 um2 preset capacitor to VDD, so at ss, -40 C and 3.6 V it took about 200 ns to fall once the sense current arrived, the injector kept pulling PG for that time, and VREF peaked at 845 mV (`make crossings` on commit 762aba0). The injector's strength grew with the square of VDD, so the peak grew with the battery voltage. The latch also held its cleared state through a brown-out (the note above).

The start-up is now a proportional injector. A reference current from a 340 kOhm rppd at VDD flows into the diode XMD, and the sense switch XMS2, eight times the sense diode, takes its share away. The injectors on PG and PC copy what is left, so the injection falls to zero when eight sense currents equal the reference, and the loop finishes from below. Because the reference and the core's current both come from rppd, the resistor corners cancel in that ratio, and only VDD and the corner's V_GS move it. A latch then cuts the reference current, so the start-up draws nothing once the core runs. The hand-over lies at these fractions of the final sense current (scratch runs of the wake deck with the reference current and the settled sense current measured, on the sizes of commit ff957f5):

| Corner | typical | slow_cold | slow_cold at 3.6 V | fast_hot | fast_hot at 2.7 V |
| --- | --- | --- | --- | --- | --- |
| Hand-over | 61 % | 43 % | 67 % | 71 % | 48 % |

The reference current grows 1.5 times from 2.7 to 3.6 V, so the hand-over falls below half the current at 2.7 V and the cold and hot corners. The injector's current falls from 90 % to 10 % of its initial value in 44 ns at ss, -40 C and 3.6 V and 50 ns at typical, while the sense current rises from about 14 % to 60 to 70 % of its final value (scratch wake decks, final sizes). There is no capacitor on SUG.

A first cut with the injector on PG alone still overshot by 64 to 120 mV (scratch wake decks at the three corners and at ss, -40 C, 3.6 V). The waveforms showed why: the sense copy and the DVCC's tails are uncascoded and conduct as soon as PG falls, but the cascoded copies into the core (I1, I2, IOUT and the X device) waited about 0.4 us for the cascode bias PC, which only the sense current pulled down. In that time the DVCC saw no core current, drove PG further, and the core then started with too much current. A second injector, half the first, now pulls PC down with PG, so PC is a port of the start-up. The peak fell to 10 to 38 mV in the same scratch runs. Making the DVCC's bias copy uncascoded instead gave the same figures within 1 mV, so the mirror keeps its cascoded bias copy.

## The faster DVCC overshot where the start-up outran its bias

With the faster DVCC (the note on the reference loop below), the injector pulled PG down faster than the DVCC's fold nodes and sink bias could follow, and the overshoot came back. Scratch wake decks with the extracted core and each DVCC on its schematic gave these figures (overshoot above the final value):

| DVCC and start-up | typical | fast_hot | ss, -40 C, 3.6 V |
| --- | --- | --- | --- |
| IB cap, no XCC (commit c6e3c45), reference 260 kOhm, ten sense diodes, injector 2/2 um | 8.08 us, 124 mV | 7.73 us, 145 mV | 8.75 us, 191 mV |
| no IB cap, no XCC | 2.67 us, 86 mV | 2.90 us, 96 mV | |
| no IB cap, 30 x 30 um XCC | 3.18 us, 0 | 2.56 us, 6.2 mV | 2.09 us, 9.5 mV |
| load mirror 1/8 um, 15 x 15 um XCC (commit 9315cd0) | 2.86 us, 0 | 2.06 us, 6.3 mV | 1.48 us, 42.7 mV |
| the same, twelve sense diodes | | 2.14 us, 10.7 mV | 1.61 us, 60.0 mV |
| the same, injector 2/2 um into a 340 kOhm reference, eight sense diodes | 3.15 us, 0 | 3.49 us, 0 | 2.22 us, 0 |
| the same, injector 2.5/2 um (built) | 2.95 us, 0 | 3.12 us, 0 | 1.93 us, 6.0 mV |

An earlier hand-over made the overshoot larger, not smaller, because the DVCC then drives more of the current's rise from a state that its sinks' bias has not reached. Feeding IB from the start-up as well, or 1.4 to 3 pF on Y1, changed nothing or made it worse. The built start-up injects at 1.25 times its diode current into a 340 kOhm reference.

## A re-enable overshot where the first wake-up did not

The re-enable bench brings EN back 2 us after it fell. With the built start-up it overshot by 10.24 mV at typical (`signoff sim signoff/ludref.toml reenable --corner typical,slow_cold,fast_hot -j 8` on commit bb2e73c), and a scratch deck at ss, -40 C and 3.6 V by 28 mV, while the first wake-up after power-up settled from below. Neither the latch, which clears earlier on a re-enable, nor the core's nodes, which are empty after 2 us, made the difference: a 10 us pause gave the same peak, and a latch that never cleared too. The DVCC's fold nodes FO and FD and its tail nodes SA and SB kept their running voltages for microseconds, because nothing discharges them while PG is at VDD. The tails then conducted into fold nodes that sat at the tail voltage, the fold cascodes stayed off for 0.8 us, and PG was left to the injector. Four 1/0.6 um NMOS switches on ENB now ground FO, FD, SA and SB while the reference is disabled, as XMEB and XMEC ground IB and NC. In scratch decks the re-enable then settled without overshoot (typical 2.86 us, ss, -40 C, 3.6 V 2.49 us), and the DVCC passes `signoff run signoff/ludref_dvcc.toml` (14,061 um2) with the four switches in its cascode row.

## Three attempts at a 3 us wake-up

The specification's stretch row asks for 3 us, and the plan's budget for it assumed a loop of 0.4 us and a hand-over about 10 % short of the final value. These attempts were made, each recorded above with its runs.

1. The reference loop was made about twice as fast within the supply budget (the note on the reference loop below). With the first start-up, the wake-up took 3.24, 3.29 and 3.72 us at typical, slow_cold and fast_hot, with peaks of 189, 68 and 169 mV above the final value.
2. The proportional start-up with a 260 kOhm reference, ten sense diodes and a 2/2 um injector on that loop gave 2.86, 2.89 and 2.06 us, but overshot by 42.7 mV at ss, -40 C and 3.6 V.
3. Stronger injection (3/2 um with the 340 kOhm reference) gave 2.99, 3.01 and 3.32 us, with 21.8 mV at ss, -40 C and 3.6 V. A later hand-over (seven sense diodes) gave 3.18 us at typical and 3.60 us at fast_hot, no better than the built eight.

The built circuit takes 3.19, 3.27 and 3.61 us at typical, slow_cold and fast_hot without overshoot (`signoff sim signoff/ludref.toml wake --corner typical,slow_cold,fast_hot -j 8` on commit f6f53d0), and 4.2 to 4.3 us at fast_hot with 2.7 V. Two things hold it above 3 us. The reference current follows VDD, so an injection strong enough at 2.7 V overshoots at 3.6 V and cold, and the hand-over at 2.7 V lies near half the final current. The loop's crossover at fast_hot is 233 kHz (a time constant of 0.68 us), and from a hand-over near 60 % the loop needs about five time constants to come within 1 mV. The 3 us rows stay printed as missed stretch rows and stand in signoff/pending with these figures.

## The VDDD-late ramp stopped at ss, bcs, 2.7 V and -40 C

In the crossings run of commit 18a2db1 (`make crossings JOBS=6`), the ramp_late and vddd benches stopped at slow_cold_bcs with 'Timestep too small' 3.39 us into the supply ramp, with VDD near 0.9 V, VDDD still absent and ngspice naming the trim pin T3. Every other crossing and corner ran through, and so did the same deck with the DVCC on its schematic (scratch run). The run folder's deck with 50 ns steps in place of 100 ns ran through to 504.85 mV, so the ramp decks (benches/ramp_run.spice, which ramp.sp and ramp_late.sp share) hold their step to 50 ns. The vddd deck at 50 ns then stopped at fast_hot_low, 277 ns after VDDD was lost, in a unit of the core, the range of steps in which the self-heating node once failed at 125 C. Copies of the run folders with 30 ns and 20 ns steps ran through at slow_cold_bcs, fast_hot_low and fast_hot_wcs in 106 to 114 s and 135 to 146 s (six runs side by side), with the same currents to 0.02 pA, so the vddd deck holds its step to 30 ns. The cause inside the ramp was not found.

## Crossings with the fast wake-up

`make crossings JOBS=6` on commit 18a2db1 ran every bench at the four crossings with ludref_core and ludref_dvcc on their lumped extracted views. Its ramp_late and vddd runs stopped at slow_cold_bcs (the note above), so the ramp, ramp_late and vddd benches were run again at all four crossings on the decks with 50 and 30 ns steps (`signoff sim crossings/ludref_crossings.toml ramp ramp_late vddd` with the same corners, commit 7943827 with the vddd deck at 30 ns), and the table takes those three benches from that run. The start-up, DVCC and string are the same in both commits. Overshoot is the peak above the final value, or above the value before a brown-out.

| Crossing | Code | VREF trimmed (mV) | VREF code 16 (mV) | Box TC (ppm/C) | Alpha | Line (mV/V) | Wake (us) | Wake overshoot (mV) | Re-enable (us) | Re-enable overshoot (mV) | Brown-out, 1 us back (us) | Brown-out overshoot, 1 us back (mV) | Brown-out, 10 us back (us) | Brown-out overshoot, 10 us back (mV) | Sampling dip (mV) | Sampling recovery to 1 mV (us) | Ramp VREF (mV) | Start-up (nA) | Ramp VREF, VDDD late (mV) | Start-up, VDDD late (nA) | IQ (uA) | IPD (nA) | IPD, VDDD lost (nA) | Loop crossover (kHz) | PM reference (deg) | PM X (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 12 | 499.53 | 509.72 | 18.9 | 0.681 | 0.035 | 2.31 | 0.0 | 2.53 | 0.0 | 1.39 | 0.0 | 0.60 | 6.9 | 271.1 | 2.31 | 508.34 | 3.7e-09 | 508.34 | 3.7e-09 | 33.22 | 0.05 | 0.05 | 456 | 68.3 | 88.5 |
| fast_hot_low | 14 | 500.18 | 505.23 | 18.3 | 0.685 | 0.011 | 4.42 | 0.0 | 4.42 | 0.0 | 3.91 | 0.0 | 0.75 | 0.0 | 268.9 | 1.83 | 503.74 | 3.1e-02 | 503.74 | 3.1e-02 | 38.41 | 4.15 | 3.93 | 232 | 76.4 | 88.0 |
| slow_cold_bcs | 14 | 500.17 | 505.23 | 18.0 | 0.685 | 0.037 | 2.70 | 0.0 | 2.65 | 0.0 | 1.91 | 0.0 | 0.41 | 4.1 | 268.8 | 1.66 | 504.85 | 3.4e-09 | 504.85 | 3.4e-09 | 39.18 | 0.04 | 0.05 | 478 | 69.6 | 89.1 |
| fast_hot_wcs | 12 | 499.53 | 509.73 | 18.8 | 0.680 | 0.009 | 4.28 | 0.0 | 3.81 | 0.0 | 3.73 | 0.0 | 1.20 | 8.9 | 272.6 | 2.46 | 509.84 | 3.2e-02 | 509.84 | 3.2e-02 | 32.57 | 5.56 | 5.33 | 222 | 75.6 | 87.5 |

Every crossing holds the 10 mV peak budget on the wake-up, the re-enable and both brown-outs, and every figure is inside the specification's limit for it. The 3 us wake-up is met at slow_cold_high and slow_cold_bcs and missed at both fast_hot crossings (4.42 and 4.28 us), where the loop crosses at 232 and 222 kHz. The supply current at 27 C and 3.3 V reaches 39.18 uA with slow transistors and bcs passives, against the 40 uA limit that the specification sets at the typical corner only.

## CI time with the fast wake-up

The first clean-clone CI run of the fast wake-up (commit 7943827) passed every row and all three configurations ended in SIGNOFF PASS, but took 1464 s on 8 cores: 992 s for the spec check and 368 s for the four planted faults. Its run folders hold 7,569 CPU seconds of spec runs. The largest were the tc bench's 33 runs (2,152 s), the trim bench's 33 runs (1,975 s, of which about 285 s for each corner's table of all 32 codes), the model bench (692 s, with its trim search at reltol=1e-6), and the new reenable, brownout, brownout_slow and sampling benches (921 s together). The R1 fault reruns the model bench at every corner and set the fault stage's time.

Commit 3107ba5 made these cuts:

| Change | Before | After |
| --- | --- | --- |
| trim at a corner: the search of the samples plus codes 0 and 31, in place of all 32 codes | about 285 s a corner | 81 to 87 s |
| wake, re-enable and sampling transients at 50 ns steps in place of 20 ns | 70 s (wake, typical, scratch copy of the run folder) | 42 s, 3.188 against 3.189 us |
| model bench: trim search at the project's reltol, only its temperature sweeps at 1e-6, and its wake-up at 50 ns steps | 206 to 272 s | 132 to 201 s |

The mean step is the span between the end codes over 31, so the trim rows are unchanged (`signoff sim signoff/ludref.toml trim --corner typical,slow_cold,fast_hot` on commit 3107ba5 against the CI run of commit 7943827: the same codes, the same step to 1 uV and range to 0.002 %). A hold of 1.5 us per code in place of 2 us was tried for every trim table and dropped, because the step at slow_cold fell from 2.548 to 2.544 mV while the code 0 to 31 jump settled. The CI run of commit 3107ba5 took 1218 s (spec check 808 s, faults 308 s, pytest 51 s before them), still 18 s over the 1200 s budget. Commit 777cb0a runs the pytest cases beside the sign-off runs in `make test`, and its CI run took 994 s (spec check 735 s, faults 220 s, pytest 71 s beside them) with the same figures in every row. The two runs differ by more than the 51 s of pytest, so the machine's load moved them too, and the margin of a slower machine is small. The next cut would be the R1 fault's model bench, whose run at slow_cold takes about 200 s.

## Drawn mirror and correction

ludref_mirror (22.80 x 75.65 um) and ludref_curv (20.40 x 13.97 um) are drawn by layout/ludref_mirror_layout.py and layout/ludref_curv_layout.py. With both on their extracted views, `signoff sim signoff/ludref.toml BENCH --corner typical -j 1` gave the figures of the CI run of commit 777cb0a, where the two leaves were on their schematics: 3.192 us to within 1 mV of 506.97 mV with no overshoot (wake), 0.023 mV/V (line), 72.7 degrees at 344 kHz (loop, 72.4 before, with PG's wiring at 70 fF against the 40 fF estimate) and an exponent of 0.682 (curv). The tc bench gave 10.24 and 19.14 ppm/C at typical and slow_cold, and its 30 samples at typical ran from 9.5 to 49.0 ppm/C, against 9.4 to 44.7 before. The extracted netlists list their devices in another order, which likely gives each device another mismatch draw, but that was not checked. In that operating point every 6/12 copy runs with 0.91 V of VSD against 0.46 V of VDSAT, and every cascode with 1.74 V against 0.27 V.

### Split copies would have carried more than the X device

The first row drew every 6/12 copy as two 3/12 halves, placed symmetrically about the DVCC's bias in the middle. A 3/12 + 2/2 pair carries 0.5071, 0.5089 and 0.5050 of a 6/12 + 4/2 unit at typical, slow_cold and fast_hot (`signoff sim signoff/ludref_curv.toml ratio --corner typical,slow_cold,fast_hot`), because of the narrow-width effect in the kit's models. The halves would have made every copy 1 to 2 % stronger than the DVCC's X device, which is one 6/12 device, and so moved I2 away from the R3 current that the core is designed around. The row now holds whole 6/12 units in the order I1, IOUT, I1, I2, bias, IOUT, rest, I1 between two dummies, where the centroids of I1, I2 and IOUT all fall on the I2 place. The same effect sets the correction's ratio, which stays within its 2 % row with 0.1 % to spare at slow_cold, as it did on the schematic.

### One-contact gate pads were under the Metal1 area rule

`signoff run signoff/ludref_mirror.toml --only drc,lvs` found two M1.d errors at the gates of XMEP and XMES, whose one-contact pads with their via pads cover 0.075 um2 against 0.09 um2. Both now carry a 0.30 x 0.33 um pad, and the same run passed.

### The sense reset's drain was left off ISU

The same run's LVS found the drain of XMES on a net of its own. The ISU port line started at the gate of XMPN, short of the reset's drain, and it now starts at that drain.

### The lumped view refused a leaf without resistors

`make extracted` passes Magic's .ext of every leaf to layout/lumped_view.py, which stopped with "no rppd record" for ludref_mirror. The script now reads the records only when the netlist holds rppd units, and a test case covers a leaf of MOS devices alone.

### Two rules figures have no value on these leaves

rules.py prints no LU.b distance for ludref_curv, which has no N+ active outside its NWell, and no wide-metal margin for ludref_mirror, whose wide lines (the VDD rail and the substrate tie) have no neighbour within the rules' reach. `signoff run` counts a row without a value as failed, so these two rows are left out of the leaves' configurations, each with a comment. The remaining rules rows hold for both leaves, and the mirror's NMOS lie within 2.68 um of its substrate tie.

## The drawn level shifter

The first drawing tied the NWell of the 100 um pull-up XMP_WEAK with one ntap1 beside its source, and the kit's deck reported LU.a, because the far end of the device lay 100 um from that tie inside its own well. One VDD NWell now runs along the top of the cell and down both ends to the VDD ties at the bottom, so every part of the pull-up lies within about 6 um of a tie in its own well. The pull-up's thick oxide also stood closer to the row's than the 0.86 um of TGO.e, and one oxide now covers both. Both were seen with `signoff run signoff/ludref_ls.toml --only drc,lvs -D lumped=` on the first drawing.

## The drawn start-up

XMI1 was first drawn as two 1.25 um fingers against the 2 um diode XMD, and the extracted injection came out 3 to 7 % above the schematic's. It is now one 2.5 um device, and the injection agrees within 1 %. XMS2 is still drawn as four 2 um fingers beside the 1 um sense diode XMS1, and the extracted trip lies 4 % above the schematic's (0.349 against 0.336 uA at typical and 2.7 V, 0.550 against 0.530 uA at 3.6 V). Eight 1 um fingers would match exactly but would widen the cell by 17 um, about 600 um2, so the fold stays and the trip row holds the shift with margin. Both were seen with `signoff sim signoff/ludref_startup.toml trip --corner typical --at vdd=2.7,3.6`, with and without `--schematic`.

With the start-up extracted, the ramp benches' probe of XMI1's current by name finds nothing, because the extracted devices are renumbered, so start_ramp and startup_off give no value (`signoff sim signoff/ludref.toml ramp --corner typical`). The start-up's reference current can be read from node voltages on both views as (VDD - V(KA)) / 340 kOhm. In a scratch copy of the ramp deck it read 0.003 nA at typical and 0.14 nA at fast_hot once the core ran, with VREF at 506.97 and 503.75 mV as before, and 4.3 uA with the planted sense_too_weak fault. The two planted start-up faults need `make layout extracted` as their build step, and the layout then follows the patched schematic: LVS passed on both, and the wake bench at typical showed 169 mV of overshoot with the PC injector on PG.

## ludref_trim

### The first tap channel needed a track for every tap

The first drawing of the trim leaf ran the string's row 0 from left to right. The three rows that hold the 32 taps then met the level 1 pairs of the tree in the opposite order along x, so the tap wires overlapped almost everywhere. It gave every tap its own track, shared tracks would still have needed 27, and the leaf took 57.12 x 97.44 um (5,566 um2). Row 0 now runs from right to left, the taps meet the pairs in nearly the same order, and 16 tracks hold all 32 taps. The leaf takes 57.12 x 89.44 um (5,109 um2) with the same string and tree. Shown by `make layout PYTHON_EXE=$PYTHON_EXE` on both drawings, and both passed `signoff run signoff/ludref_trim.toml`.

### The leaf's step row has little margin at the resistor corners

The row trim_step_drawn drives TOP from an ideal 6.75 uA, so its step follows the sheet resistance of rppd, which the reference cancels because IOUT falls as R5 rises. It reads 2.491, 2.707 and 2.285 mV at typical, slow_cold and fast_hot against the 2.25 to 2.75 mV limits. A broken string or tree moves it far outside them (a tap shorted to its neighbour gives 0 or twice the step), which is what the row is there to catch. With the reference's own current the step is 2.535 mV at typical (trim bench). The tree carries no current, so VREF equals 200/215 of V(TOP) at code 16 to 10 uV at every corner of the leaf bench.

### The untrimmed sigma moved over its budget with the drawn string

With the trim leaf extracted, `signoff sim signoff/ludref.toml trim --corner typical -j 2` (30 samples, 1276 s on two cores of a shared machine) gave a sigma of 4.358 mV for VREF at code 16, against the 4.3 mV of the project row vref_untrimmed_sigma_budget and 4.292 mV with the schematic string in the CI run of commit 777cb0a. Every other figure of that bench holds: VREF at code 16 is 506.97 mV without mismatch as before, the trimmed samples lie within 498.82 to 501.18 mV (codes 10 to 17), and the step and range are 2.535 mV and 7.750 %. XTRIM is the last instance of ip/ludref.spice and the drawn view holds the same 430 units and 62 switches, so the samples draw the same numbers in the same order up to the trim leaf, and only the trim's own draws go to other units (the extracted netlist lists its devices in another order). The string's own share is 0.45 mV (`make shares`, the table above). Re-drawing that part of a 4.3 mV spread can move the variance of 30 samples by about 2 x 4.3 x 0.45 / sqrt(30) = 0.7 mV squared, because the sample correlation of 30 draws scatters by 1/sqrt(30), and the move seen here is 0.57 mV squared. The string is unchanged, so no fix was made in the leaf, and the row stands at 4.358 mV until the budget or the sample count is decided.

### The extracted string slows every run of the whole reference

One nominal trim run (`signoff sim signoff/ludref.toml trim --corner typical --samples 0 -j 1`, commit 6765abe) took 189 s with the trim leaf's lumped view, against 152 s for a scratch copy that simulated the trim from its schematic, both runs side by side on a shared machine. The view holds 1,501 capacitors. Most of them couple string nodes to one another (the units' bodies and heads face their neighbours along the row and across the rows), so the string's nodes form a mesh in the matrix where the schematic has a chain. A scratch copy of the view with every coupling split onto VSS took 163 s against 194 s for the view as made, again side by side. signoff accepts such a view, because it keeps all of Magic's capacitance, but the split belongs in layout/lumped_view.py, where it would change every leaf's view, so the leaf was left as drawn. With the trim and tc benches at about 33 runs each, this adds roughly a fifth to their CPU time in CI.

## The whole IP drawn

layout/ludref_top.py places the seven leaves (the shifter six times) in the top cell ludref, 221.16 x 269.63 um (0.0596 mm2), and wires them by listed coordinates: vertical runs on Metal4, horizontal runs on Metal5, and only Metal5 over the core, whose resistor rows use Metal4. The first drawing passed the kit's LVS of the whole IP (1406 devices and 10 ports) and its DRC, and `signoff run signoff/ludref_top.toml -j 3` ended in SIGNOFF PASS with the wake-up of the whole extracted IP at 3.227, 3.264 and 3.594 us, against 3.19, 3.26 and 3.60 us with only the leaves extracted. The DVCC's track packer gave way to trunks and tracks listed per net in layout/dvcc_layout.py. The listed values are the ones that the packer had chosen, and the GDS is the same to the last shape (an XOR of both drawings on every layer was empty).

The 0.04 mm2 aim is out of reach with this core and DVCC. They take 0.034 mm2 of their own, the six shifters are each as wide as their 100 um pull-up, and the wiring channels between the leaves take about 0.005 mm2.

### A leaf's fault built the top cell

The first `make extracted` also extracted the top cell. In the planted fault that draws ludref_curv's copy as a whole unit, the correction grew 9 um taller, reached the start-up in the top cell, and the top cell's extraction found VDD shorted to VSS, so the fault's build failed in place of its row (`.ci/run` on a clean clone of commit eddaaea, signoff/ludref_curv.toml). The top cell is now drawn by `make top` and extracted by `make extracted-top`, which no leaf's fault calls, and layout/ludref_top.py refuses a floorplan whose leaves overlap.

### The ramp rows lost their probe on the drawn start-up

benches/ramp_run.spice reads the injector's current as `@n.xdut.xstartup.xmi1.nsg13_hv_nmos[ids]`. Magic names its devices X0, X1 and so on, so the ramp benches gave no value for start_ramp, startup_off and their VDDD-late rows once the start-up was drawn. layout/lumped_view.py now gives each MOS device its schematic name where exactly one schematic device has its terminals and size. `signoff sim signoff/ludref.toml ramp --corner typical` on commit 77ac5ff then read startup_off at 1.9e-05 nA, as on the schematic.

### The VDDD-late ramp stopped again at slow_cold

With every leaf extracted, the VDDD-late ramp at slow_cold stopped at 3.678 us with "Timestep too small" in an npn13G2 unit of the core, as it had at 100 ns steps before (`.ci/run` on a clean clone of commit eddaaea). While VDDD is late, EN is low and the core's units sit at zero current at -40 C as VDD rises. Copies of the run folder's deck, and of the crossing slow_cold_high's deck from the crossings run below, gave:

| Deck | 50 ns | 40 ns | 30 ns | 40 ns, cshunt 1e-17 F | 40 ns, gmin 1e-11 S |
| --- | --- | --- | --- | --- | --- |
| slow_cold | stops at 3.678 us | 508.31 mV | stops at 3.681 us | 508.31 mV | 508.37 mV |
| slow_cold_high | | stops at 2.793 us | 508.34 mV | stops at 2.793 us | 508.41 mV |

A shorter step is no cure, because the stop moves from one corner to another. The ramp benches now run at 40 ns steps with gmin at 1e-11 S, which ran through at slow_cold and at all four crossings (the table below) and moves VREF by under 0.07 mV, against the rows' 460 to 540 mV limits. The start-up current once running is the same to three digits.

### The untrimmed spread with every leaf extracted

With every leaf extracted, the 30 samples of the same CI run gave a sigma of 3.72 mV for VREF at code 16 (mean 506.43 mV), against 4.29 mV with the schematic leaves and 4.36 mV with only the trim leaf extracted. The circuit did not change. Each extracted leaf lists its devices in its own order, so the samples hand their draws to other units, and a sigma over 30 samples scatters by about 13 % between draws. The box TC over the same samples gives 53.1 ppm/C mean plus three sigma (limit 120 ppm/C).

### The drawn start-up overshoots at ss, -40 C and 3.6 V

At the crossing slow_cold_high, the wake-up of the reference with every leaf extracted overshoots by 18.7 mV and settles in 3.26 us, and the re-enable by 8.7 mV (`make crossings JOBS=8` on commit 0737d19), where the same crossing gave no overshoot and 2.31 us with the start-up on its schematic. The three sign-off corners still settle from below. Scratch runs of `signoff sim crossings/ludref_crossings.toml wake --corner slow_cold_high` on copies of commit f857b76, which holds the same circuit, isolated the drawn start-up:

| Change in the copy | Wake-up overshoot |
| --- | --- |
| none | 18.7 mV |
| the start-up on its schematic | 0 mV (2.34 us) |
| the schematic's XMS2 split into four 2 um devices, as drawn | 0 mV (2.30 us) |
| the drawn start-up without the 40 capacitors on SUG | 11.8 mV |
| the drawn start-up without the 38 capacitors on SUGB | 18.0 mV |
| XMS2 widened from 8 to 10 um, drawn and extracted (first attempt at a fix) | 42.3 mV |

So the fold of the sense switch is not the cause, and about a third comes from the 22 fF of wiring on SUG, against the 4 fF that the schematic's wire load had assumed. The wider sense switch, which ends the injection earlier, made the peak larger, so the hand-over is not simply too late. The cause was not found within this work. The peak stays open in signoff/pending with its figure, and the 10 mV budget at every crossing is not met at this one.

## Crossings with every leaf drawn

`make crossings JOBS=8` on commit 0737d19 ran every bench at the four crossings with every leaf on its lumped extracted view, in 1251 s on 8 cores. Its VDDD-late ramp stopped at slow_cold_high (the note above), so the ramp and ramp_late benches were run again at all four crossings with gmin raised (`signoff sim crossings/ludref_crossings.toml ramp ramp_late` with the same corners, on the working copy of commit f857b76 with the change of the next commit), and the table takes those two benches from that run. The circuit is the same in both.

| Crossing | Code | VREF trimmed (mV) | VREF code 16 (mV) | Box TC (ppm/C) | Alpha | Line (mV/V) | Wake (us) | Wake overshoot (mV) | Re-enable (us) | Re-enable overshoot (mV) | Brown-out, 1 us back (us) | Brown-out overshoot, 1 us back (mV) | Brown-out, 10 us back (us) | Brown-out overshoot, 10 us back (mV) | Sampling dip (mV) | Sampling recovery to 1 mV (us) | Ramp VREF (mV) | Start-up (nA) | Ramp VREF, VDDD late (mV) | Start-up, VDDD late (nA) | IQ (uA) | IPD (nA) | IPD, VDDD lost (nA) | Loop crossover (kHz) | PM reference (deg) | PM X (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 12 | 499.52 | 509.72 | 18.9 | 0.681 | 0.035 | 3.26 | 18.7 | 2.53 | 8.7 | 2.75 | 0.0 | 0.51 | 5.2 | 270.4 | 2.30 | 508.40 | 3.7e-09 | 508.40 | 3.7e-09 | 33.22 | 0.06 | 0.07 | 454 | 68.7 | 88.5 |
| fast_hot_low | 14 | 500.18 | 505.23 | 18.3 | 0.685 | 0.011 | 4.39 | 0.0 | 4.37 | 0.0 | 3.97 | 0.0 | 0.95 | 0.0 | 268.5 | 1.84 | 503.77 | 3.1e-02 | 503.77 | 3.1e-02 | 38.41 | 4.72 | 4.30 | 230 | 76.7 | 88.0 |
| slow_cold_bcs | 14 | 500.17 | 505.23 | 18.0 | 0.685 | 0.037 | 2.69 | 0.0 | 2.59 | 0.0 | 2.14 | 0.0 | 0.33 | 3.3 | 268.4 | 1.66 | 504.90 | 3.4e-09 | 504.90 | 3.4e-09 | 39.18 | 0.05 | 0.07 | 474 | 70.0 | 89.1 |
| fast_hot_wcs | 12 | 499.53 | 509.73 | 18.8 | 0.680 | 0.009 | 4.33 | 0.0 | 3.75 | 0.0 | 3.86 | 0.0 | 0.93 | 6.3 | 272.1 | 2.47 | 509.88 | 3.2e-02 | 509.88 | 3.2e-02 | 32.57 | 5.77 | 5.34 | 221 | 75.9 | 87.5 |

Against the crossings with only the core and DVCC drawn, every figure is within a few per cent except at slow_cold_high. There the wake-up now overshoots by 18.7 mV, against the 10 mV budget, and settles in 3.26 us in place of 2.31 us, the re-enable overshoots by 8.7 mV, and the brown-out with a 1 us return takes 2.75 us in place of 1.39 us (the note on the drawn start-up above). The other three crossings hold the peak budget. The 3 us wake-up is met at slow_cold_bcs only. Every figure other than that peak is inside the specification's limit for it.

## CI time with every leaf drawn

The clean-clone CI run of commit f3274d9 passed every row, and all nine configurations ended in SIGNOFF PASS, but it took 3065 s on 8 cores of this shared machine: 2427 s for the spec check of signoff/ludref.toml and 592 s for its four planted faults, with the seven leaves' configurations on one core and the top cell's on two beside them (both chains ended before the spec check did). The spec check's run folders hold 19,167 s of runs, of which the tc bench's 33 runs take 6,306 s and the trim bench's 4,552 s, against 7,569 CPU seconds for the whole spec check of commit 7943827 on the machine of that CI run.

Two measurements on this machine split the difference. A nominal trim run of commit d0458a5 (`signoff sim signoff/ludref.toml trim --corner typical --samples 0 -j 1`) took 125 s on an idle machine, against 81 to 87 s a corner on the machine of the CI run of commit 3107ba5, so this machine is about 1.5 times slower. Side by side, the nominal tc run took 208 s of CPU with every leaf extracted and 175 s with the core and DVCC alone, so the drawn leaves add about a fifth. Most of each run is its operating points: every one starts with gmin stepping and takes 15 to 20 s, and nodesets from a saved solution made it slower (71 s), so the remedy was not found here. The CI time stays open in signoff/pending.
