Ribclock-fll datasheet
======================

Ribclock-fll gives you a 16 MHz clock from an RC time constant on IHP SG13G2,
without a crystal or trim. A frequency-locked loop holds a three-stage
RC-loaded inverter ring at the null of a single-pole RC filter, so the
frequency follows 1/(RC) of the filter and not the delay of a comparator or
the supply. You enable it with ``en``, and it finds its coarse code, locks
and raises ``ready`` within 20 us.

Operation
---------

The controller divides the ring by 32 to drive the filter in antiphase on
both sides. The demodulator reverses the filter's capacitor current four ring
cycles after each drive edge, so the chopped integrator drifts in proportion
to the frequency error. The integrator output is sampled twice per drive
period and tunes MOS varactors on the ring's stage nodes.

With an ideal square-wave drive the null lies where

    2 exp(-T/(8RC)) = 1 + exp(-T/(2RC)),  that is  T = 4.875 RC,

with T the drive period. The filter is 82.0 kOhm (rhigh and rppd in series)
and 5.00 pF of cap_cmim per side, which puts the ring at 16.0 MHz. The lock
error below is measured against this null, computed by the model from the
resistors and capacitors of the same run.

After ``en`` rises, the controller holds the integrator in reset for 24 ring
cycles while the bias starts, then runs a 4-bit binary search of the coarse
capacitor bank, one bit per 34 cycles, on the comparator's decisions. The
fine loop then locks, and ``ready`` rises 64 ring cycles after the search,
once the frequency is within 1 % of its final value. The clock leaves the IP
on ``clk_out`` through a glitch-free gate that opens with ``ready``, so you
never see the search's frequencies. When ``en`` falls, the ring stops and
every flip-flop of the controller is cleared, and the controller's supply is
switched off.

Using the IP
------------

Hold ``en`` low while the supply ramps. Raise it to wake the IP, and take the
clock from ``clk_out``, which stays low until ``ready`` rises and then starts
with a whole high phase. When you lower ``en`` during a high phase of
``clk_out``, that phase can end early (a short last pulse of up to half a
ring period), so stop using the clock before you lower ``en``. Store ``code`` once ``ready`` has risen if you
want a warm start: with ``force`` high, the code on ``code_in`` is used and
the search is skipped. ``force`` is read in the last cycle of the bias wait,
and a forced code follows ``code_in`` until then. Later changes of either
leave the search, the code and the lock alone. The forced-code figures below
are taken from each of the two codes that bracket the null, where a search
ends when its decisions are right.

Trimming the clock
------------------

The untrimmed clock follows the filter's RC, which the kit's passive corners
move by +22 % (wcs) and -20 % (bcs), so it lies anywhere from about 13 to
20 MHz. One trim at 27 C and the supply of use brings it to 16.000 MHz. A
5-bit bank of cap_cmim units in each filter side (``trim_coarse``) sets the
filter's capacitance from 0.81 to 1.26 times its nominal in steps of 1.45 %
of the nominal, and a 9-bit fine array beside it (``trim_fine``) moves the
null in steps of about 70 to 100 ppm over about +-2.5 %. Both words are read
from enable on: the controller loads ``trim_coarse`` during the bias wait,
resets the fine array during the bias wait, and applies ``trim_fine`` at
every drive edge after it, so a changed fine code takes effect at the next
drive edge without a glitch.

To trim a part:

1. Hold ``trim_fine`` at 0, enable the IP and wait for ``ready``.
2. Step ``trim_coarse`` (from 13, the nominal code) until the output lies
   nearest 16.000 MHz, re-enabling the IP after each change, because the
   coarse code is static while ``en`` is high.
3. Measure the output, change ``trim_fine`` by the error divided by the fine
   step, and measure again. The fine step at the chosen coarse code is the
   step at the nominal code times the ratio of the two codes' capacitances,
   and one correction from the first reading comes within a step.
4. Store both words and apply them at every enable.

``trim_fine`` is two's complement; the controller adds 256 and drives each of
the array's nine plate lines in phase with the filter drive where that bit
of the sum is set and in antiphase where it is clear, so every unit toggles
at every code and the array draws the same current at every code.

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
   * - trim_coarse[4:0]
     - input
     - filter capacitance, 1.45 % of the nominal a step, 13 nominal; read during the bias wait
   * - trim_fine[8:0]
     - input
     - fine trim, two's complement, about 70 to 100 ppm a step; applied at each drive edge
   * - clk_out
     - output
     - ring clock, 16 MHz when locked, held low until ``ready``
   * - ready
     - output
     - high 64 ring cycles after the search (or after the bias wait with
       ``force``), once the frequency is within 1 %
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
   * - fine trim lines toggle (after the bias wait)
     - 0 and 16, with drv

The wake-up is counted in ring cycles from the release of ``en`` by the
controller's synchroniser, whose second cycle is the first drive phase.

.. list-table::
   :header-rows: 1

   * - Phase
     - Ring cycles
   * - bias wait, rst high, fine array reset with its lines in the half pattern
     - 24
   * - search step: rst low, integrate to the strobe
     - 32 (one drive period)
   * - search step: strobe to decision
     - 1
   * - search step: decision taken, rst high
     - 1
   * - search, four steps
     - 4 x 34 (136)
   * - ready after the last rst falls
     - 64

Each search window holds its two ``ref`` edges on either side of its one
``chop`` edge, so the chopped offset of the OTA cancels within the window,
and rst is released 9 to 15 cycles after a drive edge, where little filter
current crosses the reset switches.

The controller is placed and routed by the kit's stock OpenROAD flow with a
25 ns clock, faster than the ring at fast_cold with code 0 and the whole
characterised tune (about 36 MHz), and the routed design keeps 6.19 ns
of setup slack and 0.124 ns of hold slack (CI run of cc93271). Its routed
drv and ref leave within 20.6 ps of each other at both corners and both
edges, against the 100 ps that the lock error figure with ref skew assumes.

Conditions
----------

The supply is 1.08 V to 1.32 V and the temperature -40 C to 125 C. The
corners simulated are typ (tt, 1.20 V, 27 C), slow_hot (ss, 1.08 V, 125 C,
wcs passives), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_cold (ff,
1.32 V, -40 C, bcs passives). Lock error is untrimmed.

Characteristics
---------------

Every figure comes from the run of ``.ci/run`` on a clean clone of commit
cc93271 on 2026-12-25. The OTA's margins are measured on the drawn OTA
inside the extracted core, loaded by the bias, comparator and DCO as in the
analog top, with the differential loop broken at the input pair's gates and
the common-mode loop at the gates of the CMFB-driven sources, at an
operating point that the bench checks. Extracted means the core (filter with
its coarse bank, fine trim arrays, demodulator and integrator) drawn and
extracted with capacitance only, with the other blocks as schematics. The
rows read from the core's null on a bench clock (the core's lock error, over
mismatch and with ref 100 ps early and late, the drift, and the trim's
reach, fine step and fine range) load each integrator output with 1.3 pF in
place of the ring's sample-and-hold and the comparator; the rows with the
coarse code forced give the locked frequency in the analog top. The
untrimmed rows run at the nominal trim codes (coarse 13, fine 0). Settling
and locked error with a forced code are the worse of the two runs from the
coarse codes that bracket the null (a warm start), each run until it has
settled (Simulation settings). The wake-up figures are those of the second
lock of the wakeup bench. The rows marked as the project's are rows that the
project adds to its sign-off configurations; the specification sets no limit
for them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - Source
   * - Lock error of the core (%)
     - -1 to 1
     - -0.321
     - -0.192
     - +0.152
     - -0.514
     - extracted
   * - Lock error over 30 mismatch samples (%)
     - -1 to 1
     - -0.866 to +0.164
     - 
     - 
     - 
     - extracted
   * - Settling from enable, coarse code forced (us)
     - at most 30
     - 3.84
     - 5.11
     - 4.8
     - 3.09
     - extracted
   * - Locked frequency against the model null, code forced (%)
     - -1 to 1
     - -0.117
     - +0.0479
     - +0.356
     - -0.296
     - extracted
   * - Locked frequency after the second wake-up against the model null (%)
     - -1 to 1
     - -0.139
     - 
     - 
     - 
     - extracted
   * - Wake-up to within 1 %, search included (us)
     - at most 150
     - 10.2
     - 14
     - 14.3
     - 9.86
     - model
   * - Model settling time against the transistors' (%)
     - -15 to 15
     - +2.73
     - 
     - 
     - 
     - model, extracted
   * - OTA differential phase margin (deg)
     - at least 60
     - 71.9
     - 76.3
     - 86.2
     - 66.9
     - extracted
   * - OTA differential phase margin at the supply and temperature ends (deg)
     - at least 60
     - 70.8 to 75.8
     - 74.8 to 86.2
     - 
     - 66.9 to 68.2
     - extracted
   * - OTA common-mode phase margin (deg)
     - at least 55
     - 71.4
     - 73.6
     - 71.9
     - 68.4
     - extracted
   * - OTA common-mode phase margin at the supply and temperature ends (deg)
     - at least 55
     - 70 to 73.2
     - 71.9 to 75.2
     - 
     - 67.3 to 70.5
     - extracted
   * - Bias start-up from enable (us)
     - at most 5
     - 0.333
     - 0.403
     - 0.354
     - 0.327
     - schematic
   * - Supply ramps after which the bias is not settled
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - Supply current, locked, controller included (uA)
     - at most 150
     - 121
     - 
     - 
     - 
     - extracted
   * - Power-down current at 125 C (uA)
     - at most 5
     - 
     - 
     - 
     - 4.26
     - extracted
   * - Drift at -40 and 125 C against 27 C (%)
     - -1 to 1 (stretch)
     - -0.527 to -0.213
     - -0.408 to -0.389
     - -0.408 to -0.389
     - -0.773 to -0.0859
     - extracted
   * - Controller outputs wrong after a wake-up from power-down (project's row)
     - at most 0
     - 
     - 
     - 0
     - 0
     - controller netlist
   * - Locked frequency after the second wake-up at every corner (%, project's row)
     - -1 to 1
     - -0.139
     - +0.0699
     - +0.329
     - -0.284
     - extracted
   * - Second enable to every drive period within 1 % (us, project's row)
     - at most 20
     - 10.1
     - 16
     - 16.7
     - 9.75
     - extracted
   * - Second enable to the rise of ready (us, project's row)
     - at most 20
     - 15.1
     - 17.1
     - 17.8
     - 12.1
     - extracted
   * - Worst drive period from the rise of ready against the settled frequency (%, project's row)
     - -1 to 1
     - +0.0825
     - +0.588
     - -0.105
     - +0.0577
     - extracted
   * - Settling from enable, coarse code forced, against 10 us (us, project's row)
     - at most 10
     - 3.84
     - 5.11
     - 4.8
     - 3.09
     - extracted
   * - Loop time constant at the search's code (us, project's row)
     - at most 3
     - 1.77
     - 2.9
     - 1.62
     - 1.05
     - model
   * - Overshoot after a one-coarse-step disturbance (% of the step, project's row)
     - at most 1
     - 0
     - 0
     - 0
     - 0
     - model
   * - Wrong search decisions at half a coarse step (project's row)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Lock error with ref 100 ps early and late (%, project's row)
     - -1 to 1
     - -0.384 to -0.261
     - -0.242 to -0.141
     - +0.102 to +0.203
     - -0.590 to -0.438
     - extracted
   * - Distance from 16.000 MHz to the nulls at coarse codes 0 and 31 (%, project's row)
     - at least 0
     - 21.1
     - 2.14
     - 2.46
     - 1.91
     - extracted
   * - Largest fine step, 16-code mean at coarse code 0 (ppm, project's row)
     - at most 100
     - 94.0
     - 90.4
     - 94.6
     - 88.4
     - extracted
   * - Fine range at coarse code 31 less two coarse steps and 0.8 % (%, project's row)
     - at least 0
     - -0.258
     - -0.231
     - -0.167
     - -0.282
     - extracted
   * - Fine steps of the wrong sign over 512 codes (project's row)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - schematic array
   * - Fine array's top node from either rail (V, project's row)
     - at least 0
     - 0.0389
     - 0.0337
     - 0.0237
     - 0.0462
     - schematic array
   * - Fine arrays' supply current (uA, project's row)
     - at most 5
     - 2.18
     - 2.14
     - 2.14
     - 2.17
     - schematic array

Model against transistors
-------------------------

The figures in this section come from the CI run of c3da773, before the trim, the
wider ring and the 7.0 pF integrating capacitors, and have not been taken again on
the present design.

The model (``ribclock/model.py``) steps the loop one ring cycle at a time as
the controller sequences it: bias wait, four search steps and the fine loop,
the integrator drifting in proportion to the frequency error and the hold
sampling it in cycles 14 and 30. Its parameters come from block runs that the
model bench makes at the same corner on the extracted core and the schematic
blocks: the core's drift at 0.98 and 1.02 of the null (integrator gain and
lock frequency), the ring at every code and at eight tune points of the two
bracketing codes, the comparator's offset, polarity and delay, and the bias
start-up.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up, model (us, code)
     - Second wake-up, transistors (us, code)
     - ready, model and transistors (us)
     - Settling from the two bracketing codes, model (us)
     - Settling from the two bracketing codes, transistors (us)
     - Loop time constant, model (us)
   * - typ
     - 11.4 (7)
     - 12.3 (8)
     - 14.3, 15.3
     - 4.1 (code 7), 2.2 (code 8)
     - 3.9 (code 7), 2.0 (code 8)
     - 1.79
   * - slow_hot
     - 16.9 (8)
     - 16.9 (8)
     - 18.0, 18.0
     - 5.0 (code 8), 0 (code 9)
     - 4.9 (code 8), 2.6 (code 9)
     - 2.89
   * - slow_cold
     - 15.2 (2)
     - 17.5 (2)
     - 18.7, 18.7
     - 5.0 (code 2), 0 (code 3)
     - 7.1 (code 2), 2.4 (code 3)
     - 1.84
   * - fast_cold
     - 8.4 (4)
     - 9.5 (3)
     - 12.3, 11.9
     - 0 (code 4), 3.5 (code 5)
     - 1.5 (code 4), 3.2 (code 5)
     - 1.14

The model's wake-up starts from rest and takes the slower of its runs with
the comparator's systematic offset at either sign. The transistors' starts at
the second enable of the wakeup bench, after a power-down two drive periods
after the first search's last strobe. A model time of 0 means that the
code's zero-tune frequency lies within 1 % of the lock frequency, while on
transistors the ring still leaves the band for a few drive periods after the
release of the integrator. At typ the model's search ends at code 7 and the
transistors' at code 8, the other code of the bracketing pair. At fast_cold
the model's ends at code 4 and the transistors' at code 3, one code beyond
the pair; the fine loop pulls either code to the lock, and the wake-up and
ready figures above include that search.

The agreement bench runs the model and one whole-circuit settle run at typ
from the bracketing code farther from the lock frequency. It compares the two
1 % crossings, each interpolated between the middles of the drive periods,
because the period-end figure of the settle bench moves in steps of one drive
period (2 us). At typ the model gives 3.61 us against 4.12 us (-12.4 %), with
code 7. The model's loop is slower than the transistors' after the first
drive period and faster in it (Design notes, The model's loop is slower than
the transistors').

Lock error budget
-----------------

The figures in this section come from the CI run of c3da773, before the trim, the
wider ring and the 7.0 pF integrating capacitors, and have not been taken again on
the present design.

The model bench prints the lock error of the core term by term beside the
extracted figure. Each term is an estimate from the source named.

.. list-table::
   :header-rows: 1

   * - Term (%)
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - Source
   * - Summing-node impedance
     - -1.04
     - -0.93
     - -0.93
     - -1.16
     - design value, 1/(w_u C_int) at 25 MHz and 7.5 pF against the run's R
   * - rppd body on x
     - -0.15
     - -0.14
     - -0.14
     - -0.17
     - design value, 7.6 fF against the run's C
   * - Wiring on x
     - -0.74
     - -0.67
     - -0.67
     - -0.82
     - extracted netlist, capacitance on x
   * - Driver and switch resistance
     - -0.04
     - -0.04
     - -0.04
     - -0.04
     - design value from a schematic run at typ
   * - Reference delay
     - +2.59
     - +2.46
     - +2.46
     - +2.76
     - design values of the delay, wiring on its node from the extracted netlist
   * - Comparator and OTA offset after chopping
     - 0 (+-0.05)
     - 0 (+-0.05)
     - 0 (+-0.05)
     - 0 (+-0.05)
     - design value; the comparator acts only in the search
   * - Sum
     - +0.63
     - +0.68
     - +0.69
     - +0.57
     - 
   * - Extracted core, lock bench
     - -0.07
     - -0.03
     - +0.34
     - -0.17
     - extracted

The terms leave -0.70 % unexplained at typ (-0.72 at slow_hot, -0.34 at
slow_cold, -0.74 at fast_cold). The capacitance on the demodulator's inputs
and the summing nodes has no term of its own, and the reference delay's
term scales a schematic run with 9.3 kOhm and 60 fF by its RC, which the
extracted wiring on its node more than doubles. The 37 um length was set on
the extracted core's lock error, not on this sum.

Noise
-----

The figures in this section come from the CI run of c3da773, before the trim, the
wider ring and the 7.0 pF integrating capacitors, and have not been taken again on
the present design.

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so these figures are estimates from ``.noise`` runs of the core
held in one phase of the drive and of one ring stage held at its switching
point, never measurements. The Allan deviations follow the reference's white
frequency noise (the filter resistors, the chopped OTA noise through the
switched filter, and the 4 MOhm resistors), because 1 ms and 1 s lie far
beyond the loop's time constant. The cycle jitter is that of the free ring.
The figures are those of the model bench in the CI run of c3da773.

.. list-table::
   :header-rows: 1

   * - Estimate
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Cycle jitter of the ring (ps rms)
     - 15.6
     - 20.7
     - 12.2
     - 12.1
   * - Allan deviation at 1 ms
     - 4.5e-6
     - 7.3e-6
     - 5.0e-6
     - 2.9e-6
   * - Allan deviation at 1 s
     - 1.4e-7
     - 2.3e-7
     - 1.6e-7
     - 9.3e-8

The poly resistors make noise in ``.noise``: a single rppd and rhigh each
read 4kTR within 0.1 % in every run. The estimates leave out folding beyond
the 15th drive harmonic, the resistance flicker of the filter resistors
under the drive current, charge injection, clock jitter of the drive and the
chopper residue, and the DCO's own noise inside the loop bandwidth.

Simulation settings
-------------------

A whole-circuit run stops once it has settled: adjacent pairs of its last
four drive periods, whose means are free of the chopper's alternation, must
approach their final frequency exponentially (the two differences shrink by
half or more with one sign) with at most 3e-4 left to go, or their last
difference must lie within 3e-4, and the final frequency is the last mean
with the geometric tail added. The table gives what each numerical setting
moves and the run that showed it.

.. list-table::
   :header-rows: 1

   * - Setting
     - Where
     - What it moves
   * - trtol=1
     - every whole-circuit run, set by d_cosim
     - reference for the figures below
   * - default tolerances
     - every whole-circuit run but the trimmed run
     - the settled drive periods wander by about 3e-4 at slow_cold (Design notes, One-point trim), so the settled test takes a last difference within 3e-4 as noise
   * - reltol=1e-4
     - the trimmed run
     - the settled drive periods wander by about 2e-5, so the run reads the clock to 20 ppm, at about twice the CPU time of the default per microsecond
   * - xtrtol=2
     - no longer used
     - 30 % less run time, but the settled drive periods wandered by about 1e-3 at slow_cold, and it ended settle runs at typ and fast_cold with "timestep too small"
   * - controller clock-to-output 1 ps
     - settle, current and agreement benches
     - every settle run completes with it at the tolerances above
   * - controller clock-to-output 100 ps
     - wakeup bench
     - the typical wake-up's locked frequency by 0.04 % (-0.01 % in the CI run of 3ad6448, -0.05 % in that of 957dac9). It moves drv and ref together, so it leaves the null where it is, and with it the fast_cold wake-up completes
   * - reltol=1e-4
     - lock and decision benches
     - the default of 1e-3 moved the null by 0.1 %
   * - method=gear, reltol=1e-4 (rshunt=1e11 in the lock bench and 1e12 in the decision bench)
     - lock and decision benches, and the block benches (comparator, DCO tuning, bias start-up, OTA stability, the controller netlist's wake-up)
     - against the trapezoidal rule, the lock error by 0.006 to 0.014 % and the decision bench's strobes by under 0.2 mV (decks of the CI run of ea5b9f2, run by hand at four corners); the trapezoidal rule rang on the bias's enable node and stopped runs at fast_cold. rshunt moved the lock error by under 0.001 % and let mismatch sample 28, which gear alone stopped in the CI run of b5cfa24, complete. Gear ran a whole-circuit settle run 1.5 times as long, so the whole-circuit runs keep trap
   * - 5 ns step limit
     - lock bench, and the lock-deck runs of the drift, trim and model benches
     - against a 2 ns limit, the lock error by +0.003 % at typ and in mismatch sample 25, for 30 % less run time (decks run by hand); a 10 ns limit ran 40 % faster but stopped mismatch sample 25 with "timestep too small" on the bias's enable node, and a 20 ns limit moved the lock error by 0.045 %. The whole-circuit runs keep the 1 ns limit, because a 2 ns limit rejected more steps than it saved
   * - 10 ns step limit
     - decision bench
     - against a 2 ns limit, the strobes by under 0.2 mV at typ with the decisions unchanged, for 29 % less run time (deck run by hand)
   * - rshunt=1e12 with the trapezoidal rule
     - wakeup bench
     - against the trapezoidal rule alone (CI run of 2f6ba47), the second lock by -0.002 to +0.067 % and the clock error at ready by -0.081 to +0.002 % at typ, slow_hot and slow_cold, the wake and ready times by under 4 ns; without it the fast_cold run stopped at 8.7 us with "timestep too small" (Design notes, The wake-up run at fast_cold stopped with "timestep too small")
   * - method=gear, reltol=3e-4
     - the controller netlist's current in the current bench
     - against reltol=1e-4, the controller's current by -0.06 % (5.752 against 5.755 uA) in two thirds of the CPU time; the default of 1e-3 read it 3.9 % high (the deck of the CI run of a580a6e at typ, run by hand)

Curves
------

The curves below, but the layout's, come from the CI run of c3da773, before the
trim, the wider ring and the 7.0 pF integrating capacitors, and have not been drawn
again on the present design.

.. figure:: plots/wakeup_corners.png

   Ring frequency against the model null, averaged over each drive period,
   through the wakeup bench at every corner: search, power-down during the
   lock, and a second search and lock.

.. figure:: plots/lock_error.png

   Lock error of the extracted core at each corner on a bench clock, with ref
   100 ps early and late, and over the 30 mismatch samples at typ.

.. figure:: plots/drift.png

   Locked frequency of the core at -40 C and 125 C against 27 C, same
   process and supply (stretch goal). slow_hot and slow_cold share their
   process and supply, so their lines lie on each other.

.. figure:: plots/coarse_codes.png

   Ring frequency against the coarse code at zero tune at each corner, from
   the code scan of the settle bench, with the model null of each corner.

.. figure:: plots/model_times.png

   Settling from the worse forced code and the wake-up, from the model and
   from the transistors, at each corner.

The five plots above are drawn by ``plots/make_plots.py`` from the spec
folder of the CI run named above.

.. figure:: plots/layout_rcf_core.png

   Layout of rcf_core, 318.4 by 240.4 um, drawn by ``layout/rcf_core.py``:
   the eight integrating capacitors in a common-centroid block at the top
   with the bent resistors under part of them, the transistor rows in the
   middle, and the filter capacitors, filter resistors and small capacitors
   at the bottom.

Limitations
-----------

The trim is shown at 27 C alone; its behaviour over temperature, and the
temperature drift that the coarse bank's switches add at the slow corners
(-0.19 % at -40 C and +0.14 % at 125 C after a 27 C trim at coarse code 31),
are not corrected. The fine range at coarse code 31 falls short of two
coarse steps plus 0.8 %. The trimmed whole circuit, which checks the trim
procedure on the whole IP, is a make target (make trimmed) and has not been
run to the end, so the trimmed clock is shown only through the core's nulls.

The model's wake-up takes the comparator's systematic offset only, not its
mismatch offset. The controller's current comes from its gate-level netlist
at the corner. The wake-up from rest alone (make, make wakeup-once-corners)
and the decision bench's mismatch run (make decision-mismatch) run outside
CI. From rest, the first search window decides while the integrator's common
mode is still settling, and its decision can go the wrong way: it did at typ
before the trim and the wider ring (Design notes, Faster wake-up), and it
did at slow_cold on the present design, where the search then ended away
from the codes next to the null and the fine loop still locked. The wakeup
bench's figures come from the search after a 5 us power-down, so CI does not
show this. ``ready`` rises after a fixed count, not on a lock test, so a
search that ends away from the codes next to the null, as one has from rest,
could raise it with the frequency still more than 1 % off (Design review,
fifth review, case 5). The hold samples twice in one chop state, so with the
OTA's mismatch offset the ring's frequency alternates from one drive period
to the next about its locked average. No closed-loop run has mismatch, so
its size is a hand estimate (about +-0.8 % at 3 sigma at typ).
