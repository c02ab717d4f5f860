Ludref plan review
==================

The plan was reviewed before any design work by passes that saw only the specification, the plan and the locked limits, and worked by hand calculation with the kit's device parameters. A second set of cases came later from reading the plan against the specification. The table keeps each finding that held, the fix, and the test or run that covers it. "Run" means that the named bench ran at the named corners in this project and its row is met; "not run yet" means that the covering part is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - S1
     - The zero-TC split assumed a silicon VBE slope of -1.8 mV/K. The kit's npn13G2 gives -1.3 mV/K, and the first split gave a box TC near 470 ppm/C.
     - serious
     - Split recomputed from the kit's VBIC terms: I1 = 3 I, 4 and 32 units, R1 and R2 set by simulation to 106 and 470 units of 738 Ohm.
     - tc bench at every corner: run, 38.9 ppm/C at typical and 41.8 ppm/C at slow_cold (doc/design_notes.md). The model's VBE fit is not run yet.
   * - S2
     - The box-TC budget did not close: the first-order curvature alone is 3.7 mV over -40 to 125 C.
     - serious
     - I1 = 3 I lowers the curvature; a curvature branch follows before the core is drawn, with 30 ppm/C at every corner.
     - tc bench at every corner: run, tc_box met and tc_box_stretch missed. The curvature branch is not built yet (pending).
   * - S3
     - One Q1 instance gives about 145 ppm/C mean plus three sigma over mismatch, because every npn13G2 instance draws its own IS.
     - serious
     - Q1 is four instances and Q2 is 32, each with Nx = 1.
     - trim and tc benches with 30 samples: run in CI (vref_trimmed_mismatch, tc_box_mismatch, vref_untrimmed_sigma).
   * - S4
     - A loop probe between I2 and Y2 leaves the positive I1 path closed and reads a latched loop.
     - serious
     - The reference loop is broken once, in the PG line between the DVCC's output and the mirror's input, which every path passes.
     - loop bench (pm_reference_loop): run at every corner, 82 to 84 degrees.
   * - S5
     - An X-loop probe with the reference loop closed never crosses 0 dB.
     - serious
     - The X loop is measured on a lone DVCC with Y1 and Y2 held through 10 kOhm, R3 on X and PG loaded by a mirror.
     - loop bench (pm_x_loop): run at every corner, 88 to 89 degrees.
   * - M1
     - A start-up with its own sense copy draws current for ever.
     - minor
     - The start-up's sense diode ends the mirror's cascode-bias branch, and a latch turns the injector off with no static current.
     - ramp bench (startup_off) and supply bench (iq): run.
   * - M2
     - R3 in the equal-unit array needs about 50 units in parallel.
     - minor
     - R3 is one wide rppd of about 200 Ohm.
     - none needed
   * - M3
     - rppd contact heads do not cancel between unequal segments and tilt VREF by 4 to 16 ppm/K.
     - minor
     - R1, R2 and the R5 string use one w=1u l=2.6u unit.
     - tc bench: run. The TC sweep against trim code is not run yet.
   * - M4
     - A symmetric EN shifter has no defined state with VDDD absent.
     - minor
     - The EN shifter has a cap that presets it off during a ramp and a weak pull-up that holds it off.
     - ramp bench with VDDD 20 us late: run at every corner.
   * - M5
     - Full-swing gates see 3.6 V, above the 3.3 V maximum VGS.
     - minor
     - None in the design; the README states the stress.
     - README (the datasheet is pending)
   * - M6
     - Code 31 is +7.5 % and code 0 is -8 %, not +/-8 %.
     - minor
     - Plan corrected; code 16 can be corrected from 465 to 543 mV.
     - trim bench (trim_range, vref_untrimmed): run.
   * - M7
     - Q2 runs below the model's fitted VBE range at 125 C.
     - minor
     - None possible within the kit; the high-temperature figures rest on an extrapolation.
     - README (the datasheet is pending)
   * - M8
     - The I1:I2 mirror mismatch was missing from the untrimmed budget.
     - minor
     - Added to the budget.
     - trim bench with 30 samples: run. The untrimmed sigma came out at 11.9 mV against the 4.3 mV budget (CI run of commit 8a9398d), inside the trim reach in every sample.
   * - M9
     - VBE1 at slow_cold is 0.78 V, not 0.82 V.
     - minor
     - Corrected.
     - supply and line benches at slow_cold: run.
   * - M10
     - Not a fault: rows with samples run at the typical corner only.
     - none
     - None.
     - CI time in the .ci/run log
   * - R1
     - The level shifters' hardest flip is at ss, -40 C with VDDD at 1.08 V and VDD at 3.6 V, which no corner tied to 2.7 V covers.
     - serious
     - Shifters sized for that case (pull-downs 2/0.45 um against 0.3/4 um loads), and a bench that toggles EN and every trim pin there.
     - toggle bench at slow_cold with VDD = 3.6 V: run, four project rows met.
   * - R2
     - Rows that the specification sets on extracted transistors are judged on the schematic, since the plan had no top-level run with the extracted core.
     - serious
     - A configuration of kind analog will run trimmed VREF, box TC, line, wake-up, ramp and model agreement with the extracted ludref_dvcc and ludref_core under the same limits.
     - not run yet: listed in signoff/pending until the core is drawn
   * - R3
     - With VDD present and VDDD switched off, a plain cross-coupled EN shifter holds its last state, so the reference stays on at about 30 uA.
     - serious
     - A weak pull-up on the latch's OUTB side and an NMOS from the OUT side to VSS gated by it make the shifter fall to off.
     - supply bench (ipd_vddd_absent, ipd_vddd_lost at fast_hot): run, 7.8 nA and 7.7 nA.
