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
     - Class-AB output, C_int = 30 pF and a varactor gain of 0.4 per volt, which halves the bandwidth needed. The hold capacitors hang behind the switch resistance.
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
     - wakeup_model (not built yet) and the wakeup bench.
   * - 9
     - moderate
     - vocm reached the OTA but was not a port of rcf_core.
     - vocm is a port of rcf_core.
     - lock bench.
   * - 10
     - moderate
     - d_cosim draws no supply current, while the controller needs 16 to 20 uA at 16 MHz.
     - Clock gating after the search, and the controller's current from its gate-level netlist.
     - supply_current and powerdown_current. The gate-level part is not built yet.
   * - 11
     - moderate
     - The hold pulse fell on the drive edge.
     - hold is high in cycles 14 and 30.
     - lock_closed_loop.
   * - 12
     - moderate
     - The whole CI run is about 2.5 CPU hours, with the typical wake-up alone at 12 to 27 minutes.
     - Whole-circuit runs simulate only what their figure needs and the wake-up runs at typical only.
     - The CI log.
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
     - Open. The search is to round to the nearest code (a fifth step that integrates over the two neighbouring codes), and the settle bench is to force the worst code that the search can return.
     - Listed as open in the pending list (warm_start_worst_code).
   * - 2
     - moderate
     - drv and ref leave a routed controller through different flip-flops, clock branches and buffers. A 0.4 ns skew moves the null by 0.24 %, and no check sees it, because the whole-circuit benches run the RTL and the flow checks only setup and hold.
     - drv and ref are launched from one bank of flip-flops on the same ring-clock edge. The flow's check of their routed skew against 100 ps, and its use in the lock bench, come with the flow.
     - Listed as not built in the pending list (flow).
   * - 3
     - serious
     - The comparator's decisions are only shown at typical. At slow_cold its inputs sit near 0.54 V, and a decision that is late leaves the SR stage at the previous value, so the search could end far from the null.
     - The comparator bench now makes decisions of both signs at 1 mV and 400 mV at every corner (worst delay 2.8 ns at slow_hot, against 62.5 ns before the controller reads dec). Decisions of the core and comparator with the controller's timing at every corner, with their offset and delay fed to the model, are not built yet.
     - comp bench at every corner; the rest listed in the pending list (comparator_decisions_corners).
