Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had the
specification and the plan only, worked concrete cases by hand and from the
kit's model files, and reported faults that they could show with a failing
case. A second set of cases came from a later reading of the plan. Every fix
below is in the design, and no limit of the specification was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 9 36 30 21

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - The square-wave null with the reference four cycles after the drive edge lies at T = 4.875 RC, not 2 pi RC. With 64 kOhm and 5 pF the ring would lock at 20.5 MHz.
     - R = 82.0 kOhm with C = 5 pF per side puts the null at a 500 kHz drive and a 16.0 MHz ring. The README and datasheet state the departure from 64 kOhm.
     - The model null printed by the lock bench, and the locked frequency of the settle and wakeup benches.
   * - 2
     - serious
     - A folded cascode alone leaves about 2 kOhm at the summing node, in series with R, and the null falls about 2.5 %.
     - A class-AB second stage, so the summing node sits at 1/(w_u C_int).
     - lock_error at every corner.
   * - 3
     - serious
     - The integrator ripple fed straight to the varactors changes the ring speed inside the four reference cycles, and the loop locks about 2 % low.
     - The DCO samples the integrator once per half drive period, in ring cycles 14 and 30.
     - lock_closed_loop and lock_wakeup_typical.
   * - 4
     - serious
     - A 50 MHz second stage into the hold load needs about 105 uA, so the supply passes 150 uA, while a cheaper one leaves the error sum past -1 %.
     - Class-AB output, C_int = 30 pF (7.5 pF since the fifth review) and a varactor gain of 0.4 per volt, which halves the bandwidth needed. The hold capacitors hang behind the switch resistance.
     - ota_phase_margin with hold tracking, lock_error and supply_current.
   * - 5
     - serious
     - The summing nodes have only the 4 MOhm path to their common mode. The CMFB step at enable pushes them out of the input pair's range for tens of microseconds at slow_cold.
     - rst ties the summing nodes to vicm and the outputs to vocm from enable to the end of the bias wait and before every search step. vicm = VDD/6 is stiff and falls to VSS in power-down.
     - settling at slow_cold. The settle bench prints the summing-node common mode where the wait ends (sum_cm_v: 0.20 V at typ, 0.13 V at slow_hot and slow_cold, 0.22 V at fast_cold).
   * - 6
     - serious
     - The ring stops when en falls, so a controller that only synchronises en never sees it and skips the bias wait and search at the next wake-up.
     - en clears every flip-flop asynchronously and is released through two flip-flops on the ring clock.
     - The second wake-up in the wakeup bench.
   * - 7
     - moderate
     - The rppd body adds 7.6 fF on x at 0.5 um width, -0.15 % before wiring.
     - rppd at 0.5 um, x routed straight onto the MIM top plate, a -0.25 % line in the budget.
     - lock_error, on the extracted core once drawn.
   * - 8
     - moderate
     - Binary coarse steps of 3.3 % to 7.2 % leave a full step plus the decision offset after the search, not half a step.
     - A +-25 % bank in steps of at most 4.5 %, and a decision offset under 12 mV at 3 sigma. Wake-up is budgeted from a full step.
     - wakeup_model and the wakeup bench.
   * - 9
     - moderate
     - vocm reached the OTA but was not a port of rcf_core.
     - vocm is a port of rcf_core.
     - lock bench.
   * - 10
     - moderate
     - d_cosim draws no supply current, while the controller needs 16 to 20 uA at 16 MHz.
     - Clock gating after the search, and the controller's current from its gate-level netlist.
     - supply_current and powerdown_current, with the controller's current from its gate-level netlist.
   * - 11
     - moderate
     - The hold pulse fell on the drive edge.
     - hold is high in cycles 14 and 30.
     - lock_closed_loop.
   * - 12
     - moderate
     - The whole CI run is about 2.5 CPU hours, with the typical wake-up alone at 12 to 27 minutes.
     - Whole-circuit runs simulate only what their figure needs. The wake-up first ran at typical only, and runs at every corner since the core's extraction was cut to 222 transistors (third review, case 4).
     - The CI log, and the fourth review, case 2.
   * - 13
     - moderate
     - At slow_cold and vicm = 0.27 V the NMOS demodulator and chopper switches have 0.14 V of overdrive.
     - vicm = VDD/6.
     - lock_error at slow_cold.
   * - 14
     - moderate
     - An 80-cycle bias wait is 4 us at a 20 MHz ring, shorter than the bias start-up.
     - The wait is 96 ring cycles.
     - bias_startup_enable.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 9 36 30 21

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - A warm start forces the code that an earlier search returned. The search keeps or clears each bit on one side of the null, so that code can lie a full step plus the decision offset away, and settling from there takes about 34 us at typical and 41 us at slow_hot. The settle bench forces the nearest code instead.
     - The settle bench forces each of the two codes that bracket the null, both at once, and reports the slower time and the larger error (third review, case 3). The search itself is unchanged.
     - settling and lock_closed_loop at every corner.
   * - 2
     - moderate
     - drv and ref leave a routed controller through different flip-flops, clock branches and buffers. A 0.4 ns skew moves the null by 0.24 %, and no check sees it, because the whole-circuit benches run the RTL and the flow checks only setup and hold.
     - drv and ref are launched from one bank of flip-flops on the same ring-clock edge. The flow bench reports their routed skew at the slow and fast corners for both edges and fails above 100 ps, and the lock bench runs the core with ref 100 ps early and 100 ps late.
     - The flow bench (flow_violations, flow_setup_slack, flow_hold_slack) and the project's row lock_error_ref_skew at every corner.
   * - 3
     - serious
     - The comparator's decisions are only shown at typical. At slow_cold its inputs sit near 0.54 V, and a decision that is late leaves the SR stage at the previous value, so the search could end far from the null.
     - The comparator bench makes decisions of both signs at 1 mV and 400 mV at every corner (worst delay 2.8 ns at slow_hot, against 62.5 ns before the controller reads dec). The decision bench clocks the core and comparator with the controller's timing at every corner, and the model bench measures the comparator's offset, delay and polarity at its corner and runs the search with them.
     - decision_half_step (the project's row) and wakeup_model at every corner; the planted fault comparator_inputs_swapped, caught by wakeup_model.

Third review
------------

This review read the first whole circuit, at every corner, with the core
still a schematic. The figures name the runs that cover each case, and the
results table of the README gives the sign-off figures.

.. list-table::
   :header-rows: 1
   :widths: 4 9 36 30 21

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - Power-down current was 9.46 uA at fast_cold and 125 C against 5 uA. The controller's 189 kit cells leaked 5.09 uA, the analog blocks and the controller's output cells 4.37 uA.
     - rcf_pwr removes the controller's supply with a header while en is low, clamps its outputs low at the analog inputs, and holds the controller's clear until the switched rail has been good for about 25 ns, so the flip-flops never wake while the clear is released.
     - powerdown_current; the project's row controller_wake_clear (ctrl_wake bench, fast_cold and slow_cold).
   * - 2
     - serious
     - The settle bench took its final frequency while the loop was still moving by 0.05 % a drive period.
     - The settle and wakeup benches run until the last two chopping periods (four drive periods) agree within 0.04 %, and their reports fail unless those periods agree within 0.05 %.
     - settling and lock_closed_loop, lock_wakeup_typical, and the report tests (a creeping wake-up must fail).
   * - 3
     - serious
     - A warm start was settled from the code nearest the null, not from a code that the search can return.
     - The settle bench forces each of the two codes that bracket the null at its corner, both at once, and reports the slower time and the larger error.
     - settling and lock_closed_loop.
   * - 4
     - serious
     - The search ran only at typical, and no bench showed its decisions at the other corners.
     - The wakeup bench enables the whole circuit, lets the search run, powers it down one drive period into the lock, enables it again 5 us later and runs the second search and lock until it has settled. It runs in CI at every corner under the project's row lock_wakeup_corners, once the core's extraction was cut from 300 to 222 transistors by fewer, wider fingers (Design notes, Fewer, wider fingers in the drawn core; Wake-up at four corners too long for CI). The fast_cold wake-up, which had aborted at both tolerances tried, completes once the controller's flip-flops answer 100 ps after the clock edge in place of 1 ps (Design notes, The fast_cold wake-up abort, traced but not explained). The decision bench clocks the core and comparator with the search timing at half and a quarter of a 3 % step either side of the null, in both chopping phases.
     - lock_wakeup_corners and decision_half_step, the project's rows; lock_wakeup_typical, from the same bench at typ. The decision bench's 30-sample mismatch run (make decision-mismatch) is outside CI and is listed as open (decision_mismatch); run on the extracted core of a580a6e, it gave 0 wrong half-step decisions in 30 samples.
   * - 5
     - moderate
     - CI took 67 minutes on 8 cores against the 30-minute aim. With the core drawn and the wakeup bench at every corner, the next CI run did not finish within its 120-minute limit.
     - Whole-circuit runs stop once settled; the two settle runs of a corner, and the current bench's whole-circuit run and its controller netlist, run side by side; the lock bench integrates one chopping period; the long resistors of the drawn core are single bent devices; the core is drawn with fewer, wider fingers, so that its extraction holds 222 transistors in place of 300 (Design notes, Fewer, wider fingers in the drawn core), which brought the wakeup bench at all four corners into CI; and signoff gets 16 workers for the whole IP, so that the wakeup bench's corners do not wait for workers held by the settle runs. The settle runs keep xtrtol=2 at slow_hot and slow_cold only: it aborted at fast_cold and, on the core with fewer fingers, at typ (Design notes, Settle run at typ aborted at xtrtol=2 on the core with fewer fingers). xtrtol=7 moved the locked frequency by up to 0.11 %, more than the 0.05 % a speed change may move a figure, so it was not taken (Design notes, Looser tolerances moved the locked frequency). The 30-minute aim is not met: the CI run of f54354d took 91 minutes on 8 cores, held by the wakeup bench's four runs (56 to 71 minutes of one core each) and the settle runs that yield to them. make, the typical wake-up from rest, took 62 minutes on the core with 300 fingers and has not been timed since, against the 15 minutes asked. The loop's time constant of about 9 us sets the length of every settled run, and a faster loop was not tried.
     - The CI log; the bench times in the sign-off configuration.
   * - 6
     - serious
     - The lock error had a systematic part of -0.53 to -0.58 % at every corner, which extraction would push towards -1 %.
     - The causes were measured one by one (Design notes, Lock error of the core). The reference is delayed by an rppd and cmim pair whose RC tracks the filter's, which moves the null by about +0.6 % at every corner, and x is routed on top metal away from ap and vss.
     - lock_error, lock_error_mismatch and core_lock_error, on the extracted core.
   * - 7
     - moderate
     - Nothing was run at the crossed corners.
     - make crossed runs the block benches at ss with -40 C and 1.32 V, ff with 125 C and 1.08 V, ss with bcs passives and ff with wcs passives. The OTA's margin there is 58.7 deg at ff, 125 C and 1.08 V, and the DCO's code 15 runs faster than code 14 at ss, -40 C and 1.32 V. Both are listed as open.
     - make crossed, outside CI; the pending list (crossed_ota_margin, crossed_dco_monotonic).
   * - 8
     - moderate
     - The rppd filter resistor drifted the locked frequency by -2.10 % at 125 C and +1.01 % at -40 C.
     - Each filter resistor has 7.5 % of rhigh in series, which cancels the first-order coefficient.
     - drift_stretch (printed only).
   * - 9
     - moderate
     - The core was not drawn.
     - layout/rcf_core.py draws it with common-centroid capacitor arrays, interdigitated filter resistors and a common-centroid input pair and folding sinks.
     - The core's own configuration (DRC, LVS, core_lock_error on the extraction).
   * - 10
     - moderate
     - The whole-circuit benches and the mismatch run used the schematic core with estimated wire loads.
     - rcf_core is the listed leaf of the whole sign-off, with its layout and capacitance extraction, and the estimated wire loads are gone from the drawn cells.
     - Every row of the sign-off configuration.
   * - 11
     - moderate
     - No fault was planted.
     - A circuit fault (the Miller capacitors returned to the first-stage outputs) fails ota_phase_margin, and a layout fault (one row of integrating units left off the summing nodes) fails LVS.
     - The faults check of both configurations.

Fourth review
-------------

This review read the drawn core, the whole circuit at every corner and the
CI run of f54354d, before the model, the controller's flow and the agreement
bench were built.

.. list-table::
   :header-rows: 1
   :widths: 4 9 36 30 21

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - moderate
     - The second review's case 1 still read open and named a pending row that no longer existed, although the third review's case 3 had closed it.
     - The tables above are brought up to date, and each case names the row or run that now covers it.
     - This document.
   * - 2
     - serious
     - CI took 84 to 91 minutes on 8 cores, about 550 CPU-minutes, against a 30-minute aim and a 120-minute limit, and the model at four corners, one more whole-circuit run and the flow were still to come.
     - The two sign-off configurations run side by side, and the whole IP gets 32 workers, so that the wakeup bench's corners start with the other runs. The model bench keeps its block runs to about 5 CPU-minutes a corner, and the agreement bench runs one whole-circuit settle run at typ (14 CPU-minutes). The loop itself is unchanged, and its time constant still sets the length of every settled run.
     - The CI run of 414b063: 54 minutes on 8 cores, 406 CPU-minutes. After the faster loop of the fifth review, the CI run of c3da773: 34.7 minutes on 8 cores, 243 CPU-minutes (36.4 minutes and 271 CPU-minutes for 58ff4cc), with the CPU-minutes of each long bench in the comments of the sign-off configuration. The 30-minute aim is not met.
   * - 3
     - moderate
     - The whole-circuit decks ran with different numerical settings by corner (xtrtol=2 at slow_hot and slow_cold, the defaults at typ and fast_cold, and the controller's clock-to-output delay at 1 ps in the settle decks and 100 ps in the wakeup decks), and nothing told a reader what each setting moves.
     - The datasheet's section on simulation settings gives each setting, what it moved and the run that showed it.
     - The datasheet.


Fifth review
------------

This review read the plan for a faster wake-up (7.5 pF integrating
capacitors, a 24-cycle bias wait, 34-cycle search steps, ready 64 cycles
after the search and a gated output clock) before it was built. It worked
its cases by hand, with the cycle model on the block figures of the last CI
run, and with three short runs of the schematic core and bias at slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 9 36 30 21

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - At enable the class-AB output NMOS gate is kicked below ground through its 1 pF coupling capacitor and recovers through 4 MOhm in about 7 us at slow_cold. With rst released 1.8 us after enable, the summing nodes differed by a median of 542 mV in the first drive period and came back to 14 mV only 11.6 us after enable, so the search windows would run without a virtual ground.
     - XGRA and XGRB tie the output NMOS gates to their bias while rst is high. The same run then gives a median of 5 mV from the first drive period.
     - The core start-up run at slow_cold (Design notes, Faster wake-up) and the wakeup bench at every corner.
   * - 2
     - moderate
     - The filter current across the summing-node reset switches at the release is left on the integrating capacitors. At 7.5 pF it would add 6 to 13 mV to the search decisions, against last-bit decisions of 3 to 8 mV in the model.
     - The reset switches went from 2 to 8 um, and the search steps to 34 cycles with every release 9 to 15 cycles after a drive edge. Window centres at typ fell from -7 to +13 mV to -4 to +3 mV.
     - decision_half_step at every corner, and make decision-mismatch on a580a6e (0 wrong half-step decisions in 30 samples at typ, every half-step strobe 3.8 mV or more from zero).
   * - 3
     - moderate
     - The summing-node term is four times larger and follows the OTA's crossover (17 MHz at slow_hot to 37 MHz at fast_cold), not 1/R, so the reference delay cannot cancel it at every corner.
     - The reference delay was lengthened to 37 um of rppd, which puts the extracted core at -0.16 to +0.36 % over the corners and -0.41 to +0.40 % over the 30 mismatch samples. A bias that makes the pair's gm track 1/R was not built.
     - core_lock_error, lock_error, lock_error_mismatch and lock_error_ref_skew.
   * - 4
     - moderate
     - The hold samples twice in one chop state, so the held tune alternates every drive period by about 3.3 times the OTA's offset, about +-0.8 % of the ring frequency at typ for a 3-sigma offset (hand estimate).
     - Not fixed. A hold that averages one sample from each chop state would cancel it.
     - Listed in the pending list (chop_tune_ripple). No closed-loop run has mismatch.
   * - 5
     - moderate
     - ready after a fixed 64 cycles leaves about 1 us of margin at slow_hot when the search ends one code beyond the bracketing pair (model).
     - Not changed. The count is kept so that ready falls within 20 us at the slow corners.
     - ready_time_corners and ready_clock_error at every corner with the nominal search. In the CI run of c3da773 the wakeup bench's search at fast_cold ended at code 3, one code beyond the pair 4 and 5, and ready rose at 11.9 us with the clock within 0.02 %; no run forces a search one code off at slow_hot.
   * - 6
     - moderate
     - The model kept a 24-cycle bias wait with 36-cycle steps and counted the synchroniser into the drive phase, so its windows fell 7 cycles off the controller's, and 24 cycles with 36-cycle steps broke the rule that each window holds its two ref edges on either side of its chop edge.
     - The model takes the controller's timing (24-cycle wait, 34-cycle steps, synchroniser offset, hold idle in the windows, fine loop released before a drive edge), and 34-cycle steps keep the window rule with a 24-cycle wait.
     - The model test of the sequence's length (the fine loop from cycle 178, as in the controller testbench) and the controller testbench's window check.
   * - 7
     - minor
     - clk_out had no clamp in rcf_pwr and no place in the co-simulation output vector, and it can end with a short high pulse when en falls.
     - A twelfth clamp, a twelfth output bit, and clk_out checked in ctrl_wake. The short last pulse is stated in the datasheet.
     - controller_wake_clear and the controller testbench's clk_out checks.

Sixth review
------------

This review read the plan for a one-point trim (a coarse bank in the filter,
a fine array beside it, a wider ring) and the CI time it would cost, before
any of it was built. Its cases were worked by hand and from the kit's model
files. A second reading, of the detailed trim design, follows in the next
table.

.. list-table::
   :header-rows: 1
   :widths: 4 9 36 30 21

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - The passive corners move RC by +22 % (wcs) and -20 % (bcs), so the untrimmed clock lies at 13.1 and 20.0 MHz. A fine trim of +-1.9 % stops 16.6 % and 22.6 % short of 16.000 MHz.
     - A 5-bit coarse bank of cap_cmim in each filter side, switched by transmission gates on the x side, from 0.81 to 1.26 times the nominal capacitance in steps of 1.45 % of it. The fine trim spans two coarse steps, and falls short of the temperature correction on top of them at coarse code 31.
     - trim_reach at every corner (trim bench, extracted core) and make trim-reach-crossed at the crossed corners. The trimmed whole circuit (make trimmed) has not been run to the end (pending list, trimmed_run).
   * - 2
     - serious
     - With the null trimmed to 16.000 MHz the ring must reach 16.000 MHz with its own slow passives, but its fastest code gave about 14 MHz at slow_cold.
     - The ring's stage capacitance and bank were resized so that 16.000 MHz lies inside its range with two codes to spare at every corner and crossed corner, and the untrimmed null still lies inside it.
     - dco_tune at every corner and make dco-reach-crossed (16.000 MHz between codes 2 and 13 everywhere).
   * - 3
     - serious
     - The charges of both drive edges carry the same demodulated sign, so the fine trim moves the null by 4 C_t dV/(1.65 C V), twice the first estimate. The first array would have stepped 137 to 168 ppm, and arrays sharing one set of lines on both sides would cancel.
     - One series cap_cmim of 38.5 fF, about a 66th of the array's capacitance, which gives steps of about 70 to 100 ppm over the coarse codes, and the n side's plates on the complement lines. The step is taken from runs, not from the formula.
     - trim_fine_step (trim bench, extracted core) and trim_fine_sign (trim_array) at every corner; the fine range is short (pending list, trim_fine_range).
   * - 4
     - moderate
     - The fine array's top node, reset to mid-supply and released at a drive phase, is kicked 0.51 V beyond a rail at full code and 1.08 V, and a reset before every search step would repeat it.
     - The top node is reset once per wake-up, during the bias wait, with the plates held in a half pattern (tf8 high, the rest low), and then held near mid-supply by 16 MOhm of rhigh.
     - trim_top_node at every corner (trim_array, the top node's distance from either rail at every code).
   * - 5
     - moderate
     - A trim code plus a later correction can wrap the 9-bit fine word (+296 codes become -216, a 3.8 % jump).
     - The fine word is used as set, and the temperature correction that is still to come must saturate the sum. The trimmed run's own correction saturates at -256 and 255.
     - The controller testbench steps trim_fine through its whole range with the searches; the saturation of a correction is checked once the correction exists.
   * - 6
     - serious
     - CI takes 283 CPU-minutes, which a machine of 2 cores cannot finish within the 120-minute limit, and the trim benches add more.
     - Settling is judged from the exponential approach of the last three chopping periods, with the final frequency extrapolated, instead of from two flat chopping periods. Runs that ring do not pass that test.
     - Not met: the pending list's ci_time and the CPU-minutes of each landing's CI run. The settled test shortened the typical settle runs from 16 and 18 us to 14 and 16 us, but the core with the trim costs about 1.5 times as much per microsecond.

Seventh review
--------------

A reviewer who had no part in the trim read the built design (the schematics,
the drawn core and its extraction) and worked the worst cases by hand and
with short block runs at the corners named below: the bank's switches on x,
the fine array's top node, the ring's range and the drawn units' matching.
The review read the design with 44.5 fF series capacitors, before they went
to 38.5 fF.

.. list-table::
   :header-rows: 1
   :widths: 4 9 36 30 21

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - At 1.08 V the bank's transmission gates have little overdrive with x near mid-supply, and their resistance falls as the die heats. Against the same capacitors tied straight to x, the null at ss, 1.08 V, bcs passives and coarse code 31 lay -1.020, -0.828 and -0.691 % off at -40, 27 and 125 C, which leaves -0.19 and +0.14 % after a trim at 27 C. At ff and 1.32 V it is flat within 0.014 %. Neither the trim word nor a bridge tells the transistor corner, so one correction polynomial cannot follow it.
     - Not fixed. Gates about four times wider cut the on-resistance term by four and add about 20 fF of junction on each x, which is static and trimmed; the reference delay must then be centred again.
     - A filter-null block run, real gates against ideal connections at ss and ff, -40, 27 and 125 C, codes 0, 13 and 31; the drift bench at ss with code 31. Listed in the pending list (bank_switch_drift).
   * - 2
     - serious
     - The fine step exceeds 100 ppm at the slow corners: on the extracted core at slow_cold and coarse code 0 the mean step was 103.2 ppm over fine codes -256 to 0 and 105.9 ppm over 0 to 255 with 44.5 fF series capacitors, and the drawn wiring (case 3) adds 11 to 13 % on every odd step.
     - The series capacitors went to 38.5 fF, which puts the mean steps near 90 ppm. The single odd steps can still reach about 104 ppm until the wiring of case 3 is fixed. A step that follows the coarse code (part of the series capacitor switched with the bank's top bit, or a tenth bit) would meet both the step and the range.
     - trim_fine_step at every corner (16-code means); the single steps on the extracted array are listed in the pending list (trim_single_step).
   * - 3
     - moderate
     - The drawn wiring distorts the fine array's bit ratios. On the extracted core with ap and an held at a virtual ground, the steps across fine codes 127 to 128 and -129 to -128 are 0.22 LSB at fast_cold and 0.38 LSB at typ against 0.92 in the schematic, and every odd step is 1.11 to 1.13 LSB. tn couples 1.08 fF into the n side's LSB plate line (22 % of the unit), tp couples 0.25 to 1.33 fF into the lines of bits 0 to 6, and the tf8 lines couple about 1 fF straight into ap and an. No step takes the wrong sign, and the 0.22 LSB margin is about 3.5 sigma of the kit's cap_cmim mismatch.
     - Not fixed. Route the n side's LSB line away from tn, give every plate line the same coupling to its top node, and keep the tf8 lines away from ap and an.
     - trim_array reads the schematic array and cannot see it. Listed in the pending list (trim_single_step).
   * - 4
     - minor
     - The trim bench's run at coarse code 0 and fine code -256 stopped at slow_cold with "drift does not change sign": its +-1.2 % bracket was centred on the design step, which put the null 2.33 % below fine code 0, where it lay 2.58 % below.
     - Every run of the trim bench now brackets the null by +-2 %, as the runs at fine code 0 do.
     - The trim bench at every corner.
   * - 5
     - minor
     - One 72.5 fF unit over the 4.04 pF fixed part is a 1.80 % step at coarse code 0, against the plan's 1.5 %, which holds only near code 13 (1.50 % between codes 13 and 14 at slow_cold).
     - Stated as 1.45 % of the nominal capacitance. The fine range at code 0 (5.4 %) still covers two steps there plus 0.8 %.
     - The trim bench's coarse step at code 13 and its fine range at code 0.

Checked and found sound: the bank's junctions and leakage on x at ff,
1.32 V and 125 C (the bank off moves the null -0.263 % against ideal, and
code 13 moves it +0.007 % from 27 C); the open bits' floating nodes, which sit
at the demodulator input's level with 6 mV of ripple; x's swing inside the
rails at 1.08 and 1.32 V, so no open gate turns on; the fine array's top node
at full code and 1.08 V (vocm +-0.52 V) and its first edges after the reset
from power-down, whose charge lies within 0.03 LSB of its settled value; the
hold resistor's droop (about 1.2 % of a step, +-0.3 % over temperature); the
ring's reach with two codes to spare at slow_cold and the crossed corners
(code 2 at 16.33 MHz at slow_cold, 2.1 % above 16 MHz, less than one ring
step, so the drawn ring must be checked again); and the drawn plates' sizes,
ratios and mirror symmetry.

Eighth review
-------------

This review read the drawn core's OTA with the analog top's loads.

.. list-table::
   :header-rows: 1
   :widths: 4 9 36 30 21

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - Drawn OTA's differential margin 44.5 deg at fast_cold: the sides' tracks ran side by side.
     - Tracks grouped by side; Miller capacitors 0.59 pF with 12 kOhm; XRD 84 um.
     - ota_phase_margin rows on the extracted core.
   * - 2
     - minor
     - From rest at slow_cold the first window decided wrong, ending the search away from the null; the lock-error rows load the core with 1.3 pF, not ring and comparator.
     - Datasheet and pending list say so.
     - No run.
