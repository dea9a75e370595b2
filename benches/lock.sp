Lock error of the core from its drift at two bench-clock frequencies
.include $ROOT/cells/rcf_core.spice
.include $ROOT/cells/rcf_bias.spice

* trim codes, nominal unless a run sets them
.param trim_coarse=13 trim_fine=0
.csparam coarse_code={trim_coarse}

* Centre the bracket on the model null moved by null_shift, for runs whose fine code
* moves the null away from the model
.param null_shift=0 bracket=0.02
.csparam bracket_shift={null_shift}
.csparam bracket_width={bracket}

* supply and bias
vsupply vdd 0 {vdd}
xbias vdd ibias vicm vocm vdd 0 rcf_bias

* bench clock, one drive period is 32 ring cycles
.param cycle=62.5n
.param edge=100p

* Shift ref against drv by ref_skew, the controller's routed skew bound
.param ref_skew=0
vdrv drv_src 0 pulse(0 {vdd} {cycle} {edge} {edge} {16*cycle-edge} {32*cycle})
vref ref_src 0 pulse(0 {vdd} {5*cycle+ref_skew} {edge} {edge} {16*cycle-edge} {32*cycle})
vchop chop_src 0 pulse(0 {vdd} {11*cycle} {edge} {edge} {32*cycle-edge} {64*cycle})
vrst rst_src 0 pwl(0 {vdd} {33*cycle} {vdd} {33*cycle+edge} 0)
xbdrv drv drv_src vdd 0 sg13g2_buf_2
xbref ref ref_src vdd 0 sg13g2_buf_2
xbchop chop chop_src vdd 0 sg13g2_buf_2
xbrst rst rst_src vdd 0 sg13g2_buf_2
.include $ROOT/benches/include/trim_lines.spice

* core, each output loaded by 1.3 pF in place of the ring's sample-and-hold and the comparator
xcore drv ref chop rst tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst outp outn ibias vicm vocm
+ vdd vdd 0 rcf_core
xloadp outp 0 cparasitic c=1.3p
xloadn outn 0 cparasitic c=1.3p

* Tighten reltol, because the default of 1e-3 moved the null by 0.1 %
* Gear, because the trapezoidal rule rang on the bias's static en_b node and stopped runs at
* fast_cold with "timestep too small", even with xmu=0.49; gear moved the null by under 0.02 %.
* rshunt 100 GOhm from every node (12 pA at most), because gear alone still stopped mismatch
* sample 28 at typ 2.38 us in on the same node, and on the core with the trim 1 TOhm still
* stopped sample 23 at 1.34 us; at 100 GOhm that run completes, and its lock error moves by
* 0.013 % against 10 GOhm.
.option method=gear reltol=1e-4 rshunt=1e11
.control
set numdgt=12
echo "# lock bench samples" > lock_data.txt

* read this run's filter resistors and capacitors
* An extracted core numbers its devices, so each side is found by its
* connections in the expanded netlist: the segments from x to the driver,
* and the cap_cmim units from x and from the coarse code's bank bits to the
* demodulator input.
op
listing e > filter_listing.txt
let code = coarse_code
set code = "$&code"
shell PYTHONPATH=$ROOT python3 -m ribclock.filter_parts filter_listing.txt xcore filter_parts.ngs $code
source filter_parts.ngs
print rp rn cp cn >> lock_data.txt

* bracket the null either side of 4.875 RC
let period = 4.875 * (rp * cp + rn * cn) / 2 / (1 + bracket_shift)
set period = "$&period"
foreach direction -1 1
  let cycle_now = $period * (1 + $direction * bracket_width) / 32
  set cycle_now = "$&cycle_now"
  alterparam cycle = $cycle_now
  reset
  * Stop one cycle after the last sample. A 5 ns step limit in place of 2 ns: between the
  * drive edges the integrator ramps smoothly, and the edges set their own steps. At typ it ran
  * mismatch sample 25 in 30 % less time and moved its lock error by +0.003 %. 10 ns ran 40 %
  * faster but stopped that sample with "timestep too small" on the bias's enable node, and
  * 20 ns moved the lock error by 0.045 %.
  let stop_time = (33 + 64 + 15) * $cycle_now
  tran 5n $&stop_time
  let ring = 1 / $cycle_now
  print ring >> lock_data.txt
  let vdiff = v(outp) - v(outn)
  set sample_index = 0
  repeat 2
    let sample_time = (33 + 64 * $sample_index + 14) * $cycle_now
    let sample = -1e9
    meas tran sample find vdiff at=$&sample_time
    print sample_time sample >> lock_data.txt
    let next = $sample_index + 1
    set sample_index = "$&next"
  end
end
.endc
.end
