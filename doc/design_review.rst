Design review
=============

The plan was reviewed before design work by reading and hand calculation from the kit's model files. The first eight findings (R1 to R8) came from that review and were fixed in the plan before any circuit was drawn. A second reading of the plan gave two more cases (C1 and C2). The table gives each failing case, its severity, the fix, and the bench or run that covers it here. Rows are met on the schematic unless the last column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A start-up that lets go at 10% of the branch current leaves microvolts across the op-amp inputs, against 1.5 to 2 mV of offset, so the core parks at its threshold.
     - blocker
     - The start-up senses the single diode with a copy of it (gate on node A) and releases once that copy pulls 30% of the diode's nominal current through 3.4 Mohm.
     - startup bench (startup_core1, startup_core2 and the crossing rows, 5 mismatch samples a corner, extracted core), and make crossings at six more crossings (two samples each, 100% in every run).
   * - R2
     - Node A on the non-inverting input gives a return proportional to Z_A - Z_B, which is regenerative.
     - major
     - Node B goes to inp and node A to inn.
     - stb bench (phase_margin_core1, phase_margin_core2) and the planted fault opamp_inputs_swapped, which the sleep_current row catches (187 uA against 23 uA on the extracted core, where the patch swaps the inputs in the schematic and the layout alike).
   * - R3
     - Solving both slope and curvature for one a/b has no solution in general, and the sign of a/b was forced by hand estimates.
     - major
     - Each core's slope is nulled by its own resistor ratio at 42.5 C, and a/b comes from the measured curvatures alone. The measurement gave opposite curvatures (core_dn -1.24e-6/K², core_up +0.42e-6/K²), so both cores are added with a:b = 5:14 and no copy is subtracted. The numbers are in the design notes.
     - tc bench (tempco, tempco_typical_stretch) and the per-core runs in the design notes.
   * - R4
     - A half-unit leg that is on both while comparing and while delivering does not centre the quantisation.
     - major
     - The half-unit leg goes to dump while cal is high and to iout after.
     - cal bench (cal_error), cal_mismatch bench, and the model bench (model_agreement), whose model steers the half unit the same way.
   * - R5
     - The reference is lost in its source impedance at the comparator's pin voltage.
     - major
     - The benches use the Norton model of a cascoded PMIC mirror output (2.0 uA, 200 Mohm, 1 pF) and take the error against the source's 2.0 uA. The pin sits at 0.87 to 0.96 V (scratch runs of the comparator, schematic), so the loss is 0.22 to 0.24%.
     - cal bench (cal_error, cal_error_typical) and offset bench (comparator_offset), whose figure includes this loss.
   * - R6
     - Narrow resistors fit the area but fail the tempco at corners, because the kit moves the two poly widths in opposite directions.
     - major
     - res_generic_po 1 um wide and res_high_po_1p41, branches of 2 uA.
     - tc bench at every corner, ss_lowrc included (36.9 ppm/C, extracted core). The drawn core's area is 153,664 um², twice the plan's 0.07 mm², and is listed as open.
   * - R7
     - Between trials icmp rests near a rail, and 8 us resolves only 0.16 to 0.24% from there.
     - minor
     - An equalising switch across the first inverter, closed while eq and cal are high, and two clamp devices that keep icmp near the trip point between trials.
     - offset bench (timed decisions from an equalised start) and cal bench.
   * - R8
     - With two settle clocks the MSB is decided on a current still settling.
     - minor
     - Three clocks from cal_req, synchroniser included, before the MSB trial.
     - cal bench (lock_time) and settle bench (msb_settle at every corner), which takes the current into the comparator at the MSB sample at code 32 against its settled value.
   * - C1
     - A second wake can skip calibration. The synchroniser still holds 1 from the last wake when the clock stops, so a SAR that starts on a rising edge never searches, and cal_done is still high from before.
     - major
     - A search starts on the synchronised rising edge of cal_req only, and the synchroniser and edge-detect flops are cleared asynchronously while cal_req is low. The PMIC must wait for cal_done to fall and then rise.
     - logic bench (second wake with the clock stopped between wakes, cal_req held high after cal_done).
   * - C2
     - Core mismatch can use up the trim range, and no calibration bench included mismatch.
     - major
     - The project adds a fixed-seed mismatch calibration at every corner that fails on saturation or on an error beyond 2%, and the design notes budget the trim range for corner spread plus 3 sigma of mismatch (see S2).
     - cal_mismatch bench (project rows cal_error_mismatch and cal_saturation_mismatch).

Review of the summing mirror change
-----------------------------------

The measured curvatures made both cores add, which changed the plan's summing mirror. That change was reviewed in the same way, by a reviewer who got only the requirements and the revised plan and worked by hand from the kit's model files. It gave two major and two minor cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S1
     - vco and vgo start near vdd after the ramp and are pulled down by a small copy through several picofarads of cascode gates. At 9.5 pF and 95 nA the hand estimate was 135 us, so the MSB would be decided with the output near zero.
     - major
     - None needed in this design. The cascodes are W=1 L=2 (about 11 fF each, 2.5 pF in all) and the vco copy carries 0.19 uA. At ss_cold the current into the comparator at the MSB sample is within 0.0002% of its settled value (settle bench, schematic).
     - settle bench (msb_settle at every corner) and the start-up bench.
   * - S2
     - The correctable span of the untrimmed output is -19.5% to +33.3%, so a slow corner 13% low plus 3 sigma of mismatch could saturate the search at code 63.
     - major
     - The trim range is budgeted for corner spread plus 3 sigma of mismatch in the design notes. The output diode went from 60 to 59 units so that both sides keep 6 to 8 codes at 3 sigma. Over five mismatch samples ss_cold locks codes 44 to 48 and ff_hot 9 to 13.
     - cal_mismatch bench (cal_code_mismatch, 16 samples at tt, ss_cold and ff_hot, mean and 3 sigma within 1 to 62), and the cal runs at the crossings (codes 11 at ss_lowrc and 51 at ff_highrc, and 12 to 48 at the six crossings of make crossings).
   * - S3
     - 0.95 uA into 60 units is 15.8 nA a unit, not 15.6 nA, and the untrimmed stretch row cannot be met at the resistor corners.
     - minor
     - The unit is now set by 59 units on 0.93 uA (15.8 nA). The stretch row is listed as missed (-11.5% at ss_cold, +18.5% at ff_hot).
     - tc bench (untrimmed_stretch).
   * - S4
     - With 5 pF the loop's unity-gain frequency would be 0.4 to 1.3 MHz for input pairs at 7 to 14 uS, far from the plan's 100 kHz.
     - minor
     - The input pair runs in strong inversion (W=4 L=20) for a few microsiemens. The measured crossover is 85 to 109 kHz with 83 to 85 degrees of margin. The node B capacitance of the extracted resistors is not in the schematic.
     - stb bench at every corner on the extracted core: crossover 52 to 56 kHz at tt, margins 71.2 to 75.7 degrees (sign-off run in CI). The input pair has since grown to two W=28 L=14 a side (V1).

Review of the first circuit
---------------------------

These cases were found by running the first circuit's benches outside CI on the schematic, with 16 fixed-seed samples a corner and with the crossings of passives against transistors (ss_lowrc and ff_highrc) added as corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - V1
     - Tempco under mismatch. The tc bench over 16 samples gave 71 to 76 ppm/C on average with a sigma of 46 to 50 ppm/C at tt, ss_cold and ff_hot, and one sample above 200 ppm/C at each. Each core's loop offset was 4.0 to 4.8 mV at one sigma (loads and sinks at gm/ID 15 and 20 against 8.8 for the input pair), and every mirror's ratio error, which scales with gm/ID and so with 1/T, tilted the slope.
     - blocker
     - Every matched device now runs at a low gm/ID on the area that the budget needs (W=2 L=16 mirror unit, input pair of two W=28 L=14 a side, three W=2 L=16 loads, four W=2 L=20 sinks, W=4 L=16 sum mirror, W=2 L=16 trim units). The loop offset is 1.05 mV at one sigma, 1.9% of VT·ln8, and each core's slope was nulled again by its R_ptat. The tempco over 16 samples is at most 79.6 ppm/C at mean + 3 sigma on the schematic (tc bench) and 53.4 ppm/C on the extracted core (sign-off run in CI).
     - tempco_mismatch (16 samples at tt, ss_cold and ff_hot, mean + 3 sigma).
   * - V2
     - Trim range under mismatch. The same runs gave a code sigma of 4.1 to 6.7 and an untrimmed sigma of 4.3%, and one ss_cold sample needed code 63. The earlier estimate of two codes a sigma rested on 5 samples.
     - blocker
     - The matching fix of V1 cut the untrimmed sigma to 1.27 to 1.33% and the code sigma to 1.2 to 2.3 (tc bench, 16 samples, schematic). The codes at mean - 3 sigma and mean + 3 sigma lie within 8.8 and 56.4 on the schematic, and within 9.9 and 53.2 on the extracted core (tc and cal_mismatch, sign-off run in CI).
     - tc_code_mismatch and cal_code_mismatch (16 samples at tt, ss_cold and ff_hot, mean and 3 sigma within 1 to 62).
   * - V3
     - msb_settle_pct in the cal bench read the trim units' gate line (vgo), which does not move with the code under trial, so it was 0 in every run and could not fail.
     - major
     - The settle bench powers the analog path up from 0 V with the 10 us ramp, holds code 32 steered to the comparator, and reads the current into the comparator at the MSB sample (52.4 us) against its value at 300 us. Moving the sample to 11 us gives 99.9% at tt, so the figure does move. At the MSB sample the worst corner is ss_cold at 0.0002% (settle bench, schematic).
     - settle bench (msb_settle at every corner).
   * - V4
     - The start-up run at ff_highrc stopped with "timestep too small" on vsupply#branch in the first nanoseconds of the supply ramp. Under uic, ngspice had loaded the bench's nodesets as the initial state, so the ramps began with the gate lines at 0.8 V and nodes A and B at 0.52 V on an unpowered supply, and the start-up was never run from 0 V.
     - major
     - The nodesets are zero during the ramps and are set only for the running-state operating point. A second cause then showed: the trim's 5 fF leg wire estimates went to vss while every other capacitance of a leg node is a junction to the n-well at vdd, so the legs lagged the ramp and drove the mid nodes above vdd, where the kit's charge model gives the W=2 L=16 unit a negative capacitance at 125 C and Newton failed. The leg estimates now go to vdd, which the leg wiring lies over (design notes). Every sample now runs at all five corners.
     - startup bench (startup_core1_crossings, startup_core2_crossings, and the locked start-up rows at ff_hot), and cal_mismatch at ff_hot, where 7 of 16 samples had stopped.

Review of the matching budget and the drawn-core plan
-----------------------------------------------------

The plan's matching budget and floorplan were read against the requirements and the first circuit's mismatch figures before the fix above. Four cases held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - M1
     - The low-VT input pair and the loads dominate the loop offset, so 71 + 3 x 46 ppm/C fails the 200 ppm/C row.
     - blocker
     - The loop offset budget is 2% of VT·lnN at one sigma, about 1.1 mV with N = 8. The loads and sinks became long and low in gm/ID, and the pair grew to 784 um² a side. Its gate loads node B, so the phase margin was taken again: 74 to 78 degrees at tt, ss_cold and ff_hot on the schematic, and 71.2 to 75.7 degrees at all five corners on the extracted core (stb bench, sign-off run in CI).
     - tempco_mismatch, and the stb bench (phase_margin_core1, phase_margin_core2) on the extracted core.
   * - M2
     - The untrimmed budget missed the NMOS sum diode and its copy, through which the whole output passes, and the bound near code 62 at ff with high resistors.
     - blocker
     - The sum mirror is in the budget and grew to W=4 L=16. The untrimmed sigma is 1.3%, inside the plan's 1.5%.
     - tc_code_mismatch and cal_code_mismatch at mean and 3 sigma.
   * - M3
     - The kit's MIM generator draws at most 30 x 30 um, so a 5 pF capacitor drawn as one 50 x 50 um unit would come out at 1.8 pF and fail LVS.
     - major
     - Each loop capacitor is four 25 x 25 um units in the schematic and in the layout.
     - LVS of the drawn core (signoff/jacur_core.toml) and the stb bench on the extracted core.
   * - M4
     - Sixteen samples at three corners with the 5-minute cap per run could take 30 minutes of CI on their own.
     - major
     - The benches are budgeted as runs times measured time, on the extracted core. The trim search makes the SAR's six trials at operating points instead of sweeping all 64 codes twice, which cut a tc run on the extracted core from about 5 minutes to about 1 minute.
     - The time of CI on a clean clone, given in the closing note of each change.


Review of the signed-off circuit
--------------------------------

These cases were found by running the signed-off benches outside CI on the extracted core, with more fixed-seed samples and at the crossings that the supply and temperature ranges allow. A4 is the plan's own review of its supply-ripple section.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - W1
     - Tempco under mismatch at the fs crossing. At fs, 1.7 V and -40 C, 16 samples gave 141 ppm/C at mean + 3 sigma on the default draw and 134 ppm/C on seed 2 (126 and 104 ppm/C at fs, 1.95 V and 125 C), against 47 to 53 ppm/C at the other corners. The bad samples fell by up to 1.3% above 95 C, where each loop let its nodes A and B part by 1 to 2 mV. The op-amp's cascode gate was stacked on the sink diode, so the folding nodes sat at 0.51 to 0.77 V, the cascodes ran in triode and the input pair had 66 mV of VSD left at fs and 125 C.
     - major
     - The cascode gate comes from its own weak diode to ground (W=0.5 L=20 at 0.15 uA), which puts the folding nodes at 0.16 to 0.27 V, the cascodes at 0.30 V or more and the input pair at 0.35 V or more (with its well on tail, W3) at every corner and crossing. On the circuit before the well tie of W3, at fs the mean + 3 sigma of 16 samples fell to 70 and 74 ppm/C on the default draw and 84 and 88 ppm/C on seed 2, with a slope sigma of 12 to 16 ppm/C as at tt, ss_cold and ff_hot (12 to 13 ppm/C). In the sign-off run of the merged circuit (16 samples a corner), whose extraction draws other values for the same seeds, the slope sigma is 21 to 22 ppm/C at all five mismatch corners, and the mean + 3 sigma is 99 and 102 ppm/C at fs against 55 to 71 ppm/C at the others. The box figure stays wider at fs because of its own nominal slope of -22 to -25 ppm/C, the mirror image of sf's +20 to +23 ppm/C, on top of the output path's 0.3% fall above 95 C (design notes). The trim rig's operating points now use reltol = 1e-4, because at the default the higher loop gain let Newton stop 1 to 2% off in one sample.
     - fs_cold and fs_hot are corners of the sign-off configuration, and tempco_mismatch, tc_code_mismatch, cal_code_mismatch and cal_error_mismatch run there with 16 samples (extracted core).
   * - W2
     - The stb bench's loop gain at DC was about 50 dB at tt, ss_cold and fs at -40 C and 33.6 dB at ff, 1.7 V and 125 C. A reference's residual error is the op-amp's output swing over temperature divided by that gain.
     - major
     - The cause was the cascode bias of W1. With the cascodes in triode the op-amp had no cascode gain (about 50 dB of loop gain where the pair still saturated), and at ff, 1.7 V and 125 C the pair (123 mV) and the cascodes (46 mV) were both squeezed. W1 and W2 share the cause. The loop gain is now 73.5 to 77.3 dB at all seven corners and at ff, 1.7 V and 125 C, with phase margins of 72.0 degrees or more (table in the design notes).
     - stb bench (phase_margin_core1, phase_margin_core2) at every corner, which also prints dc1_db and dc2_db, and make crossings.
   * - W3
     - With 50 mV at 1 MHz on the supply through the whole calibration, the cal deck gave -1.59% at tt, -1.98% at ss_cold and -0.81% at ff_hot, with the code moved by one at most. The ripple moved the locked output's mean by -1.05% at tt, and the comparator's decision by about 1.5% the other way.
     - major
     - Each op-amp's input pair sits in its own n-well tied to tail, because the gate-to-well capacitance on vdd put the ripple on nodes A and B, whose diodes rectified it. Without its body effect the pair needs the lower folding nodes of W1's cascode bias, which leave it 0.35 V or more at every corner and crossing. A 0.3 pF MIM capacitor across the comparator's first stage stops n1 swinging with the ripple near balance, where the clamp MKD had rectified it. The design notes give the runs.
     - ripple_shift_cal, ripple_error_cal and ripple_shift_lock at all seven corners (shifts at most 0.017%, quiet errors -0.18 to +0.38%), the cal and stb benches at every corner, and DRC and LVS of the drawn core (signoff/jacur_core.toml).
   * - W4
     - The model_agreement row compared the model with the operating points that gave its parameters, so it read 0.0006%. Against the whole circuit's own calibration at ss_cold the model locked code 48 where the transistors locked 49, 0.69% apart, because its comparator tripped at the static point while the SAR decides 5 us after eq falls. Over -40 to 125 C it missed the transistors by up to 0.35% at ff_highrc, because the trim's weights and output path were taken at one temperature.
     - major
     - The model bench runs the cal deck's transient itself and takes model.error_pct against it. The comparator's offset comes from a bisection of timed decisions at the search's code. Each trim weight drifts as a cubic about the corner's temperature, and a project row compares the model's output over temperature with the transistors' sweep at the same code. At the five corners the model then locked the whole circuit's code, within 0.0016%, and stayed within 0.063% over temperature (`signoff sim` of the model bench at each corner at commit 3e53e14, extracted core, design notes section Real-number model). In the sign-off run at commit 2fa6f04 it locks the whole circuit's code at all seven corners, within 0.0016%, and stays within 0.064% over temperature.
     - model bench at every corner (model_agreement against the whole circuit, model_tc_agreement), its unit tests, and the logic bench on the regenerated tt parameters.
   * - A4
     - A ripple check on the error alone cannot see a shift that calibration absorbs. A shift common to the comparator path and the output moves the code and leaves the error small, yet a part calibrated under ripple that then sleeps on a quiet supply moves by the whole shift.
     - major
     - The check runs both ways, each in one deck: a calibration under ripple with the ripple stopped after the lock, and a quiet calibration with ripple after the lock. Each compares the locked output's mean over ten whole periods with ripple against its quiet mean at the same code, and the error is read on the quiet supply.
     - ripple_shift_cal and ripple_shift_lock at every corner.

Review of the supply ripple plan
--------------------------------

A review of the signed-off circuit found that 50 mV of ripple near the clock frequency left the calibration at +2.3% at fs_cold. The plan then gained its section on supply ripple and supply dips, which was reviewed against the whole plan, the as-built netlists, the SAR and the datasheet. The cases on ripple and on supply dips are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - P1
     - A limit on the plain rejection at 1 MHz could not pass, and did not need to. What is left there is the trim array's drain junctions on iout, which an integrating decision averages away, and in the active range the limit would be ten times too tight.
     - major
     - The row holds the rejection that the decision sees, the largest |Y|·|H| from 10 kHz to 3 MHz with H of the built window, at -24 dB against 2.0 uA/V. The plain rejection at 10 Hz, 10 kHz, 100 kHz and 1 MHz is printed. Y is taken as a share of the output's own current at code 32, which is the figure of a part calibrated to 2.0 uA.
     - psrr bench (psrr_decision) at every corner, extracted core: -24.5 dB at ss_cold to -27.5 dB at ff_hot (design notes, Supply rejection and the decision window).
   * - P2
     - A decision window of a whole clock period on the rising-edge SAR takes two clocks a trial and a lock near 162 us.
     - major
     - The SAR acts on both edges: a bit is set with eq high on one edge, eq falls on the next, and the comparator is sampled a whole period later on the edge that sets the next bit, 1.5 clocks a trial. Each register is the XOR of a rising-edge and a falling-edge flop, so the outputs stay glitch free. The lock is at 132.5 us.
     - lock_time and lock_time_typical at every corner, the logic bench and its self-test (mutants with a half-period window and with a frozen falling-edge bank), the reset test, the d_cosim deck (lock at 132.5 us) and the flow's slack.
   * - P3
     - Ripple rows at the window's nulls could pass while the part fails, and a sine that starts at t = 0 places its zero crossings on the decisions, so one run sees anything from nothing to the worst case.
     - major
     - CI runs the ripple decks at the two frequencies where |Y|·|H| of the built circuit peaks (43 kHz and 141 kHz, not locked to the clock), each at two start phases 90 degrees apart. The sweep from 10 kHz to 3 MHz is a make target whose results are recorded.
     - ripple_shift_cal, ripple_error_cal and ripple_shift_lock at every corner, and make ripple (design notes).
   * - P4
     - The dip's code hold could not fail. The SAR ran behind d_cosim, whose bridges take the parameter vdd and not the supply node, so no dip reached the code. cal_done also stays high through a dip, while iout falls and then overshoots to about twice its value, against a pin table that called iout valid whenever cal_done is high.
     - major
     - The dip bench runs the SAR as its synthesised netlist of sky130_fd_sc_hd transistor cells (generated from the RTL at build time), powered from the dipping supply, with rst_n and cal_req held high from the always-on domain. The overshoot came from the start-up's pull-down, which held the gate line down after the supply returned until node A caught up. At L=20 it no longer overshoots the gate line (design notes, Supply dips). The pin table makes iout valid 20 us after the supply is back above 1.7 V.
     - dip_recovery_1v0 and dip_recovery_0v6 at every corner (SAR through d_cosim), and the dip bench with the SAR as cells (dip_code_held, dip_code_vs_cal and its own recovery rows) at ss_cold and ff_hot, where CI can afford its 8 CPU minutes a run. make dip runs both at the seven corners.
   * - P5
     - Ripple was missing from the error and headroom budgets. At 10 kHz neither window averages, and the troughs of 50 mV on 1.7 V reach 1.65 V.
     - major
     - The error budget has a ripple term of 0.33%, from which the -24 dB limit comes. The new devices keep their headroom at 1.65 V: at ss_lowrc, ss_cold and fs_cold the shield has 0.30 V or more across it and the copy's cascodes 0.09 V or more, 4.4 VT at -40 C (scratch operating points of the extracted core).
     - psrr_decision, the ripple rows at the four corners that run at 1.7 V, and the cal bench at 1.65 V at ss_cold, ss_lowrc, fs_cold and ff_highrc (design notes).
   * - P6
     - Unbounded dips and clk edges: 0.3 V or 500 us dips, 20 ns edges fail.
     - major
     - Dips bounded to 0.6 V, 20 us, else power-up; 1 ns edges.
     - No row; design notes: Deep and long dips, SAR on transistor cells.

Review of the active range
--------------------------

The plan's section on the active range was reviewed against the specification, the signed-off circuit and the kit's model files before the range cell was drawn. The cases that set the cell's budgets are below. A3 concerns the drawn macro, which comes later, and A4 is in the review of the signed-off circuit above.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - A1
     - The multiplier cannot meet headroom, ratio and settling at once. At ss, 1.7 V and -40 C the PMOS turnaround fits only near gm/ID 15, where a 0.3% ratio needs about 12,000 um² of gate, which a 4 uA diode slews through 1.15 V in about 15 us.
     - blocker
     - Both mirrors run near gm/ID 15 (PMOS units W=100 L=16 at VSG 1.27 V, NMOS units two W=24 L=20 in series). The NMOS side has a low-VT cascode on its own gate and the PMOS side regular-VT cascodes biased by two branches of their own, and the diode is taken at its cascode's drain. In sleep a keep-alive of about 2.5 nA holds both gate lines, a pre-charge of about 1 uA brings them up while a calibration runs, the output is cut at the output cascodes' gate, and the output units' drains are held at the diode's. The design notes (Active range) list the failures met on the way.
     - range_settle_rise and range_settle_fall at every corner (cal bench), range_headroom at ss_cold (range bench, which prints the figure at every corner it runs), range_sleep_current and sleep_current at tt, supply_current_active at tt.
   * - A2
     - The sleep budget plus 0.2% of systematic ratio and 0.9% of ratio mismatch at 3 sigma exceeds ±2%.
     - major
     - The active range has its own limits: ±2% at the nominal corners, where the ratio's mismatch does not enter, and ±3% at mean ± 3 sigma of 16 samples. The cell's systematic ratio is held by range_ratio at ±0.2%.
     - active_error and cal_act_error at every corner, active_error_mismatch at tt, ss_cold and ff_hot (16 samples), range_ratio at every corner, and the model's active error.
   * - A5
     - The range-change row would fail on the steering switch's injection, the 1.7 fC that the sleep switch injects at lock.
     - major
     - The steering gates are driven inside the cell by long-channel inverters, with edges of 8 to 25 ns. Overshoot is counted from the output's first crossing of its final value, and a reversal is current into the output pin after the first 100 ns of an act edge.
     - range_overshoot_rise, range_overshoot_fall, range_reversal_rise and range_reversal_fall at every corner (cal bench, benches/range_edges.py).
   * - A6
     - cal_done announced the active output before the range change had settled.
     - minor
     - The active output is valid 20 us after cal_done rises with act high or after act changes (pin table). cal_act reads its error there, and act raised during a search takes effect at cal_done.
     - cal_act_lock and cal_act_error at every corner, cal_act_search_lock and cal_act_search_error at tt, and the logic bench's act_eff checks.
