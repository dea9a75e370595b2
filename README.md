# ribclock-fll

Ribclock-fll is a 16 MHz RC frequency reference IP for IHP SG13G2 (sg13_lv devices, 1.2 V supply).
A frequency-locked loop locks a three-stage RC-loaded inverter ring to the null of a single-pole RC
filter. The filter is read by a chopped continuous-time integrator, and a 4-bit binary search of the
ring's coarse capacitor bank runs at wake-up. A one-point trim at 27 C, a 5-bit coarse bank in the
filter and a 9-bit fine array beside it, puts the clock at 16.000 MHz at every corner. The IP clocks
the buck converters and the sequencer of a power-management chip that duty-cycles it, so
enable-to-lock time matters as much as accuracy.

## Block diagram

```
 en, force, code_in[3:0], trim_coarse[4:0], trim_fine[8:0]
  │
  ▼
 rcf_pwr (header, output clamps, delayed clear) ──► vdd_ctrl, en_ctrl
          │
 en_ctrl ──► rcf_ctrl (SystemVerilog on vdd_ctrl, clocked by the ring, cleared by en_ctrl) ──► clk_out, ready, code[3:0]
         │ drv    │ ref     │ chop, rst   │ tc, tf, trst   │ hold, code[3:0]     ▲ dec       ▲ clk
         ▼        ▼         ▼             ▼                ▼                     │           │
 ┌──────────────── rcf_core (drawn) ──────────────────────────┐       ┌─────┴────┐ ┌────┴─────────┐
 │ rcf_filter ─x─► rcf_demod ─s─► rcf_ota + C_int ────────────┼─ out ─►│ rcf_comp │ │ rcf_dco      │
 │ 2×(82 kΩ, 5 pF)  switch quad   chopped, 2 stages            │   │   └──────────┘ │ hold, ring,  │
 │ + 5-bit bank ▲                                              │   └───────────────►│ bank, varac. │
 │ rcf_trim ────┘ 9-bit cmim array, series cmim to ap/an       │                    └──────────────┘
 └──────────────────────▲─────────────────────────────────────┘
                        │ ibias, vicm, vocm
                    rcf_bias (beta multiplier, start-up, power-down)
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit cc93271 on
2026-12-25, with the core drawn and extracted (capacitance only) in every bench that uses it. It
ran to the end in 117 minutes on 8 cores, used about 900 CPU-minutes and left the clone
unchanged. The core's configuration signed off (SIGNOFF PASS: DRC clean, LVS match,
core_lock_error at four corners, the layout fault caught), and so did the whole IP's (SIGNOFF
PASS: every row met at every corner, the OTA's margins among them, and the three faults caught).
The OTA's margins are measured on the drawn OTA inside the extracted core, loaded by the bias,
comparator and DCO as in the analog top, with each loop broken inside the OTA (ota_stb). The
trim's rows are in their own configuration, `signoff/trim.toml`; its fine range is not met and
stands in the pending list.

The fine array alone over the mismatch samples (`make trim-mismatch`) completed 16 of its 30
samples before it was stopped: no step of the wrong sign, steps from 0.84 to 1.14 LSB, and the top
node at least 37 mV from either rail.

| Row | Configuration | Limit | typ | slow_hot | slow_cold | fast_cold | From | Status |
|---|---|---|---|---|---|---|---|---|
| core_lock_error | rcf_core | -1.00 to 1.00 % | -0.321 | -0.192 | +0.152 | -0.514 | extracted core | met |
| lock_error | ribclock | -1.00 to 1.00 % | -0.321 | -0.192 | +0.152 | -0.514 | extracted core | met |
| lock_error_mismatch | ribclock | -1.00 to 1.00 % | -0.866 to +0.164 |  |  |  | extracted core | met |
| settling | ribclock | at most 30.0 us | 3.84 | 5.11 | 4.8 | 3.09 | extracted core, controller RTL | met |
| lock_closed_loop | ribclock | -1.00 to 1.00 % | -0.117 | +0.0479 | +0.356 | -0.296 | extracted core, controller RTL | met |
| lock_wakeup_typical | ribclock | -1.00 to 1.00 % | -0.139 |  |  |  | extracted core, controller RTL | met |
| wakeup_model | ribclock | at most 150.0 us | 10.2 | 14 | 14.3 | 9.86 | model | met |
| wakeup_model_stretch | ribclock | at most 60.0 us (stretch) | 10.2 | 14 | 14.3 | 9.86 | model | met (stretch) |
| model_agreement | ribclock | -15.0 to 15.0 % | +2.73 |  |  |  | model, extracted core | met |
| ota_phase_margin | ribclock | at least 60.0 deg | 71.9 | 76.3 | 86.2 | 66.9 | extracted core | met |
| ota_phase_margin_crossed | ribclock | at least 60.0 deg | 70.8 to 75.8 | 74.8 to 86.2 |  | 66.9 to 68.2 | extracted core | met |
| cm_phase_margin | ribclock | at least 55.0 deg | 71.4 | 73.6 | 71.9 | 68.4 | extracted core | met |
| cm_phase_margin_crossed | ribclock | at least 55.0 deg | 70 to 73.2 | 71.9 to 75.2 |  | 67.3 to 70.5 | extracted core | met |
| bias_startup_enable | ribclock | at most 5.00 us | 0.333 | 0.403 | 0.354 | 0.327 | schematic | met |
| bias_startup_ramps | ribclock | at most 0 | 0 | 0 | 0 | 0 | schematic | met |
| supply_current | ribclock | at most 150.0 uA | 121 |  |  |  | extracted core, controller netlist | met |
| powerdown_current | ribclock | at most 5.00 uA |  |  |  | 4.26 | extracted core, controller netlist | met |
| drift_stretch | ribclock | -1.00 to 1.00 % (stretch) | -0.527 to -0.213 | -0.408 to -0.389 | -0.408 to -0.389 | -0.773 to -0.0859 | extracted core | met (stretch) |
| logic_bench | ribclock | at most 0 | 0 |  |  |  | RTL | met |
| logic_reset | ribclock | at most 0 | 0 |  |  |  | RTL | met |
| flow_violations | ribclock | at most 0 | 0 |  |  |  | routed controller | met |
| flow_setup_slack | ribclock | at least 0 ns | 6.19 |  |  |  | routed controller | met |
| flow_hold_slack | ribclock | at least 0 ns | 0.124 |  |  |  | routed controller | met |
| controller_wake_clear | ribclock | at most 0 |  |  | 0 | 0 | controller netlist | met |
| lock_wakeup_corners | ribclock | -1.00 to 1.00 % | -0.139 | +0.0699 | +0.329 | -0.284 | extracted core, controller RTL | met |
| wakeup_time_corners | ribclock | at most 20.0 us | 10.1 | 16 | 16.7 | 9.75 | extracted core, controller RTL | met |
| ready_time_corners | ribclock | at most 20.0 us | 15.1 | 17.1 | 17.8 | 12.1 | extracted core, controller RTL | met |
| ready_clock_error | ribclock | -1.00 to 1.00 % | +0.0825 | +0.588 | -0.105 | +0.0577 | extracted core, controller RTL | met |
| settling_fast | ribclock | at most 10.0 us | 3.84 | 5.11 | 4.8 | 3.09 | extracted core, controller RTL | met |
| loop_time_constant | ribclock | at most 3.00 us | 1.77 | 2.9 | 1.62 | 1.05 | model | met |
| loop_overshoot | ribclock | at most 1.00 % | 0 | 0 | 0 | 0 | model | met |
| decision_half_step | ribclock | at most 0 | 0 | 0 | 0 | 0 | extracted core, schematic comparator | met |
| lock_error_ref_skew | ribclock | -1.00 to 1.00 % | -0.384 to -0.261 | -0.242 to -0.141 | +0.102 to +0.203 | -0.590 to -0.438 | extracted core | met |
| trim_reach | trim | at least 0 % | 21.1 | 2.14 | 2.46 | 1.91 | extracted core | met |
| trim_fine_step | trim | at most 100.0 ppm | 94.0 | 90.4 | 94.6 | 88.4 | extracted core | met |
| trim_fine_range | trim | at least 0 % | -0.258 | -0.231 | -0.167 | -0.282 | extracted core | not met |
| trim_fine_sign | trim | at most 0 | 0 | 0 | 0 | 0 | schematic array | met |
| trim_top_node | trim | at least 0 V | 0.0389 | 0.0337 | 0.0237 | 0.0462 | schematic array | met |
| trim_current | trim | at most 5.00 uA | 2.18 | 2.14 | 2.14 | 2.17 | schematic array | met |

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
| `make layout` | draws the core into `build/layout/rcf_core.gds` and its picture `build/layout/rcf_core.png` |
| `make plots` | copies the built layout picture to the committed `doc/plots/layout_rcf_core.png` |
| `make flow` | places and routes the controller in the stock OpenROAD flow under `build/flow/orfs` (the flow bench runs it too) |
| `make signoff` | runs `signoff run` on `signoff/ribclock.toml` and `signoff/trim.toml` over every bench, corner and mismatch sample |
| `make wakeup-once-corners` | runs the single wake-up from rest (wakeup_once bench) at slow_hot, slow_cold and fast_cold, outside CI |
| `make crossed` | runs the block benches at four crossed corners, outside CI |
| `make dco-reach-crossed`, `make trim-reach-crossed` | the ring's and the trim's reach at the crossed corners, outside CI |
| `make trimmed` | the trimmed whole circuit at every corner: a trim search on the core, the whole circuit from its codes, one fine-code correction and a second reading, outside CI |
| `make trim-mismatch` | the fine array alone over the 30 mismatch samples, outside CI |
| `make clock-wobble` | the settle bench over 3 mismatch samples, for the largest change between adjacent half drive periods, outside CI |
| `signoff sim signoff/ribclock.toml BENCH --corner typ --samples 0` | runs one bench at one corner while you design |

The block benches dco_tune, comp and trim_reach judge no row, so `signoff run` leaves them out. Run them with
`signoff sim`. `.ci/run` installs what it uses, builds from source, runs `make test`, runs
`signoff run` on the three configurations in `signoff/` side by side (the core alone,
`rcf_core.toml`, the whole IP, `ribclock.toml`, and the trim at the whole IP's corners,
`trim.toml`), prints their logs, and prints `signoff/pending`, the list of what is not met or
not built.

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
at 125 C. Each filter capacitor is four fixed 1.01 pF cap_cmim units and a 5-bit binary bank of
72.5 fF to 1.16 pF, each bit switched from x by a transmission gate, so that the coarse trim code
sets 4.04 to 6.29 pF in steps of 1.45 % of the nominal; code 13 gives 4.98 pF. Beside each side a
9-bit binary cmim array (5 fF to 1.28 pF, rcf_trim) has its plates driven from the controller's
trim lines, in phase with the drive or against it by the bits of the fine code, and reaches the
demodulator input through one 38.5 fF series cmim, which moves the null by about 70 to 100 ppm a
code. Its top node is reset to mid-supply in the bias wait and held there by 16 MOhm of rhigh.

The reference reaches the demodulator through a 43.5 kOhm rppd and a 60 fF cmim, a delay that
raises the null to cancel the summing-node impedance, the rppd body, the coarse bank's switches
and the wiring on x. Its RC tracks the filter's, so the correction is a fixed share of the period
(Design notes, Lock error of the core, Faster wake-up and One-point trim).

The integrating capacitors are 7.0 pF a side, which gives the fine loop a time constant of at
most 3 us at every corner (1.05 to 2.90 us, model bench in the CI run of cc93271). After `en` rises the controller holds the integrator in
reset for 24 ring cycles while it loads the coarse trim code and resets the fine array, searches
the ring's coarse bank one bit per 34 cycles, releases the fine loop one cycle before a drive
edge, and raises `ready` 64 cycles later. The fine trim lines follow the drive from the end of
the bias wait. The clock leaves the IP on `clk_out`, the ring clock through a glitch-free gate
that opens with `ready`.

| block | file | contents |
|---|---|---|
| rcf_filter | `cells/rcf_filter.spice` | drive chain, rhigh and rppd resistors, four fixed cap_cmim units and a 5-bit coarse trim bank a side |
| rcf_trim | `cells/rcf_trim.spice` | 9-bit fine trim arrays with their plate drivers, series capacitors, reset and hold |
| rcf_demod | `cells/rcf_demod.spice` | reference delay, NMOS switch quad with a drive chain matched to the filter's |
| rcf_ota | `cells/rcf_ota.spice` | chopped PMOS-input folded cascode, class-AB second stage, CMFB, reset equaliser |
| rcf_core | `cells/rcf_core.spice`, `layout/rcf_core.py` | the four above, 7.0 pF integrating capacitors a side, reset switches; drawn as one cell |
| rcf_comp | `cells/rcf_comp.spice` | StrongARM latch with SR output |
| rcf_dco | `cells/rcf_dco.spice` | sample-and-hold, level-shifting followers, three RC-loaded stages with no fixed capacitor, 4-bit bank, varactors |
| rcf_bias | `cells/rcf_bias.spice` | constant-gm beta multiplier, start-up, vicm and vocm |
| rcf_pwr | `cells/rcf_pwr.spice` | controller supply header, output clamps, clear held until the switched rail is up |
| ribclock | `cells/ribclock.spice` | the analog top |
| rcf_ctrl | `rtl/rcf_ctrl.sv`, `flow/` | divider, phase generator, search, ready, gated output clock, trim lines; its OpenROAD flow script and constraints |
| model | `ribclock/model.py`, `ribclock/model_bench.py` | the loop cycle by cycle (bias wait, search, fine loop), its block runs, the lock error budget |
| trim | `ribclock/trim.py`, `ribclock/trim_array.py`, `ribclock/trimmed.py` | the trim bench on the core, the fine array alone, and the trimmed whole circuit with its trim search |
| noise | `ribclock/noise.py`, `benches/noise_*.sp` | jitter and Allan deviation estimates from `.noise` runs |

The core (filter with its coarse bank, fine trim arrays, demodulator, OTA, integrating
capacitors and reset switches) is drawn by one script that places the kit's PCells, reads every
device's size and nets from the schematics in `cells/`, and draws each net's wires from its own
table of tracks and spines. The integrating capacitors (four 1.75 pF units a side in a 2 x 4
array) and the fixed filter capacitors (four units a side) are in common centroid, the coarse
bank's plates are mirrored about the filter array's centre, the two fine arrays face each other
across their top-node buses, the two filter resistors are interdigitated, and the OTA's input
pair and folding sinks are in common centroid. The cell is 318 by 363 um.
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
