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
   and a 16 um NMOS 34 uA instead of 21 uA. The mirrors keep fingers of
   4 um (PMOS) and 2 um (NMOS); Fewer, wider fingers in the drawn core gives
   the widths allowed elsewhere.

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

Lock error of the core
----------------------

Systematic lock error of -0.5 % at every corner
   The core locked 0.53 to 0.58 % below the model's null at all four
   corners (lock bench, schematic with estimated wire loads). Each cause was
   removed in turn from the typical lock deck, with the reference delay below
   in place, and the change of the error was read (reltol 1e-4, see the next
   note):

   .. list-table::
      :header-rows: 1

      * - Cause
        - Removed by
        - Share at typ
      * - summing-node impedance of the integrator
        - ideal integrator (0 V sources at vicm, ideal capacitors)
        - -0.28 %
      * - rppd body capacitance on x
        - ideal resistor of the same value
        - -0.17 %
      * - estimated wire loads
        - deleted
        - -0.06 %
      * - filter driver resistance and edges
        - drivers four times wider
        - -0.04 %
      * - demodulator switch resistance
        - switches four times wider
        - under 0.01 %
      * - reference delay (below)
        - deleted
        - +0.55 %

   With estimated wire loads and no reference delay the sum is about -0.55 %.
   Runs with reltol 1e-3 at slow_hot and fast_cold gave the integrator -0.31
   and -0.27 % and the drive chain -0.25 and -0.17 %, so the error is a
   nearly fixed fraction of the period. This is expected, because the
   summing-node impedance is 1/(w_u C_int) with w_u set by a constant-gm bias
   on rppd, and the body capacitance scales with C. Doubling the OTA
   bandwidth would have cost about 40 uA. Instead the reference is delayed by
   a 9.3 kOhm rppd with a 60 fF cmim ahead of the demodulator's first
   inverter. A later reference edge raises the null by 11.8 dt/T, and the
   delay's RC tracks the filter's, so the correction stays near +0.55 % over
   process and temperature. On the schematic without wire loads the lock
   error went from -0.47 to -0.52 % to +0.03 to +0.17 % over the four
   corners (typ +0.06, slow_hot +0.07, slow_cold +0.17, fast_cold +0.03,
   lock deck with reltol 1e-4), and the thirty mismatch samples at typ lay
   between -0.07 and +0.29 %. The extracted core adds its wiring
   capacitance on x and the summing nodes, which pulls these down again.

Capacitance on x of the drawn core
   The first extracted core locked 0.18 to 0.60 % low (lock bench on the
   extraction, fast_cold worst), against +0.02 to +0.15 % on the schematic.
   Deleting groups of extracted capacitors from the fast_cold deck showed
   where it came from: the 36 to 44 fF on x moved the null by -0.99 %, the
   capacitance on ap, an, sp and sn by -0.33 %, and the wiring of the drive
   and reference chains by +0.55 %, most of it the 66 fF of wire on the
   delay node refd, which adds to XCD. Without any extracted capacitor the
   error was -0.07 %. The second layout took x on TopMetal2 along the array
   edges, away from ap and vss plates (xp-to-ap fell from 15.2 to 6.9 fF),
   and mirrored the two sides. About 16 fF a side of top-plate fringe to the
   substrate stays, because Magic counts every unit's edge. The reference
   delay was then lengthened from 18 to 22 um to centre the four corners,
   which gave -0.21 % (fast_cold), +0.22 % (slow_cold), +0.02 % (slow_hot)
   and -0.08 % (typ) on the extracted core (signoff run of the core's own
   configuration). The refd wire carries as much capacitance as XCD itself,
   so half of the correction tracks the filter's RC only as well as metal
   wiring tracks MIM, which is why the spread over corners grew from 0.14 to
   0.43 %. The thirty mismatch samples at typ on the extracted core lay
   between -0.28 and +0.16 % (sigma 0.13 %, signoff sim of the lock bench).

Default tolerance biased the lock bench
   With ngspice's default reltol of 1e-3, the typical lock error read
   +0.06 % with trap and +0.12 % with gear, against +0.16 % with either at
   reltol 1e-4, and two of thirty mismatch samples stopped with a time step
   too small. The lock bench now runs at reltol 1e-4, which costs about 10 %
   more time.

Lock bench longer than it needs
   The lock bench sampled the integrator over two chopping periods at each
   bracketing frequency. A drift taken over the first period alone gave the
   same null within 0.001 % at typ, slow_cold, fast_cold and a mismatch
   sample, so the bench now stops after one period, 117 ring cycles instead
   of 181. This matters because the extracted core simulates about three
   times slower than the schematic.

Drift over temperature from the rppd
   The locked frequency fell 2.10 % at 125 C and rose 1.01 % at -40 C
   against 27 C (drift bench, fast_cold), which is the +170 ppm/K of the
   rppd filter resistor. Each filter resistor is now an rhigh segment of
   6.07 kOhm (-2300 ppm/K) in series with 75.9 kOhm of rppd, 7.5 % rhigh,
   which cancels the first-order coefficient and leaves the two second-order
   terms at about +0.35 % of R at both ends. The drift bench at typ then gave
   -0.43 % at 125 C and -0.30 % at -40 C. The rhigh segment is on the driver
   side, so its body does not load x. The lock error and its mismatch run
   were run again with it in place (Lock error of the core).

Extraction moves the null by up to -0.26 %
   The lock bench on the final core's schematic (signoff sim --schematic,
   without wire loads) gave +0.09 % at typ, +0.11 % at slow_hot, +0.21 % at
   slow_cold and +0.05 % at fast_cold; the extracted core in the CI run of
   commit 3ad6448 gave -0.08, +0.02, +0.22 and -0.21 %. The shift is -0.26 %
   at fast_cold, -0.17 % at typ, -0.09 % at slow_hot and +0.01 % at
   slow_cold; its cause by corner was not broken down further.

Layout of the core
------------------

Interdigitated filter resistors shorted in LVS
   The via stacks at the heads of one rppd chain touched the Metal2 joins of
   the other chain. The joins now run 1 um outside the heads.

Floating dummy capacitors stopped the extracted run
   The shorted dummy MIM strips beside the arrays left a floating node, and
   the operating point failed with a singular matrix. The dummies were tied
   to vss, and were later dropped when the arrays were redrawn.

Segmented resistors slowed the extracted core
   The long rhigh and rppd resistors were drawn as straight segments, 104
   devices in all, each a compact model with its own internal and thermal
   nodes. One extracted lock run took 6 minutes at typ. Drawn as one bent
   PCell each (three to fifteen bends), they are 23 devices, the same as the
   schematic, and the run took 3 minutes.

Fewer, wider fingers in the drawn core
   The extraction gives one transistor for each finger, and a whole-circuit
   run spends most of its time evaluating transistors, so the core's 300
   fingers made an 8 us stretch of the typical wake-up take 494 s against
   290 s with the schematic core (signoff sim, two runs side by side).
   Thirty-two devices of the filter, demodulator, OTA and reset switches
   were redrawn with fewer, wider fingers, which leaves 222. A sweep of one
   device at typ (Vgs and Vds of 0.55 V and 0.6 V in magnitude, a scratch deck that is not
   kept) set how far that may go. The kit's PMOS model
   loses current per um above about 12 um a finger: at l = 0.13 um, 14 %
   less at 16 um, 35 % less at 18 um and 95 % less at 32 um, against 9 um,
   which is what the 32 um PMOS of the note Wide single fingers gave wrong
   currents met. So no PMOS finger is wider than 10 um, and the 72 um
   drivers keep eight fingers of 9 um. NMOS current per um rises with finger
   width, by 7.5 % from 2 to 4 um at l = 1 um, so devices that mirror one
   another keep one finger width: the vbn mirror family at 2 um, the ibias
   mirror family at 4 um, and XBCD at the 4 um of the cascodes it biases.

Routing channel clash after the finger change
   With fewer fingers the devices moved, and the layout script stopped with
   "stub order loops through vdd" in the channel between the transistor
   rows: the stubs of vdd and of the filter's mid_p and mid_n met so that no
   track order could separate them. One micron of space after XT3N in the
   NMOS row clears it. The channel router has since been taken out of the
   script, whose wires are now drawn net by net.

Bends that LVS measures longer than the model
   Magic counts about 1.18 um per bend where the kit's model counts 0.73 um,
   so XRD and the Miller zero resistors drawn with one bend differed from the
   schematic by 2.5 to 4 %. They are drawn straight, and every bent device
   has at least three bends, so that the excess stays under 1 %. Even bend
   counts, or ps of 0.4 um, drew broken devices in the PCell, so every bent
   device uses an odd count and ps = 0.18 um.

Top metal spacing on the capacitor arrays
   The 57.7 um units keep their top plate only 0.5 um inside the capacitor
   edge, so a 0.6 um gap between rows broke TM1.b. The gap is 0.7 um.

Wiring on the OTA's high-impedance nodes
   With the drawn OTA in the extracted core and the analog top's loads, the
   differential margin was 49.1 deg at typ, 54.5 at slow_hot, 60.1 at
   slow_cold and 44.5 at fast_cold, and 44.5 to 60.1 at the crossings of the
   supply and temperature ends, against 60 (ota_stb, signoff sim). The
   schematic core in the same surroundings gave 59.7 to 82.4. The channel
   tracks had put nets of the two sides next to each other over long runs:
   ya beside yb (24 fF), yb beside gb and gb beside outp (21 and 18 fF), ya
   beside refd and ga beside cs (12 and 17 fF). A coupling between the sides
   counts twice in the differential loop, and one from a gate to the other
   side's output is a negative Miller capacitance. In a run with the
   couplings of ya, yb, ga, gb, ma and mb to other signal nets removed from
   the extraction, fast_cold rose from 44.5 to 49.7 deg. The schematic alone
   still missed 60 at fast_cold, so both were changed. In channel 2 the tracks
   now run vss, ya, ga, ma, outp, cs, outn, mb, gb and yb, so that each side
   lies beside itself and the common-mode sense lies between the outputs, and
   in channels 0 and 1 ya, gb, outp, outn and vocm moved so that no net of one
   side runs beside one of the other. ya to yb fell to 5.8 fF, and gb to
   outp, ya to refd and ga to cs under 3 fF, while yb and gb of the same side
   now run side by side (34.5 fF). The Miller capacitors went from 0.41 to
   0.59 pF (16.4 by 23.7 um, so that the row's spines stay put) and the
   nulling resistors from 8 to 12 kOhm. The differential margin is then 66.9
   to 86.2 deg and the common-mode margin 67.3 to 75.2 deg over the four
   corners and the crossings (ota_stb, signoff sim).

Lock error after the OTA's wiring and compensation changed
   The same change moved the core's lock error from -0.18, -0.05, +0.34 and
   -0.40 % to -1.17, -1.05, -0.83 and -1.36 % at typ, slow_hot, slow_cold
   and fast_cold (lock bench, signoff sim). Miller capacitors of 0.54 pF
   with 12 kOhm, tried on the old extraction, gave about -0.37 % of it, since the
   integrator's input impedance rises as the OTA's unity-gain frequency
   falls. The rest went with the couplings of refd, whose edges no longer
   reach ya and cs. XRD went from 65 to 88 um, which gives -0.13, -0.01,
   +0.37 and -0.33 % (signoff run of the core's configuration).

The first search window decided wrong at slow_cold after the compensation grew
   With 0.59 pF Miller capacitors and XRD at 88 um the decision bench at
   slow_cold gave one wrong half-step decision: the first window's strobe at
   1.5 % above the model null was -0.34 mV, the other windows +7.3 to
   +9.8 mV (CI run of ed8375e). The same deck, run by hand on the core
   before the change, read +3.9 mV there.
   The OTA's input carries slope x C_c / g_m1 while the integrator ramps,
   and a window that starts from reset reads that voltage at its strobe as
   a shortfall of the output: the differential summing-node voltage at the
   first strobe was 6.9 mV with 0.59 pF against 4.6 mV with 0.41 pF (the
   deck run by hand at slow_cold with the nodes saved). In the lock bench
   the same term is a fixed resistance that XRD cancels, so the windows'
   null lay 1.08 to 1.19 % above the lock null at the four corners, and the
   first window, released 9 cycles after a drive edge where the ramp is
   steepest, the furthest.
   Tried on the extracted netlist, edited: 0.41 pF with 12 kOhm (or 8 kOhm)
   brought that gap at slow_cold to 0.87 % but left the differential margin
   with the hold tracking at 51.6 deg at fast_cold; 0.45 to 0.50 pF with 12
   to 18 kOhm gave 41.8 to 59.9 deg there; the capacitors returned to the
   cascode sources ca and cb gave 5 to 16 deg; 4 or 10 pF on vicm, or the
   divider at half its resistance, moved the first strobe by under 0.1 mV.
   5 kOhm between each hold switch and its capacitor, which parts the
   1.25 pF from the outputs above about 25 MHz, held 66.7 deg with 0.45 pF
   and narrowed the gap by 0.22 %, but the whole circuit then stopped with
   "timestep too small": with the trapezoidal rule the settle run from code
   5 at fast_cold in three tries (at 6.8 to 10.4 us) and the wake-up at
   fast_cold (25.2 us), and with gear the settle run from code 10 at
   slow_cold (14.6 us), so it was not kept.
   XRD went from 88 to 84 um instead, which places the null between the
   lock null and the first window's: the lock error is -0.32, -0.19, +0.15
   and -0.52 %, and every half-step strobe lies 2.2 mV or more from zero
   (signoff sim of lock and decision on the extracted core). The lock
   error's margin to -1 % over the mismatch samples shrinks by the 0.19 %
   that typ moved: the 30 samples lay at -0.87 to +0.16 % in the CI run of
   2f6ba47, which gave the same decisions and lock errors.

The wake-up run at fast_cold stopped with "timestep too small"
   In the CI run of 2f6ba47 the wake-up bench at fast_cold stopped at 8.7 us
   with "timestep too small" (trapezoidal rule), so the four wake-up rows
   have no fast_cold value and the whole IP's configuration ended in ERROR.
   The same deck had completed on ed8375e, whose core differs only in XRD
   (88 against 84 um). The deck run by hand with the bias nodes and the
   controller's outputs saved stopped at the same 8.68 us, in the fourth
   search window and 0.46 us after a falling drive edge. The controller's
   outputs that stood low there (drv, ref, rst, hold, cmp_clk and the code
   lines) alternated in sign at every step, by 0.4 to 11 uV, without
   decaying, which is the trapezoidal rule ringing on stiff nodes. With gmin 1e-11 the
   deck stopped at the same time, with rshunt 1e11 at 7.5 us and with xmu
   0.4 at 32.8 us, and with rshunt 1e12, with gear and rshunt 1e12, or with
   chgtol 1e-16 it ran to the end (second lock -0.28, -0.29 and -0.24 %).
   In the runs with 0.45 pF Miller capacitors the same stop came in the
   settle bench at fast_cold and, with gear, at slow_cold (above).
   The wake-up deck now sets rshunt=1e12, the cheapest of the three, and
   runs to the end at the four corners (signoff sim of the wakeup bench, and
   the CI run of 5e9d050 with the same figures):
   against the CI run of 2f6ba47 the wake and ready times moved by under
   4 ns, the second lock by -0.002, +0.067 and -0.035 % at typ, slow_hot
   and slow_cold, and the clock error at ready by +0.002, -0.081 and
   -0.013 %. The settle deck, which completed at every corner in that run,
   keeps the trapezoidal rule alone.

Power-down leakage
------------------

Controller leakage over the power-down limit
   With enable low at the fast corner and 125 C, the analog blocks with the
   controller's output cells drew 4.37 uA, and the controller's 189 kit cells,
   simulated from its gate-level netlist, added 5.09 uA, for 9.46 uA against
   the specification's 5 uA (powerdown bench, fast_cold at 125 C). The analog
   estimate of the plan scaled the kit's slow 125 C Liberty, which leaks far
   less than the fast corner. rcf_pwr now removes the controller's supply
   with a 48 um PMOS header while en is low, and clamps the controller's
   outputs low at the analog inputs, so that no input inverter floats. The
   controller's part fell to 0.10 uA and the whole to 3.86 uA (powerdown
   bench, fast_cold at 125 C, continuous integration run on a clean clone),
   which meets the 5 uA but not the 1 uA aimed at. The remaining 3.76 uA is
   analog leakage that was not cut further.

Flip-flops waking behind the header
   When en rises, the header turns on while en is already high, so a clear
   taken straight from en would be released while the switched rail is still
   ramping, and the flip-flops could wake in any state. rcf_pwr senses the
   switched rail, holds the clear for about 25 ns more through an rppd and
   cmim delay, and only then releases en_ctrl. The ctrl_wake bench runs the
   controller's gate-level netlist with its header from power-down through
   en rising, with the ring clock stopped, and every output came out at its
   reset value at fast_cold and slow_cold. The rail was up 2.3 and 4.5 ns
   after en rose, and the clear was released after 22 and 32 ns.

Crossed corners
---------------

``make crossed`` runs the lock, ota_stb, startup, comp and dco_tune benches
at four crossed corners: ss at -40 C and 1.32 V with wcs passives, ff at
125 C and 1.08 V with bcs passives, ss with bcs passives and ff with wcs
passives (both at the ends of the range that the transistors favour least).
With the core drawn with its present fingers, the lock error of the
extracted core lay between -0.20 and +0.10 %, the bias started within
0.37 us with no ramp failure, and the comparator made no wrong decision
there. One failure is open.

OTA margin at fast transistors, hot and low supply
   The differential phase margin was 58.7 deg against 60 at ff, 125 C and
   1.08 V with bcs passives (ota_stb, schematic OTA), with the unity-gain
   frequency at 22.4 MHz. It is closed by the larger Miller zero resistors
   (Faster wake-up, OTA margin at fast transistors, hot and low supply).

Coarse bank not monotonic at slow transistors, cold and high supply
   At ss, -40 C and 1.32 V with wcs passives, code 15 ran at 12.06 MHz and
   code 14 at 11.61 MHz, so dco_tune stopped on its monotonic check. The null
   of that corner lies near code 10, so the search does not meet that step.
   The cause has not been analysed yet, and the case is listed as open.

Benches
-------

The ring has no operating point
   An oscillating ring has no stable DC solution, so an operating point with
   the DCO enabled failed and left the filter's resistances unread. The
   benches start every circuit with en low and raise it in the transient.

The stability bench read the schematic OTA alone
   ota_stb once ran the schematic rcf_ota by itself, with an ideal 5 uA
   bias, a 1.0 pF stand-in for the 1.25 pF hold capacitor, no follower gates
   and the four corners only, so it showed 64.2 deg at fast_cold while the
   drawn OTA had 44.5. The bench now breaks both loops inside a copy of the
   extracted core, at the input pair's gates and at the gates of the
   CMFB-driven top sources, each driven from its return node by an ideal
   buffer with a replica gate left on the return side, in the analog top with
   rcf_bias, rcf_comp and rcf_dco, in each hold and chop state.

No operating point for the stability bench at typ
   With the ring enabled, or at -40 C with 1 TOhm or no shunt, ngspice failed
   gmin and source stepping on the core and fell back to its pseudo-transient,
   which stops long before the integrator's DC paths settle. The bench holds
   the ring's enable low (0.1 deg at slow_hot, where both converge), shunts
   every node with 10 GOhm and fails whenever the pseudo-transient runs.

A resistive DC path closed a second common-mode loop
   100 MOhm from each output to the opposite summing node also fed the output
   common mode back to the input pair at DC, a positive loop while the CMFB
   is broken, so at fast_cold the common-mode return ratio started at 180
   deg. The bench feeds only the differential output back, through a 5 nS
   transconductance into each summing node.

The decision bench over its time-out under CI's load
   In the CI run of fd7c966 the decision bench at typ, slow_hot and
   slow_cold had finished three of its four offsets when signoff stopped it
   at its default 30 minutes, with 32 workers on 8 cores. Run alone, the
   whole deck takes 4.9 CPU-minutes at typ on that core and 4.6 on the core
   before it, so the runs had been close to the limit before. The bench now
   has 60 minutes.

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

Whole-circuit runs too long for CI on the extracted core
   The extracted core simulates about 1.6 times as slowly as the schematic:
   the extraction gives one transistor for each finger, 300 in the core
   against 109 schematic devices, and device evaluation takes nine tenths of
   the run time (a 7 us settle run at typ: 219 s extracted, 140 s
   schematic, the same 36,000 Newton iterations). A wake-up with power-down
   during the lock and a second search was stopped after 80 minutes at
   slow_cold, and the two settle runs of one corner took 56 minutes one after
   the other there. The double wake-up was then kept outside CI, and so is
   the decision bench's mismatch run (make decision-mismatch).

   With the wakeup bench at every corner, the next CI run did not finish
   within its 120-minute limit. Nine whole-circuit benches of 30 to 70
   minutes each met eight cores: the settle bench ran its two codes one after
   the other, and the current bench ran a whole settle run and then 96 cycles
   of the controller's netlist. The settle bench now runs its two codes side
   by side; the current bench runs the controller's netlist (48 cycles, 15
   minutes) beside its settle run, clocked at the model null, which the loop
   holds within 1 %. method=gear (327 s against 219 s for the 7 us run) and
   a 2 ns step limit were slower. What still sets the length of every settled
   run is the loop's time constant, about 9 us at typ: from a code 1.7 %
   away, the last two chopping periods agree within 0.04 % only 29 us after
   the bias wait.

Whole-circuit runs aborted at xtrtol=2
   xtrtol=2 in place of the trtol of 1 that d_cosim sets ran the settle runs
   30 % faster and moved the locked frequency by 0.04 %. At fast_cold both
   settle runs then ended with "timestep too small", at 6.66 us (code 4) and
   9.93 us (code 5), and so did the typical wake-up at 51.99 us. ngspice
   returned from every later resume at once, so the settle and wakeup loops
   ran on at the same time until the bench's time-out, which held a CI run
   for 90 minutes. The loops now stop where the transient ends short of its
   stop time, and the command benches fail on an aborted simulation. The
   wakeup bench and the fast_cold settle runs keep the default tolerances, at
   which the fast_cold runs completed at about 100 s per us of circuit time;
   the other settle runs and the current bench keep xtrtol=2, at which they
   completed. At fast_cold the wake-up aborted at both tolerances, at 7.61 us
   (xtrtol=2) and 8.56 us (default), during the search, while the settle runs
   there, without comparator strobes, completed at the default; and a
   fast_cold wake-up at the default would take about 90 minutes. CI therefore
   ran the wakeup bench at typ only, for lock_wakeup_typical, and the other
   corners were listed as open. The decision
   bench, which strobes the comparator on a bench clock without d_cosim at
   reltol=1e-4, completed at every corner, so the cause may lie in the
   co-simulation's time steps; it has not been found.

Settle run at typ aborted at xtrtol=2 on the core with fewer fingers
   In a CI run of the core with fewer fingers, the settle run from code 7 at
   typ at xtrtol=2 ended with "timestep too small" at 10.2 us, and the
   current bench's run from the same code at 16.2 us, where every typ run at
   xtrtol=2 had completed on the core with 300 fingers. Like the fast_cold
   aborts, it depends on the trajectory. The settle and current benches now
   keep the default tolerances at typ as at fast_cold, at about 30 % more
   run time; slow_hot and slow_cold, whose runs at xtrtol=2 completed on
   this core in the same CI run, keep xtrtol=2. A first try with the default
   tolerances at every corner made CI too long: with signoff's eight
   workers, the settle runs held the workers that the wakeup bench's three
   other corners waited for.

The fast_cold wake-up abort, traced but not explained
   The fast_cold wake-up at the default tolerances, run again with every node
   saved from 7.9 us, aborted at the same instant, 8.5557 us: the runs are
   deterministic. Its last steps were at the 1 ns step limit, no input or
   output of the controller was switching, and the only nodes that changed
   sign from step to step (trapezoidal ringing, about 10 mV) were the output
   of the controller's clock input buffer, which drives nothing but the
   bridge into the logic, and the internal gate nodes of its transistors.
   The next step then fell to 1.25e-21 s with no node named. Any small change
   carried the run past that instant to 12 us: a bridge delay of 50 ps in
   place of 1 ps, 10 fF on the controller's clock and decision inputs, or
   xmu=0.49, which damps the trapezoidal rule. None of them is a proven
   cure: with 100 ps the fast_cold settle runs at xtrtol=2 still aborted, at
   5.99 us (code 4) and 1.44 us (code 5), and with xmu=0.49 the fast_cold
   wake-up at xtrtol=7 aborted at 31.3 us. The abort depends on the
   trajectory, and its cause inside ngspice has not been found.

   The bridge into the logic stood for the controller's flip-flops with a
   1 ps clock-to-output delay, where the kit's sg13g2_dfrbp_1 takes about
   190 ps at typ. The wakeup decks now use 100 ps (clk_to_q), which moves
   drv and ref together and so leaves the null where it is. With it the
   fast_cold wake-up at the default tolerances completed: code 4, locked
   0.15 % low, within 1 % 26.2 us after enable (signoff sim on the extracted
   core, 44 us of circuit time in 54 minutes beside five to seven other
   runs). The typical wake-up moved from -0.01 to -0.05 % (code 7 both
   times, 35.9 us), within the 0.05 % a change of the bench may move a
   figure. The settle decks keep 1 ps, with which every one of their CI runs
   is known to complete at the tolerances the settle command sets.

Wake-up at four corners too long for CI
   With 100 ps the wake-up completed at every corner at the default
   tolerances (signoff sim, extracted core): typ -0.05 % (code 7, 35.9 us),
   slow_hot -0.03 % (code 9, 28.0 us), slow_cold +0.23 % (code 2, 47.3 us)
   and fast_cold -0.15 % (code 4, 26.2 us). The runs took 62, 38, 51 and 54
   minutes for 66, 54, 74 and 44 us of circuit time, beside five to seven
   other runs. The CI run of 957dac9 took 90 minutes (501 CPU-minutes on 8
   cores), and its typical wake-up ended last. The other three corners would
   add about 145 CPU-minutes, which takes CI to at least 81 minutes with
   every core kept busy, and, since each of those runs shares the cores with
   the settle runs, to about 100 minutes or more, near the 120-minute limit.
   So CI keeps the wake-up at typ, and the other corners stay open. In that
   run the wake-up shared the cores with the settle runs at the same
   priority for 53 minutes and then ran alone for 25, while the other cores
   stood idle; the command benches' runs now run at a lower priority, so
   that the wake-up keeps a core of its own. That has been run through the
   tests and one bench, not yet through a whole CI run.
   The double wake-up, with power-down one drive period into the first lock
   and a second search, found the same code twice and locked +0.02 % at typ,
   -0.04 % at slow_hot and +0.24 % at slow_cold after the second search (66
   to 86 minutes a run); its fast_cold run was stopped early.
   What would bring them in is fewer transistors to simulate (fewer, wider
   fingers in the core, whose extraction gives one transistor a finger) or a
   faster loop; neither had been tried.

   Fewer transistors brought them in. With the core's fingers cut from 300
   to 222 (Fewer, wider fingers in the drawn core), the double wake-up ran
   in 56 to 71 minutes at the four corners, against 66 to 86 minutes at
   three corners before, and it became the wakeup bench, which CI runs at
   every corner under the project's row lock_wakeup_corners and at typ for
   lock_wakeup_typical. The single wake-up from rest is kept as
   benches/wakeup_once.sp (make, make wakeup-once-corners). Those design
   runs (signoff sim, the four corners side by side) found the same code
   twice at every corner and locked after the second search +0.04 % at typ
   (code 7, within 1 % 35.8 us after the second enable), +0.03 % at slow_hot
   (code 9, 28.0 us), +0.32 % at slow_cold (code 2, 47.3 us) and -0.12 % at
   fast_cold (code 4, 26.2 us), in 68, 56, 61 and 71 minutes. A faster loop
   was not tried.

Looser tolerances moved the locked frequency
   To fit the wake-up at four corners into CI, looser tolerances were tried
   on the extracted core. xtrtol=7 ran the fast_cold wake-up about 2.2 times
   as fast as the default tolerances, and a 2 ns step limit added another
   factor of about 2 at xtrtol=7. But xtrtol=7 moved the locked frequency
   by 0.05 % at typ (wake-up with a 100 ps bridge, -0.094 against -0.046 %)
   and by 0.09 and 0.11 % at fast_cold (settle runs from codes 4 and 5,
   -0.225 and -0.309 against -0.133 and -0.196 % in the last CI run, with
   xmu=0.49), more than the 0.05 % that a speed change may move a figure, so
   it was not taken. The 2 ns step limit was not checked for accuracy. At
   xtrtol=7 the fast_cold search also returned code 3, one step above code 4, which runs only
   0.07 % above the null at zero tune, and the loop locked 0.37 % low from
   there: a search can end one step outside the pair of codes that bracket
   the null when one of them lies this close to it.

Supply current follows the loop
   In the current bench's first run at typ, the supply current over a
   chopping period fell from 132 uA 10 us after the bias wait to 107 uA at
   25 us, with the loop's time constant, while the frequency moved by less
   than 1 %. A stop on the current (two chopping periods within 0.1 %) would
   have run longer than the stop on the frequency, so the current bench
   settles the frequency as the settle bench does and averages the current
   over the last four chopping periods (104.3 uA analog at typ, code 7, in a
   settle run with signoff sim).

Code scan too short at slow_cold
   The settle bench's code scan ran 1.3 us per code, while the slowest codes
   at slow_cold run near 9 MHz and need about 1.5 us for the 14 edges it
   measures, so the scan stopped with a failed measure. It now runs 2 us per
   code.

Model and agreement
-------------------

The period-end settling time is quantised to a drive period
   The settle bench takes the settling time at the end of the last drive
   period that lies outside 1 %, so its figure moves in steps of one drive
   period (2 us, about 17 % of the settling time at typ). In the first
   agreement run at typ the model gave 9.90 us from code 7 against 12.04 us
   on transistors (-17.8 %), while the transistor run's period ending at
   13.04 us lay only 0.03 % outside the band. The agreement bench therefore
   places each period's frequency at the middle of the period and
   interpolates the crossing of the band for both the model and the
   transistors: 10.39 us against 11.26 us (-7.8 %), in the same runs
   (signoff sim, typ, extracted core). The settle bench keeps its period-end
   figure.

The model's slower code was a boundary case on transistors
   The model predicted code 8 slower than code 7 at typ (10.20 against
   9.90 us), because its code scan puts code 8 1.46 % below the lock
   frequency. On transistors the ring ran only 1.0 % below after the release
   of rst, and its 8.40 us came from one drive period that dipped to
   -1.01 %, while the model gave 10.20 us (+21 %). The agreement bench now
   settles from the bracketing code whose zero-tune frequency lies farther
   from the lock frequency (code 7 at typ), so that the loop and not the
   ring's start sets the time.

A release step of the integrator, measured but not taken into the model
   The lock deck's drift lines at 0.98 and 1.02 of the null meet the release
   of rst 11.3 mV below zero at typ (-11.1 and -11.4 mV), a step that is the
   same at both frequencies. With it in the model's fine loop, code 7 at typ
   took 13.8 us against the transistors' 12.0 us (+15 %), but the model then
   lay +21 % from the settle bench at slow_cold and -22 % at fast_cold,
   against +4 % and +16 % without it (the CI run of f54354d). The step is
   not in the model, and the transistor runs do not show it whole: code 7
   started the fine loop 0.16 % and code 8 0.42 % above the code scan's
   frequency, not the 0.97 % that the step would give.

The ring runs fast while the integrator is in reset
   In a run of the core and the DCO from enable with rst held (typ, code 7,
   bench clock), the integrator outputs swung between 0.50 and 0.71 V with
   the drive and pulled vocm with them (0.55 to 0.68 V), so the held common
   mode and the ring's frequency moved during the bias wait. In the
   whole-circuit run from code 7 the ring ran at 16.66 and then 16.37 MHz
   before the release, against 16.29 MHz in the code scan. The model takes
   the code scan's frequency during the bias wait, which moves its release
   time by less than 0.1 us. The swing itself is not fixed.

The model's loop is slower than the transistors'
   The model's time constant at typ is 7.05 us at code 7 (integrator
   1.62 V/ms per %, DCO -0.86 per V). After its first drive period the
   transistor run from code 7 fell from +1.45 % to +0.21 % in 9.9 us, a time
   constant of about 5.1 us, but in that first drive period it moved only
   from +1.79 to +1.45 %. The cause has not been found.

The comparator fault is caught at slow_cold only
   With the comparator's inputs swapped, the model's search ends at an end
   of the bank at every corner, and its wake-up takes 84.6 us at typ, 65.5 us
   at slow_hot and 67.5 us at fast_cold, inside the 150 us limit. At
   slow_cold code 15 lies 8.9 % off the lock frequency with the tune at the
   end of its characterised range, so the loop never locks, and the bench
   prints the model's 1 ms horizon as the wake-up, which fails wakeup_model.

A loop that never locks failed the bench instead of the row
   The model bench first exited non-zero when the model's loop could not
   reach the lock frequency, and signoff reported that as an error of the
   bench, not as a missed row, so the comparator fault would not have
   counted as caught. The bench now prints the model's 1 ms horizon as the
   wake-up and exits normally, which fails wakeup_model. A model that does
   not apply (a late bias, a comparator slower than a ring cycle, or an
   overshoot above 1 %) still fails the bench.

The current bench needs a loop settled as far as the settle bench
   A shorter current run, stopped once the last two chopping periods agreed
   within 0.25 %, was tried to save CI time. It was taken back before any
   run finished, because the supply current still falls with the loop's
   time constant well after the frequency is within 1 % (Supply current
   follows the loop).

Faster wake-up
--------------

The integrating capacitors went from 30 to 7.5 pF a side, the bias wait from
96 to 24 ring cycles and each search step from 96 to 34 cycles, so that the
wake-up with the search fits in 20 us at every corner. In the CI run of
c3da773 the second wake-up came within 1 % by 12.3, 16.9, 17.5 and 9.5 us at
typ, slow_hot, slow_cold and fast_cold, ready rose by 15.3, 18.0, 18.7 and
11.9 us with the clock within 0.50 %, the forced-code settling took 3.2 to
7.1 us, and the model's loop time constant is 1.1 to 2.9 us with no
overshoot. That run took 34.7 minutes on 8 cores (243 CPU-minutes), against
54 minutes (406 CPU-minutes) for the loop with 30 pF.

The summing-node term grew fourfold
   With 7.5 pF and nothing else changed, the lock bench on the schematic core
   gave -0.68, -0.72, -0.55 and -0.69 % at typ, slow_hot, slow_cold and
   fast_cold, against +0.09 to +0.21 % at 30 pF, because the summing node's
   1/(w_u C_int) rose from about 210 to 850 Ohm. The reference delay XRD was
   lengthened. At 50 um the schematic core lay within -0.12 to +0.13 %, but
   the redrawn core, whose extraction now raises the null where the old one
   lowered it, lay at +0.49 to +1.15 %. At 35 um the extracted core gave
   -0.16, -0.13, +0.25 and -0.26 % (signoff run of the core configuration),
   and 37 um is used (below).
   The spread is wider than at 30 pF because the OTA's crossover runs from
   17 MHz at slow_hot to 37 MHz at fast_cold and does not track 1/R, which
   the fixed share of the period that the delay adds cannot follow.

The output stage started about 14 us after enable at slow_cold
   At enable ya falls from the supply and kicks the output NMOS gate (ga)
   below ground through its 1 pF coupling capacitor, and the 4 MOhm bias
   resistor takes about 7 us at slow_cold to bring it back. With rst released
   1.8 us after enable and the filter driven at the null, the summing nodes
   differed by a median of 542 mV in the first drive period and came back
   to 14 mV only 11.6 us after enable, so every search window at slow_cold
   would have run without a virtual ground (core and bias from enable,
   schematic). At 30 pF the first search window came late enough to hide it.
   XGRA and XGRB now tie ga and gb to vb7 while rst is high. The same run
   then gives a median of 5 mV from the first drive period on, the level of
   the demodulator's edge spikes.

A release step set by the filter current across the reset switches
   With 36-cycle steps (rst high for 3 cycles) the decision bench gave window
   centres of -7, +1, +3 and +13 mV at typ (schematic core), because the
   filter current that flows through the summing-node reset switches at the
   release is left on the integrating capacitors. The step moves with the
   release's place in the drive period, and the fourth window, released
   3 cycles after a drive edge where that current is largest, is the one
   that decides the last bit. The reset switches went from 2 to 8 um, and the
   steps to 34 cycles with rst high for the one cycle after each strobe, so
   that every release falls 9 to 15 cycles after a drive edge. The centres
   are then -4, +1, +2 and +3 mV, and every half-step strobe lies 11.6 mV or
   more from zero at every corner (decision bench, schematic core). One cycle of rst is enough to discharge
   7.5 pF through about 400 Ohm.

A 24-cycle bias wait broke the window rule with 36-cycle steps
   Each 32-cycle window must hold its two ref edges on either side of its one
   chop edge, so that the chopped OTA offset charge of the two cancels. With
   36-cycle steps the window start moves by 4 cycles a step, and a 24-cycle
   wait put the last window's chop edge before both of its ref edges. With
   34-cycle steps it moves by 2, and 24 cycles places the four windows at
   drive phases 25, 59, 93 and 127, all of which keep the rule, which the
   controller testbench checks for every window.

A release in the middle of a half period left the ripple in the hold
   The forced-code settle run at typ (code 7) fell to 13.0 MHz in the first
   drive period after the bias wait and took 6.9 us to come within 1 %. The
   integrator was released 7 cycles after a drive edge, so the next hold,
   in cycle 14 or 30, held the ripple from the release to that cycle (about
   0.3 V differential at 7.5 pF) on top of the loop's own tune. The fine
   loop now starts one cycle before a drive edge (drive phase 15 or 31),
   where the ripple is back near its start value and little filter current
   crosses the reset switches, after the search as well as with a forced
   code.

One hold sample in the bias wait caught the outputs before they settled
   In the wakeup bench at typ the ring ran at 14.05 MHz through the first
   search window, where code 8 runs at 15.8 MHz. With a 24-cycle bias wait
   only one hold pulse falls in the wait, about 1.2 us after enable, and it
   held both outputs at 0.21 V while their common mode was still swinging
   on its way to about 0.55 V. The DCO's followers run far from their
   operating point there. The hold now follows the shorted outputs whenever
   rst is high, in the bias wait, between search windows and before the
   fine loop, and does not sample inside a search window, so each window
   runs at the trial code's zero-tune frequency.

The integrator's common mode swung for a microsecond after enable
   Even with the hold following the shorted outputs, the first search
   window at typ held a common mode of 0.46 V against about 0.64 V in the
   later windows, and the ring ran at 15.0 MHz there. In the first
   microsecond after enable the outputs' common mode went from 1.18 to 0.29
   and back to 0.6 V: through the integrating capacitors and the reset
   switches it pulled vicm, and through the divider vocm, which is the
   CMFB's own reference. A 4 pF cmim on vocm in rcf_bias holds the reference
   and cuts the swing to 1.17, 0.45 and 0.61 V, and the first window then
   holds 0.64 V (wakeup deck at typ, first 7.5 us). From rest, the first
   window's decision at typ still went the wrong way (its strobe read
   +38 mV with the ring about 4 % slow), while the same window after the
   bench's 5 us power-down decided right. That search still ended at code
   8, next to the null. The bias wait is not lengthened, because 32 more
   cycles at the slow corners would put ready past 20 us.

Benches that the new sequence broke in the first CI run
   Three benches failed in the first CI run of this sequence. The
   controller's wake-up bench counted hold as an output off its reset value,
   but hold now follows rst and is high while the controller is cleared, so
   it is checked high like rst. The current bench's short-wait netlist now
   waits for drive phase 15 before its fine loop, so it reaches lock about
   22 cycles after en instead of 12, and its run went from 50 to 58 cycles.
   The noise deck's held integrator has no DC path across its capacitors,
   and its operating point put the outputs 51 and 85 mV apart at two
   corners, past the deck's 50 mV check. 1 GOhm across each integrating
   capacitor, in the deck only, now fixes the operating point.

The lock bench stopped at fast_cold with ref 100 ps early
   With the reference delay at 37 um the lock run at fast_cold with ref
   100 ps early stopped with "timestep too small" 3.5 us in, at the bias's
   static en_b node, every time it was run. xmu=0.49 in the deck damps the
   trapezoidal rule a little. The run then completes, and the other eleven
   runs of the corners and skews moved by under 0.01 %.

The trapezoidal rule stopped the lock and decision benches at fast_cold
   xmu=0.49 did not cure it. In the CI run of ea5b9f2 the decision bench at
   fast_cold stopped with "timestep too small" at the same en_b node in
   three of its four runs (1.9 to 3.4 us in), and so did the drift bench's
   lock run at fast_cold and 125 C, with xmu=0.49, 1.9 us in. en_b is held
   low by a minimum NMOS and loaded by seven gates, a time constant of some
   tens of ps against steps of about a nanosecond, which is where the
   trapezoidal rule rings. Both decks now run method=gear at reltol 1e-4,
   which damps such nodes: the failing runs completed (decision: every
   decision right, strobes within 0.2 mV of the trapezoidal runs that had
   completed; drift lock 62 s), and the lock error at typ, fast_cold,
   slow_cold and fast_cold with ref 100 ps early moved by 0.006 to 0.014 %
   (run by hand on the decks of that CI run). A lock run took about 50 s of
   CPU time with gear.

   Gear alone still stopped one run: in the CI run of b5cfa24 mismatch
   sample 28 at typ stopped 2.38 us in with "timestep too small" at the same
   node. The cause was not found: en_b is the first internal node of the
   netlist, so it may only be the first to fail the convergence test. Any of
   rshunt 1e12, gmin 1e-11, abstol 1e-10, vntol 1e-5 or chgtol 1e-16 let that
   run complete. Both decks now add rshunt=1e12, a 1 TOhm path from every
   node to ground (1.2 pA at most): with it sample 28, the decision bench at
   fast_cold (every decision right), the drift lock at fast_cold and 125 C,
   and the lock runs at typ and at fast_cold with ref 100 ps early completed,
   and the lock error moved by under 0.001 % (run by hand on the decks of
   that CI run).

The reference delay moved from 35 to 37 um
   At 35 um the extracted core lay at -0.26 to +0.24 % over the corners but
   the 30 mismatch samples reached -0.52 % (CI run of 0c72b57). 2 um more of
   rppd raises the null by about 0.1 %, which gives -0.16 to +0.36 % over
   the corners and -0.41 to +0.40 % over the samples (signoff run of the
   core configuration and signoff sim of the lock bench).

CI still over its 30-minute aim
   The faster loop cut every whole-circuit run, but the CI run of c3da773
   took 34.7 minutes on 8 cores: 243 CPU-minutes fill eight cores for 30
   minutes alone. The settle bench took 59 CPU-minutes over its four
   corners, the wakeup bench 53, the lock bench with its 30 mismatch
   samples 32, the model bench 18, the comparator fault, which runs the
   model bench again at four corners once every row is done, 18 (and the
   last 3 minutes of wall time), and the current bench 18, 11 of them in
   the controller's gate netlist at reltol 1e-4. Each settled run still
   needs two 4 us chopping periods that agree within 0.04 % after the loop
   has settled, so its length no longer follows the loop's time constant.
   Looser step control was tried on the settle runs: xtrtol=2 is kept where
   every run completed (slow_hot, slow_cold), and it stopped runs at typ and
   fast_cold with "timestep too small" (Datasheet, Simulation settings).
   The controller netlist's current now runs at reltol 3e-4, which read it
   within 0.06 % of 1e-4 in two thirds of the time; the CI run of 58ff4cc
   then took 36.4 minutes (271 CPU-minutes). The same work took 34.7 and
   39.9 minutes (243 and 283 CPU-minutes) in the runs of c3da773 and
   a580a6e, so the machine's own speed moves the time by more than that cut
   saves. The settle, current and agreement benches scan the coarse codes
   before their whole-circuit runs, and with 32 workers on 8 cores the scans
   ended 17 to 20 minutes in, so those runs finish last.

OTA margin at fast transistors, hot and low supply
   With 7.5 pF the differential margin at ff, 125 C and 1.08 V with bcs
   passives rose from 58.7 to 59.9 deg, still under 60. The Miller zero
   resistors went from 6 to 8 kOhm, which moves the zero from about 130 to
   75 MHz and gives 63.5 deg there, 67.1 deg at fast_cold and at least 63.5
   at every locked and crossed corner (ota_stb, schematic OTA, eight
   corners). The miller_zero_bypassed fault still drops fast_cold to 44.0 deg.

Controller flow
---------------

Density rules on a block
   The kit's DRC deck reports 15 global density and fill-coverage items on
   the routed controller (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and
   TopMetal2). A 134 um block cannot meet chip-level density alone, and the
   flow's metal fill cleared only the two TopMetal items. The flow bench
   leaves exactly those rules out of its violation count and prints them as
   drc_density_items, and the pending list names them.

Noise estimates
---------------

The ring has no operating point for .noise
   .noise needs an operating point, which the running ring does not have.
   The ring deck copies stage 2 of rcf_dco with its bank, varactors,
   followers and next-stage loads, biases its input at the switching point
   through 1 MOhm, and takes the slew from a transient of the whole ring. A
   test compares the copy with the cell line by line. A DC feedback around
   the stage did not converge at fast_cold, so a DC sweep finds the
   switching point first. The unselected bank capacitors float, and the
   operating point failed at typ and fast_cold until the deck set
   rshunt=1e9. Its effect on the transient has not been checked.

The total input noise folded about a hundred times too high
   Near the drive frequency the total input-referred noise of the held core
   is dominated by the OTA's voltage noise driving current into the
   integrating capacitors, a path that is never demodulated. Folding the
   total at the drive harmonics gave an estimate about a hundred times too
   high. The estimate now folds only the filter resistors' share, replaces
   the OTA's share by the chopped summing-node voltage times the switched
   filter's conductance (about 0.75/R), and takes the rest at low
   frequency.

One-point trim
--------------

The filter gained a 5-bit coarse bank and the core a 9-bit fine array, so
that one trim at 27 C puts the clock at 16.000 MHz at every corner, and the
ring was widened to reach 16.000 MHz with its own slow passives. The notes
below are the failures met on the way. The figures of the finished design
are in the README and the datasheet.

The bank's switches and wiring on x pulled the null 1.5 % low
   With the reference delay XRD at 37 um the extracted core with the bank
   gave -1.53, -1.41, -1.23 and -1.75 % at typ, slow_hot, slow_cold and
   fast_cold (lock bench, nominal codes), against -0.76 % for its
   schematic at typ. The gates' junctions sit on x at every code (about
   -0.27 % at code 0 on the schematic), the closed bits add their
   on-resistance (down to -0.91 % at code 31 and slow_cold), and the
   drawn x wiring doubled to about 72 fF a side. XRD went to 58 um
   (-0.46, -0.32, +0.02, -0.68 %) and then to 65 um (-0.10, +0.05, +0.44,
   -0.32 %), which is kept.

The fine range and the fine step cannot both be met at the ends of the bank
   Both the fine step and the coarse step scale as 1/C. The reach needs
   C(31)/C(0) of about 1.55, and a step of at most 100 ppm at code 0 then
   caps the fine range at code 31 near 3.05 %, against the 3.14 % that two
   coarse steps and the 0.8 % of the temperature correction need there
   (trim bench on the schematic core). With the series capacitors at
   44.5 fF the 16-code mean steps reached 98.3 ppm and the array's single
   steps ran up to 1.08 times the mean (trim_array at slow_hot), so a single
   step could pass 100 ppm. At 41.4 fF the extracted core stepped 86, 91
   and 102 ppm at the low end, middle and top of the fine code at coarse
   code 0 (trim bench at typ), because the null's curvature makes the steps
   grow toward the top. The series capacitors are now 38.5 fF, which keeps
   the step and leaves the range short (pending list).

dco_tune counted the ring before its followers had settled
   At the cold corners the varactor followers take about 1 us to settle,
   and until then the ring runs up to 10 % fast by an amount that depends
   on the code. Counted from 0.4 us, code 15 ran faster than code 14 at
   ss_cold_high. The bench now counts 8 cycles from 1.5 us and fails where
   the two halves of its count differ by more than 0.5 %. The old ring was
   monotonic there once counted this way.

The wider ring slowed the loop past 3 us at slow_hot
   The fixed stage capacitors went and the ring inverters doubled, so that
   16.000 MHz lies between codes 2 and 13 at every corner and crossed
   corner. The wider inverters lowered the tuning gain at the untrimmed
   slow_hot lock by about 4 %, and the model's loop time constant there
   rose from 2.89 to 3.02 us. The varactors grew by 5 % (8 to 8.4 um), which
   the reach at slow_cold could just afford (code 2 at 16.33 MHz), but with
   the trim's load on the core and the longer reference delay the model gave
   3.08 us (model bench at slow_hot). The integrating capacitors went from
   7.5 to 7.0 pF a side, which gives 2.88 us and leaves the extracted core's
   lock error at -0.40 to +0.34 % over the corners.

The hold lagged at slow_cold and the fine loop rang
   The forced-code settle run at slow_cold (code 2, extracted core, run by
   hand with the integrator, hold and follower nodes saved) rang by about
   +-0.3 % with a period near 8 us and took 36 us to pass the settled test,
   where the model gives no overshoot. At 1.08 V and -40 C both hold
   switches have well under 0.1 V of overdrive at the outputs' 0.5 V common
   mode, and in one ring cycle the hold covered only about a third of the
   step to the integrator output, a lag that puts a second pole in the
   sampled loop. The switches went from 1 and 2 um to 4 and 8 um and their
   buffers from 0.3 to 0.6 um. The OTA's differential phase margin with
   the hold tracking fell from 67.1 to 64.2 deg at fast_cold (ota_stb), since
   the wider switches isolate the hold capacitors less. The same run at the
   default tolerances then
   came within 0.2 % of its final frequency 10.5 us after enable and within
   0.05 % by 13 us, with no ringing left above the simulator's own wander.

The settled drive periods wander with the simulator's tolerances
   With the hold fixed, the settled drive periods at slow_cold still
   wandered by about 1e-3 at the xtrtol=2 that the settle bench had used
   there, by about 3e-4 at the default tolerances and by about 2e-5 at
   reltol=1e-4, which runs about 1.7 times as long. A settled test that
   needs an exponential approach cannot pass on a 1e-3 wander, so the whole
   circuit now runs at the default tolerances everywhere, and the test
   takes a last difference within 3e-4 as noise about the end of the
   approach. The trimmed run, which reads the clock to 20 ppm, runs at
   reltol=1e-4.

The noise deck's ring stage lost its fixed load
   The ring noise deck copies stage 2 of rcf_dco, and its copy ended in the
   next stage's fixed capacitor, which the resized ring no longer has. The
   copy now ends in the stage's wiring load alone, so its estimate does not
   see the next stage's bank and varactors.

A sign-off run starved its command benches
   With the trim's benches added, the first CI run of the trim gave the whole
   IP 32 workers, and the command benches ran ngspice at nice 10 so that the
   wake-up's deck runs would keep their cores. The machine ran about 50
   simulations on 8 cores, and after 35 minutes the settle, current and
   trimmed benches were still in their ring scans, so the run was stopped.
   Every simulation now runs at one priority, and the trim has a
   configuration of its own with 4 workers, so that its long trimmed run
   starts at the beginning instead of after every row of the whole IP. With
   12 workers for the whole IP the wake-up runs for the project's own rows
   had not started 48 minutes into the next run, so the whole IP keeps its
   32 workers. KLU ran a typical settle run 9 % faster than the default
   solver, but in the next CI run the typical settle run from code 7 ended
   2.2 us in with "timestep too small", so the decks keep the default
   solver.

The trimmed whole circuit is too slow for CI
   The trimmed run reads the clock to 20 ppm, which needs reltol=1e-4 (see
   above). Under CI's load it simulated about 7 us of its roughly 25 us in
   45 minutes at typ, about 3 CPU-minutes per microsecond, so one corner
   alone would carry CI past its 120-minute limit. It is a make target
   (make trimmed) until a reading that needs less circuit time is found.

CI past its 120-minute limit on a slower host
   The CI run of 67c0155 took 147 minutes on 8 cores and about 960
   CPU-minutes, against 73 minutes and about 490 CPU-minutes for the same
   benches in the run of 5e9d050: the host ran the same decks about half as
   fast. About 40 simulations shared the 8 cores, so the flow was cut off at
   its 20 minutes, the trim bench at its 60 and the drift bench at its 30.
   About 110 runs of CI use the lock deck (the lock, core, drift, trim and
   model benches), which limited its step to 2 ns although between the
   drive edges the integrator only ramps. A 10 ns limit ran the deck 40 %
   faster at typ and moved the core's lock error by +0.008 to +0.019 % over
   the four corners, but it stopped mismatch sample 25 at typ 2.36 us in
   with "timestep too small" on the bias's enable node, the node on which
   sample 23 had stopped before (below). With 4, 5, 6 and 8 ns that sample
   completed. The deck now takes 5 ns, 30 % faster than 2 ns with the lock
   error moved by +0.003 %, and stops one cycle after its last sample in
   place of six. The decision deck takes 10 ns (29 % faster, its strobes
   moved by under 0.2 mV, every corner completed), the drift bench runs its
   two temperatures side by side, and the whole IP's and the trim's
   configurations triple every time-out. The whole-circuit runs, about half
   of CI's time, are unchanged. In the first CI run with these changes
   (63b0395, stopped 45 minutes in) the wakeup bench's four runs started 10
   to 18 minutes in and had had about 6 CPU-minutes each, about a fifth of a
   core among some 40 simulations, so they would have run on alone long
   after the rest. .ci/run now raises their priority to nice -10 once they
   start, so that each keeps about one core. The CI run of cc93271 then
   passed in 117 minutes and about 900 CPU-minutes on the same host, 3
   minutes inside the limit: the settle bench's whole-circuit runs, which
   start after their code scans, ended last, and the comparator fault's
   model runs took the last 8 minutes.

A mismatch sample of the lock bench stopped on the bias's enable node
   In the CI run of ad856be mismatch sample 23 of the lock bench at typ
   stopped 1.34 us in with "timestep too small" on xbias.en_b, the static
   node on which earlier runs had stopped too, although every node had
   1 TOhm to ground. The same deck completes with 100 GOhm and with
   10 GOhm, at -0.324 and -0.311 % of lock error, and the lock deck now
   shunts every node with 100 GOhm.
