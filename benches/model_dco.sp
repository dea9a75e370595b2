Ring frequency of the DCO at a list of coarse codes and differential tunes
* The model bench writes the point list below. Each point is a code and a tune
* (outp - outn), which the top level applies as vtp = outn and vtn = outp.
.param tune_diff=0
.param bit0=0 bit1=0 bit2=0 bit3=0

* supply
vsupply vdd 0 {vdd}

* integrator outputs about vocm, through the OTA's closed-loop output resistance
vtp tps 0 {vdd/2-tune_diff/2}
vtn tns 0 {vdd/2+tune_diff/2}
rtp tps vtp 1k
rtn tns vtn 1k

* controller outputs, hold tracking, ring enabled after the operating point
vhold holds 0 {vdd}
ven ens 0 pwl(0 0 10n 0 10.2n {vdd})
vc0 c0s 0 {bit0}
vc1 c1s 0 {bit1}
vc2 c2s 0 {bit2}
vc3 c3s 0 {bit3}
rhold holds hold 200
ren ens en 200
rc0 c0s c0 200
rc1 c1s c1 200
rc2 c2s c2 200
rc3 c3s c3 200

* ring, loaded by the controller's clock input
xdco vtp vtn hold c0 c1 c2 c3 en clk vdd 0 rcf_dco
xload clk_buf clk vdd 0 sg13g2_buf_1

.option method=trap
.control
set numdgt=12
set points = ( 0 0 )
echo "# model dco points" > dco_data.txt
let vsup = @vsupply[dc]
let half = vsup / 2
set vsup = "$&vsup"
set half = "$&half"
set code = -1
foreach value $points
  if $code < 0
    set code = $value
    continue
  end
  let bit0 = $vsup * ($code - 2 * floor($code / 2))
  let bit1 = $vsup * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = $vsup * (floor($code / 4) - 2 * floor($code / 8))
  let bit3 = $vsup * floor($code / 8)
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  alterparam bit3 = $&bit3
  alterparam tune_diff = $value
  reset

* time ten cycles once the varactor followers have settled
* The followers take about 0.7 us at slow_cold, so the count starts at 1.5 us, and
* the two halves of the count must agree.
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
    echo "ring did not oscillate at code $code, tune $value V"
    quit 1
  end
  let drift = (tmiddle - tstart) / (tstop - tmiddle) - 1
  if abs(drift) > 0.01
    echo "ring not settled at code $code, tune $value V"
    quit 1
  end
  let code = $code
  let tune = $value
  let ring = 10 / (tstop - tstart)
  print code tune ring >> dco_data.txt
  set code = -1
end
quit 0
.endc
.end
