* DCO tuning and coarse code sweep

.param code=8 tune=0 vstep=0
.param bit0={vdd*(code-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit3={vdd*floor(code/8)}

* supply
VDD vdd 0 {vdd}

* integrator outputs, closed-loop output resistance of the OTA
VTP vtps 0 PWL(0 {vdd/2+tune/2} 1.5u {vdd/2+tune/2} 1.501u {vdd/2+tune/2+vstep} 10u {vdd/2+tune/2+vstep})
VTN vtns 0 PWL(0 {vdd/2-tune/2} 1.5u {vdd/2-tune/2} 1.501u {vdd/2-tune/2-vstep} 10u {vdd/2-tune/2-vstep})
RTP vtps vtp 1k
RTN vtns vtn 1k
CTP vtp 0 1p
CTN vtn 0 1p

* controller outputs
VHOLD holds 0 PWL(0 {vdd} 300n {vdd} 300.15n 0 1.6u 0 1.60015u {vdd} 1.662u {vdd} 1.66215u 0)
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
save v(clk) v(vdd) i(vdd) v(vtp) v(vtn) v(xd.hp) v(xd.hn)

* sweep the code at zero tune
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  alterparam tune=0
  reset
  tran 0.2n 1.4u
  let vh = v(vdd)[0]/2
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(clk)=$&vh rise=1 td=400n
  meas tran t2 when v(clk)=$&vh rise=9 td=400n
  if t1 < 0 or t2 <= t1
    set failed = 1
    let fmhz = 0
  else
    let fmhz = 8/(t2-t1)/1e6
  end
  echo "code $c: $&fmhz MHz"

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
  tran 0.2n 1.4u
  let vh = v(vdd)[0]/2
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(clk)=$&vh rise=1 td=400n
  meas tran t2 when v(clk)=$&vh rise=9 td=400n
  if t1 < 0 or t2 <= t1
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
echo "f_code0_mhz = $f0"
echo "f_code8_mhz = $f8"
echo "f_code15_mhz = $f15"
echo "f_tune_hi_mhz = $fhi"
echo "f_tune_lo_mhz = $flo"
echo "kvco_per_v = $&kvco"
echo "step_max_pct = $stepmax"
echo "idd_ua = $idd8"
echo "idd_off_ua = $iddoff"
echo "hold_error_mv = $&hold_mv"
quit 0
.endc

.end
