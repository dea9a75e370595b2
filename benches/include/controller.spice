* Controller through d_cosim
* The controller's logic runs in Verilator. Its pins meet the analog blocks
* through the kit's standard-cell buffers, so every block sees a real driver
* and every analog output a real gate load. The buffers sit on the switched
* supply of rcf_pwr, and the controller is cleared by its en_ctrl.
.subckt rcf_ctrl_port en force ci3 ci2 ci1 ci0 clk dec drv ref chop rst hold cmp_clk c3 c2 c1 c0 ready clk_out vdd vss

* switch the supply and clear
xpwr en drv ref chop rst hold cmp_clk c0 c1 c2 c3 ready clk_out vdd_ctrl en_ctrl vdd vss rcf_pwr

* load the ring and comparator outputs
xin_clk clk_buf clk vdd_ctrl vss sg13g2_buf_1
xin_dec dec_buf dec vdd_ctrl vss sg13g2_buf_1

* cross into the logic; clk_to_q, set by each deck, stands for the flip-flops' clock-to-output
* delay, which the co-simulated RTL does not have
abridge_in [clk_buf en_ctrl dec_buf force ci3 ci2 ci1 ci0] [d_clk d_en d_dec d_force d_ci3 d_ci2 d_ci1 d_ci0] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay={clk_to_q} fall_delay={clk_to_q})

* run the controller
actrl [d_clk d_en d_dec d_force d_ci3 d_ci2 d_ci1 d_ci0] [d_drv d_ref d_chop d_rst d_hold d_cmp d_c3 d_c2 d_c1 d_c0 d_ready d_clk_out] null controller
.model controller d_cosim(simulation="$ROOT/build/cosim/rcf_ctrl_cosim.so")

* leave the logic with real edges
abridge_out [d_drv d_ref d_chop d_rst d_hold d_cmp d_c3 d_c2 d_c1 d_c0 d_ready d_clk_out] [q_drv q_ref q_chop q_rst q_hold q_cmp q_c3 q_c2 q_c1 q_c0 ready q_clk_out] to_analog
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
.ends
