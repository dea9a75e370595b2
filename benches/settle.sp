Settling of the whole circuit from enable with the coarse code forced
.include $ROOT/cells/rcf_core.spice
.include $ROOT/cells/ribclock.spice
.include $ROOT/benches/include/controller.spice
.param forced_code=8

* supply
vsupply vdd 0 {vdd}

* enable at 1 us
.param edge=200p
ven en_src 0 pwl(0 0 1u 0 {1u+edge} {vdd})
xben en en_src vdd 0 sg13g2_buf_2

* warm start with the forced code
vforce force 0 {vdd}
vci3 ci3 0 {vdd*floor(forced_code/8)}
vci2 ci2 0 {vdd*(floor(forced_code/4)-2*floor(forced_code/8))}
vci1 ci1 0 {vdd*(floor(forced_code/2)-2*floor(forced_code/4))}
vci0 ci0 0 {vdd*(forced_code-2*floor(forced_code/2))}

* circuit and controller
xtop en drv ref chop rst hold cmp_clk c0 c1 c2 c3 dec clk vdd 0 ribclock
xctrl en force ci3 ci2 ci1 ci0 clk dec drv ref chop rst hold cmp_clk c3 c2 c1 c0 ready vdd 0 rcf_ctrl_port

* start from rest: the operating point of the whole circuit fails at slow_cold
.option method=trap
.save v(drv) v(rst) v(en) v(xtop.xcore.sp) v(xtop.xcore.sn) i(vsupply)
.control
set numdgt=12
tran 1n 46u uic

* drive edges, each 32 ring cycles apart
let half = v(en)[length(v(en)) - 1] / 2
echo "# rising drive edges" > edges.txt
let k = 1
while k <= 200
  let tedge = -1
  meas tran tedge when v(drv)=$&half rise=$&k
  if tedge < 0
    break
  end
  print tedge >> edges.txt
  let k = k + 1
end

* supply current over the last four chopping periods
let first = k - 9
let last = k - 1
meas tran tfirst when v(drv)=$&half rise=$&first
meas tran tlast when v(drv)=$&half rise=$&last
meas tran isupply avg i(vsupply) from=$&tfirst to=$&tlast
let idd_ua = -isupply * 1e6

* filter resistors and capacitors of this run
let rp = @n.xtop.xcore.xfilter.xrp.nr1[r_dc]
let rn = @n.xtop.xcore.xfilter.xrn.nr1[r_dc]
let cp = @c.xtop.xcore.xfilter.xcp1.c1[capacitance] + @c.xtop.xcore.xfilter.xcp2.c1[capacitance] + @c.xtop.xcore.xfilter.xcp3.c1[capacitance] + @c.xtop.xcore.xfilter.xcp4.c1[capacitance]
let cn = @c.xtop.xcore.xfilter.xcn1.c1[capacitance] + @c.xtop.xcore.xfilter.xcn2.c1[capacitance] + @c.xtop.xcore.xfilter.xcn3.c1[capacitance] + @c.xtop.xcore.xfilter.xcn4.c1[capacitance]
echo "# settling window" > wakeup_data.txt
print rp rn cp cn >> wakeup_data.txt
let enable = 1u
let stop = 45.9u
let code = 0
print enable stop code >> wakeup_data.txt

* summing-node common mode where the bias wait ends
let trelease = -1
meas tran trelease when v(rst)=$&half fall=1
let sum_cm = -1
meas tran sum_cm find v(xtop.xcore.sp) at=$&trelease
meas tran sum_cm_n find v(xtop.xcore.sn) at=$&trelease
let sum_cm_v = (sum_cm + sum_cm_n) / 2
print trelease sum_cm_v idd_ua >> wakeup_data.txt
.endc
.end
