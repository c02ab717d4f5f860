# Ludref

Ludref is a 500 mV sub-bandgap voltage reference for IHP SG13G2. It feeds the on-chip A/D converter of a battery-powered chip that switches it off between conversion bursts, so it wakes to within 1 mV of its final value in well under 10 us. It runs from a 2.7 to 3.6 V supply (VDD) over -40 to 125 C, takes its enable and a 5-bit trim code from the 1.2 V core logic (VDDD), and drives the 2 pF sampling input of the converter.

A CMOS differential voltage current conveyor (DVCC) takes the place of the error amplifier. It forces V(X) = V(Y1) - V(Y2) across R3, and its X current is copied by a cascoded PMOS mirror into the two core branches (I1 = 3 I into Q1, I2 = I into R1, R2 and Q2) and into the output string R5. The delta-VBE is set by the current ratio m I1 / I_R1 with m = 8 (32 units of Q2 against 4 of Q1), so no matched Rx is needed, and VREF = IOUT x R5 at the tap that the trim code selects. The technique follows "A New Bandgap Voltage Reference Circuit using CMOS Differential Voltage Current Conveyor" (Electrical Review, 2014), sections "Bandgap core circuit analysis" and "Circuit design".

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
            | core: Q1 (4 units), Q2 (32),  |  |  trim   |--> VREF
            | R1, R2, R3                    |  | R5 taps |    2 pF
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

Every figure below comes from the schematic (estimated wire loads, kit junction areas) simulated in ngspice 45 with the kit's models, in the `signoff run signoff/ludref.toml` of one CI run: `.ci/run` on a clean clone of commit 8a9398d on 2026-12-25, which ended in SIGNOFF OPEN with 25 of 26 spec items passed and model_agreement open. The mismatch rows come from 30 fixed-seed samples at the typical corner. No figure comes from an extracted layout or from a model yet.

| Row | Limit | typical | slow_cold | fast_hot | Status |
| --- | --- | --- | --- | --- | --- |
| function_typical: VREF after trim | 498 to 502 mV | 500.55 (code 18) | | | met |
| vref_trimmed: VREF after trim, 27 C, 3.3 V | 498 to 502 mV | 500.55 (code 18) | 500.77 (code 17) | 498.82 (code 18) | met |
| vref_trimmed_mismatch: 30 samples | 498 to 502 mV | 499.17 to 501.19 (codes 8 to 28) | | | met |
| vref_untrimmed: VREF at code 16 | reported | 495.60 | 498.29 | 493.88 | reported |
| vref_untrimmed_sigma: 30 samples | reported | 11.87 mV (472.1 to 520.6 mV) | | | reported |
| trim_step | 2.25 to 2.75 mV | 2.478 | 2.491 | 2.469 | met |
| trim_range | at least 7.5 % | 7.749 | 7.747 | 7.750 | met |
| tc_box: -40 to 125 C after trim | at most 60 ppm/C | 39.0 | 41.8 | 47.2 | met |
| tc_box_mismatch: mean plus 3 sigma, 30 samples | at most 120 ppm/C | 95.1 (samples 34.3 to 90.3) | | | met |
| tc_box_stretch | at most 25 ppm/C | 39.0 | 41.8 | 47.2 | missed, stretch |
| line_regulation: 2.7 to 3.6 V | at most 2 mV/V | 0.024 | 0.033 | 0.014 | met |
| iq: enabled, 27 C, 3.3 V | at most 40 uA | 29.96 | | | met |
| ipd: powered down, 125 C, 3.6 V | at most 100 nA | | | 8.15 | met |
| wake_time: EN to within 1 mV, 2 pF | at most 10 us | 3.94 | 3.82 | 4.44 | met |
| wake_time_stretch | at most 3 us | 3.94 | 3.82 | 4.44 | missed, stretch |
| start_ramp: VREF at code 16 after a 10 us VDD ramp | 460 to 540 mV | 495.60 | 495.05 | 490.05 | met |
| startup_off: start-up current once running | at most 10 nA | 3.1e-7 | 3.1e-11 | 8.9e-4 | met |
| pm_reference_loop | at least 55 deg | 83.0 | 82.2 | 83.9 | met |
| pm_x_loop | at least 55 deg | 88.8 | 89.2 | 87.5 | met |
| model_agreement | at most 1 mV | | | | not built, pending |
| toggle_full_battery_cold: EN low then high, ss, -40 C, 3.6 V, VDDD 1.08 V | 460 to 540 mV | | 495.08 | | met |
| toggle_off_full_battery_cold: VREF with EN low | at most 5 mV | | 0.002 | | met |
| toggle_trim_down_full_battery_cold: code 16 to 15 | 2.25 to 2.75 mV | | 2.476 | | met |
| toggle_trim_up_full_battery_cold: code 15 to 16 | 2.25 to 2.75 mV | | 2.476 | | met |
| ipd_vddd_absent: VDD current, VDDD never raised | at most 100 nA | | | 7.77 | met |
| ipd_vddd_lost: VDD current, VDDD and EN removed while running | at most 100 nA | | | 7.69 | met |
| running_line, running_loop, running_lone_dvcc, running_wake: V(X) | 0.5 to 0.9 mV | 0.669 | 0.669 | 0.662 | met |

The last seven rows are the project's own: the level shifters' hardest flip, power-down with VDDD absent or lost, and a check in every DC bench that the self-biased loop is in its running state and not in its zero-current state.

![VREF after trim against temperature](doc/vref_temperature.png)

![VREF after EN rises](doc/wake.png)

Both plots are drawn by `make plots` (doc/plots.py) from the tc and wake folders of the same CI run, on the schematic. The temperature sweep runs at each corner's supply after a trim at 27 C and 3.3 V; the wake-up runs at code 16.

The corners are typical (tt, 3.3 V, 1.2 V, 27 C), slow_cold (ss, wcs, 2.7 V, 1.08 V, -40 C) and fast_hot (ff, bcs, 3.6 V, 1.32 V, 125 C). Trim figures are taken at 27 C and 3.3 V at each corner. Rows that name one corner are judged there only. The stretch rows gate nothing. Gate-source voltages reach 3.6 V at full battery, above the 3.3 V maximum VGS of the process specification.

## Building and testing

You need ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 and the `signoff` command, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands in signoff/pending.

```
make        # installs the Python packages and runs every bench at the typical corner
make test   # runs the pytest cases, then signoff run signoff/ludref.toml
```

`make test` is what CI runs. The CI run above took 470 s on 8 cores.

## Layout of the repository

| Path | Contents |
| --- | --- |
| ip/ | one subcircuit a file; ludref_core.spice and ludref_trim.spice are typed out by the scripts beside them |
| benches/ | ngspice decks, and the Python commands of the trim and tc benches |
| ludref/ | measurement code: box TC, settling time, trim-code search, the ngspice session |
| tests/ | pytest cases (inputs in tests/cases/) and planted faults (tests/faults/) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the plan review |
