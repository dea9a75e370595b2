Design notes
============

Each note records a failure met while designing a block, its cause and the
fix. Figures name the deck that showed them. All runs are schematic
simulations in ngspice with the kit's models.

Integrator OTA (rcf_ota)
------------------------

The common-mode loop cannot be broken at the output pins
   The CMFB senses the outputs inside the cell, so a probe at the pins does
   not open that loop. The ota_stb bench drives vocm with an AC signal and
   takes the return ratio at the error amplifier output (node ``xota.cs``).
   The differential loop is broken at the outputs with Middlebrook's double
   injection. The probe node must be remapped once the cell is extracted.

Wide single fingers gave wrong currents
   A 32 um PMOS in one finger carried 1.3 uA where about 9 uA was expected,
   and a 16 um NMOS 34 uA instead of 21 uA. Fingers are kept to 4 um (PMOS)
   and 2 um (NMOS).

DC gain of 67.8 dB at slow_hot
   The PMOS cascode had only 0.15 V and the folding sinks were near triode.
   Less drop above the top sources, folding nodes raised to 0.28 V, NMOS
   cascodes at L = 1 um and output devices at L = 0.5 um gave 70.8 dB.

Phase margin of 49 degrees at fast_cold
   The output stage ran too little standing current for its load. It was
   raised from about 12 to 16 uA per side, with Rz = 6 kOhm and Cc = 0.45 pF,
   for 61.7 degrees.

Bench mirror delivered 5.5 uA
   Channel-length modulation in the bench's bias mirror gave 10 % more than
   the 5 uA wanted, so the mirror is cascoded.

Bias, filter and demodulator (rcf_bias, rcf_filter, rcf_demod)
--------------------------------------------------------------

Start-up pull-up too strong
   A long PMOS with its gate on VSS sank 0.2 to 0.35 uA, as much as the core
   branch, so the start-up never released and the bias oscillated at 14 uA.
   The pull-up gate now sits on vocm (14 to 160 nA over the corners), and the
   releasing device is two units wide.

Output sink leakage in power-down
   The 20 um output sink leaked 0.5 uA at ff and 125 C. A series NMOS
   switched by en cuts the path, for 0.23 uA in all.

Slow drive-chain edge
   Stronger cross-coupled inverters fought the pass gate that makes the
   complementary phase, for a 2.1 ns rising delay at slow_cold. The
   cross-coupled pair went back to 0.3/0.6 um and the input inverter grew to
   1/2.5 um.

Gap between demodulator switches
   The switch gates crossed at 0.38 to 0.46 V, because the pass-gate branch
   and the inverter branch differed by 15 to 50 ps, so both switches of a
   side were open for a moment. The pass gate was resized to 2/5 um and the
   gate drivers' NMOS cut to 8 um, so the gates now cross above 0.79 V and the
   switches overlap.

Demodulator switch resistance
   A 32 um switch measured 40.6 Ohm at slow_cold. It is 36 um wide now
   (35.5 Ohm).

Ring oscillator and comparator (rcf_dco, rcf_comp)
--------------------------------------------------

No varactor gain
   With the varactors' channel side tied straight to the held voltages near
   VDD/2, they switch about 0.4 V away, outside the 0.2 to 1.0 V swing of the
   stage nodes, for a gain of 0.03 per volt. A source follower per side now
   shifts the varactor bias into the swing. Follower and varactor are the same
   device type, so their offset tracks over process. This costs about 4.5 uA
   and 6.5 pF of MIM, and is a departure from the plan's DCO.

Follower starved by the varactors
   The varactor charge pumped each follower output off its bias, and the slow
   side of the tuning saturated. 2 pF of decoupling and about 1.7 uA in the
   NMOS follower fixed it. The PMOS follower is wide with an 82 kOhm load,
   because it has about 0.1 V of headroom at the slow corners.

Uneven coarse steps
   With switches at the bottom plate, an open switch left its capacitor
   floating, and the node swing pumped it into the switch junction. Steps
   ranged from 2.9 % to 6.1 % at slow_cold. A transmission gate between the
   stage node and the capacitor fixed it.

State-dependent comparator offset
   The SR latch loaded the latch outputs unequally, depending on its state,
   which put several millivolts of offset on 1 mV decisions. Equal inverters
   now sit between the latch and the SR stage.

Glitch on dec
   Both latch outputs fall together for up to a nanosecond before a small
   input resolves, which glitched dec at every decision. The inverters now
   have a low trip point (strong NMOS, weak PMOS).

Slow ring at slow_cold
   Weak inverters driven by a slow RC node add delay that does not track R
   and C. Doubling them moved slow_cold from -21 % to -3 % against typical but
   took 30 uA, so a factor of 1.5 was kept. The ring still runs 17 % slow at
   slow_cold with code 8, which puts that corner's null near code 3.

Integrator reset
----------------

Reset through a high-impedance vocm
   The first reset tied each OTA output to vocm through a transmission gate.
   vocm is a divider tap, so the OTA, driven hard by its offset against the
   switch, dragged vocm and its own common mode over 1 V, and the integrator
   came out of every reset about 75 mV off (lock bench at typical, long run).
   The reset now shorts the two outputs together and leaves their common mode
   to the CMFB, and a switch inside the OTA equalises the first-stage outputs,
   so the second stage has nothing to fight with. The lock error at typical
   went to -0.54 %, with the drift steady from the first chopping period.

Power-down leakage
------------------

Controller leakage over the power-down limit
   With enable low at the fast corner and 125 C, the analog blocks with the
   controller's output cells draw 4.37 uA, and the controller's 189 kit cells,
   simulated from its gate-level netlist, add 5.09 uA, for 9.46 uA against the
   specification's 5 uA (powerdown bench, fast_cold at 125 C). The analog
   estimate of the plan scaled the kit's slow 125 C Liberty, which leaks far
   less than the fast corner. The fix is a header switch that removes the
   controller's supply while en is low, with its outputs clamped low at the
   analog inputs. It is not built yet, and the row stands in the pending list.

Benches
-------

The ring has no operating point
   An oscillating ring has no stable DC solution, so an operating point with
   the DCO enabled failed and left the filter's resistances unread. The
   benches start every circuit with en low and raise it in the transient.

Comparisons in ngspice control lines
   In a ``let`` line, ``>`` is taken as an output redirection, so
   ``let got = dnow > vh`` wrote dnow to a file named vh and compared nothing.
   The benches use ``gt`` in expressions.

A controller that failed to load ran silently
   When d_cosim could not open the controller library, ngspice went on with
   every controller output low and printed no error. The bench reports then
   fail on the missing drive edges, and the command benches treat the load
   message as an error.

Gate-level controller too slow for a whole wake-up
   The controller's 189 kit cells simulate at about 0.3 us of circuit time
   per minute, so the 1024-cycle count before its sequencer is clock-gated
   cannot be reached in CI. The supply figure takes the controller's current
   over one chopping period of the settling count after a warm start, which
   is an upper bound of its gated current in lock.

No operating point at slow_cold
   At slow_cold the operating point of the whole circuit, and of the DCO at
   some codes, failed in gmin and source stepping and then in the transient
   start, so those runs aborted. The whole-circuit transients and the code
   scan start from rest (uic) with en low, which the circuit must survive
   anyway at power-up.

Controller
----------

First drive period one cycle short
   The phase counter cleared to zero, so the first clock edge after en took it
   to 1 and the first drive period after every wake-up lasted 31 cycles, with
   ref only three cycles after drv. The controller testbench caught it. The
   counter now clears to 63, so the first edge starts cycle 0.

An asynchronous clear that never fires in simulation
   The flip-flops clear on the falling edge of en. With en held low from time
   zero there is no edge, so the reset test saw every output unknown. The
   silicon clears on the level, so the test now drives en from unknown to low
   at power-up, as a real supply ramp does, and all outputs are then known.

Code scan too short at slow_cold
   The settle bench's code scan ran 1.3 us per code, while the slowest codes
   at slow_cold run near 9 MHz and need about 1.5 us for the 14 edges it
   measures, so the scan stopped with a failed measure. It now runs 2 us per
   code.
