* Folded-cascode integrator OTA

.subckt rcf_ota sp sn outp outn chop rst ibias vocm en vdd vss

* buffer enable
XENA en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum inverter
XENB en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; minimum inverter
XENC en_on en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum inverter
XEND en_on en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; minimum inverter

* buffer chop into both phases
XCHA chop_b chop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum inverter
XCHB chop_b chop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; minimum inverter
XCHC chop_a chop_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum inverter
XCHD chop_a chop_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; minimum inverter

* bias from ibias
* Fingers stay at 4 um (PMOS) and 2 um (NMOS) because the kit model gives wrong currents for wide single fingers.
XBD ibias ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=5 as=3.48p ad=3.48p ps=25.7u pd=25.7u ; 5 uA diode, 4 um fingers like every mirror PMOS
XBN vbn ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.2u pd=8.58u ; 2 uA into the NMOS reference
XBNR vbn vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u ; 2 uA diode, 2 um fingers like every mirror NMOS
XBC vcn ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; 1 uA for the NMOS cascode bias
XBCD vcn vcn rcn vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; a quarter of the cascode, 1 uA
XBCR rcn vss vss rppd w=0.5u l=486u ; 250 kOhm, keeps the fold sinks saturated at 125 C
XBPR vdd rcp vss rppd w=0.5u l=272u ; 140 kOhm, leaves the PMOS cascode 0.2 V more
XBPD vcp vcp rcp vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; a quarter of the cascode, 1 uA
XBPN vcp vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 1 uA from the NMOS reference
XB7 vb7 ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.2u pd=8.58u ; 2 uA for the output NMOS bias
XB7D vb7 vb7 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; a sixth of the output NMOS

* input chopper
XIC1 sp chop_b g1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; gate load only, 1 kOhm is enough
XIC2 sn chop_b g2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; gate load only, 1 kOhm is enough
XIC3 sp chop_a g2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; gate load only, 1 kOhm is enough
XIC4 sn chop_a g1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; gate load only, 1 kOhm is enough

* input pair
XIT ts ibias vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.3u ; 8 uA tail
XIP1 fa g1 ts ts sg13_lv_pmos w=24u l=0.5u ng=4 as=5.22p ad=3.48p ps=37.74u pd=25.16u ; weak inversion for gm, 4 uA
XIP2 fb g2 ts ts sg13_lv_pmos w=24u l=0.5u ng=4 as=5.22p ad=3.48p ps=37.74u pd=25.16u ; weak inversion for gm, 4 uA

* fold sinks and output chopper
XFS1 fa vbn vss vss sg13_lv_nmos w=16u l=1u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.3u ; 8 uA sink
XFS2 fb vbn vss vss sg13_lv_nmos w=16u l=1u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.3u ; 8 uA sink
XOC1 fa chop_b ca vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; a few hundred ohms, small against the cascode 1/gm
XOC2 fb chop_b cb vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; a few hundred ohms, small against the cascode 1/gm
XOC3 fa chop_a cb vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; a few hundred ohms, small against the cascode 1/gm
XOC4 fb chop_a ca vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; a few hundred ohms, small against the cascode 1/gm

* cascodes
XNC1 ya vcn ca vss sg13_lv_nmos w=16u l=1u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u ; 4 uA branch, long for output resistance
XNC2 yb vcn cb vss sg13_lv_nmos w=16u l=1u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u ; 4 uA branch, long for output resistance
XPC1 ya vcp ua vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u ; 4 uA branch
XPC2 yb vcp ub vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u ; 4 uA branch

* top sources, fixed and common-mode controlled halves
XTS1 ua ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.2u pd=8.58u ; 2 uA fixed
XTS2 ub ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.2u pd=8.58u ; 2 uA fixed
XTM1 ua dm vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.2u pd=8.58u ; 2 uA at balance, twice the CMFB diode
XTM2 ub dm vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.2u pd=8.58u ; 2 uA at balance, twice the CMFB diode

* class-AB output stage
* The NMOS gate follows ya through the 1 pF above about 40 kHz and rests at vb7 below it.
* The diode therefore sets the standing current, and both devices push at a drive edge.
XOP1 outp ya vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 as=4.64p ad=4.64p ps=33.16u pd=33.16u ; about 16 uA standing, gm for the second pole
XOP2 outn yb vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 as=4.64p ad=4.64p ps=33.16u pd=33.16u ; about 16 uA standing, gm for the second pole
XON1 outp ga vss vss sg13_lv_nmos w=12u l=0.5u ng=6 as=2.32p ad=1.74p ps=18.3u pd=13.7u ; about 16 uA standing, six times the vb7 diode
XON2 outn gb vss vss sg13_lv_nmos w=12u l=0.5u ng=6 as=2.32p ad=1.74p ps=18.3u pd=13.7u ; about 16 uA standing, six times the vb7 diode
XCB1 ya ga cap_cmim w=25.8u l=25.8u ; 1 pF, over ten times the NMOS gate
XCB2 yb gb cap_cmim w=25.8u l=25.8u ; 1 pF, over ten times the NMOS gate
XRB1 ga vb7 vss rhigh w=0.5u l=1353u ; 4 MOhm, 4 us against the 0.4 us edge current
XRB2 gb vb7 vss rhigh w=0.5u l=1353u ; 4 MOhm, 4 us against the 0.4 us edge current

* hold the output NMOS gates at their bias in reset
* At enable ya falls from vdd and kicks ga below ground through the 1 pF, and the 4 MOhm
* takes about 7 us at slow_cold to bring it back. These switches charge the coupling
* capacitors at the operating point before the first release.
XGRA ga rst_a vb7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 pF in a few ns, small channel charge
XGRB gb rst_a vb7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XGRA

* Miller compensation
XRZ1 ya ma vss rppd w=0.5u l=22.8u ; 12 kOhm, zero below the second pole
XRZ2 yb mb vss rppd w=0.5u l=22.8u ; same as XRZ1
XCC1 ma outp cap_cmim w=16.4u l=23.7u ; 0.59 pF, sized for the drawn core's wiring on ya and yb; 16.4 um wide to keep its row's spines
XCC2 mb outn cap_cmim w=16.4u l=23.7u ; same as XCC1

* common-mode sense and error amplifier
XRS1 outp cs vss rhigh w=0.5u l=676u ; 2 MOhm, little load on the output
XRS2 outn cs vss rhigh w=0.5u l=676u ; 2 MOhm, little load on the output
XCS1 cs outp cap_cmim w=8.1u l=8.1u ; 100 fF, bypasses the gate pole
XCS2 cs outn cap_cmim w=8.1u l=8.1u ; 100 fF, bypasses the gate pole
XEA dm cs te vss sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u ; 1 uA, Vgs well under vocm at slow_cold
XEB dr vocm te vss sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u ; 1 uA, Vgs well under vocm at slow_cold
XET te vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u ; 2 uA tail
XED1 dm dm vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; 1 uA diode
XED2 dr dr vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; 1 uA diode, balances the pair

* buffer rst into both phases
XRSA rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum inverter
XRSB rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; minimum inverter
XRSC rst_a rst_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum inverter
XRSD rst_a rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; minimum inverter

* equalise the first-stage outputs in reset
* Without it the pair's offset drives the second stage hard against the
* output reset switch, and the integrator starts tens of millivolts off.
XREN ya rst_a yb vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 1 kOhm with the PMOS, 8 mV at the full 8 uA tail
XREP ya rst_b yb vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; conducts near vdd - 0.6 V where the NMOS is weak

* power down
XPD1 ibias en_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; minimum switch, off in operation
XPD2 vbn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum switch, off in operation
XPD3 vb7 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum switch, off in operation
XPD4 dm en_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; minimum switch, off in operation
XPD5 ya en_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; minimum switch, off in operation
XPD6 yb en_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; minimum switch, off in operation
XPD7 outp en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; holds the output at vss
XPD8 outn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; holds the output at vss

.ends rcf_ota
