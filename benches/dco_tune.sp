* DCO tuning and coarse code sweep

* The held step (vstep) and the hold's sampling pulse fall at tstep and tsample. The code and
* tune runs move them past the end of the run, so that nothing but the ring moves while it is
* counted; the hold-step run puts them back.
.param code=8 tune=0 vstep=0 tstep=1.5u tsample=1.6u
.param bit0={vdd*(code-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit3={vdd*floor(code/8)}

* supply
VDD vdd 0 {vdd}

* integrator outputs, closed-loop output resistance of the OTA
VTP vtps 0 PWL(0 {vdd/2+tune/2} {tstep} {vdd/2+tune/2} {tstep+1n} {vdd/2+tune/2+vstep} 10u {vdd/2+tune/2+vstep})
VTN vtns 0 PWL(0 {vdd/2-tune/2} {tstep} {vdd/2-tune/2} {tstep+1n} {vdd/2-tune/2-vstep} 10u {vdd/2-tune/2-vstep})
RTP vtps vtp 1k
RTN vtns vtn 1k
CTP vtp 0 1p
CTN vtn 0 1p

* controller outputs
VHOLD holds 0 PWL(0 {vdd} 300n {vdd} 300.15n 0 {tsample} 0 {tsample+0.15n} {vdd} {tsample+62n} {vdd} {tsample+62.15n} 0)
VEN ens 0 PWL(0 0 100n 0 100.15n {vdd})
VC0 c0s 0 {bit0}
VC1 c1s 0 {bit1}
VC2 c2s 0 {bit2}
VC3 c3s 0 {bit3}
RHOLD holds hold 200
REN ens en 200
RC0 c0s c0 200
RC1 c1s c1 200
RC2 c2s c2 200
RC3 c3s c3 200

* device under test and controller load
XD vtp vtn hold c0 c1 c2 c3 en clk vdd 0 rcf_dco
CCLK clk 0 10f

.option method=gear reltol=1e-4

.control
set failed = 0
set fprev = 0
set stepmax = 0
set driftmax = 0
set above = 0
set below = 0
save v(clk) v(vdd) i(vdd) v(vtp) v(vtn) v(xd.hp) v(xd.hn)

* Count eight cycles from 1.5 us, once the varactor followers have settled
* The followers take about 1 us at the cold corners, and until then the ring runs up to 10 %
* fast, by more at some codes than at others; counted from 0.4 us, code 15 ran faster than
* code 14 at ss_cold_high. The two halves of the count must agree within 0.5 %.
alterparam tstep=10u
alterparam tsample=10u

* sweep the code at zero tune
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  alterparam tune=0
  reset
  tran 0.2n 2.5u
  let vh = v(vdd)[0]/2
  let t1 = -1
  let tm = -1
  let t2 = -1
  meas tran t1 when v(clk)=$&vh rise=1 td=1.5u
  meas tran tm when v(clk)=$&vh rise=5 td=1.5u
  meas tran t2 when v(clk)=$&vh rise=9 td=1.5u
  if t1 < 1.5u or tm <= t1 or t2 <= tm
    set failed = 1
    let fmhz = 0
  else
    let fmhz = 8/(t2-t1)/1e6
    let drift = 100*abs((tm-t1)/(t2-tm) - 1)
    if drift > 0.5
      echo "code $c: not settled, halves differ by $&drift %"
      set failed = 1
    end
    if drift > $driftmax
      set driftmax = "$&drift"
    end
  end
  echo "code $c: $&fmhz MHz"

* count the codes on either side of 16 MHz
  if fmhz >= 16
    let n = $above + 1
    set above = "$&n"
  else
    let n = $below + 1
    set below = "$&n"
  end

* compare with the previous code
  if $c > 0
    let rel = 100*($fprev/fmhz - 1)
    if rel <= 0
      echo "code $c: not monotonic"
      set failed = 1
    end
    if rel > $stepmax
      set stepmax = "$&rel"
    end
  end
  set fprev = "$&fmhz"
  if $c = 0
    set f0 = "$&fmhz"
  end
  if $c = 1
    set f1 = "$&fmhz"
  end
  if $c = 2
    set f2 = "$&fmhz"
  end
  if $c = 13
    set f13 = "$&fmhz"
  end
  if $c = 14
    set f14 = "$&fmhz"
  end
  if $c = 15
    set f15 = "$&fmhz"
  end

* take the supply current at code 8
  if $c = 8
    set f8 = "$&fmhz"
    let iavg = 1
    meas tran iavg avg i(vdd) from=$&t1 to=$&t2
    let ioff = 1
    meas tran ioff avg i(vdd) from=20n to=90n
    if iavg > 0 or ioff > 0
      set failed = 1
    end
    let idd = -iavg*1e6
    let idd_off = -ioff*1e6
    set idd8 = "$&idd"
    set iddoff = "$&idd_off"
  end
end

* tune at code 8
alterparam code=8
foreach dt 0.3 -0.3 0.1 -0.1
  alterparam tune=$dt
  reset
  tran 0.2n 2.5u
  let vh = v(vdd)[0]/2
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(clk)=$&vh rise=1 td=1.5u
  meas tran t2 when v(clk)=$&vh rise=9 td=1.5u
  if t1 < 1.5u or t2 <= t1
    set failed = 1
    let fmhz = 0
  else
    let fmhz = 8/(t2-t1)/1e6
  end
  echo "tune $dt V: $&fmhz MHz"
  if $dt = 0.3
    set fhi = "$&fmhz"
  end
  if $dt = -0.3
    set flo = "$&fmhz"
  end
  if $dt = 0.1
    set fup = "$&fmhz"
  end
  if $dt = -0.1
    set fdown = "$&fmhz"
  end
end

* step each side by 0.3 V while held, then sample once
alterparam tune=0
alterparam vstep=0.3
alterparam tstep=1.5u
alterparam tsample=1.6u
reset
tran 0.2n 1.7u
let hp = -1
let hn = -1
let sp = -1
let sn = -1
meas tran hp find v(xd.hp) at=1.661u
meas tran hn find v(xd.hn) at=1.661u
meas tran sp find v(vtp) at=1.661u
meas tran sn find v(vtn) at=1.661u
if hp < 0 or hn < 0 or sp < 0 or sn < 0
  set failed = 1
end
let hold_mv = max(abs(hp-sp), abs(hn-sn))*1e3
echo "hold step sampled"

* report
if $failed = 1
  echo "a measurement failed"
  echo "f_code8_mhz = failed"
  quit 1
end
let kvco = ($fup - $fdown)/(0.2*$f8)

* Reach: 16 MHz must lie between code 2 and code 13, two codes to spare at either end
* (frequency falls as the code rises); margins in % of 16 MHz, positive when met.
let reach_fast = 100*($f2/16 - 1)
let reach_slow = 100*(1 - $f13/16)
echo "f_code0_mhz = $f0"
echo "f_code1_mhz = $f1"
echo "f_code2_mhz = $f2"
echo "f_code8_mhz = $f8"
echo "f_code13_mhz = $f13"
echo "f_code14_mhz = $f14"
echo "f_code15_mhz = $f15"
echo "codes_above_16mhz = $above"
echo "codes_below_16mhz = $below"
echo "reach_code2_pct = $&reach_fast"
echo "reach_code13_pct = $&reach_slow"
echo "f_tune_hi_mhz = $fhi"
echo "f_tune_lo_mhz = $flo"
echo "kvco_per_v = $&kvco"
echo "step_max_pct = $stepmax"
echo "settle_drift_max_pct = $driftmax"
echo "idd_ua = $idd8"
echo "idd_off_ua = $iddoff"
echo "hold_error_mv = $&hold_mv"
quit 0
.endc

.end
