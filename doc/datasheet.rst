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

The figures come from the sign-off run of commit e6b1f6f on 2026-12-20 (the
continuous integration run on a clean clone), on the schematic with
estimated wire loads. The comparator and DCO figures come from
``signoff sim`` runs of the comp and dco_tune benches on the same sources.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Lock error of the core (%)
     - -1 to 1
     - -0.53
     - -0.58
     - -0.54
     - -0.54
   * - Lock error over 30 mismatch samples (%)
     - -1 to 1
     - -0.39 to -0.81
     -
     -
     -
   * - Settling with the nearest code forced (us)
     - at most 30
     - 2.3
     - 2.8
     - 22.5
     - 8.3
   * - Locked frequency error, code forced (%)
     - -1 to 1
     - -0.58
     - -0.65
     - -0.91
     - -0.54
   * - Locked frequency error after search and re-enable (%)
     - -1 to 1
     - -0.51
     -
     -
     -
   * - OTA differential phase margin (deg)
     - at least 60
     - 65.9
     - 69.9
     - 83.7
     - 61.3
   * - Common-mode loop phase margin (deg)
     - at least 55
     - 69.5
     - 74.0
     - 76.6
     - 64.1
   * - Bias start-up from enable (us)
     - at most 5
     - 0.34
     - 0.41
     - 0.37
     - 0.31
   * - Supply current, locked (uA)
     - at most 150
     - 119.0
     -
     -
     -
   * - Power-down current at 125 C (uA)
     - at most 5
     -
     -
     -
     - 9.46 (missed)
   * - Drift at -40 C and 125 C against 27 C (%)
     - -1 to 1 (stretch)
     - +0.98, -2.07
     - +1.01, -2.04
     - +1.01, -2.04
     - +0.99, -2.10
   * - Comparator decision delay at 1 mV (ns)
     -
     - 1.62
     - 2.78
     - 2.27
     - 1.04
   * - Ring frequency at code 8, zero tune (MHz)
     -
     - 16.01
     - 12.90
     - 10.98
     - 18.93
   * - Varactor gain (per volt of differential tune)
     -
     - 0.37
     - 0.32
     - 0.38
     - 0.44

The supply current adds the controller's current from its gate-level
netlist (18.5 uA) to the analog blocks' 100.5 uA. The power-down current is
4.37 uA of analog blocks and 5.09 uA of controller cells.

Curves
------

.. figure:: plots/wakeup_typ.png

   Ring frequency averaged over each drive period through the wakeup bench at
   typ: search, power-down during the lock, and a second search and lock.

.. figure:: plots/coarse_codes.png

   Ring frequency against the coarse code at zero tune at each corner, from
   the code scan of the settle bench, with the model null of each corner.

Both plots are drawn by ``plots/make_plots.py`` from the folders of the
sign-off run named under Characteristics.

Limitations
-----------

The core is not drawn yet, so every transistor figure is from the schematic
with estimated wire loads. The model of lock dynamics, error budget and noise
is not built yet, so no wake-up figure from the model, jitter or Allan
deviation is given. The controller's current comes from its gate-level
netlist at the corner. In the supply figure it is taken during the settling
count of a warm start, before the sequencer's clock is gated, so it is an
upper bound. The power-down current misses the specification's 5 uA, because
the controller's cells leak about 5 uA at the fast corner and 125 C. A warm
start that forces the code found by an earlier search can start up to one
coarse step plus the decision offset from the null, which the settling figure
does not cover yet.
