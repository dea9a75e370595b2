* Constant-gm bias with start-up
.subckt rcf_bias en ibias vicm vocm vdd vss

* buffer en
XE1N en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic inverter
XE1P en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic inverter
XE2N en_on en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic inverter
XE2P en_on en_b vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, off in power-down

* beta multiplier
XM1 gate_n gate_n vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit device, weak inversion at 0.2 uA
XM2 gate_p gate_n deg vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; four units, K = 4
XM3 gate_n gate_p vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long for matching and output resistance
XM4 gate_p gate_p vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as XM3
XRS deg foot vss rppd w=0.5e-6 l=720e-6 ; 366 kohm, about 0.2 uA a branch at typical
* Open the foot of XRS in power-down, or XM2 leaks 60 nA from the clamped gate_p at ff and 125 C.
XRF foot en_on vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.4 kohm at slow_cold, 0.1 % of XRS

* mirror into ibias
XMO sink gate_n vss vss sg13_lv_nmos w=20u l=2u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; 20 units of XM1, 4.7 uA at typical
* Stack a switch on the sink because the wide sink alone leaks 0.5 uA at ff and 125 C.
XMS ibias en_on sink vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; triode when on, shortest channel leaks least when off

* start-up
* Bias the pull-up gate from vocm rather than vss, to hold its standing current to tens of nA.
XSU1 pull vocm vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long and narrow, weak pull-up
XSU2 kick en_b pull vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; opens the pull-up in power-down
XSU3 kick gate_n vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; two units, outrun the pull-up once running
XSU4 gate_p kick vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls the PMOS gates down to start, shortest channel leaks least

* power-down clamps
XPD1 gate_p en_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, holds a static level
XPD2 gate_n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, holds a static level
XPD3 kick en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the start-up off

* common-mode divider, six equal units
XDS top en_b vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; about 0.5 % of the string, long to leak little when off
XR1 top t1 vss rppd w=0.5e-6 l=58e-6 ; 30 kohm unit, 25 kohm at vicm
XR2 t1 t2 vss rppd w=0.5e-6 l=58e-6 ; same as XR1
XR3 t2 vocm vss rppd w=0.5e-6 l=58e-6 ; same as XR1
XR4 vocm t4 vss rppd w=0.5e-6 l=58e-6 ; same as XR1
XR5 t4 vicm vss rppd w=0.5e-6 l=58e-6 ; same as XR1
XR6 vicm vss vss rppd w=0.5e-6 l=58e-6 ; same as XR1
XPD4 vicm en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; grounds vicm in power-down

* steady vocm at start-up
* The integrator outputs swing by most of the supply in the first microsecond after enable,
* and through C_int and vicm they pulled the divider and with it the CMFB's reference.
XCVO vocm vss cap_cmim w=51.6u l=51.6u ; 4 pF, 0.18 us with the 45 kOhm tap

.ends rcf_bias
