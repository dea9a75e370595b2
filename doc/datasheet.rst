Ribclock-fll datasheet
======================

Ribclock-fll gives a 16 MHz clock from an RC time constant on IHP SG13G2,
without a crystal or trim. A frequency-locked loop holds a three-stage
RC-loaded inverter ring at the null of a single-pole RC filter, so the
frequency follows 1/(RC) of the filter and not the delay of any comparator or
the supply. You enable it with ``en``, and it finds its coarse code and locks
within tens of microseconds.

Operation
---------

The controller divides the ring by 32 to drive the filter in antiphase on
both sides. The demodulator reverses the filter's capacitor current four ring
cycles after each drive edge, so the chopped integrator drifts in proportion
to the frequency error. The integrator output is sampled twice per drive
period and tunes MOS varactors on the ring's stage nodes.

With an ideal square-wave drive the null lies where

    2 exp(-T/(8RC)) = 1 + exp(-T/(2RC)),  that is  T = 4.875 RC,

with T the drive period. The filter is 82.0 kOhm of rppd and 5.00 pF of
cap_cmim per side, which puts the ring at 16.0 MHz. The lock error below is
measured against this null, computed by the model from the resistors and
capacitors of the same run.

After ``en`` rises, the controller holds the integrator in reset for 96 ring
cycles while the bias starts, then runs a 4-bit binary search of the coarse
capacitor bank, one bit per 96 cycles, on the comparator's decisions. The
fine loop then locks, and ``ready`` rises 1024 ring cycles after the search.
When ``force`` is high, the code on ``code_in`` is used and the search is
skipped (warm start). When ``en`` falls, the ring stops and every flip-flop
of the controller is cleared.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - en
     - input
     - enable, active high; low powers the IP down
   * - force
     - input
     - use ``code_in`` and skip the search
   * - code_in[3:0]
     - input
     - coarse code for a warm start
   * - clk
     - output
     - ring clock, 16 MHz when locked
   * - ready
     - output
     - high once the search and the settling count are done
   * - code[3:0]
     - output
     - coarse code in use, to be stored for a later warm start
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V

Controller timing
-----------------

.. list-table::
   :header-rows: 1

   * - Event
     - Ring cycle in each 32-cycle drive period
   * - drv toggles
     - 0 and 16
   * - ref toggles
     - 4 and 20
   * - chop toggles
     - 10 (chopping period 64 cycles)
   * - hold high
     - 14 and 30

Conditions
----------

The supply is 1.08 V to 1.32 V and the temperature -40 C to 125 C. The
corners simulated are typ (tt, 1.20 V, 27 C), slow_hot (ss, 1.08 V, 125 C,
wcs passives), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_cold (ff,
1.32 V, -40 C, bcs passives). Lock error is untrimmed.

Characteristics
---------------

The figures come from the run of ``.ci/run`` on a clean clone of commit
f54354d on 2026-12-21, with the core drawn and extracted (capacitance only)
and the controller in co-simulation. The phase margins come from the OTA's
schematic, which is drawn only inside the core. Settling and locked error are
the worse of the two runs from the coarse codes that bracket the null (a warm
start), each run until its last two chopping periods agree within 0.04 %.
The locked frequency after the wake-up is that of the second lock of the
wakeup bench: enable, search, power-down one drive period into the lock,
enable again 5 us later, second search and lock.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Lock error of the extracted core (%)
     - -1 to 1
     - -0.02
     - +0.08
     - +0.31
     - -0.15
   * - Lock error of the schematic core (%, signoff sim, not a sign-off)
     - -1 to 1
     - +0.08
     - +0.10
     - +0.21
     - +0.04
   * - Lock error over 30 mismatch samples (%)
     - -1 to 1
     - -0.29 to +0.18
     -
     -
     -
   * - Settling from enable, coarse code forced (us)
     - at most 30
     - 12.0
     - 19.5
     - 13.9
     - 8.6
   * - Locked frequency against the model null, code forced (%)
     - -1 to 1
     - +0.11
     - +0.21
     - +0.33
     - -0.12
   * - Locked frequency after the second wake-up with the search (%)
     - -1 to 1
     - +0.04
     - +0.03
     - +0.32
     - -0.12
   * - Time from the second enable to within 1 % (us)
     - none
     - 35.8
     - 28.0
     - 47.3
     - 26.2
   * - Supply current, locked (uA)
     - at most 150
     - 111.8
     -
     -
     -
   * - OTA differential phase margin (deg)
     - at least 60
     - 66.1
     - 70.1
     - 84.1
     - 61.6
   * - Common-mode loop phase margin (deg)
     - at least 55
     - 69.3
     - 73.9
     - 76.5
     - 63.9
   * - Bias start-up from enable (us)
     - at most 5
     - 0.34
     - 0.41
     - 0.36
     - 0.29
   * - Power-down current at 125 C (uA)
     - at most 5
     -
     -
     -
     - 3.95
   * - Drift at -40 C and 125 C against 27 C (%)
     - -1 to 1 (stretch)
     - -0.28, -0.42
     - -0.42, -0.28
     - -0.42, -0.28
     - -0.13, -0.63

The supply current is 106.8 uA of analog blocks and 5.0 uA of the
controller's netlist in lock. The power-down current is 3.86 uA of analog
blocks and 0.10 uA of the controller's cells behind their header.

Curves
------

.. figure:: plots/wakeup_typ.png

   Ring frequency averaged over each drive period through the wakeup bench at
   typ: search, power-down during the lock, and a second search and lock.

.. figure:: plots/coarse_codes.png

   Ring frequency against the coarse code at zero tune at each corner, from
   the code scan of the settle bench, with the model null of each corner.

Both plots are drawn by ``plots/make_plots.py`` from the folders of the
earlier sign-off run of commit e6b1f6f, on the schematic core with estimated
wire loads and the filter of rppd alone, and have not been drawn again for
the extracted core.

.. figure:: plots/layout_rcf_core.png

   Layout of rcf_core, 292.8 by 337.0 um, drawn by ``layout/rcf_core.py``:
   the integrating capacitors at the top with the bent resistors under part
   of them, the transistor rows in the middle, and the filter capacitors,
   filter resistors and small capacitors at the bottom.

Limitations
-----------

The model of lock dynamics, error budget and noise is not built yet, so no
wake-up figure from the model, jitter or Allan deviation is given. The
controller's current comes from its gate-level netlist at the corner. The
wake-up from rest alone (make, make wakeup-once-corners) and the decision
bench's mismatch run (make decision-mismatch) run outside CI.
