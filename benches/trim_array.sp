Fine trim array alone at every code, charge into ap and an
* The array is drawn only inside the core, so this bench reads its schematic.
.include $ROOT/cells/rcf_trim.spice
.include $ROOT/cells/rcf_bias.spice

* supply and bias, the array on its own supply for its current
vsupply vdd 0 {vdd}
vtrim vdd_trim 0 {vdd}
xbias vdd ibias vicm vocm vdd 0 rcf_bias

* bench clock as in the core, one drive period is 32 ring cycles
.param cycle=62.5n
.param edge=100p
.param period={32*cycle}
.param start={33*cycle}
vdrv drv_src 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})

* step the offset-binary code by one at every rising drive edge, from 0 to 511
vcnt0 cnt0 0 pulse(0 1 {start+period} {edge} {edge} {period-edge} {2*period})
vcnt1 cnt1 0 pulse(0 1 {start+2*period} {edge} {edge} {2*period-edge} {4*period})
vcnt2 cnt2 0 pulse(0 1 {start+4*period} {edge} {edge} {4*period-edge} {8*period})
vcnt3 cnt3 0 pulse(0 1 {start+8*period} {edge} {edge} {8*period-edge} {16*period})
vcnt4 cnt4 0 pulse(0 1 {start+16*period} {edge} {edge} {16*period-edge} {32*period})
vcnt5 cnt5 0 pulse(0 1 {start+32*period} {edge} {edge} {32*period-edge} {64*period})
vcnt6 cnt6 0 pulse(0 1 {start+64*period} {edge} {edge} {64*period-edge} {128*period})
vcnt7 cnt7 0 pulse(0 1 {start+128*period} {edge} {edge} {128*period-edge} {256*period})
vcnt8 cnt8 0 pulse(0 1 {start+256*period} {edge} {edge} {256*period-edge} {512*period})
vrun run 0 pwl(0 0 {start} 0 {start+edge} 1)

* lines: the half pattern until the first drive edge, then drv where the bit is 1 and its
* complement where it is 0, each through a kit buffer as from the controller
.func line(bit, half) {vdd*(v(run)*(bit*v(drv_src)/vdd + (1-bit)*(1-v(drv_src)/vdd)) + (1-v(run))*half)}
btf0 tf0_src 0 v={line(v(cnt0), 0)}
btf1 tf1_src 0 v={line(v(cnt1), 0)}
btf2 tf2_src 0 v={line(v(cnt2), 0)}
btf3 tf3_src 0 v={line(v(cnt3), 0)}
btf4 tf4_src 0 v={line(v(cnt4), 0)}
btf5 tf5_src 0 v={line(v(cnt5), 0)}
btf6 tf6_src 0 v={line(v(cnt6), 0)}
btf7 tf7_src 0 v={line(v(cnt7), 0)}
btf8 tf8_src 0 v={line(v(cnt8), 1)}
xbtf0 tf0 tf0_src vdd 0 sg13g2_buf_2
xbtf1 tf1 tf1_src vdd 0 sg13g2_buf_2
xbtf2 tf2 tf2_src vdd 0 sg13g2_buf_2
xbtf3 tf3 tf3_src vdd 0 sg13g2_buf_2
xbtf4 tf4 tf4_src vdd 0 sg13g2_buf_2
xbtf5 tf5 tf5_src vdd 0 sg13g2_buf_2
xbtf6 tf6 tf6_src vdd 0 sg13g2_buf_2
xbtf7 tf7 tf7_src vdd 0 sg13g2_buf_2
xbtf8 tf8 tf8_src vdd 0 sg13g2_buf_2
vtrst trst_src 0 pwl(0 {vdd} {24*cycle} {vdd} {24*cycle+edge} 0)
xbtrst trst trst_src vdd 0 sg13g2_buf_2

* array, its demodulator inputs held at vicm through 2 kOhm, about the demodulator switch
* and the summing node together
xtrim tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst ap an vocm vdd_trim 0 rcf_trim
rap ap gp 2k
ran an gn 2k
vgp gp 0 {vdd/6}
vgn gn 0 {vdd/6}

* count the charge into ap and an (1 V a picocoulomb) and from the array's supply (1 V a
* nanocoulomb), scaled so that the counting nodes lie well above the voltage tolerance
bqp qp 0 i={-i(vgp)}
bqn qn 0 i={-i(vgn)}
bqs qs 0 i={i(vtrim)}
cqp qp 0 1p
cqn qn 0 1p
cqs qs 0 1n

.csparam stop_time={start+512*period+cycle}
.csparam supply={vdd}
.option method=gear reltol=1e-4 rshunt=1e12
.save v(qp) v(qn) v(qs) v(xtrim.tp) v(xtrim.tn) v(vocm)
.control
set numdgt=12
tran 200n $&stop_time
wrdata trim_array_wave.txt v(qp) v(qn) v(qs) v(xtrim.tp) v(xtrim.tn)
echo "# trim array" > trim_array_data.txt
print supply >> trim_array_data.txt
.endc
.end
