* Filter, demodulator and integrator
.subckt rcf_core drv ref chop rst tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst outp outn ibias vicm vocm en vdd vss

* filter and demodulator
xfilter drv ap an tc4 tc3 tc2 tc1 tc0 vdd vss rcf_filter
xdemod ap an ref sp sn vdd vss rcf_demod

* fine trim
xtrim tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst ap an vocm vdd vss rcf_trim

* chopped OTA
xota sp sn outp outn chop rst ibias vocm en vdd vss rcf_ota

* integrating capacitors, 4 x 1.75 pF units per side, top plate on the summing node
xcip1 sp outn cap_cmim w=34.1u l=34.1u ; 7.0 pF a side sets a loop time constant under 3 us at slow_hot
xcip2 sp outn cap_cmim w=34.1u l=34.1u
xcip3 sp outn cap_cmim w=34.1u l=34.1u
xcip4 sp outn cap_cmim w=34.1u l=34.1u
xcin1 sn outp cap_cmim w=34.1u l=34.1u
xcin2 sn outp cap_cmim w=34.1u l=34.1u
xcin3 sn outp cap_cmim w=34.1u l=34.1u
xcin4 sn outp cap_cmim w=34.1u l=34.1u

* summing-node DC paths
xrdp sp vicm vss rhigh w=0.5u l=1235u ; 4 MOhm, 30 us with C_int, far below the 250 kHz chopping
xrdn sn vicm vss rhigh w=0.5u l=1235u ; same as xrdp

* buffer rst
xrbn rstb rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the second inverter and the PMOS switch
xrbp rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS for equal edges
xrcn rsti rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives about 60 fF of switch gates
xrcp rsti rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS

* reset summing nodes to vicm
xssp sp rsti vicm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; the filter current across it at release lands on C_int, so low on-resistance
xssn sn rsti vicm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; same as xssp

* short the outputs together in reset
* The CMFB holds their common mode at vocm, which is a high-impedance divider
* tap and must not be loaded by the outputs.
xsoen outp rsti outn vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; about 100 Ohm with the PMOS at mid supply
xsoep outp rstb outn vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; twice the NMOS for mid-supply conduction

.ends
