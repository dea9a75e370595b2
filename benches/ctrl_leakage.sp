Leakage of the controller from its gate-level netlist, enable low and ring stopped
.include $ROOT/build/flow/rcf_ctrl_gates.spice

* supplies: the controller's own, and the bench's drivers
vlogic vdd_logic 0 {vdd}
vbench vdd 0 {vdd}

* every input low, as while the IP is powered down
vclk clk_src 0 0
ven en_src 0 0
xbclk clk clk_src vdd 0 sg13g2_buf_1
xben en en_src vdd 0 sg13g2_buf_1
vin low 0 0

* controller, loaded by its output cells
xctrl clk en low low low low low low drv ref chop rst hold cmp c3 c2 c1 c0 ready vdd_logic 0 rcf_ctrl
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

.option method=gear
.control
tran 10n 2u
meas tran ilogic avg i(vlogic) from=1u to=2u
let idd_logic_ua = -ilogic * 1e6
print idd_logic_ua
.endc
.end
