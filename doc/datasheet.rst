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

RESULTS_TABLE

Limitations
-----------

The core is not drawn yet, so every transistor figure is from the schematic
with estimated wire loads. The model of lock dynamics, error budget and noise
is not built yet, so no jitter or Allan deviation is given. The controller's
own supply and leakage current is not in the current figures yet, because its
gate-level netlist is not built. A warm start that forces the code found by an
earlier search can start up to one coarse step plus the decision offset from
the null, which the settling figure does not cover yet.
