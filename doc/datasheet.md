# Ludref datasheet

Ludref is a 500 mV voltage reference for IHP SG13G2. It is made for the on-chip A/D converter of a battery-powered chip that switches the reference off between conversion bursts, so it wakes to within 1 mV of its final value in 3.2 to 3.6 us, from below and without overshoot. It runs from a 2.7 to 3.6 V supply over -40 to 125 C, takes its enable and a 5-bit trim code from the 1.2 V core logic, and drives the 2 pF sampling input of the converter directly.

The reference is a sub-bandgap circuit built around a CMOS differential voltage current conveyor (DVCC) in place of an op-amp, after "A New Bandgap Voltage Reference Circuit using CMOS Differential Voltage Current Conveyor" (Electrical Review, 2014). The DVCC forces the difference of the two core nodes across R3, and its X current is mirrored into the two core branches and into the output string R5. Q1 (8 units) is fed 3.5 times the loop current, and Q2 (92 units) sits below R1, so the delta-VBE across R1 is set by the current ratio. A string RC from Q1's node to VSS takes V_BE1 / RC back out of Q1's feed, so Q1's current grows with temperature and cancels most of the curvature of V_BE. The PTAT current in R1 and the CTAT current in R2 add up in one current I, and VREF is I times the part of R5 below the tap that the trim code selects. Every resistor is built of one rppd unit, so VREF depends on resistor ratios only.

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
| VDD | supply | 2.7 to 3.6 V battery supply |
| VDDD | supply | 1.08 to 1.32 V core logic supply. It may be absent, and the reference is then off |
| VSS | supply | ground |
| EN | input, VDDD logic | high enables the reference. Low, or VDDD absent, powers it down |
| T4..T0 | input, VDDD logic | trim code, T4 the most significant bit. Code 16 is nominal, and one step is 0.5 % of VREF |
| VREF | output | 500 mV after trim. The output is the tap of a resistor string, for a capacitive load |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
| --- | --- | --- | --- | --- |
| VDD | 2.7 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Load on VREF | | 2 | | pF, capacitive, no DC load |
| EN and T source impedance, as simulated | | 1 | | kOhm, 2 ns edges |

## Electrical characteristics

Every figure comes from the CI run of commit f3274d9 (`.ci/run` on a clean clone with an empty HOME). The corners are typical (tt, typical passives and HBT, 3.3 V, 1.2 V, 27 C), slow_cold (ss, wcs, 2.7 V, 1.08 V, -40 C) and fast_hot (ff, bcs, 3.6 V, 1.32 V, 125 C). In every bench every leaf of Ludref is simulated from the project's lumped view of the netlist extracted from its layout, which is called "extracted leaves" below. Min and max are taken over the three corners, and over the 30 fixed-seed mismatch samples where the conditions say so. Typical is the typical corner. The plots below are drawn by `make plots` (doc/plots.py) from the bench folders of the same run, and the model's record by `make record` from the parameters that the same run fitted.

| Parameter | Conditions | Min | Typical | Max | Unit | Source |
| --- | --- | --- | --- | --- | --- | --- |
| VREF after trim | 27 C, 3.3 V, each corner | 499.37 | 499.37 | 500.18 | mV | trim bench, extracted leaves |
| VREF after trim | 27 C, 3.3 V, 30 mismatch samples: mean 499.90, sigma 0.76 | 498.78 | | 501.26 | mV | trim bench, extracted leaves |
| Trimmed code | 27 C, 3.3 V, corners and samples | 11 | 13 | 17 | | trim bench, extracted leaves |
| VREF before trim, code 16 | 27 C, 3.3 V, each corner | 505.23 | 506.97 | 509.72 | mV | trim bench, extracted leaves |
| VREF before trim, code 16 | 30 samples: mean 506.43, sigma 3.72 | 497.46 | | 512.05 | mV | trim bench, extracted leaves |
| Trim step | mean of 31 steps | 2.526 | 2.535 | 2.548 | mV | trim bench, extracted leaves |
| Trim range | half the span from code 0 to 31, over VREF at code 16 | 7.747 | 7.749 | 7.750 | % | trim bench, extracted leaves |
| Temperature coefficient | box method, -40 to 125 C, after trim | 10.2 | 10.2 | 19.1 | ppm/C | tc bench, extracted leaves |
| Temperature coefficient | mean plus 3 sigma over 30 samples (samples 9.6 to 51.0, mean 21.8) | | | 53.1 | ppm/C | tc bench, extracted leaves |
| Line regulation | 2.7 to 3.6 V, code 16 | 0.011 | 0.023 | 0.035 | mV/V | line bench, extracted leaves |
| PSRR | DC (1 mHz) | 89.1 | 92.4 | 97.1 | dB | psrr bench, extracted leaves |
| PSRR | 1 kHz | 78.7 | 79.3 | 79.5 | dB | psrr bench, extracted leaves |
| PSRR | 100 kHz | 39.1 | 39.7 | 40.1 | dB | psrr bench, extracted leaves |
| PSRR | 1 MHz | 27.5 | 27.9 | 28.6 | dB | psrr bench, extracted leaves |
| Output impedance | DC and 1 kHz, with the 2 pF load | 82.0 | 85.5 | 91.6 | kOhm | psrr bench, extracted leaves |
| Output impedance | 100 kHz | 81.5 | 84.8 | 90.6 | kOhm | psrr bench, extracted leaves |
| Output impedance | 1 MHz | 52.0 | 53.5 | 55.7 | kOhm | psrr bench, extracted leaves |
| Output noise density | 10 Hz | 4616 | 5393 | 6689 | nV/rtHz | noise bench, extracted leaves |
| Output noise density | 1 kHz | 394.2 | 465.3 | 583.3 | nV/rtHz | noise bench, extracted leaves |
| Output noise density | 100 kHz | 210.1 | 248.5 | 305.1 | nV/rtHz | noise bench, extracted leaves |
| Output noise | 10 Hz to 100 kHz | 74.4 | 88.3 | 110.3 | uV rms | noise bench, extracted leaves |
| Supply current | enabled, VDD and VDDD, 27 C, 3.3 V |  | 35.76 |  | uA | supply bench, extracted leaves |
| Power-down current | EN low, 125 C, 3.6 V, fast_hot |  |  | 5.77 | nA | supply bench, extracted leaves |
| Power-down current | VDDD absent, fast_hot, 3.6 V |  |  | 5.34 | nA | vddd bench, extracted leaves |
| Wake-up time | EN rising to within 1 mV of final, code 16 | 3.23 | 3.23 | 3.59 | us | wake bench, extracted leaves |
| Wake-up overshoot | peak above the final value | 0.00 | 0.00 | 0.00 | mV | wake bench, extracted leaves |
| Re-enable time | EN low for 2 us, then high | 2.84 | 2.84 | 3.34 | us | reenable bench, extracted leaves |
| Brown-out recovery | VDD at 0.3 V for 10 us, back in 1 us | 2.61 | 2.72 | 3.26 | us | brownout bench, extracted leaves |
| Brown-out recovery | VDD back in 10 us | 0.44 | 0.56 | 0.78 | us | brownout_slow bench, extracted leaves |
| Brown-out overshoot | VDD back in 10 us, above the value before | 3.75 | 5.02 | 5.70 | mV | brownout_slow bench, extracted leaves |
| Sampling recovery | a discharged 2 pF connects, back within 1 mV | 1.74 | 2.01 | 2.36 | us | sampling bench, extracted leaves |
| VREF after a 10 us supply ramp | code 16, EN high | 503.78 | 507.03 | 508.37 | mV | ramp bench, extracted leaves |
| Reference loop crossover |  | 231 | 342 | 453 | kHz | loop bench, extracted leaves |
| Phase margin, reference loop |  | 68.7 | 72.8 | 76.6 | deg | loop bench, extracted leaves |
| Phase margin, X loop | lone DVCC | 87.7 | 88.5 | 88.9 | deg | loop bench, extracted leaves |
| Model error | largest difference from the transistors, -40 to 125 C, trimmed code | 0.032 | 0.039 | 0.039 | mV | model bench |

## Trimming

VREF at a code is IOUT = 2 I through 184 + code string segments of two units in parallel, which is I x (184 + code) units, so the code scales VREF in steps of 0.5 % of its value at code 16. Code 0 gives 8 % less than code 16 and code 31 gives 7.5 % more, so an untrimmed VREF between 465 and 543 mV at code 16 can be trimmed to 500 mV. The 30 mismatch samples lie from 498.61 to 514.56 mV at code 16, well inside that reach.

To trim a part, you measure VREF at 27 C and 3.3 V at code 16, compute code = round(200 x 500 mV / VREF16) - 184, apply it, and measure once more. Take the code whose VREF lies nearest 500 mV, which is that code or one of its neighbours. The benches trim in the same way. After trim, the error at 27 C is at most half a step (1.25 mV) plus the step error. The 30 samples came to 498.76 to 501.24 mV, with a sigma of 0.78 mV against 4.29 mV before trim. Trim moves VREF without moving its temperature coefficient, because the code scales the PTAT and CTAT parts alike.

![VREF against trim code at 27 C and 3.3 V](trim_transfer.png)

![VREF at code 16 and after trim over 30 mismatch samples](mismatch.png)

## Temperature and supply

![VREF after trim against temperature, at each corner's supply](vref_temperature.png)

The curvature correction makes Q1's current grow about as T^0.68, which cancels most of the V_BE bow. The box TC is 10.2 ppm/C at typical and 19.1 and 18.4 ppm/C at slow_cold and fast_hot after trim, against the specification's 60 ppm/C and its 25 ppm/C stretch goal, and 18.0 to 18.9 ppm/C at the four crossings. What remains at the two outer corners is mostly a tilt. The HBT corners move V_BE by a PTAT amount, which the R5 trim scales but cannot tilt back, so a part trimmed at 27 C keeps that slope.

![VREF at code 16 against VDD, at each corner's temperature](line.png)

![Supply rejection against frequency](psrr.png)

The supply rejection falls by about 20 dB a decade above a few hundred hertz, and the output's own pole (about 85 kOhm and 2.3 pF, near 810 kHz) limits it above 1 MHz. A supply that carries large ripple above 100 kHz should be filtered before VDD.

## Output

VREF is a tap of the trim string R5, which two mirror units of the loop current feed, so the output is a resistance and not a buffer. At DC and code 16 it is 85.5 kOhm at typical and 82.0 to 91.6 kOhm over the corners, of which the tap tree is about 11.6 kOhm. You should load VREF with capacitance only.

![Output impedance with the 2 pF load, code 16](zout.png)

When the converter connects a discharged 2 pF sampling capacitance, it shares its charge with the 2 pF load and VREF falls to about 270 mV. IOUT then recharges both through the tap.

| Figure | slow_cold | typical | fast_hot | Unit |
| --- | --- | --- | --- | --- |
| Lowest VREF after the connection | 268.63 | 270.28 | 270.88 | mV |
| Back within 1 mV of its value before | 2.36 | 2.01 | 1.74 | us |
| Back within 0.1 mV of its value before | 3.36 | 2.88 | 2.50 | us |

![VREF after a discharged 2 pF connects at 30 us, code 16](sampling.png)

A converter that connects a discharged 2 pF once per conversion therefore finds VREF within 1 mV at every connection up to about 420 kHz (one conversion every 2.36 us at slow_cold), and within 0.1 mV up to about 295 kHz. The figures come from the sampling bench in the CI run of commit f3274d9, extracted leaves, with the sampling switch's edge taken where its gate has risen by a tenth of VDD. With one IOUT unit and the single-unit string (commit 57ad647 with the same bench), the recovery to 1 mV took 3.16 to 4.42 us.

## Noise

![Output noise density](noise.png)

Below about 2 kHz the noise is the flicker noise of the mirror's I2 and IOUT units, the DVCC's load mirror and its input pairs. From 10 to 100 kHz it is the thermal noise of the DVCC's input pairs and degeneration resistors, about 250 nV/rtHz at typical. The output pole rolls it off above about 800 kHz. The rppd resistors carry their thermal noise in these runs: a lone 25.76 kOhm unit gave 4kTR, and the trim string's share at VREF matches 4kT times the output resistance. Integrated from 10 Hz to 100 kHz, the noise is 88 uV rms at typical. It is an unclocked circuit, so these .noise figures are the whole noise. The converter's sampling of it is not simulated. The split by source was made on the first circuit (CI run of commit 05cb55d). The correction's larger gain from the core's errors to VREF raised the integrated noise from 85 to 98 uV rms at typical, the halved output resistance and the wider DVCC pairs brought it to 88 uV rms, and the split has not been made again.

## Power-down and start-up

EN low pulls the mirror's gate line to VDD, turns off the DVCC's bias and the start-up, grounds the DVCC's fold and tail nodes, and lets VREF fall to VSS through the string. The reference then draws under 5.6 nA at 125 C and 3.6 V, and the correction's string RC, which hangs on Q1's node, carries nothing. The EN level shifter is built unbalanced towards off, so the reference stays off while VDDD is absent or late, and turns off when VDDD is removed while it runs (3.93 and 5.34 nA at 2.7 and 3.6 V, fast_hot, vddd bench).

The DVCC, mirror and core form a self-biased loop with a second state in which every current is zero. The start-up injects into the mirror's gate line PG and its cascode bias PC a current that falls to zero as the mirror's sense branch approaches its final current, so the loop finishes the wake-up from below. The injection stops at 43 to 71 % of the final current over the corners and both supply ends. A latch then cuts the start-up's reference current, which leaves at most 0.03 nA in the injector once the core runs. A 10 us supply ramp from 0 V starts the reference at every corner, also with VDDD raised 20 us late (ramp and ramp_late benches).

![VREF after EN rises at 20 us, code 16](wake.png)

VREF rises from below without overshoot and is within 1 mV of its final value 3.23 to 3.59 us after EN rises (wake bench). If EN falls and rises again after 2 us, VREF is back within 1 mV after 2.84 to 3.34 us, again from below (reenable bench). At ss, -40 C and 3.6 V, a crossing outside the sign-off corners, the wake-up overshoots by 18.7 mV and the re-enable by 8.7 mV. The 3 us that the specification asks as a stretch goal is not reached at the corners.

![VREF after a brown-out: VDD at 0.3 V from 41 to 51 us and back at 52 us, code 16](brownout.png)

With EN held high, the start-up is armed again when VDD returns from the brown-out that the brownout and brownout_slow benches run: VDD at 0.3 V for 10 us, back in 1 us or in 10 us. A run memory inside the start-up is charged only while the core runs and follows VDD down, within a junction drop, during such a dip, so the start-up injects again when VDD comes back, after a 1 us return as after a 10 us one. With VDD at 0.3 V for 10 us, VREF is back within 1 mV of its value before the brown-out 2.61 to 3.26 us (3.97 us at fast_hot and 2.7 V) after VDD returns in 1 us, and 0.44 to 0.78 us (0.95 us at fast_hot and 2.7 V) after a 10 us return, when the core restarts on the way up (brownout and brownout_slow benches, fast_hot also at 2.7 V). A shorter dip of VDD below its range with EN held high, such as 0.3 V for 0.5 us, fails: it is too short to empty the loop and the start-up, so the start-up's latch is left between its states and does not inject when VDD comes back, and the reference can stay off until EN is toggled. A loss of the reference's current while VDD stays inside its range is not detected either: telling it from a running core would need a standing current of about 100 nA. Toggle EN, low and then high again, after any dip of VDD below 2.7 V, and to restart the reference after such a loss.

## Application notes

- Load VREF with the converter's sampling capacitance only. The output resistance is about 85 kOhm, so a DC load of 1 MOhm would pull VREF down by about 8 %. The benches load VREF with 2 pF, and the wake-up and phase margin figures hold for that load.
- At a full battery (3.6 V), gate-source voltages reach 3.6 V, 0.3 V above the 3.3 V at which the process specification rates sg13_hv (its HV-NMOS and HV-PMOS sections). Every device is drawn at or above the rated length (0.6 um NMOS, 0.5 um PMOS), which does not remove that stress.
- Q2 runs near 0.55 V at 27 C and 0.38 V at 125 C, below the 0.65 V from which the kit's npn13G2 model was fitted, so the figures at high temperature rest on an extrapolation of that model. The core's units are simulated with the model's self-heating off (selft=0), which moves VREF by 0.02 mV.
- The trim pins may change while the reference runs. The toggle bench switches every pin from code 16 to 15 and back at ss, -40 C, 3.6 V and a VDDD of 1.08 V, and VREF moves by one step (2.542 mV) each way.

## Verilog-A model

model/ludref.va is a behavioural model for OpenVAF with the pins of ludref. It has no events, so it runs in any SPICE that loads OSDI. Compile it and use it as follows.

```
openvaf model/ludref.va -o ludref.osdi
```

```
* in the .control section: pre_osdi ludref.osdi
.include ludref_model.spice
NREF vdd vddd 0 en t4 t3 t2 t1 t0 vref ludref_model
```

The model bench writes the card that it fitted at each corner to ludref_model.spice in its run folder (build/signoff/ludref/spec/model/CORNER after `make test`), and `make record` reads the cards from there.

The model solves the core's own equations. V_BE of a unit follows (1 + TNF (T - T_0)) (V_G (1 - T/T_0) + V_BE0 T/T_0 - ETA V_T ln(T/T_0) + NF V_T ln(I'/I_0)) + CLOG V_T ln(I'/I_0)^2, where I' is the unit's current less its collector-substrate leakage ISUB (T/T_0)^XTI_SUB exp(EG_SUB (T/T_0 - 1) / V_T). The leakage matters only for Q2, whose 92 units carry about 15 nA each. Q1 (8 units) takes (K1 + KC(T)) I - V(Y1) / (RC_UNITS RU(T)), the mirror's copy, the correction's copy and the RC string, and V(Y2) = V(Y1) - KX I R3 - VOFF. Then I_R2 = V(Y2) / R2, and V(Y2) - I_R1 R1 is V_BE of Q2 at I_R1 / 92, with R1 = R1_UNITS RU(T) and R2 = R2_UNITS RU(T). The loop current is I = I_R1 + I_R2. IOUT = K2 I, about 2 I from two mirror units, flows through TAP_BASE + code segments of the trim string, each R5_PARALLEL = 2 units in parallel, so VREF = K2 I (TAP_BASE + code) RU(T) / R5_PARALLEL (1 + LINE (VDD - VDD0)). The trim code is decoded from the T pins by their level against VDDD/2. EN, VDDD above 0.8 V and VDD above 2 V together enable the output, which follows them through two onset lags of TAU_ON, a second-order stage (F0, ZETA) and a kick stage (KICK, TAU_KICK) that can add an overshoot. The output is an ideal source, and the model draws no supply current.

The parameters are fitted at each corner by the model bench (benches/model.py) from runs of the blocks alone: the core's port curves (extracted, with the RC string) across -40 to 125 C, the trim string's taps, the lone DVCC with its mirror and ludref_curv held at the core's operating point at both supply ends, and the wake-up waveform of the whole reference. The bench then compares the model with the whole reference at the transistors' trimmed code every 5 C from -40 to 125 C. The block runs are made every 15 C, and no run of the whole reference enters the fit, except the wake-up waveform, whose shape the wake parameters are fitted to. The settling time of the model is therefore a fitted figure. `make record` sweeps the model at every code, both supply ends and 1 C steps with the parameters of the last sign-off run.

The bench runs its comparison of the model with the whole reference at reltol=1e-6, because the project's 1e-4 left a step of 15 to 20 uV between 55 and 60 C in the transistors' table. The bench's trim search runs at the project's reltol and only its temperature sweeps at 1e-6. The figures below come from the model bench in the CI run of commit f3274d9, with the model against the extracted leaves. The tc bench gives 10.24, 19.14 and 18.44 ppm/C for the transistors in the same run. The model's wake-up, fitted to a waveform that no longer overshoots, settles 1.05 to 1.37 us later than the transistors', so use it for the settled value and not for the wake-up time.

| Corner | Model error | Model box TC | Transistors' box TC | Model settling | Transistors' settling |
| --- | --- | --- | --- | --- | --- |
| typical | 0.039 mV at 5 C | 10.35 ppm/C | 10.24 ppm/C | 4.60 us | 3.22 us |
| slow_cold | 0.037 mV at 20 C | 19.18 ppm/C | 19.14 ppm/C | 4.32 us | 3.25 us |
| fast_hot | 0.032 mV at 5 C | 18.60 ppm/C | 18.44 ppm/C | 4.85 us | 3.59 us |

![Model against the transistors](model.png)

![The model at every code and both supply ends](model_record.png)

## Layout and integration

Ludref is one hard macro, the top cell ludref, 221.16 x 269.63 um (0.0596 mm2). `make top` draws it from the kit's PCells into build/gds/ludref.gds and writes its LEF abstract to build/lef/ludref.lef. Neither file is committed, so you build both from a checkout with the kit under `PDK_ROOT`. The cell passes the kit's DRC and LVS as a whole, and signoff checks the LEF against the GDS.

![Layout of the whole IP](ludref_layout.png)

The origin is the lower left corner. Every pin is a 1 x 1 um pad on the cell's edge with its label on the same metal.

| Pin | Layer | Edge | Pad centre x, y (um) |
| --- | --- | --- | --- |
| T3 | Metal4 | top | 30.00, 269.13 |
| T4 | Metal4 | top | 33.00, 269.13 |
| EN | Metal4 | top | 36.30, 269.13 |
| VDDD | Metal4 | top | 42.32, 269.13 |
| VSS | Metal4 | top | 103.00, 269.13 |
| VDD | Metal4 | top | 104.50, 269.13 |
| T0 | Metal4 | top | 137.92, 269.13 |
| T1 | Metal4 | top | 140.92, 269.13 |
| T2 | Metal4 | top | 144.22, 269.13 |
| VREF | Metal5 | right | 220.66, 182.47 |

The LEF blocks Metal1 to Metal5 and TopMetal1 over the whole cell, except a 0.5 um clearance round each pin. TopMetal2 is free, so you can route over the macro on TopMetal2 only. The supplies carry about 40 uA, so 1 um wide straps are enough. VREF drives its load through about 85 kOhm, and a wire of a few hundred um to the converter adds tens of fF, which is small beside the 2 pF that the rows assume.

The six level shifters lie along the top edge, so the logic pins EN and T4 to T0 and VDDD can come straight from the core logic above. The bipolar array and the resistor rows of the core lie along the bottom edge, and the DVCC, mirror, correction, start-up and trim string lie between them. VREF, Y1 and Y2 are high-impedance nodes, so keep switching digital wiring off TopMetal2 above the core, the DVCC and the trim string.
