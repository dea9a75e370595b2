Supply current of the whole circuit with enable low
.include $ROOT/cells/rcf_core.spice
.include $ROOT/cells/ribclock.spice
.include $ROOT/build/flow/rcf_ctrl_gates.spice
.include $ROOT/benches/include/controller_gates.spice

* trim words at their nominal values
.param trim_coarse=13 trim_fine=0
.include $ROOT/benches/include/trim_words.spice

* supplies: the IP's own, and the chip's drivers
vsupply vdd 0 {vdd}
vchip vdd_chip 0 {vdd}

* enable held low
ven en_src 0 0
xben en en_src vdd_chip 0 sg13g2_buf_2
vforce force 0 0
vcode ci 0 0

* circuit and controller, the controller as kit cells
xtop en drv ref chop rst hold cmp_clk c0 c1 c2 c3 dec clk
+ tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst vdd 0 ribclock
xctrl en force ci ci ci ci clk dec drv ref chop rst hold cmp_clk c3 c2 c1 c0 ready clk_out
+ ti4 ti3 ti2 ti1 ti0 fi8 fi7 fi6 fi5 fi4 fi3 fi2 fi1 fi0
+ tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst vdd 0 rcf_ctrl_gates_port

.option method=trap
.control
tran 50n 10u
meas tran isupply avg i(vsupply) from=5u to=10u
meas tran ilogic avg i(v.xctrl.vlogic) from=5u to=10u
meas tran vrail avg v(xctrl.vdd_ctrl) from=5u to=10u
let idd_ua = -isupply * 1e6
let idd_logic_ua = ilogic * 1e6
let idd_analog_ua = idd_ua - idd_logic_ua
print idd_analog_ua idd_logic_ua idd_ua vrail
.endc
.end
