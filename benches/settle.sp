Settling of the whole circuit from enable with the coarse code forced
.include $ROOT/cells/rcf_core.spice
.include $ROOT/cells/ribclock.spice
.include $ROOT/benches/include/controller.spice

* trim words at their nominal values
.param trim_coarse=13 trim_fine=0
.csparam coarse_code={trim_coarse}
.include $ROOT/benches/include/trim_words.spice
.param forced_code=8

* supply
vsupply vdd 0 {vdd}

* enable at 1 us
.param edge=200p

* The controller's flip-flops answer 1 ps after the ring's clock edge here, against 100 ps
* in the wakeup decks: with 100 ps both fast_cold runs at xtrtol=2 ended with "timestep too
* small". The delay moves drv and ref together, so it leaves the null where it is.
.param clk_to_q=1p
ven en_src 0 pwl(0 0 1u 0 {1u+edge} {vdd})
xben en en_src vdd 0 sg13g2_buf_2

* warm start with the forced code
vforce force 0 {vdd}
vci3 ci3 0 {vdd*floor(forced_code/8)}
vci2 ci2 0 {vdd*(floor(forced_code/4)-2*floor(forced_code/8))}
vci1 ci1 0 {vdd*(floor(forced_code/2)-2*floor(forced_code/4))}
vci0 ci0 0 {vdd*(forced_code-2*floor(forced_code/2))}

* circuit and controller
xtop en drv ref chop rst hold cmp_clk c0 c1 c2 c3 dec clk
+ tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst vdd 0 ribclock
xctrl en force ci3 ci2 ci1 ci0 clk dec drv ref chop rst hold cmp_clk c3 c2 c1 c0 ready clk_out
+ ti4 ti3 ti2 ti1 ti0 fi8 fi7 fi6 fi5 fi4 fi3 fi2 fi1 fi0
+ tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst vdd 0 rcf_ctrl_port

* start from rest: the operating point of the whole circuit fails at slow_cold
* Keep the default tolerances (d_cosim sets trtol=1). xtrtol=2 ran 30 % faster, but it made
* the settled drive periods wander by about 1e-3 at slow_cold, so the settled test did not
* pass, and it stopped runs at typ and fast_cold with "timestep too small". xtrtol=7 or
* reltol=2e-3 moved the locked frequency by 0.1 %, method=gear ran 1.5 times as long, and a
* 2 ns step limit rejected more steps than it saved.
.option method=trap
.save v(drv) v(rst) v(en) v(ready) v(xtop.xcore.sp) v(xtop.xcore.sn) i(vsupply)
.control
set numdgt=12

* simulate in 2 us steps until the loop has settled, at most 100 us
* The run stops once the last three chopping periods, two drive periods or more after the
* release of the integrator, approach their final frequency exponentially with at most
* 0.02 % to go (settled.ngs), and the report extrapolates that final frequency. Whole
* chopping periods are compared, because the chopper makes alternate drive periods differ
* by a few hundredths of a percent.
let settled_limit = 3e-4
let limit = 100u
let tnext = 6u
stop when time = $&tnext
tran 1n $&limit uic
let half = v(en)[length(v(en)) - 1] / 2
echo "# rising drive edges" > edges.txt
let k = 1
let e1 = 0
let e2 = 0
let e3 = 0
let e4 = 0
let e5 = 0
let e6 = 0
let e7 = 0
let trelease = -1
let tready = -1
while 1

  * collect the new drive edges, each 32 ring cycles apart
  source $ROOT/benches/include/edges.ngs

  * judge the last three chopping periods after the release
  if trelease < 0
    meas tran trelease when v(rst)=$&half fall=1
  end
  if tready < 0
    meas tran tready when v(ready)=$&half rise=1
  end
  if trelease > 0 & tready > 0 & k > 7
    if e3 > trelease
      source $ROOT/benches/include/settled.ngs
      if settled > 0
        break
      end
    end
  end

  * go on, or stop at the limit, or where the transient ended short of its stop time
  * (ngspice aborts a transient whose time step falls too small, and resume then returns
  * at once, so without this the loop would run on at the same time for ever)
  let tnow = time[length(time) - 1]
  if tnow < tnext - 1n
    echo "the transient ended before its stop time"
    print tnow
    break
  end
  if tnow > limit - 1n
    echo "the loop did not settle within the run"
    break
  end
  let tnext = tnow + 2u
  delete all
  stop when time = $&tnext
  resume
end
let stop = time[length(time) - 1]

* supply current over the last two chopping periods, which the settled test has judged
let first = k - 5
let last = k - 1
meas tran tfirst when v(drv)=$&half rise=$&first
meas tran tlast when v(drv)=$&half rise=$&last
meas tran isupply avg i(vsupply) from=$&tfirst to=$&tlast
let idd_ua = -isupply * 1e6

* falling drive edges in the same two chopping periods, for the half periods
echo "# falling drive edges" > falls.txt
let j = first
while j < last
  meas tran tfall when v(drv)=$&half fall=$&j
  print tfall >> falls.txt
  let j = j + 1
end

* filter resistors and capacitors of this run
listing e > filter_listing.txt
let trim_code = coarse_code
set trim_code = "$&trim_code"
shell PYTHONPATH=$ROOT python3 -m ribclock.filter_parts filter_listing.txt xtop.xcore filter_parts.ngs $trim_code
source filter_parts.ngs
echo "# settling window" > wakeup_data.txt
print rp rn cp cn >> wakeup_data.txt
let enable = 1u
let code = 0
let ready = tready
print enable stop code ready >> wakeup_data.txt

* summing-node common mode where the bias wait ends
let sum_cm = -1
meas tran sum_cm find v(xtop.xcore.sp) at=$&trelease
meas tran sum_cm_n find v(xtop.xcore.sn) at=$&trelease
let sum_cm_v = (sum_cm + sum_cm_n) / 2
print trelease sum_cm_v idd_ua >> wakeup_data.txt
.endc
.end
