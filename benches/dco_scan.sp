Ring frequency at every coarse code with zero tune, and the filter's R and C
* The filter is drawn only inside the core, so the scan reads its schematic.
.include $ROOT/cells/rcf_filter.spice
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

* filter at rest at its coarse code, for its R and C
.param trim_coarse=13 trim_fine=0
.csparam coarse_code={trim_coarse}
vtc0 tc0_src 0 {vdd*(trim_coarse - 2*floor(trim_coarse/2))}
vtc1 tc1_src 0 {vdd*(floor(trim_coarse/2) - 2*floor(trim_coarse/4))}
vtc2 tc2_src 0 {vdd*(floor(trim_coarse/4) - 2*floor(trim_coarse/8))}
vtc3 tc3_src 0 {vdd*(floor(trim_coarse/8) - 2*floor(trim_coarse/16))}
vtc4 tc4_src 0 {vdd*floor(trim_coarse/16)}
xbtc0 tc0 tc0_src vdd 0 sg13g2_buf_2
xbtc1 tc1 tc1_src vdd 0 sg13g2_buf_2
xbtc2 tc2 tc2_src vdd 0 sg13g2_buf_2
xbtc3 tc3 tc3_src vdd 0 sg13g2_buf_2
xbtc4 tc4 tc4_src vdd 0 sg13g2_buf_2
vdrv drv 0 0
xfilter drv ap an tc4 tc3 tc2 tc1 tc0 vdd 0 rcf_filter
rap ap 0 1meg
ran an 0 1meg

.option method=trap
.control
set numdgt=12
op
listing e > filter_listing.txt
let code = coarse_code
set code = "$&code"
shell PYTHONPATH=$ROOT python3 -m ribclock.filter_parts filter_listing.txt "" filter_parts.ngs $code
source filter_parts.ngs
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

* time ten cycles once the varactor followers have settled
* The followers charge their 2 pF from rest for about 0.7 us at slow_cold, and the ring runs
* several percent fast until they have, so the count starts at 1.5 us. The two halves of the
* count must agree, which shows that the ring has settled.
* Count the rising edges from the start, because meas with td returned an edge before td.
  tran 1n 3u uic
  let first = 0
  let tstart = 0
  while tstart < 1.5u
    let first = first + 1
    let tstart = -1
    meas tran tstart when v(clk)=$half rise=$&first
    if tstart < 0
      break
    end
  end
  let middle = first + 5
  let last = first + 10
  let tmiddle = -1
  let tstop = -1
  meas tran tmiddle when v(clk)=$half rise=$&middle
  meas tran tstop when v(clk)=$half rise=$&last
  if tstart < 0 | tmiddle < 0 | tstop < 0
    echo "ring did not oscillate at code $code"
    quit 1
  end
  let drift = (tmiddle - tstart) / (tstop - tmiddle) - 1
  if abs(drift) > 0.01
    echo "ring not settled at code $code"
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
