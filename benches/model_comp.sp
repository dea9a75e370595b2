Comparator input offset, polarity and decision delay on clocked input steps
* Each run strobes the comparator twice: first on a large input that sets dec, then
* on the input under test, which arrives during the reset phase between the strobes.
.param vcm={vdd/2}
.param vfirst=-0.02 vtest=0.02

* supply
vsupply vdd 0 {vdd}

* integrator outputs, differential input vfirst then vtest
vp inps 0 pwl(0 {vcm+vfirst/2} 42n {vcm+vfirst/2} 43n {vcm+vtest/2})
vn inns 0 pwl(0 {vcm-vfirst/2} 42n {vcm-vfirst/2} 43n {vcm-vtest/2})
rp inps inp 500
rn inns inn 500
cp inp 0 5p
cn inn 0 5p

* comparator clock, rising at 20 ns and 60 ns
vclk clks 0 pulse(0 {vdd} 20n 150p 150p 19.85n 40n)
rclk clks clk 200

xcomp inp inn clk dec vdd 0 rcf_comp
xload dec_buf dec vdd 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.control
set numdgt=12
echo "# model comparator" > comp_data.txt
let vsup = @vsupply[dc]
let half_value = vsup / 2
set half = "$&half_value"
set large = 0.02
set low = -0.02
set high = 0.02

* decide both large inputs, which give the polarity
foreach sign 1 -1
  let vtest = $sign * $large
  let vfirst = -vtest
  alterparam vtest = $&vtest
  alterparam vfirst = $&vfirst
  reset
  tran 20p 100n
  let dec_first = -1
  let dec_second = -1
  meas tran dec_first find v(dec) at=55n
  meas tran dec_second find v(dec) at=95n
  let large_input = vtest
  let first_decision = dec_first gt $half
  let second_decision = dec_second gt $half
  print large_input first_decision second_decision >> comp_data.txt
  if $sign = 1
    set decision_high = "$&second_decision"
  end
end

* bisect for the input at which the decision turns
repeat 14
  let vtest = ($low + $high) / 2
  let vfirst = -$large
  if vtest < 0
    let vfirst = $large
  end
  alterparam vtest = $&vtest
  alterparam vfirst = $&vfirst
  reset
  tran 20p 100n
  let dec_second = -1
  meas tran dec_second find v(dec) at=95n
  let decision = dec_second gt $half
  if decision = $decision_high
    set high = "$&vtest"
  else
    set low = "$&vtest"
  end
end
let offset = ($low + $high) / 2
print offset >> comp_data.txt
set offset = "$&offset"

* time the decision 1 mV either side of the offset, from a dec set the other way
foreach overdrive 0.001 -0.001
  let vtest = $offset + ($overdrive)
  let vfirst = $offset - 20 * ($overdrive)
  alterparam vtest = $&vtest
  alterparam vfirst = $&vfirst
  reset
  tran 20p 100n
  let tclock = -1
  let tdecision = -1
  meas tran tclock when v(clk)=$half rise=2
  meas tran tdecision when v(dec)=$half cross=1 td=60n
  let small_input = vtest
  let delay = tdecision - tclock
  print small_input delay >> comp_data.txt
end
quit 0
.endc
.end
