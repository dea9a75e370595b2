* Controller power switch, clear and output clamps
.subckt rcf_pwr en drv ref chop rst hold cmp_clk c0 c1 c2 c3 ready clk_out
+ tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 tf8 trst vdd_ctrl en_ctrl vdd vss

* buffer en
* NMOS that are off in power-down stay at 0.13 um and PMOS grow long, because the kit's NMOS
* leaks least at its shortest channel and the PMOS at long ones (fast corner, 125 C).
XE1N en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; turns the header on within a few ns
XE1P en_b en vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; turns the header off
XE2N en_on en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
XE2P en_on en_b vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, off in power-down

* header
* Keep the channel at 0.3 um, which gives the least off current for a given on resistance.
XHDR vdd_ctrl en_b vdd vdd sg13_lv_pmos w=48u l=0.3u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u ; about 100 ohm at slow_cold, 88 nA off at ff and 125 C
XDEC vdd_ctrl vss cap_cmim w=51.6u l=51.6u ; 4 pF, carries the clock-edge charge of the controller

* sense the switched supply
XGN1 good_b vdd_ctrl sense vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, trips near half the supply at every corner
XGN2 sense en_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; blocks the sense path while en is low
XGP1 good_b vdd_ctrl vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong against XGN1, shut once the rail is up
XGP2 good_b en_on vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds good_b high while en is low

* clamp the outputs low until the rail is good
* Clamp every output low, rst included, because an output held high would forward-bias
* its driver's drain into the unpowered n-well and feed the switched rail. The clamps
* open as soon as the rail is good, while the controller is still cleared, so rst rises
* to its reset value from a cleared driver.
XBN clamp_b good_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
XBP clamp_b good_b vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, off in power-down
XAN clamp clamp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; opens 27 clamps
XAP clamp clamp_b vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; closes 27 clamps
XKDRV drv clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, holds a static level
XKREF ref clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; same as XKDRV, equal load on drv and ref
XKCHP chop clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, holds a static level
XKRST rst clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, holds a static level
XKHLD hold clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, holds a static level
XKCMP cmp_clk clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, holds a static level
XKC0 c0 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, holds a static level
XKC1 c1 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, holds a static level
XKC2 c2 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, holds a static level
XKC3 c3 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, holds a static level
XKRDY ready clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, holds a static level
XKCLK clk_out clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, holds a static level

* clamp the trim lines, which reach inverters on the analog supply
XKTC0 tc0 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XKCLK
XKTC1 tc1 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XKCLK
XKTC2 tc2 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XKCLK
XKTC3 tc3 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XKCLK
XKTC4 tc4 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XKCLK
XKTF0 tf0 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XKCLK
XKTF1 tf1 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XKCLK
XKTF2 tf2 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XKCLK
XKTF3 tf3 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XKCLK
XKTF4 tf4 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XKCLK
XKTF5 tf5 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XKCLK
XKTF6 tf6 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XKCLK
XKTF7 tf7 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XKCLK
XKTF8 tf8 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XKCLK
XKTRST trst clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XKCLK

* delay the release of the clear
* The rail passes the sense point before it is fully up, so the clear is held 25 ns longer.
XRD good_b delayed vss rppd w=0.5u l=196.6u ; 100 kOhm
XCD delayed vss cap_cmim w=12.9u l=12.9u ; 0.25 pF, 25 ns with XRD
XDN good delayed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
XDP good delayed vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, off in power-down

* clear the controller until en is high and the rail has been good for the delay
* en_on reaches the clear through two gates, so it is asserted at once when en falls.
XIN1 clear en_on stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series
XIN2 stack good vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series
XIP1 clear en_on vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; asserts the clear when en falls
XIP2 clear good vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, off in operation
XCN en_ctrl clear vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears the controller within a few ns
XCP en_ctrl clear vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, off in power-down

* wire loads
XWR vdd_ctrl vss cparasitic c=20f
XWE en_ctrl vss cparasitic c=5f
XWC clamp vss cparasitic c=10f
.ends rcf_pwr
