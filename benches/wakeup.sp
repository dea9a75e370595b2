Wake-up of the whole circuit with the coarse search, power-down during the lock, and a second wake-up
.include $ROOT/cells/rcf_core.spice
.include $ROOT/cells/ribclock.spice
.include $ROOT/benches/include/controller.spice

* trim words at their nominal values
.param trim_coarse=13 trim_fine=0
.csparam coarse_code={trim_coarse}
.include $ROOT/benches/include/trim_words.spice

* supply
vsupply vdd 0 {vdd}

* enable on at 1 us
* The run adds the fall and the second rise once the first search is over, because the
* search takes longer at the slow corners.
.param edge=200p

* the controller's flip-flops answer 100 ps after the ring's clock edge, as in the single
* wake-up (wakeup_once.sp)
.param clk_to_q=100p
ven en_src 0 pwl(0 0 1u 0 {1u+edge} {vdd})
xben en en_src vdd 0 sg13g2_buf_2

* warm start off
vforce force 0 0
vcode ci 0 0

* circuit and controller
xtop en drv ref chop rst hold cmp_clk c0 c1 c2 c3 dec clk
+ tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst vdd 0 ribclock
xctrl en force ci ci ci ci clk dec drv ref chop rst hold cmp_clk c3 c2 c1 c0 ready clk_out
+ ti4 ti3 ti2 ti1 ti0 fi8 fi7 fi6 fi5 fi4 fi3 fi2 fi1 fi0
+ tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst vdd 0 rcf_ctrl_port

* start from rest: the operating point of the whole circuit fails at slow_cold
* Keep the default tolerances (d_cosim sets trtol=1). At xtrtol=2 the typical wake-up ended
* with "timestep too small" at 52.0 us, and the settle runs at fast_cold at 6.7 and 9.9 us.
* xtrtol=7 or reltol=2e-3 moved the locked frequency by 0.1 %, method=gear ran 1.5 times as
* long, and a 2 ns step limit rejected more steps than it saved.
* rshunt=1e12 (1 pA per volt on every node) damps the trapezoidal rule's step-to-step ringing on
* the controller's static outputs, which stopped the fast_cold run at 8.68 us with "timestep too
* small" (Design notes, The wake-up run at fast_cold stopped with "timestep too small").
.option method=trap rshunt=1e12
.save v(drv) v(cmp_clk) v(c0) v(c1) v(c2) v(c3) v(ready) v(en)
.control
set numdgt=12

* simulate in 2 us steps, at most 200 us
let settled_limit = 3e-4
let limit = 200u
let tnext = 4u
stop when time = $&tnext
tran 1n $&limit uic
let vsup = v(en)[length(v(en)) - 1]
let half = vsup / 2
echo "# rising drive edges" > edges.txt
let k = 1
let e1 = 0
let e2 = 0
let e3 = 0
let e4 = 0
let e5 = 0
let e6 = 0
let e7 = 0
let tdown = -1
let tsecond = -1
let tready = -1
while 1

  * collect the new drive edges, each 32 ring cycles apart
  source $ROOT/benches/include/edges.ngs

  * power down for 5 us, two drive periods after the first search's last strobe, in the
  * first lock and about when ready rises
  if tdown < 0
    let tdecision = -1
    meas tran tdecision when v(cmp_clk)=$&half rise=4
    if tdecision > 0
      let tdown = tdecision + 2 * (e7 - e6)
      let tup = tdown + 5u
      let t1 = 1u + 200p
      let t2 = tdown + 200p
      let t3 = tup + 200p
      alter @ven[pwl] = [ 0 0 1u 0 $&t1 $&vsup $&tdown $&vsup $&t2 0 $&tup 0 $&t3 $&vsup ]
    end
  end

  * stop once the second search is over, ready has risen again and the loop has settled
  if tdown > 0 & tsecond < 0
    meas tran tsecond when v(cmp_clk)=$&half rise=8
  end
  if tsecond > 0 & tready < 0
    meas tran tready when v(ready)=$&half rise=1 td=$&tup
  end
  if tsecond > 0 & tready > 0 & e3 > tready - 2 * (e7 - e6)
    source $ROOT/benches/include/settled.ngs
    if settled > 0
      break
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

* filter resistors and capacitors of this run
listing e > filter_listing.txt
let trim_code = coarse_code
set trim_code = "$&trim_code"
shell PYTHONPATH=$ROOT python3 -m ribclock.filter_parts filter_listing.txt xtop.xcore filter_parts.ngs $trim_code
source filter_parts.ngs
echo "# wake-up windows" > wakeup_data.txt
print rp rn cp cn >> wakeup_data.txt

* code found by the first search, just before power-down
let tcode = tdown - 10n
meas tran b3 find v(c3) at=$&tcode
meas tran b2 find v(c2) at=$&tcode
meas tran b1 find v(c1) at=$&tcode
meas tran b0 find v(c0) at=$&tcode
let first_code = 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
print first_code >> wakeup_data.txt

* second wake-up, searched and locked again
let enable = tup
let tcode = stop - 10n
meas tran b3 find v(c3) at=$&tcode
meas tran b2 find v(c2) at=$&tcode
meas tran b1 find v(c1) at=$&tcode
meas tran b0 find v(c0) at=$&tcode
let code = 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
let ready = tready
print enable stop code ready >> wakeup_data.txt
.endc
.end
