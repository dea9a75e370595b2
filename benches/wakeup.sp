Wake-up of the whole circuit with the coarse search, power-down during the lock, and a second wake-up
.include $ROOT/cells/rcf_core.spice
.include $ROOT/cells/ribclock.spice
.include $ROOT/benches/include/controller.spice

* supply
vsupply vdd 0 {vdd}

* enable: on at 1 us, off for 5 us at 41 us once the search is over, on again at 46 us
.param edge=200p
ven en_src 0 pwl(0 0 1u 0 {1u+edge} {vdd} 41u {vdd} {41u+edge} 0 46u 0 {46u+edge} {vdd})
xben en en_src vdd 0 sg13g2_buf_2

* warm start off
vforce force 0 0
vcode ci 0 0

* circuit and controller
xtop en drv ref chop rst hold cmp_clk c0 c1 c2 c3 dec clk vdd 0 ribclock
xctrl en force ci ci ci ci clk dec drv ref chop rst hold cmp_clk c3 c2 c1 c0 ready vdd 0 rcf_ctrl_port

* start from rest: the operating point of the whole circuit fails at slow_cold
.option method=trap
.save v(drv) v(c0) v(c1) v(c2) v(c3) v(ready) v(en)
.control
set numdgt=12
tran 2n 106u uic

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

* filter resistors and capacitors of this run
let rp = @n.xtop.xcore.xfilter.xrp.nr1[r_dc]
let rn = @n.xtop.xcore.xfilter.xrn.nr1[r_dc]
let cp = @c.xtop.xcore.xfilter.xcp1.c1[capacitance] + @c.xtop.xcore.xfilter.xcp2.c1[capacitance] + @c.xtop.xcore.xfilter.xcp3.c1[capacitance] + @c.xtop.xcore.xfilter.xcp4.c1[capacitance]
let cn = @c.xtop.xcore.xfilter.xcn1.c1[capacitance] + @c.xtop.xcore.xfilter.xcn2.c1[capacitance] + @c.xtop.xcore.xfilter.xcn3.c1[capacitance] + @c.xtop.xcore.xfilter.xcn4.c1[capacitance]
echo "# wake-up windows" > wakeup_data.txt
print rp rn cp cn >> wakeup_data.txt

* code found by the first search, just before power-down
meas tran b3 find v(c3) at=40.9u
meas tran b2 find v(c2) at=40.9u
meas tran b1 find v(c1) at=40.9u
meas tran b0 find v(c0) at=40.9u
let first_code = 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
print first_code >> wakeup_data.txt

* second wake-up, searched and locked again
let enable = 46u
let stop = 105.9u
meas tran b3 find v(c3) at=105.9u
meas tran b2 find v(c2) at=105.9u
meas tran b1 find v(c1) at=105.9u
meas tran b0 find v(c0) at=105.9u
let code = 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
print enable stop code >> wakeup_data.txt
.endc
.end
