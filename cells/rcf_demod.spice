* Demodulator switch quad
.subckt rcf_demod ap an ref sp sn vdd vss

* delay ref
* The summing-node impedance, the switch and driver resistance, the rppd body and the wiring
* on x pull the null about 2.0 % low at typ (lock error budget). A later reference edge raises
* it by 11.8 dt/T, so ref is delayed by an rppd and cmim pair whose RC tracks the filter's,
* and the correction stays a fixed fraction of the period.
XRD ref refd vss rppd w=0.5u l=84u ; 43.5 kOhm, 84 um shares the margin at slow_cold between the lock error and the first search window
XCD refd vss cap_cmim w=6.3u l=6.3u ; 60 fF, well above the inverter gate it drives

* buffer ref
XI1N refb refd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same chain as the filter drive
XI1P refb refd vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; same chain as the filter drive

* true branch
XT2N mid_p refb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; same chain as the filter drive
XT2P mid_p refb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same chain as the filter drive
XT3N pre_p mid_p vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; same chain as the filter drive
XT3P pre_p mid_p vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; same chain as the filter drive

* complement branch
XC2N refb vdd mid_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same chain as the filter drive
XC2P refb vss mid_n vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; same chain as the filter drive
XC3N pre_n mid_n vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; same chain as the filter drive
XC3P pre_n mid_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; same chain as the filter drive

* align the two branches
XK1N mid_n mid_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; same chain as the filter drive
XK1P mid_n mid_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; same chain as the filter drive
XK2N mid_p mid_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; same chain as the filter drive
XK2P mid_p mid_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; same chain as the filter drive

* drive the switch gates
* Keep the PMOS equal to the filter's drivers, so that the gates follow ref as the filter drive follows drv.
XGSN gate_s pre_p vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; slow fall, so the switches overlap
XGSP gate_s pre_p vdd vdd sg13_lv_pmos w=72u l=0.13u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u ; same as the filter driver
XGCN gate_c pre_n vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; same as XGSN
XGCP gate_c pre_n vdd vdd sg13_lv_pmos w=72u l=0.13u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u ; same as the filter driver

* straight switches, on while ref is high
XSPP ap gate_s sp vss sg13_lv_nmos w=36u l=0.13u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u ; 36 ohm at slow_cold with the source at VDD/6
XSNN an gate_s sn vss sg13_lv_nmos w=36u l=0.13u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u ; same as XSPP

* crossed switches, on while ref is low
XSPN ap gate_c sn vss sg13_lv_nmos w=36u l=0.13u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u ; same as XSPP
XSNP an gate_c sp vss sg13_lv_nmos w=36u l=0.13u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u ; same as XSPP

.ends rcf_demod
