* RC filter with antiphase drivers
.subckt rcf_filter drv ap an vdd vss

* buffer drv
* Keep this chain equal to the demodulator's, because a drive edge that moves against the reference edge moves the null.
XI1N drvb drv vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on the controller output
XI1P drvb drv vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 times the NMOS for equal edges

* true branch
XT2N mid_p drvb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; fanout of four
XT2P mid_p drvb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; fanout of four
XT3N pre_p mid_p vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; fanout of four into the driver
XT3P pre_p mid_p vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; fanout of four into the driver

* complement branch, pass gate in place of an inverter
XC2N drvb vdd mid_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the delay of XT2N
XC2P drvb vss mid_n vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; matches the delay of XT2P
XC3N pre_n mid_n vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; same as XT3N
XC3P pre_n mid_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; same as XT3P

* align the two branches
XK1N mid_n mid_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, only pulls the edges together
XK1P mid_n mid_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weak, only pulls the edges together
XK2N mid_p mid_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, only pulls the edges together
XK2P mid_p mid_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weak, only pulls the edges together

* drive the resistors
XDPN out_p pre_p vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 34 ohm at slow_cold, 0.04 % of R
XDPP out_p pre_p vdd vdd sg13_lv_pmos w=72u l=0.13u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u ; 36 ohm at slow_cold, equal to the NMOS
XDNN out_n pre_n vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; same as XDPN
XDNP out_n pre_n vdd vdd sg13_lv_pmos w=72u l=0.13u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u ; same as XDPP

* filter resistors
* The rhigh segment cancels the first-order temperature coefficient of the rppd, and
* sits on the driver side so that its body loads the driver rather than x.
XHP out_p mp vss rhigh w=0.5e-6 l=1.775e-6 ; 6.07 kohm at 27 C, 7.5 % of R, -2300 ppm/K against +170
XHN out_n mn vss rhigh w=0.5e-6 l=1.775e-6 ; same as XHP
* Five segments a side are interdigitated with the other side's in layout, and each
* pair of extra heads is paid for in the segment length.
XRP1 mp rp1 vss rppd w=0.5e-6 l=29.63e-6 ; 75.93 kohm in five, 82.0 kohm with XHP, narrow for little body on x
XRP2 rp1 rp2 vss rppd w=0.5e-6 l=29.63e-6 ; same as XRP1
XRP3 rp2 rp3 vss rppd w=0.5e-6 l=29.63e-6 ; same as XRP1
XRP4 rp3 rp4 vss rppd w=0.5e-6 l=29.63e-6 ; same as XRP1
XRP5 rp4 xp vss rppd w=0.5e-6 l=29.63e-6 ; same as XRP1
XRN1 mn rn1 vss rppd w=0.5e-6 l=29.63e-6 ; same as XRP1
XRN2 rn1 rn2 vss rppd w=0.5e-6 l=29.63e-6 ; same as XRP1
XRN3 rn2 rn3 vss rppd w=0.5e-6 l=29.63e-6 ; same as XRP1
XRN4 rn3 rn4 vss rppd w=0.5e-6 l=29.63e-6 ; same as XRP1
XRN5 rn4 xn vss rppd w=0.5e-6 l=29.63e-6 ; same as XRP1

* filter capacitors, four units a side for a common centroid
XCP1 xp ap cap_cmim w=28.815e-6 l=28.815e-6 ; 1.25 pF, 28.815 um square with its fringe
XCP2 xp ap cap_cmim w=28.815e-6 l=28.815e-6 ; same as XCP1
XCP3 xp ap cap_cmim w=28.815e-6 l=28.815e-6 ; same as XCP1
XCP4 xp ap cap_cmim w=28.815e-6 l=28.815e-6 ; same as XCP1
XCN1 xn an cap_cmim w=28.815e-6 l=28.815e-6 ; same as XCP1
XCN2 xn an cap_cmim w=28.815e-6 l=28.815e-6 ; same as XCP1
XCN3 xn an cap_cmim w=28.815e-6 l=28.815e-6 ; same as XCP1
XCN4 xn an cap_cmim w=28.815e-6 l=28.815e-6 ; same as XCP1

.ends rcf_filter
