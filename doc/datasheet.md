# Ludref datasheet

Ludref is a 500 mV voltage reference for IHP SG13G2. It is made for the on-chip A/D converter of a battery-powered chip that switches the reference off between conversion bursts, so it wakes to within 1 mV of its final value in about 5 us. It runs from a 2.7 to 3.6 V supply over -40 to 125 C, takes its enable and a 5-bit trim code from the 1.2 V core logic, and drives the 2 pF sampling input of the converter directly.

The reference is a sub-bandgap circuit built around a CMOS differential voltage current conveyor (DVCC) in place of an op-amp, after "A New Bandgap Voltage Reference Circuit using CMOS Differential Voltage Current Conveyor" (Electrical Review, 2014). The DVCC forces the difference of the two core nodes across R3, and its X current is mirrored into the two core branches and into the output string R5. Q1 (8 units) is fed 3.5 times the loop current, and Q2 (92 units) sits below R1, so the delta-VBE across R1 is set by the current ratio. A string RC from Q1's node to VSS takes V_BE1 / RC back out of Q1's feed, so Q1's current grows with temperature and cancels most of the curvature of V_BE. The PTAT current in R1 and the CTAT current in R2 add up in one current I, and VREF is I times the part of R5 below the tap that the trim code selects. Every resistor is built of one rppd unit, so VREF depends on resistor ratios only.

```
               VDDD                          VDD
                |                             |
 EN ------> [ls] ----- EN, ENB ---------------+-----------------+
 T<4:0> --> [ls x5] -- T, TB -----------------|--------+        |
                                              |        |        |
            +-------------+   PG, PC   +------+------+ |   +----+----+
            |    dvcc     |----------->|   mirror    | |   | startup |
            | pairs A, B  |<----IB-----| I1 I2 IOUT  |-ISU>|  on PG  |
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

Every figure comes from the CI run of commit 05cb55d (`.ci/run` on a clean clone with an empty HOME). The corners are typical (tt, typical passives and HBT, 3.3 V, 1.2 V, 27 C), slow_cold (ss, wcs, 2.7 V, 1.08 V, -40 C) and fast_hot (ff, bcs, 3.6 V, 1.32 V, 125 C). In every bench ludref_core and ludref_dvcc are simulated from the netlists extracted from their layouts, and the level shifters, mirror, start-up and trim from their schematics with estimated wire loads. That mixed netlist is called "extracted core" below. Min and max are taken over the three corners, and over the 30 fixed-seed mismatch samples where the conditions say so. Typical is the typical corner. The plots below are drawn by `make plots` (doc/plots.py) from the bench folders of the same run, and the model's record by `make record` from the parameters that the same run fitted.

| Parameter | Conditions | Min | Typical | Max | Unit | Source |
| --- | --- | --- | --- | --- | --- | --- |
| VREF after trim | 27 C, 3.3 V, each corner | 498.82 | 500.55 | 500.77 | mV | trim bench, extracted core |
| VREF after trim | 27 C, 3.3 V, 30 mismatch samples: mean 500.33, sigma 0.64 | 498.89 | | 501.18 | mV | trim bench, extracted core |
| Trimmed code | 27 C, 3.3 V, corners and samples | 15 | 18 | 21 | | trim bench, extracted core |
| VREF before trim, code 16 | 27 C, 3.3 V, each corner | 493.89 | 495.61 | 498.31 | mV | trim bench, extracted core |
| VREF before trim, code 16 | 30 samples: mean 495.24, sigma 3.45 | 488.14 | | 501.50 | mV | trim bench, extracted core |
| Trim step | mean of 31 steps | 2.469 | 2.478 | 2.490 | mV | trim bench, extracted core |
| Trim range | half the span from code 0 to 31, over VREF at code 16 | 7.747 | 7.749 | 7.750 | % | trim bench, extracted core |
| Temperature coefficient | box method, -40 to 125 C, after trim | 39.0 | 39.0 | 47.2 | ppm/C | tc bench, extracted core |
| Temperature coefficient | mean plus 3 sigma over 30 samples (samples 35.0 to 69.4, mean 47.4) | | | 73.8 | ppm/C | tc bench, extracted core |
| Line regulation | 2.7 to 3.6 V, code 16 | 0.015 | 0.025 | 0.035 | mV/V | line bench, extracted core |
| PSRR | DC (1 mHz) | 89.2 | 91.9 | 95.6 | dB | psrr bench, extracted core |
| PSRR | 1 kHz | 73.9 | 74.2 | 74.2 | dB | psrr bench, extracted core |
| PSRR | 100 kHz | 34.6 | 34.8 | 34.8 | dB | psrr bench, extracted core |
| PSRR | 1 MHz | 28.0 | 28.3 | 28.7 | dB | psrr bench, extracted core |
| Output impedance | DC and 1 kHz, with the 2 pF load | 149.6 | 159.2 | 171.7 | kOhm | psrr bench, extracted core |
| Output impedance | 100 kHz | 146.8 | 155.2 | 165.8 | kOhm | psrr bench, extracted core |
| Output impedance | 1 MHz | 59.5 | 63.6 | 68.2 | kOhm | psrr bench, extracted core |
| Output noise density | 10 Hz | 4135 | 4627 | 5438 | nV/rtHz | noise bench, extracted core |
| Output noise density | 1 kHz | 368.7 | 423.5 | 516.7 | nV/rtHz | noise bench, extracted core |
| Output noise density | 100 kHz | 204.2 | 240.1 | 293.6 | nV/rtHz | noise bench, extracted core |
| Output noise | 10 Hz to 100 kHz | 72.7 | 85.2 | 105.7 | uV rms | noise bench, extracted core |
| Supply current | enabled, VDD and VDDD, 27 C, 3.3 V | | 29.90 | | uA | supply bench, extracted core |
| Power-down current | EN low, 125 C, 3.6 V, fast_hot | | | 4.71 | nA | supply bench, extracted core |
| Power-down current | VDDD absent, fast_hot, 3.6 V | | | 4.56 | nA | vddd bench, extracted core |
| Wake-up time | EN rising to within 1 mV of final, code 16 | 4.25 | 4.25 | 5.08 | us | wake bench, extracted core |
| Wake-up peak | code 16 | 538 | 638 | 638 | mV | wake bench, extracted core |
| VREF after a 10 us supply ramp | code 16, EN high | 490.06 | 495.61 | 495.61 | mV | ramp bench, extracted core |
| Phase margin, reference loop | | 69.9 | 71.1 | 72.5 | deg | loop bench, extracted core |
| Phase margin, X loop | lone DVCC | 88.0 | 88.8 | 89.2 | deg | loop bench, extracted core |
| Model error | largest difference from the transistors, -40 to 125 C, trimmed code | 0.045 | 0.045 | 0.054 | mV | model bench, model against extracted core |

The wake-up peak grows with the supply, because the start-up injector's gate follows VDD. It reached 843 mV at ss, -40 C and 3.6 V, a crossing that the three corners leave out (`make crossings` on commit f4e1253, extracted core). VREF must not be sampled before the wake-up time has passed.

## Trimming

VREF at a code is I x (184 + code) string units, so the code scales VREF in steps of 0.5 % of its value at code 16. Code 0 gives 8 % less than code 16 and code 31 gives 7.5 % more, so an untrimmed VREF between 465 and 543 mV at code 16 can be trimmed to 500 mV. The 30 mismatch samples lie from 488.14 to 501.50 mV at code 16, well inside that reach.

To trim a part, you measure VREF at 27 C and 3.3 V at code 16, compute code = round(200 x 500 mV / VREF16) - 184, apply it, and measure once more. Take the code whose VREF lies nearest 500 mV, which is that code or one of its neighbours. The benches trim in the same way. After trim, the error at 27 C is at most half a step (1.25 mV) plus the step error. The 30 samples came to 498.89 to 501.18 mV, with a sigma of 0.64 mV against 3.45 mV before trim. Trim moves VREF without moving its temperature coefficient, because the code scales the PTAT and CTAT parts alike.

![VREF against trim code at 27 C and 3.3 V](trim_transfer.png)

![VREF at code 16 and after trim over 30 mismatch samples](mismatch.png)

## Temperature and supply

![VREF after trim against temperature, at each corner's supply](vref_temperature.png)

The curve is the first-order bow of the core, with its peak near 35 C. The box TC is 39.0 to 47.2 ppm/C after trim at the corners, against the specification's 60 ppm/C. The stretch goal of 25 ppm/C needs a curvature-correction branch, which is not built.

![VREF at code 16 against VDD, at each corner's temperature](line.png)

![Supply rejection against frequency](psrr.png)

The supply rejection falls by about 20 dB a decade above a few hundred hertz, and the output's own pole (about 160 kOhm and 2.3 pF, near 430 kHz) limits it above 1 MHz. A supply that carries large ripple above 100 kHz should be filtered before VDD.

## Noise

![Output noise density](noise.png)

Below about 2 kHz the noise is the flicker noise of the mirror's I2 and IOUT units, the DVCC's load mirror and its input pairs. From 10 to 100 kHz it is the thermal noise of the DVCC's input pairs and degeneration resistors, about 240 nV/rtHz at typical. The output pole rolls it off above about 400 kHz. The rppd resistors carry their thermal noise in these runs: a lone 25.76 kOhm unit gave 4kTR, and the trim string's share at VREF matches 4kT times the output resistance. Integrated from 10 Hz to 100 kHz, the noise is 85 uV rms at typical. It is an unclocked circuit, so these .noise figures are the whole noise. The converter's sampling of it is not simulated.

## Power-down and start-up

EN low pulls the mirror's gate line to VDD, turns off the DVCC's bias and the start-up, and lets VREF fall to VSS through the string. The reference then draws under 5 nA at 125 C and 3.6 V. The EN level shifter is built unbalanced towards off, so the reference stays off while VDDD is absent or late, and turns off when VDDD is removed while it runs (3.34 nA at 2.7 V and 4.49 nA at 3.6 V, fast_hot, vddd bench).

The DVCC, mirror and core form a self-biased loop with a second state in which every current is zero. The start-up holds the gate line down until the mirror's branch through the start-up's sense input conducts, and then injects nothing (at most 8.9e-4 nA at fast_hot). A 10 us supply ramp from 0 V starts the reference at every corner, also with VDDD raised 20 us late (ramp and ramp_late benches).

![VREF after EN rises at 20 us, code 16](wake.png)

On wake-up, the start-up's kick overshoots VREF to 538 to 638 mV at the corners, and VREF then settles without ringing. It is within 1 mV of its final value 4.25 to 5.08 us after EN rises.

## Application notes

- Load VREF with the converter's sampling capacitance only. The output resistance is about 160 kOhm, so a DC load of 1 MOhm would pull VREF down by about 14 %. The benches load VREF with 2 pF, and the wake-up and phase margin figures hold for that load.
- At a full battery (3.6 V), gate-source voltages reach 3.6 V, 0.3 V above the 3.3 V at which the process specification rates sg13_hv (its HV-NMOS and HV-PMOS sections). Every device is drawn at or above the rated length (0.6 um NMOS, 0.5 um PMOS), which does not remove that stress.
- Q2 runs at 0.58 V at 27 C and 0.42 V at 125 C, below the 0.65 V from which the kit's npn13G2 model was fitted, so the figures at high temperature rest on an extrapolation of that model.
- The trim pins may change while the reference runs. The toggle bench switches every pin from code 16 to 15 and back at ss, -40 C, 3.6 V and a VDDD of 1.08 V, and VREF moves by one step (2.476 mV) each way.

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

The model solves the core's own equations. V_BE of a unit follows (1 + TNF (T - T_0)) (V_G (1 - T/T_0) + V_BE0 T/T_0 - ETA V_T ln(T/T_0) + NF V_T ln(I'/I_0)) + CLOG V_T ln(I'/I_0)^2, where I' is the unit's current less its collector-substrate leakage ISUB (T/T_0)^XTI_SUB exp(EG_SUB (T/T_0 - 1) / V_T). The leakage matters only for Q2, whose 92 units carry about 15 nA each. Q1 (8 units) takes (K1 + KC(T)) I - V(Y1) / (RC_UNITS RU(T)), the mirror's copy, the correction's copy and the RC string, and V(Y2) = V(Y1) - KX I R3 - VOFF. Then I_R2 = V(Y2) / R2, and V(Y2) - I_R1 R1 is V_BE of Q2 at I_R1 / 92, with R1 = R1_UNITS RU(T) and R2 = R2_UNITS RU(T). The loop current is I = I_R1 + I_R2, and VREF = K2 I (TAP_BASE + code) RU(T) (1 + LINE (VDD - VDD0)). The trim code is decoded from the T pins by their level against VDDD/2. EN, VDDD above 0.8 V and VDD above 2 V together enable the output, which follows them through two onset lags of TAU_ON, a second-order stage (F0, ZETA) and a kick stage (KICK, TAU_KICK) that adds the overshoot. The output is an ideal source, and the model draws no supply current.

The parameters are fitted at each corner by the model bench (benches/model.py) from runs of the blocks alone: the core's port curves (extracted, with the RC string) across -40 to 125 C, the trim string's taps, the lone DVCC with its mirror and ludref_curv held at the core's operating point at both supply ends, and the wake-up waveform of the whole reference. The bench then compares the model with the whole reference at the transistors' trimmed code every 5 C from -40 to 125 C. The block runs are made every 15 C, and no run of the whole reference enters the fit, except the wake-up waveform, whose shape the wake parameters are fitted to. The settling time of the model is therefore a fitted figure. `make record` sweeps the model at every code, both supply ends and 1 C steps with the parameters of the last sign-off run.

| Corner | Model error | Model box TC | Transistors' box TC | Model settling | Transistors' settling |
| --- | --- | --- | --- | --- | --- |
| typical | 0.045 mV at 15 C | 39.6 ppm/C | 39.0 ppm/C | 4.80 us | 4.26 us |
| slow_cold | 0.054 mV at 15 C | 42.5 ppm/C | 41.8 ppm/C | 5.42 us | 4.42 us |
| fast_hot | 0.052 mV at -40 C | 47.6 ppm/C | 47.2 ppm/C | 5.07 us | 5.09 us |

![Model against the transistors](model.png)

![The model at every code and both supply ends](model_record.png)

## Layout

The core (ludref_core, 179.16 x 75.22 um) and the DVCC (ludref_dvcc, 116.65 x 135.07 um) are drawn. Both pass the kit's DRC and LVS, and the project's own script measures two of the kit's rules on them: every part of an N+ area outside an NWell lies within 2.1 um (core) and 8.0 um (DVCC) of a substrate tie, against 20 um (LU.b), and the smallest space beside a wide line is 0.45 um (core, Metal3, against 0.24 um) and 0.48 um (DVCC, Metal1, against 0.22 um).

![Layout of ludref_core](ludref_core_layout.png)

![Layout of ludref_dvcc](ludref_dvcc_layout.png)
