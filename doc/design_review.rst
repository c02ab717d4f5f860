Ludref plan review
==================

The plan was reviewed before any design work by passes that saw only the specification, the plan and the locked limits, and worked by hand calculation with the kit's device parameters. A second set of cases came later from reading the plan against the specification. The T cases come from a second pass over the revised plan with the first circuit's measured figures, and the U cases from a third pass over the plan beyond the specification, read against the built circuit's netlists and figures. The V cases come from a review of the curvature correction as built, and the W cases from a pass over the wake-up and integrator plans. The table keeps each finding that held, the fix, and the test or run that covers it. "Run" means that the named bench ran at the named corners in this project and its row is met; "not run yet" means that the covering part is not built.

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
     - tc bench at every corner: run, 39.0 ppm/C at typical and 41.8 ppm/C at slow_cold. The model bench fits the unit V_BE law to the extracted core's port curves at every corner, and model_agreement is met (CI run of commit 05cb55d).
   * - S2
     - The box-TC budget did not close: the first-order curvature alone is 3.7 mV over -40 to 125 C.
     - serious
     - I1 = 3 I lowers the curvature. The curvature correction (ludref_curv and the core's RC string) followed once the specification stood, with 20 ppm/C at every corner.
     - tc bench at every corner: run, 10.5, 19.0 and 18.8 ppm/C after trim (tc_box, tc_box_budget and tc_box_stretch met), 49.2 ppm/C mean plus three sigma over 30 samples, and an exponent of 0.681 to 0.685 (CI run of commit c4addc7).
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
     - ramp_late bench, VDDD 20 us late (start_ramp_vddd_late, startup_off_vddd_late): run at every corner.
   * - M5
     - Full-swing gates see 3.6 V, above the 3.3 V maximum VGS.
     - minor
     - None in the design; the README states the stress. Every device is at or above the rated length for 3.3 V (0.6 um NMOS, 0.5 um PMOS), which does not lower the stress.
     - README, Results (the datasheet is pending)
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
     - trim bench with 30 samples: run. The untrimmed sigma was 11.9 mV in the first circuit (CI run of commit 8a9398d) and is 3.45 mV after the DVCC resize (CI run of commit e9f09d1, see T1).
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
     - Shifters sized for that case (pull-downs 6/0.6 um against 0.3/4 um loads), and a bench that toggles EN and every trim pin there.
     - toggle bench at slow_cold with VDD = 3.6 V: run, four project rows met.
   * - R2
     - Rows that the specification sets on extracted transistors are judged on the schematic, since the plan had no top-level run with the extracted core.
     - serious
     - Both leaves are drawn, and their layout keys make every bench of the whole reference run them extracted under the same limits. Each leaf also has a configuration of kind analog.
     - run in CI (commit e9f09d1): every bench of signoff/ludref.toml simulates the extracted ludref_core and ludref_dvcc at every corner, and signoff/ludref_core.toml and signoff/ludref_dvcc.toml pass DRC, LVS and their rows.
   * - R3
     - With VDD present and VDDD switched off, a plain cross-coupled EN shifter holds its last state, so the reference stays on at about 30 uA.
     - serious
     - A weak pull-up on the latch's OUTB side and an NMOS from the OUT side to VSS gated by it make the shifter fall to off.
     - vddd bench (ipd_vddd_absent, ipd_vddd_lost at fast_hot): run, 4.4 nA and 4.3 nA.
   * - T1
     - The untrimmed spread was 11.9 mV, so three sigma under the fast_hot mean (493.9 mV) fell to 458 mV, below the 463 mV from which code 31 still reaches 498 mV. Resizing the folded sinks alone could leave several mV unexplained.
     - serious
     - Each group's share was measured with the kit's per-instance mismatch switch before any resize. The sinks carried 62 % of the variance and are now degenerated by 100 kOhm at four times their area. The pairs, the load mirror and the mirror units were enlarged. The sigma is 4.02 mV, and mean minus three sigma at fast_hot is 478 mV.
     - `make shares` (the share table in doc/design_notes.md) and the trim bench with 30 samples in CI: the project row vref_untrimmed_sigma_budget holds the sigma to 4.3 mV.
   * - T2
     - A curvature current drawn from Y2 lowers VREF, so a convex term at the wrong sign doubles the bow, and at the right sign its slope at 27 C moves the R1:R2 split.
     - serious once built
     - The correction does not draw from Y2. It acts on Q1's current, and its slope is nulled by a new R1 and R2 split (103 and 425 units), which the layout script took from the core's generator.
     - tc bench at every corner: run, 10.5, 19.0 and 18.8 ppm/C after trim (tc_box, tc_box_budget and tc_box_stretch met), 49.2 ppm/C mean plus three sigma over 30 samples, and an exponent of 0.681 to 0.685 (CI run of commit c4addc7).
   * - T3
     - Level shifters, power-down switches, the start-up latch and the trim tree used 0.45 um NMOS and 0.4 um PMOS against the 0.6 and 0.5 um that the process specification rates for 3.3 V of VGS.
     - minor
     - Every sg13_hv device is drawn at 0.6 um (NMOS) or 0.5 um (PMOS) or longer. The shifters' pull-downs were widened to 6/0.6 um, which flips the latch down to a VDDD of 0.83 V at ss, -40 C and 3.6 V, as the 2/0.45 um device did. The remaining gate stress at 3.6 V is stated in the README.
     - toggle bench at slow_cold with VDD = 3.6 V (four project rows), and the supply, vddd, ramp, ramp_late and wake benches at every corner: run in CI.
   * - T4
     - A first-order lag fitted to the settling time cannot follow the wake-up, which shows about 1 us of dead time and an overshoot.
     - minor
     - The model's wake is two onset lags, a second-order stage and a kick stage for the start-up's overshoot, which decays without ringing. Its time constants and damping are fitted to the whole reference's wake waveform at each corner.
     - model bench at every corner: run, the model settles in 5.05, 5.35 and 5.53 us against the transistors' 4.68, 4.66 and 5.75 us (CI run of commit c4addc7). The wake parameters are fitted to that waveform, so the model's settling time is a fitted figure and not a check.
   * - T5
     - Not a fault of the circuit: the model's box TC is the same at every code and supply by construction.
     - none
     - The model's long record is VREF itself at every code, both supply ends and 1 C steps.
     - `make record` on the parameters of the CI run of commit c4addc7: run, doc/model_record.png and the datasheet.
   * - U1
     - The wake budget gave the reference loop 1 us, but the start-up's overshoot decays with the loop's own time constant of about 0.7 us, and VREF follows the loop current one to one, so the loop must settle to 0.2 %.
     - serious
     - A faster loop (pairs 40/8 um, shorter tails and bias copy, a 1/8 um load mirror and a 15 x 15 um XCC), IOUT on two units into an R5 of paired segments (an output pole of about 0.2 us), and a start-up that hands over short of the operating point. The loop reaches 344, 456 and 233 kHz, not the 0.55 MHz first planned, because more DVCC current would break the supply budget (W2).
     - loop bench at every corner (pm_reference_loop, pm_reference_loop_typical at 70 degrees, ugf_reference_loop) and wake bench (wake_time, wake_time_stretch, wake_time_fast): run. The wake-up takes 3.19, 3.27 and 3.61 us (`signoff sim signoff/ludref.toml wake --corner typical,slow_cold,fast_hot` on commit f6f53d0), so the 3 us stretch rows stay missed after three recorded attempts (doc/design_notes.md).
   * - U2
     - A peak of 1 % cannot come from the injector's strength, because the cold latch clears late and a gate drive from VDDD or a diode spreads the injected current about five times over the corners.
     - serious
     - A proportional injector: a reference current from an rppd at VDD less eight sense currents drives copies on PG and PC, so the injection fades to zero at 43 to 71 % of the final sense current and the loop finishes from below. SUG carries no preset capacitor, and the injector falls from 90 % to 10 % in 44 ns at ss, -40 C, 3.6 V. The reference current still grows 1.5 times over the supply range, and the 30 ns trip and a half-current hand-over at 2.7 V are not reached (signoff/pending).
     - wake bench (wake_overshoot) and re-enable bench (reenable_overshoot, 2 us off) at every corner: run, no overshoot at any corner (commit f6f53d0). The planted fault tests/faults/startup_pc_injector_on_pg.patch overshoots by 48 to 153 mV and is caught by wake_overshoot. The crossings: doc/design_notes.md.
   * - U3
     - A curvature strength set by a MOS threshold against V_BE moves by 14 % for each 10 mV of shift, which leaves about 40 ppm/C at fast_hot.
     - serious
     - The strength is set by two ratios of matched parts: ludref_curv adds half a mirror unit to Q1's feed, and the string RC of the core's own rppd unit takes V_BE1 / RC back out. No MOS threshold and no supply enter it.
     - curv bench at every corner (curv_strength, the exponent of Q1's current, within 15 % of 0.682), tc bench at every corner (tc_box, tc_box_budget at 20 ppm/C, tc_box_stretch) and tc_box_mismatch: run, 10.5, 19.0 and 18.8 ppm/C after trim (tc_box, tc_box_budget and tc_box_stretch met), 49.2 ppm/C mean plus three sigma over 30 samples, and an exponent of 0.681 to 0.685 (CI run of commit c4addc7). The crossings: 18.1 to 18.9 ppm/C and 0.680 to 0.685 at the four crossings (`make crossings` on commit 762aba0).
   * - U4
     - The model set Q1's current to K1 I, so the correction's 3 to 4 mV at the ends of the range would have broken model_agreement and model_box.
     - serious
     - The model takes Q1's current as (K1 + KC(T)) I - V(Y1) / (RC_UNITS RU(T)). KC is fitted per corner from a run of ludref_curv at the core's operating point, and RC_UNITS from the core's port curves, which include the string. The unit law gained the collector-substrate leakage that Q2's 15 nA units need.
     - model bench at every corner: run, model_agreement 0.052, 0.054 and 0.042 mV, and model_box 10.4, 19.2 and 18.8 ppm/C against the transistors' 10.5, 19.0 and 18.8 ppm/C (CI run of commit c4addc7). The planted R1 fault raised both to 130 to 160 ppm/C, and model_box caught it..
   * - U5
     - Magic's floating rppd body nets made every extracted run several times slower, so CI would pass two hours on a machine with 2 cores.
     - serious
     - The project's own view (layout/lumped_view.py) splits each body's capacitance between its unit's terminals, and signoff signs off on it through the extracted key after matching it with the schematic. A 'tool:' row in signoff/pending records the fault of Magic's view.
     - CI time in the .ci/run log: 976 s on 8 cores for the CI run of commit c4addc7, after 1904 s for commit db491a7, whose larger core still ran with self-heating and 10 ns steps in the supply transients (doc/design_notes.md). Every bench at typical on both views (doc/design_notes.md).
   * - V1
     - A brown-out at 125 C lost the reference: with EN high and VDD at 0.3 V for 10 us, VREF stayed at 1.1 to 1.7 mV at fast_hot at both supply ends, because the start-up's latch held its cleared state through the dip and the RC string holds the zero-current state at hot.
     - serious
     - The start-up's run memory VL is charged only by a copy of PG and emptied by a VDD dip through the copy's drain junction, and the latch's clear state can rise no higher than VL, so the reference current sets the inject state when VDD returns from a dip long enough to empty the loop and the start-up, such as the benches' 10 us at 0.3 V. A shorter dip, such as 0.3 V for 0.5 us, can leave the reference off until EN is toggled, and a loss of current with VDD in range is not re-armed; the datasheet says both and asks for EN to be toggled after any dip below 2.7 V.
     - brownout and brownout_slow benches (1 us and 10 us returns) at every corner and at fast_hot with 2.7 V: run, every recovery met, 0.55 to 3.91 us, at most 7.3 mV above the value before (commit f6f53d0). The core bench's balance count now starts at 1 nA and stays one at every corner.
   * - V2
     - Every tc table stepped by 15 to 20 uV between 55 and 60 C, from the solver's reltol of 1e-4.
     - minor
     - The tc bench's temperature sweeps, the line bench and the model bench's comparison run at reltol=1e-6.
     - tc bench at every corner: run, the steps read -30, -36 and -42 uV at typical, and the box TC 10.31 in place of 10.47 ppm/C (doc/design_notes.md).
   * - V3
     - The supply budget with the second IOUT unit was 35.3 uA in the plan against about 35.8 uA by the correction's measured current.
     - minor
     - The budget is 36 uA at typical, and the faster loop takes no more current.
     - supply bench at typical (iq, iq_budget): run, 35.76 uA (commit f6f53d0).
   * - W1
     - A re-arm that senses lost current needs a standing current of about 100 nA to tell the stuck state from a running core.
     - serious
     - The start-up re-arms on EN and on VDD's return from a dip as long as the brownout benches' 10 us at 0.3 V (V1), only, through the run memory and the EN reset, with no standing current.
     - brownout benches and startup_off (0.03 nA at fast_hot): run. The datasheet states that a loss of current with VDD in range is not re-armed.
   * - W2
     - A 0.55 MHz loop does not fit in 36 uA, because PG's gate floor and a pair near weak inversion limit the crossover.
     - serious
     - The crossover is raised as far as PG's load allows, and the 3 us rows stay printed as missed stretch rows with their best figures after three recorded attempts.
     - loop bench (ugf_reference_loop 344, 456 and 233 kHz, pm_reference_loop 72.4, 68.2 and 76.3 degrees) and wake bench: run (commit f6f53d0). The 0.4 MHz at fast_hot and the 3 us wake-up stand in signoff/pending.
