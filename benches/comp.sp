* Comparator decisions at the integrator common mode

.param vcm={vdd/2}

* supply
VDD vdd 0 {vdd}

* integrator outputs, differential steps of +400, -1, +1, -400, +1, -1, +400, -1 mV
VP inps 0 PWL(0 {vcm+0.2} 42n {vcm+0.2} 43n {vcm-0.0005} 82n {vcm-0.0005} 83n {vcm+0.0005}
+ 122n {vcm+0.0005} 123n {vcm-0.2} 162n {vcm-0.2} 163n {vcm+0.0005} 202n {vcm+0.0005} 203n {vcm-0.0005}
+ 242n {vcm-0.0005} 243n {vcm+0.2} 282n {vcm+0.2} 283n {vcm-0.0005})
VN inns 0 PWL(0 {vcm-0.2} 42n {vcm-0.2} 43n {vcm+0.0005} 82n {vcm+0.0005} 83n {vcm-0.0005}
+ 122n {vcm-0.0005} 123n {vcm+0.2} 162n {vcm+0.2} 163n {vcm-0.0005} 202n {vcm-0.0005} 203n {vcm+0.0005}
+ 242n {vcm+0.0005} 243n {vcm-0.2} 282n {vcm-0.2} 283n {vcm+0.0005})
RP inps inp 500
RN inns inn 500
CP inp 0 5p
CN inn 0 5p

* comparator clock, rising at 20 ns and every 40 ns after
VCLK clks 0 PULSE(0 {vdd} 20n 150p 150p 19.85n 40n)
RCLK clks clk 200

XC inp inn clk dec vdd 0 rcf_comp
CDEC dec 0 5f

.option method=gear reltol=1e-4

.control
save v(clk) v(dec) v(inp) v(inn) v(vdd) i(vdd)
tran 20p 340n
let vh = v(vdd)[0]/2
set failed = 0
set errors = 0
let worst = 0

* check each decision during the following reset phase
let k = 0
while k < 8
  let trise = 20n + 40n*k
  let tcheck = trise + 35n
  let dnow = -1
  meas tran dnow find v(dec) at=$&tcheck
  if dnow < 0
    set failed = 1
  end
  let got = dnow gt vh
  let want = 1 - (k - 2*floor(k/2))
  if abs(got - want) > 0.5
    echo "decision $&k: wrong"
    let errors = $errors + 1
    set errors = "$&errors"
  end

* measure the delay of every decision after the first, each of which toggles dec
  if k > 0
    let tdec = -1
    meas tran tdec when v(dec)=$&vh cross=1 td=$&trise
    if tdec < 0
      set failed = 1
    else
      let delay = (tdec - trise)*1e9
      echo "decision $&k: $&delay ns"
      if delay > worst
        let worst = delay
      end
    end
  end
  let k = k + 1
end

* take the reset-phase current once the precharge has finished
let ilow = 1
meas tran ilow avg i(vdd) from=330n to=339n
let ilow_ua = -ilow*1e6

if $failed = 1
  echo "a measurement failed"
  echo "delay_ns = failed"
  quit 1
end
echo "delay_ns = $&worst"
echo "errors = $errors"
echo "idle_ua = $&ilow_ua"
quit 0
.endc

.end
