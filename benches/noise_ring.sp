Output noise and slew of one ring stage of the DCO
.include $ROOT/cells/rcf_dco.spice

* stage 2 of rcf_dco with its bank, varactors, followers and loads
* The ring has no stable operating point, and ngspice does not find its balance, so the stage
* is copied here with the devices, names and nodes of rcf_dco. tests/test_noise.py checks the
* copy against the cell.
.subckt noise_ring_stage n1 n2 hp hn s0 s1 s2 s3 c0b c1b c2b c3b ent enb vdd vss
XI2N a2 n1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XI2P a2 n1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=7.08u pd=7.08u
XR2 a2 n2 vss rppd w=0.5u l=157u
XCW2 n2 vss cparasitic c=10f
XB20N n2 s0 b20 vss sg13_lv_nmos w=0.18u l=0.13u ng=1 as=0.0612p ad=0.0612p ps=1.04u pd=1.04u
XB20P n2 c0b b20 vdd sg13_lv_pmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
XB20C b20 vss cap_cmim w=2.5u l=2.5u
XB21N n2 s1 b21 vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
XB21P n2 c1b b21 vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
XB21C b21 vss cap_cmim w=2.5u l=2.5u m=2
XB22N n2 s2 b22 vss sg13_lv_nmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
XB22P n2 c2b b22 vdd sg13_lv_pmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XB22C b22 vss cap_cmim w=2.5u l=2.5u m=4
XB23N n2 s3 b23 vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XB23P n2 c3b b23 vdd sg13_lv_pmos w=2.88u l=0.13u ng=1 as=0.978p ad=0.978p ps=6.46u pd=6.46u
XB23C b23 vss cap_cmim w=2.5u l=2.5u m=8
XV2P vp n2 vp vss sg13_lv_nmos w=8.4u l=1.5u ng=2 as=2.856p ad=1.596p ps=18.16u pd=9.16u
XV2N vn n2 vn vdd sg13_lv_pmos w=8.4u l=1.5u ng=2 as=2.856p ad=1.596p ps=18.16u pd=9.16u
XFP vdd hp vp vss sg13_lv_nmos w=20u l=0.5u ng=4 as=3.4p ad=3.4p ps=28.8u pd=28.8u
XRFP vp fp vss rhigh w=0.5u l=80u
XSFP fp ent vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCVP vp vss cap_cmim w=36.5u l=36.5u
XFN vss hn vn vn sg13_lv_pmos w=80u l=0.25u ng=16 as=13.6p ad=13.6p ps=115u pd=115u
XRFN fn vn vss rhigh w=0.5u l=30u
XSFN fn enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCVN vn vss cap_cmim w=36.5u l=36.5u
XI3N a3 n2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XI3P a3 n2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=7.08u pd=7.08u
XR3 a3 n3 vss rppd w=0.5u l=157u
XCW3 n3 vss cparasitic c=10f
XO1N o1 a2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XO1P o1 a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends noise_ring_stage

.param code=8
.param bit0={vdd*(code-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit3={vdd*floor(code/8)}

* supply
vsupply vdd 0 dc {vdd} ac 1

* integrator outputs at mid tune, closed-loop output resistance of the OTA
vtps vtps 0 {vdd/2}
vtns vtns 0 {vdd/2}
rtp vtps vtp 1k
rtn vtns vtn 1k
ctp vtp 0 1p
ctn vtn 0 1p

* controller levels, hold tracking, enable at 50 ns
vhold holds 0 {vdd}
ven ens 0 pwl(0 0 50n 0 50.15n {vdd})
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

* running ring and controller load
xd vtp vtn hold c0 c1 c2 c3 en clk vdd 0 rcf_dco
cclk clk 0 10f

* stage copy, code and enable levels as the cell's buffers give them
vs0 s0s 0 {bit0}
vs1 s1s 0 {bit1}
vs2 s2s 0 {bit2}
vs3 s3s 0 {bit3}
vb0 c0bs 0 {vdd-bit0}
vb1 c1bs 0 {vdd-bit1}
vb2 c2bs 0 {vdd-bit2}
vb3 c3bs 0 {vdd-bit3}
vent ents 0 {vdd}
venb enbs 0 0
rs0 s0s s0 200
rs1 s1s s1 200
rs2 s2s s2 200
rs3 s3s s3 200
rb0 c0bs c0b 200
rb1 c1bs c1b 200
rb2 c2bs c2b 200
rb3 c3bs c3b 200
rent ents ent 200
renb enbs enb 200
xstage stage_in stage_out vtp vtn s0 s1 s2 s3 c0b c1b c2b c3b ent enb vdd 0 noise_ring_stage

* bias the stage at its switching point
* A source sets the input through a resistor, and the capacitor holds the input still above a
* few kilohertz, so the noise at the output is that of the stage alone. The control section
* finds the switching point with a DC sweep, because a DC feedback from the output did not
* converge at fast_cold.
vbias stage_bias 0 {vdd/2}
rbias stage_bias stage_in 1meg
cbias stage_in 0 1n

* Give every node 1 GOhm to ground, because the unselected bank capacitors float behind their
* open switches and the stage's operating point failed at typ and fast_cold without it.
.option method=gear reltol=1e-4 rshunt=1e9

.control
set numdgt=12
set wr_singlescale
set wr_vecnames

* stage at its switching point
dc vbias 0.2 1 1m
let trip = -1
meas dc trip when v(stage_out)=v(stage_in)
set trip = "$&trip"
alter vbias dc=$trip
op
let stage_input = v(stage_in)
let stage_output = v(stage_out)
print stage_input stage_output > noise_ring_op.txt

* output noise of the stage
noise v(stage_out) vsupply dec 20 100k 10g
setplot previous
wrdata noise_ring.txt onoise_spectrum

* running ring, slew of n2 where it crosses the switching point
save v(xd.n2)
tran 50p 1.3u
let slope = deriv(v(xd.n2))
let slew_rise = -1
let slew_fall = -1
let period = -1
meas tran slew_rise find slope when v(xd.n2)=$trip rise=10
meas tran slew_fall find slope when v(xd.n2)=$trip fall=10
meas tran period trig v(xd.n2) val=$trip rise=10 targ v(xd.n2) val=$trip rise=11
print slew_rise slew_fall period > noise_ring_slew.txt
.endc
.end
