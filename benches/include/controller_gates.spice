* Controller as kit cells behind its power switch
* The deck includes the gate-level netlist (rcf_ctrl) beside this wrapper.
* vlogic carries all the current that enters the switched rail.
.subckt rcf_ctrl_gates_port en force ci3 ci2 ci1 ci0 clk dec drv ref chop rst hold cmp_clk c3 c2 c1 c0 ready clk_out vdd vss

* switch the supply and clear
xpwr en drv ref chop rst hold cmp_clk c0 c1 c2 c3 ready clk_out vdd_ctrl en_ctrl vdd vss rcf_pwr
vlogic vdd_ctrl vdd_cells 0

* load the ring and comparator outputs
xin_clk clk_buf clk vdd_cells vss sg13g2_buf_1
xin_dec dec_buf dec vdd_cells vss sg13g2_buf_1

* run the controller
xlogic clk_buf en_ctrl dec_buf force ci3 ci2 ci1 ci0 q_drv q_ref q_chop q_rst q_hold q_cmp q_c3 q_c2 q_c1 q_c0 ready q_clk_out vdd_cells vss rcf_ctrl

* drive the blocks from output cells
xout_drv drv q_drv vdd_cells vss sg13g2_buf_2
xout_ref ref q_ref vdd_cells vss sg13g2_buf_2
xout_chop chop q_chop vdd_cells vss sg13g2_buf_2
xout_rst rst q_rst vdd_cells vss sg13g2_buf_2
xout_hold hold q_hold vdd_cells vss sg13g2_buf_2
xout_cmp cmp_clk q_cmp vdd_cells vss sg13g2_buf_2
xout_c3 c3 q_c3 vdd_cells vss sg13g2_buf_1
xout_c2 c2 q_c2 vdd_cells vss sg13g2_buf_1
xout_c1 c1 q_c1 vdd_cells vss sg13g2_buf_1
xout_c0 c0 q_c0 vdd_cells vss sg13g2_buf_1
xout_clk clk_out q_clk_out vdd_cells vss sg13g2_buf_2
.ends
