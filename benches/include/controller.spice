* Controller through d_cosim
* The controller's logic runs in Verilator. Its pins meet the analog blocks
* through the kit's standard-cell buffers, so every block sees a real driver
* and every analog output a real gate load. The buffers sit on the switched
* supply of rcf_pwr, and the controller is cleared by its en_ctrl.
.subckt rcf_ctrl_port en force ci3 ci2 ci1 ci0 clk dec drv ref chop rst hold cmp_clk c3 c2 c1 c0 ready clk_out
+ ti4 ti3 ti2 ti1 ti0 fi8 fi7 fi6 fi5 fi4 fi3 fi2 fi1 fi0
+ tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst vdd vss

* switch the supply and clear
xpwr en drv ref chop rst hold cmp_clk c0 c1 c2 c3 ready clk_out
+ tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 tf8 trst vdd_ctrl en_ctrl vdd vss rcf_pwr

* load the ring and comparator outputs
xin_clk clk_buf clk vdd_ctrl vss sg13g2_buf_1
xin_dec dec_buf dec vdd_ctrl vss sg13g2_buf_1

* cross into the logic; clk_to_q, set by each deck, stands for the flip-flops' clock-to-output
* delay, which the co-simulated RTL does not have
abridge_in [clk_buf en_ctrl dec_buf force ci3 ci2 ci1 ci0 ti4 ti3 ti2 ti1 ti0 fi8 fi7 fi6 fi5 fi4 fi3 fi2 fi1 fi0]
+ [d_clk d_en d_dec d_force d_ci3 d_ci2 d_ci1 d_ci0 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_fi8 d_fi7 d_fi6 d_fi5 d_fi4 d_fi3 d_fi2 d_fi1 d_fi0] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay={clk_to_q} fall_delay={clk_to_q})

* run the controller
actrl [d_clk d_en d_dec d_force d_ci3 d_ci2 d_ci1 d_ci0 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_fi8 d_fi7 d_fi6 d_fi5 d_fi4 d_fi3 d_fi2 d_fi1 d_fi0]
+ [d_drv d_ref d_chop d_rst d_hold d_cmp d_c3 d_c2 d_c1 d_c0 d_ready d_clk_out d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_tf8 d_tf7 d_tf6 d_tf5 d_tf4 d_tf3 d_tf2 d_tf1 d_tf0 d_trst] null controller
.model controller d_cosim(simulation="$ROOT/build/cosim/rcf_ctrl_cosim.so")

* leave the logic with real edges
abridge_out [d_drv d_ref d_chop d_rst d_hold d_cmp d_c3 d_c2 d_c1 d_c0 d_ready d_clk_out d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_tf8 d_tf7 d_tf6 d_tf5 d_tf4 d_tf3 d_tf2 d_tf1 d_tf0 d_trst]
+ [q_drv q_ref q_chop q_rst q_hold q_cmp q_c3 q_c2 q_c1 q_c0 ready q_clk_out q_tc4 q_tc3 q_tc2 q_tc1 q_tc0 q_tf8 q_tf7 q_tf6 q_tf5 q_tf4 q_tf3 q_tf2 q_tf1 q_tf0 q_trst] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* drive the blocks from output cells
xout_drv drv q_drv vdd_ctrl vss sg13g2_buf_2
xout_ref ref q_ref vdd_ctrl vss sg13g2_buf_2
xout_chop chop q_chop vdd_ctrl vss sg13g2_buf_2
xout_rst rst q_rst vdd_ctrl vss sg13g2_buf_2
xout_hold hold q_hold vdd_ctrl vss sg13g2_buf_2
xout_cmp cmp_clk q_cmp vdd_ctrl vss sg13g2_buf_2
xout_c3 c3 q_c3 vdd_ctrl vss sg13g2_buf_1
xout_c2 c2 q_c2 vdd_ctrl vss sg13g2_buf_1
xout_c1 c1 q_c1 vdd_ctrl vss sg13g2_buf_1
xout_c0 c0 q_c0 vdd_ctrl vss sg13g2_buf_1
xout_clk clk_out q_clk_out vdd_ctrl vss sg13g2_buf_2

* drive the trim lines from output cells
xout_tc0 tc0 q_tc0 vdd_ctrl vss sg13g2_buf_1
xout_tc1 tc1 q_tc1 vdd_ctrl vss sg13g2_buf_1
xout_tc2 tc2 q_tc2 vdd_ctrl vss sg13g2_buf_1
xout_tc3 tc3 q_tc3 vdd_ctrl vss sg13g2_buf_1
xout_tc4 tc4 q_tc4 vdd_ctrl vss sg13g2_buf_1
xout_tf0 tf0 q_tf0 vdd_ctrl vss sg13g2_buf_1
xout_tf1 tf1 q_tf1 vdd_ctrl vss sg13g2_buf_1
xout_tf2 tf2 q_tf2 vdd_ctrl vss sg13g2_buf_1
xout_tf3 tf3 q_tf3 vdd_ctrl vss sg13g2_buf_1
xout_tf4 tf4 q_tf4 vdd_ctrl vss sg13g2_buf_1
xout_tf5 tf5 q_tf5 vdd_ctrl vss sg13g2_buf_1
xout_tf6 tf6 q_tf6 vdd_ctrl vss sg13g2_buf_1
xout_tf7 tf7 q_tf7 vdd_ctrl vss sg13g2_buf_1
xout_tf8 tf8 q_tf8 vdd_ctrl vss sg13g2_buf_1
xout_trst trst q_trst vdd_ctrl vss sg13g2_buf_1
.ends
