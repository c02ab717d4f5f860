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

Every figure below comes from the schematic (estimated wire loads, kit junction areas) simulated in ngspice 45 with the kit's models, through `signoff sim signoff/ludref.toml BENCH --corner CORNER`, one run per bench and corner. The mismatch rows come from the run with 30 fixed-seed samples at the typical corner. No figure comes from an extracted layout or from a model yet.

RESULTS_TABLE

The corners are typical (tt, 3.3 V, 1.2 V, 27 C), slow_cold (ss, wcs, 2.7 V, 1.08 V, -40 C) and fast_hot (ff, bcs, 3.6 V, 1.32 V, 125 C). Trim figures are taken at 27 C and 3.3 V at each corner. Rows that name one corner are judged there only. The stretch rows gate nothing. Gate-source voltages reach 3.6 V at full battery, above the 3.3 V maximum VGS of the process specification.

## Building and testing

You need ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 and the `signoff` command, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands in signoff/pending.

```
make        # installs the Python packages and runs every bench at the typical corner
make test   # runs the pytest cases, then signoff run signoff/ludref.toml
```

`make test` is what CI runs. It takes about 20 minutes on 8 cores, most of it in the 30 mismatch samples of the trim and temperature benches.

## Layout of the repository

| Path | Contents |
| --- | --- |
| ip/ | one subcircuit a file; ludref_core.spice and ludref_trim.spice are typed out by the scripts beside them |
| benches/ | ngspice decks, and the Python commands of the trim and tc benches |
| ludref/ | measurement code: box TC, settling time, trim-code search, the ngspice session |
| tests/ | pytest cases (inputs in tests/cases/) and planted faults (tests/faults/) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the plan review |
