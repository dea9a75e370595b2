* Controller as kit cells behind its power switch
* The deck includes the gate-level netlist (rcf_ctrl) beside this wrapper.
* vlogic carries all the current that enters the switched rail.
.subckt rcf_ctrl_gates_port en force ci3 ci2 ci1 ci0 clk dec drv ref chop rst hold cmp_clk c3 c2 c1 c0 ready clk_out
+ ti4 ti3 ti2 ti1 ti0 fi8 fi7 fi6 fi5 fi4 fi3 fi2 fi1 fi0
+ tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst vdd vss

* switch the supply and clear
xpwr en drv ref chop rst hold cmp_clk c0 c1 c2 c3 ready clk_out
+ tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 tf8 trst vdd_ctrl en_ctrl vdd vss rcf_pwr
vlogic vdd_ctrl vdd_cells 0

* load the ring and comparator outputs
xin_clk clk_buf clk vdd_cells vss sg13g2_buf_1
xin_dec dec_buf dec vdd_cells vss sg13g2_buf_1

* run the controller
xlogic clk_buf en_ctrl dec_buf force ci3 ci2 ci1 ci0 ti4 ti3 ti2 ti1 ti0 fi8 fi7 fi6 fi5 fi4 fi3 fi2 fi1 fi0
+ q_drv q_ref q_chop q_rst q_hold q_cmp q_c3 q_c2 q_c1 q_c0 ready q_clk_out
+ q_tc4 q_tc3 q_tc2 q_tc1 q_tc0 q_tf8 q_tf7 q_tf6 q_tf5 q_tf4 q_tf3 q_tf2 q_tf1 q_tf0 q_trst vdd_cells vss rcf_ctrl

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

* drive the trim lines from output cells
xout_tc4 tc4 q_tc4 vdd_cells vss sg13g2_buf_1
xout_tc3 tc3 q_tc3 vdd_cells vss sg13g2_buf_1
xout_tc2 tc2 q_tc2 vdd_cells vss sg13g2_buf_1
xout_tc1 tc1 q_tc1 vdd_cells vss sg13g2_buf_1
xout_tc0 tc0 q_tc0 vdd_cells vss sg13g2_buf_1
xout_tf8 tf8 q_tf8 vdd_cells vss sg13g2_buf_1
xout_tf7 tf7 q_tf7 vdd_cells vss sg13g2_buf_1
xout_tf6 tf6 q_tf6 vdd_cells vss sg13g2_buf_1
xout_tf5 tf5 q_tf5 vdd_cells vss sg13g2_buf_1
xout_tf4 tf4 q_tf4 vdd_cells vss sg13g2_buf_1
xout_tf3 tf3 q_tf3 vdd_cells vss sg13g2_buf_1
xout_tf2 tf2 q_tf2 vdd_cells vss sg13g2_buf_1
xout_tf1 tf1 q_tf1 vdd_cells vss sg13g2_buf_1
xout_tf0 tf0 q_tf0 vdd_cells vss sg13g2_buf_1
xout_trst trst q_trst vdd_cells vss sg13g2_buf_1
.ends
