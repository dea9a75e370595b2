Ring frequency at every coarse code with zero tune, and the filter's R and C
.param vdd_half={vdd/2}

* supply and fixed inputs
vsupply vdd 0 {vdd}
vtune tune 0 {vdd_half}
vhold hold 0 {vdd}
* start the ring after the operating point, which it does not have while running
ven en 0 pwl(0 0 10n 0 10.2n {vdd})
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0

* ring, loaded by the controller's clock input
xdco tune tune hold c0 c1 c2 c3 en clk vdd 0 rcf_dco
xload clk_buf clk vdd 0 sg13g2_buf_1

* filter at rest, for its R and C
vdrv drv 0 0
xfilter drv ap an vdd 0 rcf_filter
rap ap 0 1meg
ran an 0 1meg

.option method=trap
.control
set numdgt=12
op
let rp = @n.xfilter.xrp.nr1[r_dc]
let rn = @n.xfilter.xrn.nr1[r_dc]
let cp = @c.xfilter.xcp1.c1[capacitance] + @c.xfilter.xcp2.c1[capacitance] + @c.xfilter.xcp3.c1[capacitance] + @c.xfilter.xcp4.c1[capacitance]
let cn = @c.xfilter.xcn1.c1[capacitance] + @c.xfilter.xcn2.c1[capacitance] + @c.xfilter.xcn3.c1[capacitance] + @c.xfilter.xcn4.c1[capacitance]
echo "# filter and ring" > scan_data.txt
print rp rn cp cn >> scan_data.txt
let vsup = v(vdd)
let half = vsup / 2
set vsup = "$&vsup"
set half = "$&half"
set code = 0
repeat 16
  let bit0 = $vsup * ($code - 2 * floor($code / 2))
  let bit1 = $vsup * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = $vsup * (floor($code / 4) - 2 * floor($code / 8))
  let bit3 = $vsup * floor($code / 8)
  alter vc0 dc = $&bit0
  alter vc1 dc = $&bit1
  alter vc2 dc = $&bit2
  alter vc3 dc = $&bit3
  tran 1n 2u uic
  let tstart = -1
  let tstop = -1
  meas tran tstart when v(clk)=$half rise=4
  meas tran tstop when v(clk)=$half rise=14
  if tstart < 0 | tstop < 0
    echo "ring did not oscillate at code $code"
    quit 1
  end
  let code = $code
  let ring = 10 / (tstop - tstart)
  print code ring >> scan_data.txt
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
