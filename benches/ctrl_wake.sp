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

* trim words, coarse 13 and fine 0 as after a trim
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0

* controller behind its header
xctrl en force ci ci ci ci clk dec drv ref chop rst hold cmp_clk c3 c2 c1 c0 ready clk_out
+ trim_low trim_high trim_high trim_low trim_high trim_low trim_low trim_low trim_low trim_low trim_low trim_low trim_low trim_low
+ tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst vdd 0 rcf_ctrl_gates_port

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
xl13 tc4_l tc4 vdd 0 sg13g2_inv_1
xl14 tc3_l tc3 vdd 0 sg13g2_inv_1
xl15 tc2_l tc2 vdd 0 sg13g2_inv_1
xl16 tc1_l tc1 vdd 0 sg13g2_inv_1
xl17 tc0_l tc0 vdd 0 sg13g2_inv_1
xl18 tf8_l tf8 vdd 0 sg13g2_inv_1
xl19 tf7_l tf7 vdd 0 sg13g2_inv_1
xl20 tf6_l tf6 vdd 0 sg13g2_inv_1
xl21 tf5_l tf5 vdd 0 sg13g2_inv_1
xl22 tf4_l tf4 vdd 0 sg13g2_inv_1
xl23 tf3_l tf3 vdd 0 sg13g2_inv_1
xl24 tf2_l tf2 vdd 0 sg13g2_inv_1
xl25 tf1_l tf1 vdd 0 sg13g2_inv_1
xl26 tf0_l tf0 vdd 0 sg13g2_inv_1
xl27 trst_l trst vdd 0 sg13g2_inv_1

* carry the times and supply into the control section
.csparam t_en={t_en}
.csparam t_check={t_check}
.csparam supply={vdd}

.option method=gear reltol=1e-4
.control
save v(en) v(xctrl.vdd_ctrl) v(xctrl.en_ctrl) v(drv) v(ref) v(chop) v(rst) v(hold) v(cmp_clk) v(c0) v(c1) v(c2) v(c3) v(ready) v(clk_out)
+ v(tc4) v(tc3) v(tc2) v(tc1) v(tc0) v(tf8) v(tf7) v(tf6) v(tf5) v(tf4) v(tf3) v(tf2) v(tf1) v(tf0) v(trst)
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
meas tran tc4_end find v(tc4) at=$&t_check
meas tran tc3_end find v(tc3) at=$&t_check
meas tran tc2_end find v(tc2) at=$&t_check
meas tran tc1_end find v(tc1) at=$&t_check
meas tran tc0_end find v(tc0) at=$&t_check
meas tran tf8_end find v(tf8) at=$&t_check
meas tran tf7_end find v(tf7) at=$&t_check
meas tran tf6_end find v(tf6) at=$&t_check
meas tran tf5_end find v(tf5) at=$&t_check
meas tran tf4_end find v(tf4) at=$&t_check
meas tran tf3_end find v(tf3) at=$&t_check
meas tran tf2_end find v(tf2) at=$&t_check
meas tran tf1_end find v(tf1) at=$&t_check
meas tran tf0_end find v(tf0) at=$&t_check
meas tran trst_end find v(trst) at=$&t_check

* count outputs away from their reset values, and a clear never released
let low = 0.1 * supply
let high = 0.9 * supply
let wrong = 0
let wrong = wrong + (drv_end gt low) + (ref_end gt low) + (chop_end gt low) + (hold_end lt high)
let wrong = wrong + (cmp_end gt low) + (c0_end gt low) + (c1_end gt low) + (c2_end gt low)
let wrong = wrong + (c3_end gt low) + (ready_end gt low) + (clk_out_end gt low) + (rst_end lt high)
let wrong = wrong + (en_ctrl_end lt high)

* the trim lines rest with the coarse code cleared, the fine lines in the half pattern and
* the fine reset asserted
let wrong = wrong + (tc4_end gt low) + (tc3_end gt low) + (tc2_end gt low) + (tc1_end gt low) + (tc0_end gt low)
let wrong = wrong + (tf8_end lt high) + (tf7_end gt low) + (tf6_end gt low) + (tf5_end gt low) + (tf4_end gt low)
let wrong = wrong + (tf3_end gt low) + (tf2_end gt low) + (tf1_end gt low) + (tf0_end gt low) + (trst_end lt high)
let wrong_outputs = wrong
let release_ns = (release - t_en) * 1e9
let rail_up_ns = (rail_up - t_en) * 1e9
let rail_at_release_pct = 100 * rail_at_release / supply
print drv_end ref_end chop_end rst_end hold_end cmp_end c0_end c1_end c2_end c3_end ready_end clk_out_end en_ctrl_end
print rail_up_ns release_ns rail_at_release_pct wrong_outputs
.endc
.end
