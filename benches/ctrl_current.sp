Supply current of the controller in lock, from its short-wait netlist
.include $ROOT/build/flow/rcf_ctrl_lock_gates.spice
.param ring=16e6
.param forced_code=8
.param cycles=56
.param window=32

* supplies: the controller's own, and the bench's drivers and loads
* The header is left out. It only sits in series, and with it the current read 3 % lower.
vlogic vdd_logic 0 {vdd}
vbench vdd 0 {vdd}

* ring clock and enable through input cells
vclk clk_src 0 pulse(0 {vdd} {0.5/ring} 100p 100p {0.5/ring-100p} {1/ring})
ven en_src 0 pwl(0 0 {2/ring} 0 {2/ring+100p} {vdd})
xbclk clk clk_src vdd 0 sg13g2_buf_1
xben en en_src vdd 0 sg13g2_buf_1

* warm start with the locked code, comparator idle
vforce force 0 {vdd}
vdec dec 0 0
vci3 ci3 0 {vdd*floor(forced_code/8)}
vci2 ci2 0 {vdd*(floor(forced_code/4)-2*floor(forced_code/8))}
vci1 ci1 0 {vdd*(floor(forced_code/2)-2*floor(forced_code/4))}
vci0 ci0 0 {vdd*(forced_code-2*floor(forced_code/2))}

* trim words, coarse 13 and fine 0
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0

* controller, loaded by its output cells
xctrl clk en dec force ci3 ci2 ci1 ci0
+ trim_low trim_high trim_high trim_low trim_high trim_low trim_low trim_low trim_low trim_low trim_low trim_low trim_low trim_low
+ drv ref chop rst hold cmp c3 c2 c1 c0 ready clk_out
+ tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst vdd_logic 0 rcf_ctrl_lock
xo1 drv_b drv vdd 0 sg13g2_buf_2
xo2 ref_b ref vdd 0 sg13g2_buf_2
xo3 chop_b chop vdd 0 sg13g2_buf_2
xo4 rst_b rst vdd 0 sg13g2_buf_2
xo5 hold_b hold vdd 0 sg13g2_buf_2
xo6 cmp_b cmp vdd 0 sg13g2_buf_2
xo7 c3_b c3 vdd 0 sg13g2_buf_1
xo8 c2_b c2 vdd 0 sg13g2_buf_1
xo9 c1_b c1 vdd 0 sg13g2_buf_1
xo10 c0_b c0 vdd 0 sg13g2_buf_1
xo11 clk_out_b clk_out vdd 0 sg13g2_buf_2
xo12 tc4_b tc4 vdd 0 sg13g2_buf_1
xo13 tc3_b tc3 vdd 0 sg13g2_buf_1
xo14 tc2_b tc2 vdd 0 sg13g2_buf_1
xo15 tc1_b tc1 vdd 0 sg13g2_buf_1
xo16 tc0_b tc0 vdd 0 sg13g2_buf_1
xo17 tf8_b tf8 vdd 0 sg13g2_buf_1
xo18 tf7_b tf7 vdd 0 sg13g2_buf_1
xo19 tf6_b tf6 vdd 0 sg13g2_buf_1
xo20 tf5_b tf5 vdd 0 sg13g2_buf_1
xo21 tf4_b tf4 vdd 0 sg13g2_buf_1
xo22 tf3_b tf3 vdd 0 sg13g2_buf_1
xo23 tf2_b tf2 vdd 0 sg13g2_buf_1
xo24 tf1_b tf1 vdd 0 sg13g2_buf_1
xo25 tf0_b tf0 vdd 0 sg13g2_buf_1
xo26 trst_b trst vdd 0 sg13g2_buf_1

* carry the run length and supply into the control section
* Lock is reached about 22 cycles after en, once the fine loop has waited for drive phase 15,
* and the gated logic repeats every 32 cycles (one drive period, one chop edge), so the window
* is the last 32 of 58 cycles.
.csparam stop={(cycles+2)/ring}
.csparam from={(cycles+2-window)/ring}
.csparam supply={vdd}

* Tighten reltol, because the default of 1e-3 read the current 4 % high. 3e-4 read it within
* 0.1 % of 1e-4 in two thirds of the time (5.752 against 5.755 uA, 7.3 against 10.7
* CPU-minutes, the deck of the CI run of a580a6e at typ, run by hand).
.option method=gear reltol=3e-4
.control
save i(vlogic) v(ready)
tran 0.1n $&stop 0 2n
meas tran ilogic avg i(vlogic) from=$&from to=$&stop
meas tran ready_from find v(ready) at=$&from
let idd_logic_ua = -ilogic * 1e6
let locked = ready_from gt 0.5 * supply
print idd_logic_ua locked
.endc
.end
