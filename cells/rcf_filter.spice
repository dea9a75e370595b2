* RC filter with antiphase drivers
.subckt rcf_filter drv ap an tc4 tc3 tc2 tc1 tc0 vdd vss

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

* fixed filter capacitors, four units a side for a common centroid
XCP1 xp ap cap_cmim w=25.89e-6 l=25.89e-6 ; 1.0096 pF, so that the bank's code 0 lies low enough for the wcs corners
XCP2 xp ap cap_cmim w=25.89e-6 l=25.89e-6 ; same as XCP1
XCP3 xp ap cap_cmim w=25.89e-6 l=25.89e-6 ; same as XCP1
XCP4 xp ap cap_cmim w=25.89e-6 l=25.89e-6 ; same as XCP1
XCN1 xn an cap_cmim w=25.89e-6 l=25.89e-6 ; same as XCP1
XCN2 xn an cap_cmim w=25.89e-6 l=25.89e-6 ; same as XCP1
XCN3 xn an cap_cmim w=25.89e-6 l=25.89e-6 ; same as XCP1
XCN4 xn an cap_cmim w=25.89e-6 l=25.89e-6 ; same as XCP1

* buffer the coarse trim code
XT0AN tb0 tc0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, static code
XT0AP tb0 tc0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XT0BN tt0 tb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, static code
XT0BP tt0 tb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XT1AN tb1 tc1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bit 0
XT1AP tb1 tc1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as bit 0
XT1BN tt1 tb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bit 0
XT1BP tt1 tb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as bit 0
XT2AN tb2 tc2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bit 0
XT2AP tb2 tc2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as bit 0
XT2BN tt2 tb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bit 0
XT2BP tt2 tb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as bit 0
XT3AN tb3 tc3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bit 0
XT3AP tb3 tc3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as bit 0
XT3BN tt3 tb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bit 0
XT3BP tt3 tb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as bit 0
XT4AN tb4 tc4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bit 0
XT4AP tb4 tc4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as bit 0
XT4BN tt4 tb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bit 0
XT4BP tt4 tb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as bit 0

* coarse trim bank, p side
* Keep the gates small, because the junctions of every bit sit on x at every code, while
* only the bits that are on add their on-resistance.
* Switch each bit on the x side, so that an open bit floats on the virtual-ground side,
* where nothing swings, and adds only its gate's junctions to x.
XGP0N xp tt0 bp0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, the junctions on x cost more than the on-resistance
XGP0P xp tb0 bp0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; twice the NMOS
XBP0 bp0 ap cap_cmim w=6.9e-6 l=6.9e-6 ; 72.5 fF, 1.45 % of the 4.98 pF at code 13
XGP1N xp tt1 bp1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; scaled with the bit for one on-resistance time constant
XGP1P xp tb1 bp1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XBP1 bp1 ap cap_cmim w=9.78e-6 l=9.78e-6 ; 145 fF, area and fringe twice bit 0
XGP2N xp tt2 bp2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; scaled with the bit for one on-resistance time constant
XGP2P xp tb2 bp2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the NMOS
XBP2 bp2 ap cap_cmim w=13.85e-6 l=13.85e-6 ; 290 fF
XGP3N xp tt3 bp3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; scaled with the bit for one on-resistance time constant
XGP3P xp tb3 bp3 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; twice the NMOS
XBP3 bp3 ap cap_cmim w=19.61e-6 l=19.61e-6 ; 580 fF
XGP4N xp tt4 bp4 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; scaled with the bit for one on-resistance time constant
XGP4P xp tb4 bp4 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u ; twice the NMOS
XBP4 bp4 ap cap_cmim w=27.755e-6 l=27.755e-6 ; 1.16 pF

* coarse trim bank, n side
XGN0N xn tt0 bn0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as the p side
XGN0P xn tb0 bn0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as the p side
XBN0 bn0 an cap_cmim w=6.9e-6 l=6.9e-6 ; as the p side
XGN1N xn tt1 bn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as the p side
XGN1P xn tb1 bn1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as the p side
XBN1 bn1 an cap_cmim w=9.78e-6 l=9.78e-6 ; as the p side
XGN2N xn tt2 bn2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as the p side
XGN2P xn tb2 bn2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as the p side
XBN2 bn2 an cap_cmim w=13.85e-6 l=13.85e-6 ; as the p side
XGN3N xn tt3 bn3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as the p side
XGN3P xn tb3 bn3 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; as the p side
XBN3 bn3 an cap_cmim w=19.61e-6 l=19.61e-6 ; as the p side
XGN4N xn tt4 bn4 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; as the p side
XGN4P xn tb4 bn4 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u ; as the p side
XBN4 bn4 an cap_cmim w=27.755e-6 l=27.755e-6 ; as the p side

.ends rcf_filter
