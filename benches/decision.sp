Search decisions of the core and comparator on a bench clock

* trim codes, nominal unless a run sets them
.param trim_coarse=13 trim_fine=0
.csparam coarse_code={trim_coarse}

* supply and bias
vsupply vdd 0 {vdd}
xbias vdd ibias vicm vocm vdd 0 rcf_bias

* bench clock with the controller's four search windows, cycles counted from the first drive edge
* rst falls in drive phases 25, 59, 93 and 127, each window integrates 32 cycles to its strobe,
* and rst is high for the one cycle after the strobe. chop is high in phases 10 to 41 of each
* 64, so every window holds its two ref edges on either side of one chop edge, two windows a
* rising one and two a falling one.
.param cycle=62.5n
.param edge=100p
vdrv drv_src 0 pulse(0 {vdd} {cycle} {edge} {edge} {16*cycle-edge} {32*cycle})
vref ref_src 0 pulse(0 {vdd} {5*cycle} {edge} {edge} {16*cycle-edge} {32*cycle})
vchop chop_src 0 pulse(0 {vdd} {11*cycle} {edge} {edge} {32*cycle-edge} {64*cycle})
vrst rst_src 0 pwl(0 {vdd} {26*cycle} {vdd} {26*cycle+edge} 0 {59*cycle} 0 {59*cycle+edge} {vdd}
+ {60*cycle} {vdd} {60*cycle+edge} 0 {93*cycle} 0 {93*cycle+edge} {vdd}
+ {94*cycle} {vdd} {94*cycle+edge} 0 {127*cycle} 0 {127*cycle+edge} {vdd}
+ {128*cycle} {vdd} {128*cycle+edge} 0 {161*cycle} 0 {161*cycle+edge} {vdd})
vcmp cmp_src 0 pulse(0 {vdd} {58*cycle} {edge} {edge} {cycle-edge} {34*cycle})
xbdrv drv drv_src vdd 0 sg13g2_buf_2
xbref ref ref_src vdd 0 sg13g2_buf_2
xbchop chop chop_src vdd 0 sg13g2_buf_2
xbrst rst rst_src vdd 0 sg13g2_buf_2
xbcmp cmp_clk cmp_src vdd 0 sg13g2_buf_2
.include $ROOT/benches/include/trim_lines.spice

* core and comparator, each output also loaded by 1.3 pF in place of the ring's sample-and-hold
xcore drv ref chop rst tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst outp outn ibias vicm vocm
+ vdd vdd 0 rcf_core
xloadp outp 0 cparasitic c=1.3p
xloadn outn 0 cparasitic c=1.3p
xcomp outp outn cmp_clk dec vdd 0 rcf_comp
xloaddec dec_buf dec vdd 0 sg13g2_buf_1

* Gear, because the trapezoidal rule rang on the bias's static en_b node and stopped three of
* the four runs at fast_cold with "timestep too small"; gear moved the strobes by under 0.2 mV.
* rshunt 1 TOhm from every node (1.2 pA at most), as in the lock bench, where gear alone still
* stopped one mismatch sample on the same node.
.option method=gear reltol=1e-4 rshunt=1e12
.control
set numdgt=12
echo "# decision bench" > decision_data.txt

* read this run's filter resistors and capacitors
op
listing e > filter_listing.txt
let code = coarse_code
set code = "$&code"
shell PYTHONPATH=$ROOT python3 -m ribclock.filter_parts filter_listing.txt xcore filter_parts.ngs $code
source filter_parts.ngs
print rp rn cp cn >> decision_data.txt

* offsets of half and a quarter of a 3 % coarse step either side of the model null
* 3 % is the smallest step between the two codes that bracket the null in the code scans,
* rounded down, so no search near a null has an easier decision.
let step = 0.03
print step >> decision_data.txt
let period = 4.875 * (rp * cp + rn * cn) / 2
set period = "$&period"
foreach offset 0.015 -0.015 0.0075 -0.0075
  let cycle_now = $period / (1 + $offset) / 32
  set cycle_now = "$&cycle_now"
  alterparam cycle = $cycle_now
  reset
  * A 10 ns step limit in place of 2 ns: it ran 29 % faster at typ and moved every strobe by
  * under 0.2 mV, the decisions unchanged; every corner completes with it.
  let stop_time = 162 * $cycle_now
  tran 10n $&stop_time
  let offset = $offset
  print offset >> decision_data.txt

* integrator output at each strobe, and the latched decision half a cycle later
  let vdiff = v(outp) - v(outn)
  let vhalf = v(vdd)[0] / 2
  foreach strobe 58 92 126 160
    let strobe_time = $strobe * $cycle_now
    let read_time = ($strobe + 0.5) * $cycle_now
    let strobe_v = -1e9
    let dec_v = -1e9
    meas tran strobe_v find vdiff at=$&strobe_time
    meas tran dec_v find v(dec) at=$&read_time
    let strobe_mv = strobe_v * 1e3
    let decision = dec_v gt vhalf
    print strobe_mv decision >> decision_data.txt
  end
end
.endc
.end
