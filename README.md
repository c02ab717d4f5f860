# Ludref

Ludref is a 500 mV sub-bandgap voltage reference for IHP SG13G2. It feeds the on-chip A/D converter of a battery-powered chip that switches it off between conversion bursts, so it wakes to within 1 mV of its final value in well under 10 us. It runs from a 2.7 to 3.6 V supply (VDD) over -40 to 125 C, takes its enable and a 5-bit trim code from the 1.2 V core logic (VDDD), and drives the 2 pF sampling input of the converter.

A CMOS differential voltage current conveyor (DVCC) takes the place of the error amplifier. It forces V(X) = V(Y1) - V(Y2) across R3, and its X current is copied by a cascoded PMOS mirror into the two core branches (I1 = 3 I towards Q1, I2 = I into R1, R2 and Q2) and, with two units (IOUT = 2 I), into the output string R5, whose segments are two units in parallel. The delta-VBE is set by the current ratio of Q1 (8 units) and Q2 (92 units), so no matched Rx is needed, and VREF = IOUT x R5 at the tap that the trim code selects. A curvature correction makes Q1's current grow with temperature: ludref_curv adds half a mirror unit to I1, and the string RC from Y1 to VSS takes V_BE1 / RC back out of it, so Q1 carries 3.5 I - V_BE1 / RC and the ratio that sets delta-VBE gains the convex term that cancels most of the V_BE bow. The technique follows "A New Bandgap Voltage Reference Circuit using CMOS Differential Voltage Current Conveyor" (Electrical Review, 2014), sections "Bandgap core circuit analysis" and "Circuit design".

The DVCC, mirror and core form a self-biased loop that also has a state with no current, so a start-up injects current until the core conducts. A reference current from an rppd at VDD, less eight copies of the mirror's sense branch, drives injectors on the mirror's gate line PG and its cascode bias PC. The injection therefore fades to zero short of the operating point, and the loop finishes from below without overshoot. A latch then cuts the reference current, so the start-up draws nothing while the core runs. It is armed again by EN and by every return of VDD from a brown-out, through a run memory that only the running core charges. While EN is low, the DVCC's fold and tail nodes are grounded, so every wake-up starts from the same state.

```
               VDDD                          VDD
                |                             |
 EN ------> [ls] ----- EN, ENB ---------------+-----------------+
 T<4:0> --> [ls x5] -- T, TB -----------------|--------+        |
                                              |        |        |
            +-------------+   PG, PC   +------+------+ |   +----+----+
            |    dvcc     |----------->|   mirror    | |   | startup |
            | pairs A, B  |<----IB-----| I1 I2 IOUT  |-ISU>|PG and PC|
            |  X device   |            +--+---+---+--+ |   +---------+
            +--+--+---+---+               |   |   |    |
          Y1   |  |   | X, XS          I1 |I2 |   |IOUT|
               v  v   v                   v   v   v    v
            +-------------------------------+  +---------+
            | core: Q1 (8 units), Q2 (92),  |  |  trim   |--> VREF
            | R1, R2, R3, RC   <- curv 0.5 I|  | R5 taps |    2 pF
            +-------------------------------+  +---------+
```

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| VDD | supply | 2.7 to 3.6 V |
| VDDD | supply | 1.08 to 1.32 V core logic supply, may be absent |
| VSS | supply | ground |
| EN | input, VDDD logic | high enables the reference; low, or VDDD absent, powers it down |
| T4..T0 | input, VDDD logic | trim code, 16 is nominal, one step is 0.5 % (2.5 mV) |
| VREF | output | 500 mV after trim, for a 2 pF load |

## Results

The datasheet for integrators is [doc/datasheet.md](doc/datasheet.md). Every figure below comes from one CI run: `.ci/run` on a clean clone of commit c4addc7 on 2026-12-26, with an empty HOME, which took 976 s on 8 cores. `signoff run signoff/ludref.toml` ended in SIGNOFF PASS with 36 of 36 spec items met in 679 s, and the three planted circuit faults were caught in 234 s. signoff/ludref_core.toml and signoff/ludref_dvcc.toml both ended in SIGNOFF PASS.

In every bench of the whole reference, ludref_core and ludref_dvcc are simulated from the project's lumped view of the netlists that signoff extracts from their layouts (capacitance only), and the level shifters, mirror, start-up, trim and curvature correction are simulated from their schematics with estimated wire loads. signoff's own table calls such a mixed run "on the schematic" and lists the five schematic blocks in a note. The mismatch rows use 30 fixed-seed samples at the typical corner on the same mixed netlist. The model rows compare the Verilog-A model, fitted at each corner, with that netlist.

| Row | Limit | typical | slow_cold | fast_hot | Status |
| --- | --- | --- | --- | --- | --- |
| function_typical: VREF after trim | 498 to 502 mV | 499.41 (code 13) | | | met |
| vref_trimmed: VREF after trim, 27 C, 3.3 V | 498 to 502 mV | 499.41 (code 13) | 499.56 (code 12) | 500.22 (code 14) | met |
| vref_trimmed_mismatch: 30 samples | 498 to 502 mV | 498.83 to 501.20 (codes 10 to 16) | | | met |
| vref_untrimmed: VREF at code 16 | reported | 507.01 | 509.76 | 505.27 | reported |
| vref_untrimmed_sigma: 30 samples | reported | 3.92 mV | | | reported |
| vref_untrimmed_sigma_budget: 30 samples | at most 4.3 mV | 3.92 mV | | | met |
| trim_step | 2.25 to 2.75 mV | 2.535 | 2.549 | 2.526 | met |
| trim_range | at least 7.5 % | 7.750 | 7.750 | 7.750 | met |
| tc_box: -40 to 125 C after trim | at most 60 ppm/C | 10.5 | 19.0 | 18.8 | met |
| tc_box_mismatch: mean plus 3 sigma, 30 samples | at most 120 ppm/C | 49.2 (samples 10.5 to 41.0) | | | met |
| tc_box_stretch | at most 25 ppm/C | 10.5 | 19.0 | 18.8 | met, stretch |
| tc_box_budget: the correction's budget | at most 20 ppm/C | 10.5 | 19.0 | 18.8 | met |
| curv_strength: exponent of Q1's current, -40 to 125 C | 0.580 to 0.785 | 0.682 | 0.681 | 0.685 | met |
| line_regulation: 2.7 to 3.6 V | at most 2 mV/V | 0.030 | 0.042 | 0.018 | met |
| iq: enabled, 27 C, 3.3 V | at most 40 uA | 35.76 | | | met |
| ipd: powered down, 125 C, 3.6 V | at most 100 nA | | | 4.94 | met |
| wake_time: EN to within 1 mV, 2 pF | at most 10 us | 4.63 | 4.38 | 5.99 | met |
| wake_time_stretch | at most 3 us | 4.63 | 4.38 | 5.99 | missed, stretch |
| start_ramp: VREF at code 16 after a 10 us VDD ramp | 460 to 540 mV | 507.01 | 508.34 | 503.78 | met |
| startup_off: start-up current once running | at most 10 nA | 3.1e-7 | 3.1e-11 | 8.9e-4 | met |
| pm_reference_loop | at least 55 deg | 72.9 | 71.6 | 74.1 | met |
| pm_x_loop | at least 55 deg | 88.8 | 89.2 | 87.9 | met |
| model_agreement: model against transistors, -40 to 125 C | at most 1 mV | 0.040 | 0.037 | 0.033 | met |
| toggle_full_battery_cold: EN low then high, ss, -40 C, 3.6 V, VDDD 1.08 V | 460 to 540 mV | | 508.38 | | met |
| toggle_off_full_battery_cold: VREF with EN low | at most 5 mV | | 0.003 | | met |
| toggle_trim_down_full_battery_cold: code 16 to 15 | 2.25 to 2.75 mV | | 2.542 | | met |
| toggle_trim_up_full_battery_cold: code 15 to 16 | 2.25 to 2.75 mV | | 2.542 | | met |
| start_ramp_vddd_late: VDDD, EN and T4 raised 20 us late | 460 to 540 mV | 507.01 | 508.34 | 503.78 | met |
| startup_off_vddd_late | at most 10 nA | 3.1e-7 | 3.1e-11 | 8.9e-4 | met |
| start_ramp_vddd_late_low_battery_hot: fast_hot at 2.7 V | 460 to 540 mV | | | 503.76 | met |
| ipd_vddd_absent: VDD current, VDDD never raised | at most 100 nA | | | 4.77 | met |
| ipd_vddd_lost: VDDD and EN removed while running, 2.7 and 3.6 V | at most 100 nA | | | 3.44, 4.72 | met |
| running_line, running_wake, running_curv, running_noise, running_psrr: V(X) | 0.5 to 0.9 mV | 0.684 | 0.687 | 0.680 | met |
| running_loop, running_lone_dvcc: V(X) | 0.5 to 0.9 mV | 0.651 | 0.655 | 0.646 | met |
| model_box: box TC of the model | at most 60 ppm/C | 10.4 | 19.2 | 18.8 | met |
| model_settle: wake-up of the model | at most 10 us | 4.88 | 5.03 | 5.54 | met, stretch |
| noise_integrated: 10 Hz to 100 kHz | reported | 95.9 uV | 81.3 uV | 117.9 uV | reported |
| psrr_dc, psrr_1khz, psrr_100khz, psrr_1mhz | reported | 90.2, 75.4, 36.1, 29.5 dB | 87.4, 75.6, 36.2, 29.3 dB | 93.9, 74.9, 36.1, 29.8 dB | reported |
| zout_dc, zout_1mhz | reported | 85.5, 53.6 kOhm | 91.6, 51.8 kOhm | 82.0, 55.9 kOhm | reported |
| sampling_dip, sampling_recovery, sampling_recovery_fine: a discharged 2 pF connects to VREF | reported | 270.8 mV, 2.01, 2.86 us | 269.4 mV, 2.36, 3.37 us | 271.3 mV, 1.73, 2.46 us | reported |
| running_sampling: V(X) | 0.5 to 0.9 mV | 0.684 | 0.687 | 0.680 | met |

In commit 338e37c IOUT takes two mirror units and every segment of R5 is two units in parallel, which halves the output resistance and keeps VREF, its step and its range. The corner rows of the trim, tc, line, psrr, curv, wake, ramp, ramp_late, vddd, loop, noise, toggle, supply and sampling benches were run again on that commit with `signoff sim signoff/ludref.toml BENCH --corner typical,slow_cold,fast_hot -j 3 --samples 0` (toggle at slow_cold, supply at typical and fast_hot, and vddd at fast_hot on commit 07e9a54, whose deck holds its step to 20 ns), the 30 mismatch samples with `signoff sim signoff/ludref.toml trim --corner typical --samples 30`, and the model rows on commit 09069e9, which holds the same circuit. Those rows show the new figures, on the same mixed netlist, and every other row, such as tc_box_mismatch, is from the CI run above. The sampling rows are the project's own and reported only: a discharged 2 pF connected to VREF, its lowest VREF and the time from the switch's edge until VREF stays within 1 mV and 0.1 mV of its value before.

The noise densities at 10 Hz, 1 kHz and 100 kHz and the output impedance at 1 and 100 kHz are reported rows too, and the datasheet lists them. The rows from vref_untrimmed_sigma_budget down are the project's own: the spread budget, the level shifters' hardest flip, start-up and power-down with VDDD late, absent or lost, a check in every DC bench that the self-biased loop is in its running state and not in its zero-current state, the model's own box TC and wake-up, the correction's box TC budget and strength, and the reported noise and supply figures. The supply current is 35.76 uA with the second IOUT unit, 0.24 uA under the 36 uA that the plan budgets for the faster wake-up and inside the 40 uA limit, and that budget stands in signoff/pending.

The wake bench also prints the peak of VREF after EN rises: 672 mV at typical, 563 mV at slow_cold and 634 mV at fast_hot (wake bench on commit 338e37c). The peak grows with the supply, because the start-up injector's gate follows VDD, and reaches 845 mV at ss, -40 C and 3.6 V in the crossings run (doc/design_notes.md). VREF must not be used before the wake-up time has passed.

### Before and after trim

The 30 mismatch samples of the trim bench give these figures at 27 C and 3.3 V, from `signoff sim signoff/ludref.toml trim --corner typical --samples 30` on commit 338e37c.

| VREF | Mean | Sigma | Range |
| --- | --- | --- | --- |
| untrimmed, code 16 | 507.54 mV | 3.92 mV | 500.97 to 514.76 mV |
| after trim | 500.15 mV | 0.81 mV | 498.83 to 501.20 mV (codes 10 to 16) |

Code 16 can be corrected from 465 to 543 mV, and the untrimmed corner means (505.27 to 509.76 mV) lie near the middle of that reach, so every corner keeps more than eight sigma of margin to either end. The spread depends on the draw. Commit 338e37c, whose mirror and string hold more devices and so draw their mismatch in another order, gives 3.92 mV over the default seeds. Commit c4addc7 gave 4.04 mV over the same seeds (the CI run above) and 3.38 mV with `--seed 2` (`signoff sim signoff/ludref.toml trim --corner typical --samples 30 --seed 2`). Commit 698548e, whose lumped view still held the dummy units and so drew its mismatch in another order, gave 3.29 and 3.65 mV over the same seeds, against 3.45 mV for the first circuit in the CI run of commit 05cb55d. The same seeds with every block on its schematic give 4.23 mV (the all row of `make shares` on commit 698548e, VREF at code 16 from the line bench's operating point).

![VREF after trim against temperature](doc/vref_temperature.png)

![VREF after EN rises](doc/wake.png)

Both plots are drawn by `make plots` (doc/plots.py) from the tc and wake folders of the same CI run, with the extracted core and DVCC. The temperature sweep runs at each corner's supply after a trim at 27 C and 3.3 V, and the wake-up runs at code 16. The curvature correction leaves a residual bow of about 0.7 mV at typical and a tilt at slow_cold and fast_hot, which comes from the HBT corners' shift of V_BE and which the R5 trim cannot remove.

The corners are typical (tt, 3.3 V, 1.2 V, 27 C), slow_cold (ss, wcs, 2.7 V, 1.08 V, -40 C) and fast_hot (ff, bcs, 3.6 V, 1.32 V, 125 C). Trim figures are taken at 27 C and 3.3 V at each corner. Rows that name one corner are judged there only. The stretch rows gate nothing. The four crossings that these corners leave out are run by `make crossings`, outside CI, and their table is in doc/design_notes.md.

Every MOS device is drawn at or above the lengths at which the process specification rates sg13_hv for 3.3 V of VGS (0.6 um NMOS, 0.5 um PMOS, its HV-NMOS and HV-PMOS sections). Gate-source voltages still reach 3.6 V at a full battery, 0.3 V above that rating, which a longer channel does not remove. Q2's 92 units carry about 15 nA each and run near 0.55 V at 27 C and 0.38 V at 125 C (the core bench's circuit at 3.44 uA, scratch run), below the 0.65 V from which the kit's npn13G2 model was fitted, so the figures at high temperature rest on an extrapolation of that model. The core's npn13G2 units run with self-heating off (selft=0), which moves VREF by 0.02 mV.

## Layout

ludref_core and ludref_dvcc are drawn from the kit's PCells by one script. `make layout` runs layout/ludref_gds.py with the klayout module of `PYTHON_EXE` and writes build/gds/ludref_core.gds and build/gds/ludref_dvcc.gds, which are never committed. The core takes its unit counts and sizes from ip/ludref_core.py, and the DVCC (layout/dvcc_layout.py) reads every device's W, L and ng from ip/ludref_dvcc.spice, so a size change redraws a cell when you run the script again. `make layout-png` draws the two pictures below from the GDS.

![Layout of ludref_core](doc/ludref_core_layout.png)

In the core, the 100 npn13G2 units of Q1 and Q2 sit on the left in a 10 x 10 common centroid, with Q1 on eight places in a point-symmetric cluster at the centre, inside a ring of 44 dummy units whose collector, base and emitter are on VSS. R1, R2 and RC are interleaved on the right in 12 rows of 56 units of the 1 x 2.6 um rppd, with a dummy unit on VSS at each end of every row. The R1 and RC places are mirrored through the centre, so the centroids of R1, R2 and RC coincide. R2 hops on Metal2, R1 on Metal3 and RC on Metal4, and RC's top end crosses the bipolar array on Metal4 to the Y1 bus. R3 stands alone at the lower right, and a substrate ring surrounds each group.

![Layout of ludref_dvcc](doc/ludref_dvcc_layout.png)

The DVCC's rows hold, from the top, the X device with its cascode, the tails, the cascode-bias copy and the PG switch beside the NMOS cascodes, then the load mirror, pair A and pair B, the folded sinks, and the degeneration resistors beside the compensation cap.

| Group | Arrangement |
| --- | --- |
| Pair A, pair B | each a common-centroid quad (ABBA) of half devices with a dummy at each end, in an NWell tie ring (pair A's well on its tail node SA) inside a substrate guard ring |
| Sinks | XMN1 and XMN2 as an ABBA quad of half devices, with the bias diode XMNB's halves at both ends and a dummy beyond each |
| Degeneration | XRN1 and XRN2 from 16 segments each (w = 1 um, l = 24 um), interdigitated and mirrored about the middle of the row, with XRNB's 24 segments split between the two ends and a dummy segment at each end |
| Load mirror | XMPL1 and XMPL2 as an ABBA quad of half devices with dummies, in an NWell tie ring inside a substrate guard ring |

Every port of both cells is a label on its metal in the top cell. Each cell has a configuration of kind analog with the three corners, the kit's DRC, LVS and one row on the cell alone. The figures come from the same CI run, on the extracted layouts.

| Item | ludref_core | ludref_dvcc |
| --- | --- | --- |
| Area | 221.16 x 91.38 um (20,210 um2) | 116.65 x 135.07 um (15,756 um2) |
| DRC, the kit's deck | no violation | no violation |
| LVS | 769 devices and 4 ports match | 24 devices and 11 ports match |
| Wiring capacitance in the lumped view | 1148 fF (1201 fF in Magic's netlist) | 769 fF (789 fF) |
| Rows, typical / slow_cold / fast_hot | core_vref16: 507.85 / 509.38 / 504.44 mV (465 to 543 mV), core_balance_points: 1 / 1 / 1 | pm_x_loop_drawn: 88.9 / 89.2 / 87.9 deg (at least 55) |
| LU.b, largest distance of N+ outside NWell to a tie | 2.10 um (at most 20) | 8.03 um (at most 20) |
| Wide-metal spacing, smallest margin over the rule | 0.10 um (Metal4, 0.34 against 0.24 um), 0 breaks | 0.26 um (Metal1, 0.48 against 0.22 um), 0 breaks |
| Planted fault | X label on the VSS net, caught by LVS | none |

The core's row (benches/core.sp) feeds I into Y2 and X and 3.5 I into Y1 from bench sources with 100 MOhm of source impedance, finds the current at which V(Y1) - V(Y2) = V(X), as the DVCC forces it, and multiplies that current by 200 trim units, the R5 of code 16. It reads 1 to 3 mV from the whole reference at code 16, whose DVCC offset and mirror it leaves out. The same sweep from 0.05 to 8 uA, with a second one from 1 to 50 nA that covers the leakage currents of the zero-current state at 125 C, counts the currents at which the core balances (core_balance_points), which must be one, so the RC string gives the loop no state beside zero and running. The DVCC's row (benches/dvcc_xloop.sp) holds Y1 and Y2 at their operating voltages through 10 kOhm, loads X with R3 and PG with gates of the mirror's sizes, makes IB and PC from kit devices as the mirror does, and breaks the X loop between X and XS.

The two rule rows come from layout/rules.py, the project's own measurement of the kit's LU.b rule (every part of an N+ area outside an NWell within 20 um of a substrate tie) and of the spacing beside wide lines on Metal1 to Metal5 and TopMetal2. It runs as a command bench with no corners on each drawn leaf, prints the worst case and where it lies, and its pytest cases build small layouts in the test.

Magic writes each rppd unit's body as a net of its own, held only by capacitance, which made the whole reference several times slower to simulate than its schematic. `make extracted` runs `signoff extract` on each drawn leaf and layout/lumped_view.py, which splits every body's capacitance between its unit's two terminals and writes build/lumped/CELL.spice. signoff signs off on that view through the `extracted` key, after matching it against the schematic, and every bench of the whole reference simulates it (doc/design_notes.md).

## Model

model/ludref.va is a Verilog-A model for OpenVAF with the pins of ludref, with no events. It solves the core's equations (V_BE of the units with their curvature and their collector-substrate leakage, delta-VBE across R1, the curvature correction's copy KC and string RC, the DVCC's offset, the mirror's copies and the trim tap) and wakes up through onset lags, a second-order stage and a kick stage for the overshoot. The model bench (benches/model.py) fits its parameters at each corner from runs of the core with its RC string, the trim string and the lone DVCC with its mirror and ludref_curv, and of the wake-up waveform, with the fit in ludref/modelfit.py. It then compiles the model and compares it with the whole reference at the transistors' trimmed code every 5 C from -40 to 125 C. The fitted parameters, how to use the model and the long record are in the datasheet. The planted circuit fault of 93 in place of 103 units of R1 in the core's generator raised the model's box TC to 141.8, 159.8 and 130.2 ppm/C at the three corners in the same CI run (the transistors gave 141.6, 159.6 and 130.0 ppm/C), and model_box caught it. The planted fault that draws ludref_curv's copy as a whole unit lowered the exponent of Q1's current to 0.524 to 0.527, and curv_strength caught it.

## Building and testing

You need ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3, a Python with the klayout module in `PYTHON_EXE` (.ci/run installs klayout into python3 where none is given), Magic, Netgen and KLayout, and the `signoff` command, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failing item stands in signoff/pending.

```
make             # installs the Python packages, draws both leaves and runs every bench at the typical corner
make layout      # draws build/gds/ludref_core.gds and build/gds/ludref_dvcc.gds
make extracted   # extracts both leaves and writes their lumped views in build/lumped/
make layout-png  # draws doc/ludref_core_layout.png and doc/ludref_dvcc_layout.png from them
make test        # draws the layouts, runs the pytest cases, then signoff run on every configuration in signoff/
make crossings   # the benches at the four crossings, outside CI
make shares      # the untrimmed spread split by device group, outside CI
make plots       # draws the datasheet plots from the last sign-off run
make record      # the model at every code, both supply ends and 1 C steps, from the last run's parameters
```

`make test` is what CI runs. The CI run above took 976 s on 8 cores, and the CI run of commit b50e8b0, which gave the same figures, 924 s, both inside the 1200 s that keeps a 2-core machine within CI's two hours. You need OpenVAF as `openvaf` for the model.

`make crossings` runs the trim, tc, curv, line, wake, ramp, ramp_late, supply, vddd and loop benches at the four crossings of process, passives, supply and temperature that the corners leave out (crossings/ludref_crossings.toml), with the drawn leaves extracted, and prints a table of their figures. `make shares` reruns the 30 mismatch samples with the kit's per-instance mismatch switch off outside one device group at a time. The last results of both are in doc/design_notes.md.

## Layout of the repository

| Path | Contents |
| --- | --- |
| ip/ | one subcircuit a file; ludref_core.spice and ludref_trim.spice are typed out by the scripts beside them |
| layout/ | the GDS generator of the drawn leaves, the lumped extracted view, the rule measurement and the layout picture script |
| benches/ | ngspice decks, the Python commands of the trim, tc and model benches, the spread share script, and ludref.benches.toml, the library, simulator options and bench list that signoff/ludref.toml and the crossings both include |
| ludref/ | measurement code: box TC, settling time and peak, trim-code search, the model's parameter fit, compile and card, the ngspice session |
| model/ | the Verilog-A model and the script of its long record |
| tests/ | pytest cases (inputs in tests/cases/) and planted faults (tests/faults/) |
| crossings/ | the configuration and table script of the crossings run, outside CI |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet, design notes, the plan review, the plot script and the pictures |
