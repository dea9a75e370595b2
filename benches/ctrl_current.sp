Supply current of the controller in lock, from its short-wait netlist behind the header
.include $ROOT/build/flow/rcf_ctrl_lock_gates.spice
.param ring=16e6
.param forced_code=8
.param cycles=96
.param window=64

* supplies: the controller's own, and the bench's drivers and loads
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

* controller behind its header, loaded by its output cells
* vcells carries the netlist's own current, so the header and clear circuit stay out of it.
xpwr en drv ref chop rst hold cmp c0 c1 c2 c3 ready vdd_ctrl en_ctrl vdd_logic 0 rcf_pwr
vcells vdd_ctrl vdd_cells 0
xctrl clk en_ctrl dec force ci3 ci2 ci1 ci0 drv ref chop rst hold cmp c3 c2 c1 c0 ready vdd_cells 0 rcf_ctrl_lock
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

* carry the run length into the control section
.csparam stop={(cycles+2)/ring}
.csparam from={(cycles+2-window)/ring}
.csparam supply={vdd}

.option method=gear reltol=1e-4
.control
save i(vcells) v(ready) v(drv) v(vdd_ctrl)
tran 0.1n $&stop 0 1n uic
meas tran ilogic avg i(vcells) from=$&from to=$&stop
meas tran ready_from find v(ready) at=$&from
meas tran rail_min min v(vdd_ctrl) from=$&from to=$&stop
let idd_logic_ua = ilogic * 1e6
let locked = ready_from gt 0.5 * supply
let rail_drop_mv = (supply - rail_min) * 1e3
print idd_logic_ua locked rail_drop_mv
.endc
.end
