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
 en_ctrl ──► rcf_ctrl (SystemVerilog on vdd_ctrl, clocked by the ring, cleared by en_ctrl)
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

Figures from `signoff run signoff/ribclock.toml`, run by `.ci/run` on a clean clone of commit
e6b1f6f on 2026-12-20 (67 minutes on 8 cores, verdict SIGNOFF OPEN). Every transistor figure is
from the schematic with estimated wire loads; nothing is extracted yet, and no model figure exists
yet. Only SIGNOFF PASS is signed off.

| Row | Limit | Worst figure (corner) | From | Status |
|---|---|---|---|---|
| lock_error | -1 to 1 % | -0.58 % (slow_hot); -0.53 to -0.58 % over the four corners | schematic | met |
| lock_error_mismatch | -1 to 1 % | -0.81 % (typ, 30 samples from -0.39 to -0.81 %) | schematic | met |
| settling | at most 30 us | 22.5 us (slow_cold); 2.3 typ, 2.8 slow_hot, 8.3 fast_cold | schematic, controller RTL | met |
| lock_closed_loop | -1 to 1 % | -0.91 % (slow_cold); -0.58 typ, -0.65 slow_hot, -0.54 fast_cold | schematic, controller RTL | met |
| lock_wakeup_typical | -1 to 1 % | -0.51 % (typ), code 8 after both searches, 30.0 us from the second enable | schematic, controller RTL | met |
| wakeup_model | at most 150 us | no model yet | model | open |
| wakeup_model_stretch | at most 60 us | no model yet | model | stretch |
| model_agreement | -15 to 15 % | no model yet | model | open |
| ota_phase_margin | at least 60 deg | 61.3 deg (fast_cold) | schematic | met |
| cm_phase_margin | at least 55 deg | 64.1 deg (fast_cold) | schematic | met |
| bias_startup_enable | at most 5 us | 0.41 us (slow_hot) | schematic | met |
| bias_startup_ramps | 0 | 0 | schematic | met |
| supply_current | at most 150 uA | 119.0 uA (typ): 100.5 analog, 18.5 controller netlist (upper bound) | schematic, controller netlist | met |
| powerdown_current | at most 5 uA | 9.46 uA (fast_cold, 125 C): 4.37 analog, 5.09 controller netlist | schematic, controller netlist | open |
| drift_stretch | -1 to 1 % | -2.10 % (fast_cold, 125 C); +1.01 % at -40 C | schematic | stretch, missed |
| logic_bench | 0 failures | 0 | RTL | met |
| logic_reset | 0 unknowns | 0 | RTL | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | no flow yet | flow | open |

What is open is listed in `signoff/pending`, which CI prints. The commits after e6b1f6f change only
these documents, the plots, the design notes, the pending list's own rows and the generator of the
test cases. The whole sign-off run was not repeated on them; the build, `make test` and the lock
check were.

## Using it

You need the machine's EDA tools (ngspice 45 with Verilator support, Verilator, Icarus Verilog,
Yosys, KLayout with its Python module, Magic and Netgen), the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with pytest, and `signoff`, the project's sign-off tool. Only a run of `signoff run`
whose last line reads SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make` | builds the controller for co-simulation, draws the core and runs the typical wake-up, printing the locked frequency, the code and the time |
| `make test` | lints the RTL, runs the controller testbench and reset test, and runs the Python tests |
| `make layout` | draws the core into `build/layout/rcf_core.gds` and its picture `doc/plots/layout_rcf_core.png` |
| `make signoff` | runs `signoff run signoff/ribclock.toml` over every bench, corner and mismatch sample |
| `make crossed` | runs the block benches at four crossed corners, outside CI |
| `signoff sim signoff/ribclock.toml BENCH --corner typ --samples 0` | runs one bench at one corner while you design |

The block benches dco_tune and comp judge no row, so `signoff run` leaves them out. Run them with
`signoff sim`. `.ci/run` installs what it uses, builds from source, runs `make test`, runs
`signoff run` on both configurations in `signoff/` (the core alone, `rcf_core.toml`, and the
whole IP, `ribclock.toml`) and prints `signoff/pending`, the list of what is not met or not built.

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
at 125 C. The reference reaches the demodulator through an 11.4 kOhm rppd and a 60 fF cmim, a
delay that moves the null by about +0.6 % to cancel the summing-node impedance, the rppd body
and the wiring on x. Its RC tracks the filter's, so the correction is a fixed share of the period
(Design notes, Lock error of the core).

| block | file | contents |
|---|---|---|
| rcf_filter | `cells/rcf_filter.spice` | drive chain, rhigh and rppd resistors, four 1.25 pF cap_cmim units a side |
| rcf_demod | `cells/rcf_demod.spice` | reference delay, NMOS switch quad with a drive chain matched to the filter's |
| rcf_ota | `cells/rcf_ota.spice` | chopped PMOS-input folded cascode, class-AB second stage, CMFB, reset equaliser |
| rcf_core | `cells/rcf_core.spice`, `layout/rcf_core.py` | the three above, 30 pF integrating capacitors, reset switches; drawn as one cell |
| rcf_comp | `cells/rcf_comp.spice` | StrongARM latch with SR output |
| rcf_dco | `cells/rcf_dco.spice` | sample-and-hold, level-shifting followers, three RC-loaded stages, 4-bit bank, varactors |
| rcf_bias | `cells/rcf_bias.spice` | constant-gm beta multiplier, start-up, vicm and vocm |
| rcf_pwr | `cells/rcf_pwr.spice` | controller supply header, output clamps, clear held until the switched rail is up |
| ribclock | `cells/ribclock.spice` | the analog top |
| rcf_ctrl | `rtl/rcf_ctrl.sv` | divider, phase generator, search, lock flag |

The core (filter, demodulator, OTA, integrating capacitors and reset switches) is drawn by one
script that places the kit's PCells and draws its own wires. The integrating capacitors (six units
a side) and the filter capacitors (four units a side) are in common centroid, the two filter
resistors are interdigitated, and the OTA's input pair and folding sinks are in common centroid.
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
current comes from its gate-level netlist behind the same header.

The Datasheet, the Design review and the Design notes are in the doc folder.
