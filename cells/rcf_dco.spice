* RC ring oscillator with tuning
.subckt rcf_dco vtp vtn hold c0 c1 c2 c3 en clk vdd vss

* input buffers
XHB1N holdb hold vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives 16 um of switch gate and XHB2 within a few ns
XHB1P holdb hold vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the NMOS for a centred trip point
XHB2N holdt holdb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives 8 um of switch gate
XHB2P holdt holdb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the NMOS
XEB1N enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XEB1P enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XEB2N ent enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XEB2P ent enb vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long, off in power-down

* code buffers
XC0AN c0b c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XC0AP c0b c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XC0BN s0 c0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, three switch gates
XC0BP s0 c0b vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long, off in power-down
XC1AN c1b c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XC1AP c1b c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XC1BN s1 c1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XC1BP s1 c1b vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long, off in power-down
XC2AN c2b c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XC2AP c2b c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XC2BN s2 c2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XC2BP s2 c2b vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long, off in power-down
XC3AN c3b c3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XC3AP c3b c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XC3BN s3 c3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XC3BP s3 c3b vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long, off in power-down

* sample and hold
* Size the switches for the integrator's common mode near 0.5 V at slow_cold, where both
* devices have well under 0.1 V of overdrive. At 1 and 2 um the hold took about a third of
* each step, and the lagging sample made the fine loop ring by +-0.3 % there.
XTPN vtp holdt hp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.68p ps=7.16u pd=4.68u ; tracks within one ring cycle at slow_cold
XTPP vtp holdb hp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.36p ad=1.36p ps=13.16u pd=8.68u ; twice the NMOS, equal injection either way
XTNN vtn holdt hn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.68p ps=7.16u pd=4.68u ; as the vtp side
XTNP vtn holdb hn vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.36p ad=1.36p ps=13.16u pd=8.68u ; as the vtp side
XCHP hp vss cap_cmim w=28.8u l=28.8u ; 1.25 pF, with the follower gate the 1.3 pF the integrator is compensated for
XCHN hn vss cap_cmim w=28.8u l=28.8u ; as the vtp side
XCWHP hp vss cparasitic c=10f
XCWHN hn vss cparasitic c=10f

* ring stage 1 with enable
XG1N1 a1 n3 g1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=7.08u pd=7.08u ; twice the inverter NMOS, two in series
XG1N2 g1 ent vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=7.08u pd=7.08u ; twice the inverter NMOS, two in series
XG1P1 a1 n3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=7.08u pd=7.08u ; as the inverter PMOS
XG1P2 a1 ent vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; only holds a1 high when disabled
XR1 a1 n1 vss rppd w=0.5u l=157u ; 82 kOhm, the stage delay with the node capacitance
* No fixed capacitor: the varactors, the bank's switches and the wiring are the fixed part
XCW1 n1 vss cparasitic c=10f

* ring stage 2
XI2N a2 n1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; twice the earlier 0.75 um: the ring must reach 16 MHz at slow_cold, where the inverters switch late at 1.08 V; 39 uA at typ
XI2P a2 n1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=7.08u pd=7.08u ; twice the NMOS for a centred trip point
XR2 a2 n2 vss rppd w=0.5u l=157u ; as stage 1
XCW2 n2 vss cparasitic c=10f

* ring stage 3
XI3N a3 n2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as stage 2
XI3P a3 n2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=7.08u pd=7.08u ; as stage 2
XR3 a3 n3 vss rppd w=0.5u l=157u ; as stage 1
XCW3 n3 vss cparasitic c=10f

* coarse bank, stage 1
* Place the switch between the stage node and the capacitor. A bottom-plate switch leaves the
* bottom plate floating when open, and the swing pumps it into the switch junction so that
* part of an unselected capacitor still loads the node.
XB10N n1 s0 b10 vss sg13_lv_nmos w=0.18u l=0.13u ng=1 as=0.0612p ad=0.0612p ps=1.04u pd=1.04u ; small: little junction on the node, and at slow_cold, where the gate passes mid-swing slowly, the bank loads the node less
XB10P n1 c0b b10 vdd sg13_lv_pmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u ; twice the NMOS, passes the upper half of the swing
XB10C b10 vss cap_cmim w=2.5u l=2.5u ; unit, 9.8 fF, 6 to 7 % a step at code 0 for 16 MHz between codes 2 and 13 at every corner
XB11N n1 s1 b11 vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u ; scaled with the capacitor, so every bit has the same Ron times C
XB11P n1 c1b b11 vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u ; scaled with the capacitor
XB11C b11 vss cap_cmim w=2.5u l=2.5u m=2 ; 2 units
XB12N n1 s2 b12 vss sg13_lv_nmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u ; scaled with the capacitor
XB12P n1 c2b b12 vdd sg13_lv_pmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u ; scaled with the capacitor
XB12C b12 vss cap_cmim w=2.5u l=2.5u m=4 ; 4 units
XB13N n1 s3 b13 vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u ; scaled with the capacitor
XB13P n1 c3b b13 vdd sg13_lv_pmos w=2.88u l=0.13u ng=1 as=0.978p ad=0.978p ps=6.46u pd=6.46u ; scaled with the capacitor
XB13C b13 vss cap_cmim w=2.5u l=2.5u m=8 ; 8 units

* coarse bank, stage 2
XB20N n2 s0 b20 vss sg13_lv_nmos w=0.18u l=0.13u ng=1 as=0.0612p ad=0.0612p ps=1.04u pd=1.04u ; as stage 1
XB20P n2 c0b b20 vdd sg13_lv_pmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u ; as stage 1
XB20C b20 vss cap_cmim w=2.5u l=2.5u ; as stage 1
XB21N n2 s1 b21 vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u ; as stage 1
XB21P n2 c1b b21 vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u ; as stage 1
XB21C b21 vss cap_cmim w=2.5u l=2.5u m=2 ; as stage 1
XB22N n2 s2 b22 vss sg13_lv_nmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u ; as stage 1
XB22P n2 c2b b22 vdd sg13_lv_pmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u ; as stage 1
XB22C b22 vss cap_cmim w=2.5u l=2.5u m=4 ; as stage 1
XB23N n2 s3 b23 vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u ; as stage 1
XB23P n2 c3b b23 vdd sg13_lv_pmos w=2.88u l=0.13u ng=1 as=0.978p ad=0.978p ps=6.46u pd=6.46u ; as stage 1
XB23C b23 vss cap_cmim w=2.5u l=2.5u m=8 ; as stage 1

* coarse bank, stage 3
XB30N n3 s0 b30 vss sg13_lv_nmos w=0.18u l=0.13u ng=1 as=0.0612p ad=0.0612p ps=1.04u pd=1.04u ; as stage 1
XB30P n3 c0b b30 vdd sg13_lv_pmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u ; as stage 1
XB30C b30 vss cap_cmim w=2.5u l=2.5u ; as stage 1
XB31N n3 s1 b31 vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u ; as stage 1
XB31P n3 c1b b31 vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u ; as stage 1
XB31C b31 vss cap_cmim w=2.5u l=2.5u m=2 ; as stage 1
XB32N n3 s2 b32 vss sg13_lv_nmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u ; as stage 1
XB32P n3 c2b b32 vdd sg13_lv_pmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u ; as stage 1
XB32C b32 vss cap_cmim w=2.5u l=2.5u m=4 ; as stage 1
XB33N n3 s3 b33 vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u ; as stage 1
XB33P n3 c3b b33 vdd sg13_lv_pmos w=2.88u l=0.13u ng=1 as=0.978p ad=0.978p ps=6.46u pd=6.46u ; as stage 1
XB33C b33 vss cap_cmim w=2.5u l=2.5u m=8 ; as stage 1

* varactor level shifters
XFP vdd hp vp vss sg13_lv_nmos w=20u l=0.5u ng=4 as=3.4p ad=3.4p ps=28.8u pd=28.8u ; weak inversion, shifts vtp down by less than the varactor threshold
XRFP vp fp vss rhigh w=0.5u l=80u ; 220 kOhm, about 1.7 uA so the varactor charge cannot cut the follower off
XSFP fp ent vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, opens the follower in power-down
XCVP vp vss cap_cmim w=36.5u l=36.5u ; 2 pF, keeps the varactor ripple well inside the follower linear range
XFN vss hn vn vn sg13_lv_pmos w=80u l=0.25u ng=16 as=13.6p ad=13.6p ps=115u pd=115u ; own well, weak inversion, shifts vtn up by less than the varactor threshold
XRFN fn vn vss rhigh w=0.5u l=30u ; 82 kOhm, 1 uA at slow_cold where the headroom above vn is only 0.1 V
XSFN fn enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; opens the follower in power-down
XCVN vn vss cap_cmim w=36.5u l=36.5u ; as XCVP

* varactors
* Twice the plan's size, which halves the loop's time constant. They are most of a stage's
* capacitance at code 0, and their size with R sets the tuning gain at a given frequency, so they
* stay as they were when the fixed capacitors went and the bank grew.
XV1P vp n1 vp vss sg13_lv_nmos w=8.4u l=1.5u ng=2 as=2.856p ad=1.596p ps=18.16u pd=9.16u ; 160 fF inverted, inverts on the upper half of the swing; 5 % over 8 um keeps the loop under 3 us at slow_hot with the wider ring inverters
XV1N vn n1 vn vdd sg13_lv_pmos w=8.4u l=1.5u ng=2 as=2.856p ad=1.596p ps=18.16u pd=9.16u ; 160 fF inverted, inverts on the lower half of the swing
XV2P vp n2 vp vss sg13_lv_nmos w=8.4u l=1.5u ng=2 as=2.856p ad=1.596p ps=18.16u pd=9.16u ; as stage 1
XV2N vn n2 vn vdd sg13_lv_pmos w=8.4u l=1.5u ng=2 as=2.856p ad=1.596p ps=18.16u pd=9.16u ; as stage 1
XV3P vp n3 vp vss sg13_lv_nmos w=8.4u l=1.5u ng=2 as=2.856p ad=1.596p ps=18.16u pd=9.16u ; as stage 1
XV3N vn n3 vn vdd sg13_lv_pmos w=8.4u l=1.5u ng=2 as=2.856p ad=1.596p ps=18.16u pd=9.16u ; as stage 1

* output buffer
XO1N o1 a2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, light load on the ring
XO1P o1 a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XO2N clk o1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.3 ns edges into 10 fF
XO2P clk o1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the NMOS
.ends rcf_dco
