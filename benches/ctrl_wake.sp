Wake-up of the controller's kit cells behind the header, ring clock stopped
.include $ROOT/build/flow/rcf_ctrl_gates.spice
.include $ROOT/benches/include/controller_gates.spice
.param t_en=1u
.param t_check=1.5u

* supplies: the IP's own, and the chip's drivers
vsupply vdd 0 {vdd}
vchip vdd_chip 0 {vdd}

* en rises after a power-down, with the ring clock held stopped
* The run starts from rest (uic), which is the state of the switched rail and the
* flip-flops after a long power-down.
* The clock stays low so that the outputs show what the clear left, as in the
* reset test, and not the first ring cycles after it.
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
xben en en_src vdd_chip 0 sg13g2_buf_2
vclk clk_src 0 0
xbclk clk clk_src vdd_chip 0 sg13g2_buf_1
vdec dec 0 0
vforce force 0 0
vcode ci 0 0

* controller behind its header
xctrl en force ci ci ci ci clk dec drv ref chop rst hold cmp_clk c3 c2 c1 c0 ready clk_out vdd 0 rcf_ctrl_gates_port

* load each output with an input inverter of the analog blocks
xl1 drv_l drv vdd 0 sg13g2_inv_1
xl2 ref_l ref vdd 0 sg13g2_inv_1
xl3 chop_l chop vdd 0 sg13g2_inv_1
xl4 rst_l rst vdd 0 sg13g2_inv_1
xl5 hold_l hold vdd 0 sg13g2_inv_1
xl6 cmp_l cmp_clk vdd 0 sg13g2_inv_1
xl7 c0_l c0 vdd 0 sg13g2_inv_1
xl8 c1_l c1 vdd 0 sg13g2_inv_1
xl9 c2_l c2 vdd 0 sg13g2_inv_1
xl10 c3_l c3 vdd 0 sg13g2_inv_1
xl11 ready_l ready vdd_chip 0 sg13g2_inv_1
xl12 clk_out_l clk_out vdd_chip 0 sg13g2_inv_1

* carry the times and supply into the control section
.csparam t_en={t_en}
.csparam t_check={t_check}
.csparam supply={vdd}

.option method=gear reltol=1e-4
.control
save v(en) v(xctrl.vdd_ctrl) v(xctrl.en_ctrl) v(drv) v(ref) v(chop) v(rst) v(hold) v(cmp_clk) v(c0) v(c1) v(c2) v(c3) v(ready) v(clk_out)
* Hold the step to 1 ns, because longer steps failed to converge at slow_cold when the clear was released.
tran 0.1n 1.6u 0 1n uic

* levels at the check
meas tran release when v(xctrl.en_ctrl)=0.5*supply rise=1
meas tran rail_at_release find v(xctrl.vdd_ctrl) when v(xctrl.en_ctrl)=0.5*supply rise=1
meas tran rail_up when v(xctrl.vdd_ctrl)=0.9*supply rise=1
meas tran en_ctrl_end find v(xctrl.en_ctrl) at=$&t_check
meas tran drv_end find v(drv) at=$&t_check
meas tran ref_end find v(ref) at=$&t_check
meas tran chop_end find v(chop) at=$&t_check
meas tran rst_end find v(rst) at=$&t_check
meas tran hold_end find v(hold) at=$&t_check
meas tran cmp_end find v(cmp_clk) at=$&t_check
meas tran c0_end find v(c0) at=$&t_check
meas tran c1_end find v(c1) at=$&t_check
meas tran c2_end find v(c2) at=$&t_check
meas tran c3_end find v(c3) at=$&t_check
meas tran ready_end find v(ready) at=$&t_check
meas tran clk_out_end find v(clk_out) at=$&t_check

* count outputs away from their reset values, and a clear never released
let low = 0.1 * supply
let high = 0.9 * supply
let wrong = 0
let wrong = wrong + (drv_end gt low) + (ref_end gt low) + (chop_end gt low) + (hold_end lt high)
let wrong = wrong + (cmp_end gt low) + (c0_end gt low) + (c1_end gt low) + (c2_end gt low)
let wrong = wrong + (c3_end gt low) + (ready_end gt low) + (clk_out_end gt low) + (rst_end lt high)
let wrong = wrong + (en_ctrl_end lt high)
let wrong_outputs = wrong
let release_ns = (release - t_en) * 1e9
let rail_up_ns = (rail_up - t_en) * 1e9
let rail_at_release_pct = 100 * rail_at_release / supply
print drv_end ref_end chop_end rst_end hold_end cmp_end c0_end c1_end c2_end c3_end ready_end clk_out_end en_ctrl_end
print rail_up_ns release_ns rail_at_release_pct wrong_outputs
.endc
.end
