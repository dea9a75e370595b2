Input-referred current noise of the core in one static phase
.include $ROOT/cells/rcf_core.spice
.include $ROOT/cells/rcf_bias.spice

* supply and bias
vsupply vdd 0 {vdd}
xbias vdd ibias vicm vocm vdd 0 rcf_bias

* controller levels of one phase: drive high, reference straight, chopper low, integrating
vdrv drv_src 0 {vdd}
vref ref_src 0 {vdd}
vchop chop_src 0 0
vrst rst_src 0 0
xbdrv drv drv_src vdd 0 sg13g2_buf_2
xbref ref ref_src vdd 0 sg13g2_buf_2
xbchop chop chop_src vdd 0 sg13g2_buf_2
xbrst rst rst_src vdd 0 sg13g2_buf_2

* trim lines at the start of a run: nominal coarse code, fine lines in the half pattern
.param trim_coarse=13 trim_fine=0 cycle=62.5n edge=100p
.csparam coarse_code={trim_coarse}
.include $ROOT/benches/include/trim_lines.spice

* core, each output loaded by 1.3 pF in place of the ring's sample-and-hold and the comparator
xcore drv ref chop rst tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst outp outn ibias vicm vocm
+ vdd vdd 0 rcf_core
xloadp outp 0 cparasitic c=1.3p
xloadn outn 0 cparasitic c=1.3p

* DC feedback around the held integrator for its operating point
* With no DC path across the integrating capacitors the outputs sat wherever microvolts of
* input offset put them, 51 to 85 mV apart at two corners. 1 GOhm across each capacitor fixes
* the operating point, puts its pole near 20 Hz, far below the drive harmonics, and adds a
* current noise 250 times below that of the 4 MOhm summing-node resistors.
rdcp outp xcore.sn 1g
rdcn outn xcore.sp 1g

* noise input between the summing nodes
* It carries no DC current and only names the input that the noise is referred to. A current
* of this source stands for a demodulated current of the same size into each side.
iin xcore.sp xcore.sn dc 0 ac 1

* single resistors for the noise check, one segment of each kind in the filter
iprobe_rppd 0 r_rppd dc 0 ac 1
xcheck_rppd r_rppd 0 0 rppd w=0.5u l=29.63u
iprobe_rhigh 0 r_rhigh dc 0 ac 1
xcheck_rhigh r_rhigh 0 0 rhigh w=0.5u l=1.775u

* rshunt 1 TOhm from every node, because the operating point failed at slow_cold once the
* core had floating coarse-bank nodes; its current noise is about 500 times below that of
* the 4 MOhm summing-node resistors.
.option rshunt=1e12
.control
set numdgt=12
set wr_singlescale
set wr_vecnames

* operating point of the held phase
op
let output_common = (v(outp) + v(outn)) / 2
let output_difference = v(outp) - v(outn)
print output_common output_difference > noise_reference_op.txt

* read this run's filter resistors and capacitors
listing e > filter_listing.txt
let code = coarse_code
set code = "$&code"
shell PYTHONPATH=$ROOT python3 -m ribclock.filter_parts filter_listing.txt xcore filter_parts.ngs $code
source filter_parts.ngs
print rp rn cp cn > noise_filter.txt

* input-referred current with the share of each device, low band and drive harmonics
noise v(outp,outn) iin dec 5 1 10k 1
setplot previous
wrdata noise_low.txt all
noise v(outp,outn) iin dec 20 200k 30meg 1
setplot previous
wrdata noise_high.txt all

* differential summing-node voltage over the chopper harmonics
noise v(xcore.sp,xcore.sn) iin dec 20 200k 30meg
setplot previous
wrdata noise_summing.txt onoise_spectrum

* resistance and noise density of the check resistors at 100 kHz
ac lin 1 100k 100k
let r_rppd = mag(v(r_rppd))
let r_rhigh = mag(v(r_rhigh))
print r_rppd r_rhigh > noise_resistors.txt
noise v(r_rppd) iprobe_rppd dec 1 100k 1meg
setplot previous
let density_rppd = onoise_spectrum[0]
print density_rppd >> noise_resistors.txt
noise v(r_rhigh) iprobe_rhigh dec 1 100k 1meg
setplot previous
let density_rhigh = onoise_spectrum[0]
print density_rhigh >> noise_resistors.txt
.endc
.end
