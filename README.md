# ribclock-fll

Ribclock-fll is a 16 MHz RC frequency reference IP for IHP SG13G2 (sg13_lv devices, 1.2 V supply).
A frequency-locked loop locks a three-stage RC-loaded inverter ring to the null of a single-pole RC
filter. The filter is read by a chopped continuous-time integrator, and a 4-bit binary search of a
coarse capacitor bank runs at wake-up. The IP clocks the buck converters and the sequencer of a
power-management chip that duty-cycles it, so enable-to-lock time matters as much as accuracy.

## Block diagram

```
 en ──► rcf_pwr (header, output clamps, delayed clear) ──► vdd_ctrl, en_ctrl
          │
 en_ctrl ──► rcf_ctrl (SystemVerilog on vdd_ctrl, clocked by the ring, cleared by en_ctrl) ──► clk_out, ready, code[3:0]
         │ drv    │ ref     │ chop, rst      │ hold, code[3:0]     ▲ dec       ▲ clk
         ▼        ▼         ▼                ▼                     │           │
 ┌──────────────── rcf_core (drawn) ────────────────┐       ┌─────┴────┐ ┌────┴─────────┐
 │ rcf_filter ─x─► rcf_demod ─s─► rcf_ota + C_int ──┼─ out ─►│ rcf_comp │ │ rcf_dco      │
 │ 2×(82 kΩ, 5 pF)  switch quad   chopped, 2 stages │   │   └──────────┘ │ hold, ring,  │
 └──────────────────────▲───────────────────────────┘   └───────────────►│ bank, varac. │
                        │ ibias, vicm, vocm                               └──────────────┘
                    rcf_bias (beta multiplier, start-up, power-down)
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit c3da773 on
2026-12-22, with the core drawn and extracted (capacitance only) in every bench that uses it.
That run signed off both configurations: the core's own (`signoff/rcf_core.toml`, SIGNOFF PASS:
DRC clean, LVS match, core_lock_error at four corners, the layout fault caught) and the whole
IP's (`signoff/ribclock.toml`, SIGNOFF PASS: 28 of 28 spec items met, stretch rows included, and
the circuit, model and logic faults caught). Two later runs on clean clones signed off both
configurations with the same figures: of a580a6e, which changes only documents and comments, and
of 58ff4cc, which runs the controller netlist's current at reltol 3e-4 (5.752 against 5.755 uA,
so supply_current 98.37 uA in both). A run of 404da72, which after 58ff4cc changes only
documents, comments and the list of open items, signed off both configurations with the figures
of 58ff4cc in 36.7 minutes (272 CPU-minutes); the settle bench (70 CPU-minutes) held it longest,
its slow_cold runs ending last, 33 minutes in. The commit after 404da72 only names that run in
the documents; `.ci/run` was not run on it.

| Row | Limit | Worst figure (corner) | From | Status |
|---|---|---|---|---|
| core_lock_error | -1 to 1 % | +0.34 % (slow_cold); -0.17 fast_cold, -0.03 slow_hot, -0.07 typ | extracted core | met |
| lock_error | -1 to 1 % | +0.34 % (slow_cold); same runs as above, in the whole-IP configuration | extracted core | met |
| lock_error_mismatch | -1 to 1 % | -0.42 % (typ, 30 samples from -0.42 to +0.39 %, sigma 0.19 %) | extracted core | met |
| settling | at most 30 us | 7.08 us (slow_cold, code 2); typ 3.94, slow_hot 4.88, fast_cold 3.23; the slower of the two codes that bracket the null | extracted core, controller RTL | met |
| lock_closed_loop | -1 to 1 % | +0.45 % (slow_cold, code 2); typ +0.05, slow_hot +0.28, fast_cold +0.01 | extracted core, controller RTL | met |
| lock_wakeup_typical | -1 to 1 % | +0.07 % (typ, code 8 both times) | extracted core, controller RTL | met |
| wakeup_model | at most 150 us | 16.9 us (slow_hot, code 8); typ 11.4, slow_cold 15.2, fast_cold 8.4 | model | met |
| wakeup_model_stretch | at most 60 us (stretch) | 16.9 us (slow_hot) | model | met (stretch) |
| model_agreement | -15 to 15 % | -12.4 % (typ: model 3.61 us, transistors 4.12 us from code 7, interpolated 1 % crossings) | model, extracted core | met |
| ota_phase_margin | at least 60 deg | 67.1 deg (fast_cold); typ 71.8, slow_hot 75.5, slow_cold 91.6 | schematic OTA | met |
| cm_phase_margin | at least 55 deg | 65.7 deg (fast_cold); typ 70.9, slow_hot 75.2, slow_cold 78.3 | schematic OTA | met |
| bias_startup_enable | at most 5 us | 0.40 us (slow_hot); typ 0.33, slow_cold 0.35, fast_cold 0.33 | schematic | met |
| bias_startup_ramps | 0 | 0 | schematic | met |
| supply_current | at most 150 uA | 98.4 uA (typ): 92.6 analog, 5.8 controller netlist | extracted core, controller netlist | met |
| powerdown_current | at most 5 uA | 3.96 uA (fast_cold, 125 C): 3.86 analog, 0.10 controller behind its header | extracted core, controller netlist | met |
| drift_stretch | -1 to 1 % (stretch) | -0.72 % (fast_cold at 125 C); typ -0.24 / -0.51, slow_hot and slow_cold -0.38 / -0.39, fast_cold -0.09 / -0.72 at -40 / 125 C | extracted core | met (stretch) |
| logic_bench, logic_reset | 0 | 0, 0 | RTL | met |
| flow_violations | 0 | 0 (routing, antenna and DRC; the deck's 15 density items are left out and listed) | routed controller | met |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 6.21 ns (slow), 0.123 ns (fast) | routed controller | met |

The project adds rows of its own to `signoff/ribclock.toml`:

| Row | Limit | Worst figure (corner) | From | Status |
|---|---|---|---|---|
| wakeup_time_corners | at most 20 us | 17.5 us (slow_cold, code 2); typ 12.3 (code 8), slow_hot 16.9 (code 8), fast_cold 9.5 (code 3); second enable to every drive period within 1 % of the settled frequency | extracted core, controller RTL | met |
| ready_time_corners | at most 20 us | 18.7 us (slow_cold); typ 15.3, slow_hot 18.0, fast_cold 11.9; second enable to the rise of ready | extracted core, controller RTL | met |
| ready_clock_error | -1 to 1 % | +0.50 % (slow_hot); typ -0.04, slow_cold -0.40, fast_cold +0.02; the drive period farthest from the settled frequency among those that end after ready rises | extracted core, controller RTL | met |
| lock_wakeup_corners | -1 to 1 % | +0.48 % (slow_cold, code 2); typ +0.07, slow_hot +0.10, fast_cold -0.001; the second lock against the model null | extracted core, controller RTL | met |
| settling_fast | at most 10 us | 7.08 us (slow_cold, code 2); the settling row's runs against 10 us | extracted core, controller RTL | met |
| loop_time_constant | at most 3 us | 2.89 us (slow_hot); typ 1.79, slow_cold 1.84, fast_cold 1.14 | model | met |
| loop_overshoot | at most 1 % | 0 at every corner | model | met |
| lock_error_ref_skew | -1 to 1 % | +0.39 % (slow_cold, ref 100 ps late); typ -0.13 / -0.01, slow_hot -0.08 / +0.02, slow_cold +0.29 / +0.39, fast_cold -0.25 / -0.10 with ref 100 ps early / late | extracted core | met |
| controller_wake_clear | 0 | 0 wrong outputs (fast_cold and slow_cold) | controller netlist behind its header | met |
| decision_half_step | 0 | 0 at every corner (smallest half-step strobe 4.8 mV, slow_cold); at a quarter step 1 wrong at slow_cold. Outside CI, 0 in 30 mismatch samples at typ (make decision-mismatch on a580a6e) | extracted core, schematic comparator | met |

The model also estimates the ring's cycle jitter (12 to 21 ps rms, from a schematic ring stage)
and the Allan deviation of the locked frequency (2.9e-6 to 7.3e-6 at 1 ms, 9.3e-8 to 2.3e-7 at
1 s, from the extracted core held in one phase) with `.noise` runs. These are model estimates,
not measurements (Datasheet, Noise). In the flow bench, the routed controller's drv and ref leave
within 1.7 ps of each other at both corners and both edges (routed netlist with the flow's
parasitics).

The wakeup bench enables the whole circuit, lets the coarse search run, powers the circuit down
two drive periods after the last strobe, enables it again 5 us later, and runs the second search
and lock until ready has risen and the last two chopping periods agree within 0.04 %. Its figures
are those of the second lock; the search returned the same code both times at every corner. At
fast_cold it ended at code 3, one code beyond the pair 4 and 5 that brackets the null, and still
raised ready at 11.9 us with the clock within 0.02 %. The wake-up from rest alone (the
wakeup_once bench, `make`) is not in CI: `make` on a clone of 58ff4cc whose builds CI had made
took 7.8 minutes and gave code 8, within 1 % 12.2 us after enable, ready at 15.1 us and the
locked frequency +0.09 % from the model null.

The run of c3da773 took 34.7 minutes on 8 cores (243 CPU-minutes, 240 of them in the simulators
and the flow), that of a580a6e 39.9 minutes (283 CPU-minutes) for the same work, and that of
58ff4cc 36.4 minutes (271 CPU-minutes), against the 30-minute aim. The CPU time alone fills 8
cores for 30 to 35 minutes, and it varied by 17 % between runs of the same work. The settle
bench (59 CPU-minutes over four corners), the wakeup bench (53), the lock bench with its 30
mismatch samples (32), the model bench (18), the comparator fault, which runs the model bench
again at four corners after every row is done (18, and 3 minutes of wall time at the end), and
the current bench (18, 11 of them the controller's gate netlist, 8 at reltol 3e-4 in the run of
58ff4cc) hold it (CPU-minutes of the run of c3da773). Each whole-circuit run still settles to
0.04 % over two 4 us chopping periods, which sets its length now that the loop's time constant
is 1.1 to 2.9 us (model). The settle, current and agreement benches scan the coarse codes before
their whole-circuit runs, and with 32 workers on 8 cores those scans ended 17 to 20 minutes in
(runs of a580a6e and 58ff4cc), so these runs finish last.

What is open is listed in `signoff/pending`, which CI prints.

## Using it

You need the machine's EDA tools (ngspice 45 with Verilator support, Verilator, Icarus Verilog,
Yosys, KLayout with its Python module, Magic, Netgen, OpenROAD and OpenSTA), the OpenROAD flow
scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pytest, and
`signoff`, the project's sign-off tool. Only a run of `signoff run`
whose last line reads SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make` | builds the controller for co-simulation, draws the core and runs the typical wake-up from rest (wakeup_once bench), printing the locked frequency, the code and the time |
| `make test` | lints the RTL, runs the controller testbench and reset test, and runs the Python tests |
| `make layout` | draws the core into `build/layout/rcf_core.gds` and its picture `doc/plots/layout_rcf_core.png` |
| `make flow` | places and routes the controller in the stock OpenROAD flow under `build/flow/orfs` (the flow bench runs it too) |
| `make signoff` | runs `signoff run signoff/ribclock.toml` over every bench, corner and mismatch sample |
| `make wakeup-once-corners` | runs the single wake-up from rest (wakeup_once bench) at slow_hot, slow_cold and fast_cold, outside CI |
| `make crossed` | runs the block benches at four crossed corners, outside CI |
| `signoff sim signoff/ribclock.toml BENCH --corner typ --samples 0` | runs one bench at one corner while you design |

The block benches dco_tune and comp judge no row, so `signoff run` leaves them out. Run them with
`signoff sim`. `.ci/run` installs what it uses, builds from source, runs `make test`, runs
`signoff run` on both configurations in `signoff/` side by side (the core alone, `rcf_core.toml`,
and the whole IP, `ribclock.toml`), prints their logs, and prints `signoff/pending`, the list of
what is not met or not built.

## Design

The filter is 82.0 kOhm of rhigh and rppd and 5.00 pF of cap_cmim per side, driven between the
rails in antiphase at the ring frequency divided by 32. The demodulator reverses the capacitor current four
ring cycles after each drive edge, and the integrator drifts in proportion to the frequency error.
With an ideal square-wave drive the null lies at T = 4.875 RC, so 82 kOhm with 5 pF puts the ring
at 16.0 MHz. This departs from the 64 kOhm of the specification, which would lock the ring at
20.5 MHz (Design review, first review, case 1). The model computes its null from the resistors and
capacitors of each run (`ribclock/null.py`).

Each filter resistor is 6.07 kOhm of rhigh in series with 75.9 kOhm of rppd in five segments,
82.0 kOhm in all. This departs from an all-rppd filter. The rhigh share (7.5 %) cancels the
first-order temperature coefficient of the rppd, which had moved the locked frequency by -2.1 %
at 125 C. The reference reaches the demodulator through a 19.2 kOhm rppd and a 60 fF cmim, a
delay that raises the null to cancel the summing-node impedance, the rppd body and the wiring on
x, about -2.0 % together at typ. The model's lock error budget puts the delay at +2.6 % with the
extracted wiring on its node and leaves -0.7 % that it does not explain (Datasheet, Lock error
budget). Its RC tracks the filter's, so the correction is a fixed share of the period (Design
notes, Lock error of the core, and Faster wake-up).

The integrating capacitors are 7.5 pF a side, which gives the fine loop a time constant of at
most 3 us at every corner (1.1 to 2.9 us, model bench in the CI run of c3da773). After `en` rises the controller holds the integrator in reset
for 24 ring cycles, searches the coarse bank one bit per 34 cycles, releases the fine loop one
cycle before a drive edge, and raises `ready` 64 cycles later. The clock leaves the IP on
`clk_out`, the ring clock through a glitch-free gate that opens with `ready`.

| block | file | contents |
|---|---|---|
| rcf_filter | `cells/rcf_filter.spice` | drive chain, rhigh and rppd resistors, four 1.25 pF cap_cmim units a side |
| rcf_demod | `cells/rcf_demod.spice` | reference delay, NMOS switch quad with a drive chain matched to the filter's |
| rcf_ota | `cells/rcf_ota.spice` | chopped PMOS-input folded cascode, class-AB second stage, CMFB, reset equaliser |
| rcf_core | `cells/rcf_core.spice`, `layout/rcf_core.py` | the three above, 7.5 pF integrating capacitors a side, reset switches; drawn as one cell |
| rcf_comp | `cells/rcf_comp.spice` | StrongARM latch with SR output |
| rcf_dco | `cells/rcf_dco.spice` | sample-and-hold, level-shifting followers, three RC-loaded stages, 4-bit bank, varactors |
| rcf_bias | `cells/rcf_bias.spice` | constant-gm beta multiplier, start-up, vicm and vocm |
| rcf_pwr | `cells/rcf_pwr.spice` | controller supply header, output clamps, clear held until the switched rail is up |
| ribclock | `cells/ribclock.spice` | the analog top |
| rcf_ctrl | `rtl/rcf_ctrl.sv`, `flow/` | divider, phase generator, search, ready, gated output clock; its OpenROAD flow script and constraints |
| model | `ribclock/model.py`, `ribclock/model_bench.py` | the loop cycle by cycle (bias wait, search, fine loop), its block runs, the lock error budget |
| noise | `ribclock/noise.py`, `benches/noise_*.sp` | jitter and Allan deviation estimates from `.noise` runs |

The core (filter, demodulator, OTA, integrating capacitors and reset switches) is drawn by one
script that places the kit's PCells and draws each net's wires from its own table of tracks and
spines. The integrating capacitors (four 1.875 pF units a side in a 2 x 4 array) and the filter
capacitors (four units a side) are in common centroid, the two filter resistors are
interdigitated, and the OTA's input pair and folding sinks are in common centroid. Fingers are at
most 10 um wide, since the kit's PMOS model loses current above about 12 um, and devices that
mirror one another keep one finger width; the extraction, which gives one transistor a finger,
holds 226 transistors. The cell is 318 by 240 um.
Every bench that uses the core simulates its capacitance extraction.

![Layout of rcf_core](doc/plots/layout_rcf_core.png)

Other changes from the plan came out of simulation (Design notes). The integrator reset shorts the
OTA outputs together and equalises the OTA's first-stage outputs through an added `rst` port,
instead of tying the outputs to vocm. The DCO drives its varactors through source followers,
because varactors tied straight to the held voltages switched outside the stage-node swing. The
controller sits behind a header switch in rcf_pwr, because its cells alone leaked more than the
power-down limit at the fast corner and 125 C.

The controller runs inside every whole-circuit bench through ngspice's d_cosim with Verilator
(`benches/include/controller.spice`). Its pins reach the analog blocks through the kit's
standard-cell buffers on the switched supply, so every block sees a real driver. Its supply
current in lock comes from its gate-level netlist, synthesised with short waits so that it reaches
the clock-gated state of lock within a short run; its power-down leakage and its wake-up come from
the real netlist behind the header.

The controller is also placed and routed by the kit's stock OpenROAD flow (`flow/run_flow.sh`)
with a 25 ns clock. The flow bench times the routed design one corner at a time at the slow and
fast corners with a 5 % derate, counts its DRC, routing and antenna violations, and fails if drv
and ref leave more than 100 ps apart. The lock bench shifts ref by that bound either way for the
project's row lock_error_ref_skew.

The model steps the loop one ring cycle at a time as the controller sequences it, with
parameters from block runs that the model bench makes at its own corner: the core's drift at two
bench-clock frequencies, the ring at every code and at eight tune points, the comparator's
offset, polarity and delay, and the bias start-up. It prints the wake-up, the forced-code
settling of both bracketing codes, the lock error budget term by term, and the cycle jitter and
Allan deviation, which are estimates from `.noise` runs. The agreement bench runs the model and
one whole-circuit settle run at typ.

The Datasheet, the Design review and the Design notes are in the doc folder.
