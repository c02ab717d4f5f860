# Ludref

Ludref is a 500 mV sub-bandgap voltage reference for IHP SG13G2. It feeds the on-chip A/D converter of a battery-powered chip that switches it off between conversion bursts, so it wakes to within 1 mV of its final value in well under 10 us. It runs from a 2.7 to 3.6 V supply (VDD) over -40 to 125 C, takes its enable and a 5-bit trim code from the 1.2 V core logic (VDDD), and drives the 2 pF sampling input of the converter.

A CMOS differential voltage current conveyor (DVCC) takes the place of the error amplifier. It forces V(X) = V(Y1) - V(Y2) across R3, and its X current is copied by a cascoded PMOS mirror into the two core branches (I1 = 3 I towards Q1, I2 = I into R1, R2 and Q2) and, with two units (IOUT = 2 I), into the output string R5, whose segments are two units in parallel. The delta-VBE is set by the current ratio of Q1 (8 units) and Q2 (92 units), so no matched Rx is needed, and VREF = IOUT x R5 at the tap that the trim code selects. A curvature correction makes Q1's current grow with temperature: ludref_curv adds half a mirror unit to I1, and the string RC from Y1 to VSS takes V_BE1 / RC back out of it, so Q1 carries 3.5 I - V_BE1 / RC and the ratio that sets delta-VBE gains the convex term that cancels most of the V_BE bow. The technique follows "A New Bandgap Voltage Reference Circuit using CMOS Differential Voltage Current Conveyor" (Electrical Review, 2014), sections "Bandgap core circuit analysis" and "Circuit design".

The DVCC, mirror and core form a self-biased loop that also has a state with no current, so a start-up injects current until the core conducts. A reference current from an rppd at VDD, less eight copies of the mirror's sense branch, drives injectors on the mirror's gate line PG and its cascode bias PC. The injection therefore fades to zero short of the operating point, and the loop finishes from below without overshoot. A latch then cuts the reference current, so the start-up draws nothing while the core runs. It is armed again by EN, and, through a run memory that only the running core charges, by VDD's return from a brown-out as long as the benches' dip of 10 us at 0.3 V. A shorter dip can leave the reference off, so toggle EN after any dip of VDD below 2.7 V. While EN is low, the DVCC's fold and tail nodes are grounded, so every wake-up starts from the same state.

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

The datasheet for integrators is [doc/datasheet.md](doc/datasheet.md). Every figure below comes from one CI run: `.ci/run` on a clean clone of commit f3274d9 on 2026-12-26, with an empty HOME, which took 3065 s on 8 cores of a shared machine (see Building and testing for the time). `signoff run signoff/ludref.toml` ended in SIGNOFF PASS with 55 of 55 spec items met in 2427 s, and the four planted circuit faults were caught in 592 s. The configurations of the seven leaves and of the top cell in signoff/ all ended in SIGNOFF PASS.

In every bench of the whole reference, every leaf (the core, DVCC, mirror, correction, start-up, trim string and level shifters) is simulated from the project's lumped view of the netlist that signoff extracts from its layout (capacitance only), so signoff's table calls every row extracted. The mismatch rows use 30 fixed-seed samples at the typical corner on the same netlist. The model rows compare the Verilog-A model, fitted at each corner, with that netlist. The wiring between the leaves is simulated once, in the wake-up row of the top cell's own configuration (see Layout).

| Row | Limit | typical | slow_cold | fast_hot | Status |
| --- | --- | --- | --- | --- | --- |
| function_typical: VREF after trim | 498 to 502 mV | 499.37 |  |  | met |
| vref_trimmed: VREF after trim, 27 C, 3.3 V | 498 to 502 mV | 499.37 | 499.52 | 500.18 | met |
| trim_step | 2.25 to 2.75 mV | 2.535 | 2.548 | 2.526 | met |
| trim_range | at least 7.5 % | 7.749 | 7.747 | 7.750 | met |
| vref_untrimmed: VREF at code 16 | reported | 506.97 | 509.72 | 505.23 | reported |
| tc_box: -40 to 125 C after trim | at most 60 ppm/C | 10.2 | 19.1 | 18.4 | met |
| tc_box_stretch | at most 25 ppm/C | 10.2 | 19.1 | 18.4 | met, stretch |
| tc_box_budget: the correction's budget | at most 20 ppm/C | 10.2 | 19.1 | 18.4 | met |
| curv_strength: exponent of Q1's current, -40 to 125 C | 0.580 to 0.785 | 0.682 | 0.681 | 0.685 | met |
| line_regulation: 2.7 to 3.6 V | at most 2 mV/V | 0.023 | 0.035 | 0.011 | met |
| iq: enabled, 27 C, 3.3 V | at most 40 uA | 35.76 |  |  | met |
| iq_budget: the fast wake-up's budget | at most 36 uA | 35.76 |  |  | met |
| ipd: powered down, 125 C, 3.6 V | at most 100 nA |  |  | 5.77 | met |
| wake_time: EN to within 1 mV, 2 pF | at most 10 us | 3.23 | 3.27 | 3.59 | met |
| wake_time_stretch | at most 3 us | 3.23 | 3.27 | 3.59 | missed, stretch |
| wake_time_fast: the project's 3 us row | at most 3 us | 3.23 | 3.27 | 3.59 | missed, stretch |
| wake_overshoot: peak above the final value | at most 10 mV | 0.00 | 0.00 | 0.00 | met |
| reenable_time: EN low for 2 us, then high | at most 10 us | 2.84 | 3.03 | 3.34 | met |
| reenable_time_stretch | at most 3 us | 2.84 | 3.03 | 3.34 | missed, stretch |
| reenable_overshoot | at most 10 mV | 0.00 | 0.00 | 0.00 | met |
| brownout_time: VDD at 0.3 V for 10 us, back in 1 us | at most 10 us | 2.72 | 2.61 | 3.26 | met |
| brownout_time_low_battery_hot: fast_hot at 2.7 V | at most 10 us |  |  | 3.97 | met |
| brownout_time_stretch | at most 3 us | 2.72 | 2.61 | 3.26 | missed, stretch |
| brownout_overshoot | at most 10 mV | 0.00 | 0.00 | 0.00 | met |
| brownout_slow_time: VDD back in 10 us | at most 10 us | 0.56 | 0.44 | 0.78 | met |
| brownout_slow_time_low_battery_hot: fast_hot at 2.7 V | at most 10 us |  |  | 0.95 | met |
| brownout_slow_time_stretch | at most 3 us | 0.56 | 0.44 | 0.78 | met, stretch |
| brownout_slow_overshoot | at most 10 mV | 5.02 | 3.75 | 5.70 | met |
| start_ramp: VREF at code 16 after a 10 us VDD ramp | 460 to 540 mV | 507.03 | 508.37 | 503.78 | met |
| startup_off: start-up current once running | at most 10 nA | 1.9e-05 | 3.5e-09 | 3.2e-02 | met |
| pm_reference_loop | at least 55 deg | 72.8 | 68.7 | 76.6 | met |
| pm_reference_loop_typical | at least 70 deg | 72.8 |  |  | met |
| ugf_reference_loop: crossover | reported | 342 kHz | 453 kHz | 231 kHz | reported |
| pm_x_loop | at least 55 deg | 88.5 | 88.9 | 87.7 | met |
| model_agreement: model against transistors, -40 to 125 C | at most 1 mV | 0.039 | 0.037 | 0.032 | met |
| model_box: box TC of the model | at most 60 ppm/C | 10.4 | 19.2 | 18.6 | met |
| model_settle: wake-up of the model | at most 10 us | 4.60 | 4.32 | 4.85 | met, stretch |
| toggle_full_battery_cold: EN low then high, ss, -40 C, 3.6 V, VDDD 1.08 V | 460 to 540 mV |  | 508.34 |  | met |
| toggle_off_full_battery_cold: VREF with EN low | at most 5 mV |  | 0.002 |  | met |
| toggle_trim_down_full_battery_cold: code 16 to 15 | 2.25 to 2.75 mV |  | 2.542 |  | met |
| toggle_trim_up_full_battery_cold: code 15 to 16 | 2.25 to 2.75 mV |  | 2.542 |  | met |
| start_ramp_vddd_late: VDDD, EN and T4 raised 20 us late | 460 to 540 mV | 507.03 | 508.37 | 503.78 | met |
| startup_off_vddd_late | at most 10 nA | 1.9e-05 | 3.5e-09 | 3.2e-02 | met |
| start_ramp_vddd_late_low_battery_hot: fast_hot at 2.7 V | 460 to 540 mV |  |  | 503.77 | met |
| ipd_vddd_absent: VDD current, VDDD never raised | at most 100 nA |  |  | 5.34 | met |
| ipd_vddd_lost: VDDD and EN removed while running, 2.7 and 3.6 V | at most 100 nA |  |  | 4.30, 5.34 | met |
| noise_integrated: 10 Hz to 100 kHz | reported | 88.3 uV | 74.4 uV | 110.3 uV | reported |
| sampling_dip: a discharged 2 pF connects to VREF | reported | 270.3 mV | 268.6 mV | 270.9 mV | reported |
| sampling_recovery: back within 1 mV | reported | 2.01 us | 2.36 us | 1.74 us | reported |
| sampling_recovery_fine: back within 0.1 mV | reported | 2.88 us | 3.36 us | 2.50 us | reported |
| vref_trimmed_mismatch: 30 samples | 498 to 502 mV | 498.78 to 501.26 (codes 11 to 17) | | | met |
| vref_untrimmed_sigma_budget: 30 samples | at most 4.3 mV | 3.721 mV | | | met |
| tc_box_mismatch: mean plus 3 sigma, 30 samples | at most 120 ppm/C | 53.1 (samples 9.6 to 51.0) | | | met |
| running_*: V(X) in every DC bench and at the end of every transient | 0.5 to 0.9 mV | 0.684 | 0.687 | 0.680 | met |

The rows from vref_untrimmed_sigma_budget down, other than the specification's, are the project's own: the spread and supply budgets, the level shifters' hardest flip, start-up and power-down with VDDD late, absent or lost, the wake-up's overshoot and the re-enable and brown-out benches, a check in every bench that the self-biased loop runs, the model's own box TC and wake-up, the correction's box TC budget and strength, and the reported loop, noise, supply-rejection and sampling figures. The supply rejection and output impedance rows are in the datasheet. The untrimmed sigma reads 3.72 mV against its 4.3 mV budget in this draw of the 30 samples. The circuit is the one that gave 4.29 mV with the schematic leaves, because each extracted leaf lists its devices in another order and so takes other draws, and a sigma over 30 samples scatters by about 13 % (doc/design_notes.md).

The wake-up, the re-enable and the brown-out with a 1 us return all settle from below, so their overshoot rows read zero, and a 10 us return overshoots by at most 5.7 mV, because the core restarts while VDD is still rising. At the crossing of ss, -40 C and 3.6 V, outside these corners, the drawn start-up makes the wake-up overshoot by 18.7 mV, which stands open in signoff/pending. None of them reaches the 3 us stretch goal at every corner, and the reasons and three attempts are in doc/design_notes.md. The model's wake-up is fitted to the new waveform but settles 1.05 to 1.37 us later than the transistors', and both open points stand in signoff/pending.

### Before and after trim

The 30 mismatch samples of the trim bench in the same CI run give these figures at 27 C and 3.3 V.

| VREF | Mean | Sigma | Range |
| --- | --- | --- | --- |
| untrimmed, code 16 | 506.43 mV | 3.72 mV | 497.46 to 512.05 mV |
| after trim | 499.90 mV | 0.76 mV | 498.78 to 501.26 mV (codes 11 to 17) |

Code 16 can be corrected from 465 to 543 mV, and the untrimmed corner means (505.23 to 509.72 mV) lie near the middle of that reach, so every corner keeps more than eight sigma of margin to either end. The spread depends on the draw: the same seeds gave 4.29 mV with the leaves other than the core and DVCC on their schematics, 3.92 mV on commit 338e37c, before the DVCC's pairs and load mirror were resized, and 4.04 mV in the CI run of commit c4addc7, and the load mirror's smaller devices add about 1.3 mV in quadrature by hand (doc/design_notes.md).

![VREF after trim against temperature](doc/vref_temperature.png)

![VREF after EN rises](doc/wake.png)

![VREF through a brown-out with VDD back in 1 us](doc/brownout.png)

The plots are drawn by `make plots` (doc/plots.py) from the tc, wake and brownout folders of the same CI run, with every leaf extracted. The temperature sweep runs at each corner's supply after a trim at 27 C and 3.3 V, and the wake-up and brown-out run at code 16. While VDD sits at 0.3 V, the switch tree's gates are too low to conduct, so the 2 pF load keeps most of its charge, and VREF dips when the tree reconnects it to the empty string as VDD returns. The curvature correction leaves a residual bow of about 0.7 mV at typical and a tilt at slow_cold and fast_hot, which comes from the HBT corners' shift of V_BE and which the R5 trim cannot remove.

The corners are typical (tt, 3.3 V, 1.2 V, 27 C), slow_cold (ss, wcs, 2.7 V, 1.08 V, -40 C) and fast_hot (ff, bcs, 3.6 V, 1.32 V, 125 C). Trim figures are taken at 27 C and 3.3 V at each corner. Rows that name one corner are judged there only. The stretch rows gate nothing. The four crossings that these corners leave out are run by `make crossings`, outside CI, and their table is in doc/design_notes.md.

Every MOS device is drawn at or above the lengths at which the process specification rates sg13_hv for 3.3 V of VGS (0.6 um NMOS, 0.5 um PMOS, its HV-NMOS and HV-PMOS sections). Gate-source voltages still reach 3.6 V at a full battery, 0.3 V above that rating, which a longer channel does not remove. Q2's 92 units carry about 15 nA each and run near 0.55 V at 27 C and 0.38 V at 125 C (the core bench's circuit at 3.44 uA, scratch run), below the 0.65 V from which the kit's npn13G2 model was fitted, so the figures at high temperature rest on an extrapolation of that model. The core's npn13G2 units run with self-heating off (selft=0), which moves VREF by 0.02 mV.

## Layout

Every block of Ludref is drawn from the kit's PCells, and the top cell ludref places and wires them. `make layout` runs layout/ludref_gds.py with the klayout module of `PYTHON_EXE`, which draws each leaf into build/gds/CELL.gds, and `make top` then runs layout/ludref_top.py and layout/ludref_lef.py, which write build/gds/ludref.gds and its LEF abstract build/lef/ludref.lef. None of these files is committed. Each leaf's script reads its device sizes from the leaf's netlist in ip/ (the core and trim string from their generators), so a size change redraws the leaf when you run the script again. `make layout-png` draws the pictures in doc/ from the GDS.

![Layout of the whole IP](doc/ludref_layout.png)

The whole IP is 221.16 x 269.63 um (0.0596 mm2), inside the 0.06 mm2 budget but well above the 0.04 mm2 aim, which the core and the DVCC alone (0.034 mm2) leave no room for. The core lies along the bottom edge, with the DVCC above its bipolar array. The mirror, the correction, the trim string and the start-up stand beside the DVCC, and the six level shifters lie in two columns of three along the top edge.

| Pin | Layer | Edge | Pad centre x, y (um) |
| --- | --- | --- | --- |
| T3, T4, EN | Metal4 | top | 30.00, 33.00 and 36.30; 269.13 |
| VDDD | Metal4 | top | 42.32, 269.13 |
| VSS, VDD | Metal4 | top | 103.00 and 104.50; 269.13 |
| T0, T1, T2 | Metal4 | top | 137.92, 140.92 and 144.22; 269.13 |
| VREF | Metal5 | right | 220.66, 182.47 |

The top cell's wires run vertically on Metal4 and horizontally on Metal5, and only on Metal5 over the core, which uses Metal4 itself. Each wire is placed by its own coordinates in layout/ludref_top.py, with no router. X and XS of the DVCC leave R3's head from two separate vias, so XS senses R3 itself and not the drop along the X wire. The leaves keep their ports on Metal3 pads at their edges and use nothing above Metal3 outside their MIM caps.

| Leaf | Size (um) | Arrangement |
| --- | --- | --- |
| ludref_core | 221.16 x 91.38 | Q1 and Q2 in a 10 x 10 common centroid inside 44 dummies, R1, R2 and RC interleaved in 12 rows with their centroids on one point, R3 alone |
| ludref_dvcc | 101.65 x 138.33 | pairs A and B each a common-centroid quad with dummies, the sinks and the load mirror as interdigitated quads, the degeneration resistors interleaved beside the compensation cap |
| ludref_mirror | 22.80 x 75.65 | the 6/12 copies and the bias half unit in one column, dummy, I1, IOUT, I1, I2, IB, IOUT, other, I1, dummy, so that the centroids of I1, I2 and IOUT fall on one place, with the cascodes beside them in the same order |
| ludref_curv | 20.40 x 13.97 | the correction's half unit and its cascode with dummies |
| ludref_trim | 57.12 x 89.44 | R5 as 17 rows of 13 segments, each two of the core's 1 x 2.6 um units side by side, with a dummy at each row end, and the switch tree above it |
| ludref_startup | 74.40 x 34.96 | XRK as 52 series segments of 25 um, the devices in one row below it and both MIM caps above it |
| ludref_ls | 102.92 x 6.46 | the devices in one row under the 100 um pull-up, placed six times |

Every leaf and the top cell has a configuration of kind analog in signoff/ with the kit's DRC and LVS, its lumped extracted view, the project's rule measurements (layout/rules.py: the kit's LU.b distance of every N+ area outside an NWell to a substrate tie, at most 20 um, and the spacing beside wide lines on Metal1 to Metal5 and TopMetal2) and one row on the cell alone. The top cell's configuration also checks the LEF, and its row is the wake-up of the whole extracted IP at the three corners, so the wiring between the blocks is simulated once. Two rule rows have no value on a leaf and are left out of its configuration: ludref_curv has no N+ area outside an NWell, and no wide line of ludref_mirror has a neighbour within the rule's reach.

The figures come from the CI run of commit f3274d9, on each cell's extracted layout.

| Cell | Area (um2) | LVS | Wiring (lumped view) | Row on the cell alone: typical / slow_cold / fast_hot | LU.b distance (at most 20 um) | Wide-metal margin | Planted fault |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ludref_core | 20,210 | 769 devices and 4 ports | 1148 fF | core_vref16: 507.85 / 509.38 / 504.44 mV (465 to 543) | 2.10 um | 0.10 um | X label on VSS, caught by LVS |
| ludref_dvcc | 14,061 | 28 devices and 11 ports | 804 fF | pm_x_loop_drawn: 88.4 / 88.9 / 87.3 deg (at least 55) | 8.03 um | 0.26 um | none |
| ludref_mirror | 1,725 | 20 devices and 11 ports | 129 fF | copy_ratio_iout: 2.0000 at every corner (1.98 to 2.02), copy_ratio_i1: 3.0000 (2.97 to 3.03) | 2.68 um | no neighbour in reach | a 5 um IOUT unit, caught by copy_ratio_iout (1.835 to 1.836) |
| ludref_curv | 285 | 2 devices and 5 ports | 12 fF | curv_copy_ratio: 0.5071 / 0.5089 / 0.5050 (0.49 to 0.51) | no N+ outside NWell | 0.62 um | a whole-unit copy, caught by curv_copy_ratio (0.9995) |
| ludref_trim | 5,109 | 492 devices and 13 ports | 609 fF | trim_step_drawn: 2.491 / 2.707 / 2.285 mV (2.25 to 2.75) | 11.66 um | 0.14 um | none |
| ludref_startup | 2,601 | 17 devices and 7 ports | 293 fF | trip at 2.7 V: 0.349 / 0.308 / 0.398 uA, at 3.6 V: 0.550 / 0.498 / 0.607 uA (0.2 to 0.7) | 3.40 um | 1.26 um | none |
| ludref_ls | 665 | 13 devices and 7 ports | 57 fF | flip_delay at 2.7 V: 24.7 / 23.1 / 29.4 ns, at 3.6 V: 18.6 / 17.8 / 22.6 ns (at most 100) | 2.40 um | 1.26 um | none |
| ludref (top) | 59,631 | 1406 devices and 10 ports | 3747 fF | wake_time_whole: 3.23 / 3.26 / 3.59 us (at most 10; 3 us stretch missed) | 11.66 um | 0.06 um | the mirror's I2 wired to the Y1 spine, caught by LVS |

Every configuration ended in SIGNOFF PASS with no DRC violation in the kit's deck, and the top cell's LEF passed signoff's check.

The mirror's row holds PG from a diode-connected unit and lets the leaf make PC itself, and compares the copies' currents with the outputs at their operating voltages. The correction's row compares its copy with a 6/12 and 4/2 unit of kit devices on the same PG and PC. The trim string's row drives an ideal 6.75 uA into TOP, so at the resistor corners its step moves by the sheet resistance that the real IOUT cancels. The start-up's row raises the sense current into ISU and finds the current at which the injection into PG falls to 10 % of its value, which must stay below the smallest running sense current (about 0.8 uA). The shifter's row takes the longer of both edges, with 100 fF on each output and VDDD at 1.08 V.

Magic writes each rppd unit's body as a net of its own, held only by capacitance, which made the whole reference several times slower to simulate than its schematic. `make extracted` runs `signoff extract` on each drawn leaf and layout/lumped_view.py, which splits every body's capacitance between its unit's two terminals, drops shorted dummies, gives each MOS device its schematic name where the match is one to one (so a probe such as the start-up's injector current reaches it), and writes build/lumped/CELL.spice. `make extracted-top` does the same for the whole IP. signoff signs off on these views through the `extracted` key, after matching them against the schematic, and every bench of the whole reference simulates the leaves' views (doc/design_notes.md).

## Model

model/ludref.va is a Verilog-A model for OpenVAF with the pins of ludref, with no events. It solves the core's equations (V_BE of the units with their curvature and their collector-substrate leakage, delta-VBE across R1, the curvature correction's copy KC and string RC, the DVCC's offset, the mirror's copies and the trim tap) and wakes up through onset lags, a second-order stage and a kick stage, whose parameters are fitted to the transistors' wake-up at each corner. The model bench (benches/model.py) fits its parameters at each corner from runs of the core with its RC string, the trim string and the lone DVCC with its mirror and ludref_curv, and of the wake-up waveform, with the fit in ludref/modelfit.py. It then compiles the model and compares it with the whole reference at the transistors' trimmed code every 5 C from -40 to 125 C. The fitted parameters, how to use the model and the long record are in the datasheet. The planted circuit fault of 93 in place of 103 units of R1 in the core's generator raised the model's box TC to 130.3 to 159.8 ppm/C over the three corners in the same CI run, with every leaf extracted, and model_box caught it. The planted fault that draws ludref_curv's copy as a whole unit lowered the exponent of Q1's current to 0.524 to 0.527, and curv_strength caught it. Two planted faults guard the start-up: a sense switch of 0.3/10 um in place of 8/4 um leaves the injector on (3.2 to 5.9 uA, caught by startup_off), and the PC injector wired to PG makes the wake-up overshoot by 84.2 to 184.3 mV (caught by wake_overshoot). Both start-up faults and the correction's fault are drawn and extracted from the patched netlist before their runs.

## Building and testing

You need ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3, a Python with the klayout module in `PYTHON_EXE` (.ci/run installs klayout into python3 where none is given), Magic, Netgen and KLayout, and the `signoff` command, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failing item stands in signoff/pending.

```
make               # installs the Python packages, draws the leaves and runs every bench at the typical corner
make layout        # draws every leaf into build/gds/
make top           # draws the top cell build/gds/ludref.gds and its LEF build/lef/ludref.lef
make extracted     # extracts every leaf and writes its lumped view in build/lumped/
make extracted-top # extracts the whole IP from the top cell in the same way
make layout-png    # draws the layout pictures doc/*_layout.png
make test          # draws and extracts everything, then runs the pytest cases beside signoff run on every configuration in signoff/
make crossings   # the benches at the four crossings, outside CI
make shares      # the untrimmed spread split by device group, outside CI
make plots       # draws the datasheet plots from the last sign-off run
make record      # the model at every code, both supply ends and 1 C steps, from the last run's parameters
```

`make test` is what CI runs, with the pytest cases beside the sign-off runs and the leaves' and top cell's configurations beside the whole reference's. The CI run above took 3065 s on this shared machine, against the 1200 s budget. The same machine took 125 s for a nominal trim run that the machine of the CI run of commit 3107ba5 ran in 81 to 87 s, so about a third of the difference is the machine, and with every leaf extracted a run of the whole reference takes about a fifth longer than with the core and DVCC alone. The CI time stays open in signoff/pending (doc/design_notes.md). You need OpenVAF as `openvaf` for the model.

`make crossings` runs the trim, tc, curv, line, wake, reenable, brownout, brownout_slow, sampling, ramp, ramp_late, supply, vddd and loop benches at the four crossings of process, passives, supply and temperature that the corners leave out (crossings/ludref_crossings.toml), with the drawn leaves extracted, and prints a table of their figures. `make shares` reruns the 30 mismatch samples with the kit's per-instance mismatch switch off outside one device group at a time. The last results of both are in doc/design_notes.md.

## Layout of the repository

| Path | Contents |
| --- | --- |
| ip/ | one subcircuit a file; ludref_core.spice and ludref_trim.spice are typed out by the scripts beside them |
| layout/ | one layout script a leaf, the top cell and its LEF writer, the lumped extracted view, the rule measurement and the layout picture script |
| benches/ | ngspice decks, the Python commands of the trim, tc and model benches, the spread share script, and ludref.benches.toml, the library, simulator options and bench list that signoff/ludref.toml and the crossings both include |
| ludref/ | measurement code: box TC, settling time and peak, trim-code search, the model's parameter fit, compile and card, the ngspice session |
| model/ | the Verilog-A model and the script of its long record |
| tests/ | pytest cases (inputs in tests/cases/) and planted faults (tests/faults/) |
| crossings/ | the configuration and table script of the crossings run, outside CI |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet, design notes, the plan review, the plot script and the pictures |
