Integrator OTA loop stability in the analog top

* injection and probe nodes
* ribclock/stability.py breaks both loops inside a copy of the core and ties them to these nodes.
.global brk_dp brk_dn brk_cm brk_rp brk_rn brk_rc brk_fp brk_fn brk_fc brk_sp brk_sn

* supply and bias
vsupply vdd 0 {vdd}
xbias vdd ibias vicm vocm vdd 0 rcf_bias

* static controls through kit buffers
* drv low, ref high, rst low and the trim lines at coarse 13, fine 0 as they stand while drv is
* low; the control section sets chop and hold
.param trim_coarse=13
.csparam supply={vdd}
vdrv drv_src 0 0
vref ref_src 0 {vdd}
vchop chop_src 0 0
vrst rst_src 0 0
vhold hold_src 0 {vdd}
vclk clk_src 0 0
vtrst trst_src 0 0
vfine_low fine_low 0 0
vfine_high fine_high 0 {vdd}
xbdrv drv drv_src vdd 0 sg13g2_buf_2
xbref ref ref_src vdd 0 sg13g2_buf_2
xbchop chop chop_src vdd 0 sg13g2_buf_2
xbrst rst rst_src vdd 0 sg13g2_buf_2
xbhold hold hold_src vdd 0 sg13g2_buf_2
xbclk cmp_clk clk_src vdd 0 sg13g2_buf_2
xbtrst trst trst_src vdd 0 sg13g2_buf_2
xbtf8 tf8 fine_low vdd 0 sg13g2_buf_2
xbtf7 tf7 fine_high vdd 0 sg13g2_buf_2
xbtf6 tf6 fine_high vdd 0 sg13g2_buf_2
xbtf5 tf5 fine_high vdd 0 sg13g2_buf_2
xbtf4 tf4 fine_high vdd 0 sg13g2_buf_2
xbtf3 tf3 fine_high vdd 0 sg13g2_buf_2
xbtf2 tf2 fine_high vdd 0 sg13g2_buf_2
xbtf1 tf1 fine_high vdd 0 sg13g2_buf_2
xbtf0 tf0 fine_high vdd 0 sg13g2_buf_2
.param coarse_bit0={trim_coarse - 2*floor(trim_coarse/2)}
.param coarse_bit1={floor(trim_coarse/2) - 2*floor(trim_coarse/4)}
.param coarse_bit2={floor(trim_coarse/4) - 2*floor(trim_coarse/8)}
.param coarse_bit3={floor(trim_coarse/8) - 2*floor(trim_coarse/16)}
.param coarse_bit4={floor(trim_coarse/16)}
vtc0 tc0_src 0 {vdd*coarse_bit0}
vtc1 tc1_src 0 {vdd*coarse_bit1}
vtc2 tc2_src 0 {vdd*coarse_bit2}
vtc3 tc3_src 0 {vdd*coarse_bit3}
vtc4 tc4_src 0 {vdd*coarse_bit4}
xbtc0 tc0 tc0_src vdd 0 sg13g2_buf_2
xbtc1 tc1 tc1_src vdd 0 sg13g2_buf_2
xbtc2 tc2 tc2_src vdd 0 sg13g2_buf_2
xbtc3 tc3 tc3_src vdd 0 sg13g2_buf_2
xbtc4 tc4 tc4_src vdd 0 sg13g2_buf_2

* ring code 8, ring stopped
* Hold the ring's enable low, because with the ring running ngspice finds no operating point
* at typ. Its followers are then off too, which moves the margin by 0.1 deg at slow_hot, where
* both converge.
vcode_low code_low 0 0
vcode_high code_high 0 {vdd}
vring ring_src 0 0
xbc3 c3 code_high vdd 0 sg13g2_buf_2
xbc2 c2 code_low vdd 0 sg13g2_buf_2
xbc1 c1 code_low vdd 0 sg13g2_buf_2
xbc0 c0 code_low vdd 0 sg13g2_buf_2
xbring ring_en ring_src vdd 0 sg13g2_buf_2

* analog top: core, comparator and ring as the top level wires them
xcore drv ref chop rst tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst outp outn ibias vicm vocm
+ vdd vdd 0 rcf_core
xcomp outp outn cmp_clk dec vdd 0 rcf_comp
xdco outn outp hold c0 c1 c2 c3 ring_en clk vdd 0 rcf_dco

* injection sources
vbrk_dp brk_dp 0 dc 0 ac 0
vbrk_dn brk_dn 0 dc 0 ac 0
vbrk_cm brk_cm 0 dc 0 ac 0

* Shunt every node with 10 GOhm, because with 1 TOhm or none ngspice fails gmin and source
* stepping at typ and -40 C and falls back to a pseudo-transient, which does not reach the
* integrator's DC point
.option method=gear reltol=1e-4 rshunt=1e10

.control
set numdgt=9
set wr_singlescale
set wr_vecnames
let failed = 0

foreach hold 1 0
  foreach chop 0 1
    if $hold = 1
      alter vhold dc = $&supply
    else
      alter vhold dc = 0
    end
    if $chop = 1
      alter vchop dc = $&supply
    else
      alter vchop dc = 0
    end

* operating point
    alter vbrk_dp acmag = 0
    alter vbrk_dn acmag = 0
    alter vbrk_cm acmag = 0
    op
    echo "state_h{$hold}c{$chop}_outp = $&v(outp)"
    echo "state_h{$hold}c{$chop}_outn = $&v(outn)"
    echo "state_h{$hold}c{$chop}_vocm = $&v(vocm)"
    echo "state_h{$hold}c{$chop}_sp = $&v(brk_sp)"
    echo "state_h{$hold}c{$chop}_sn = $&v(brk_sn)"
    echo "state_h{$hold}c{$chop}_vicm = $&v(vicm)"

* differential loop, injected in antiphase at the input pair's gates
    alter vbrk_dp acmag = 0.5
    alter vbrk_dn acmag = 0.5
    alter @vbrk_dn[acphase] = 180
    ac dec 40 0.1 3g
    let ret = v(brk_rp) - v(brk_rn)
    let drive = v(brk_fp) - v(brk_fn)
    let tre = real(-ret / drive)
    let tim = imag(-ret / drive)
    wrdata dm_h{$hold}c{$chop}.txt tre tim

* common-mode loop, injected at the gates of the CMFB-driven top sources
    alter vbrk_dp acmag = 0
    alter vbrk_dn acmag = 0
    alter @vbrk_dn[acphase] = 0
    alter vbrk_cm acmag = 1
    ac dec 40 0.1 3g
    let tre = real(-v(brk_rc) / v(brk_fc))
    let tim = imag(-v(brk_rc) / v(brk_fc))
    wrdata cm_h{$hold}c{$chop}.txt tre tim
  end
end
echo "ota_stb: done"
.endc
.end
