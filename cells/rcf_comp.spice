* StrongARM comparator with SR latch
.subckt rcf_comp inp inn clk dec vdd vss

* clock buffer
XK1N clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XK1P clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XK2N clki clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the tail and four precharge gates
XK2P clki clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS

* input pair and tail
XTAIL tail clki vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u ; keeps the pair sources near vss at slow_cold
XINP dp inp tail vss sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u ; 8 um2, 1.9 mV offset sigma for the pair
XINN dn inn tail vss sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u ; as XINP

* cross-coupled latch
XLNP xp xn dp vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 um2, offset divided by the pair gain
XLNN xn xp dn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XLNP
XLPP xp xn vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XLNP, acts late in the decision
XLPN xn xp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XLPP

* reset switches
XRXP xp clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; resets within the low phase
XRXN xn clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XRXP
XRDP dp clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XRXP
XRDN dn clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XRXP

* latch output inverters
* Keep the trip point low because xp and xn fall together for up to a nanosecond before a small
* input resolves, and a centred inverter would pass both to the SR latch as a glitch on dec.
XIXPN sp xp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; strong against the PMOS for a low trip point
XIXPP sp xp vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, trips only once xp is near vss
XIXNN sn xn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XIXPN
XIXNP sn xn vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XIXPP

* SR latch, set when xp falls
XS1N1 qb sp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XS1N2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XS1P1 qb sp s1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; two in series
XS1P2 s1 q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; two in series
XS2N1 q sn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XS1N1
XS2N2 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XS1N2
XS2P1 q sn s2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XS1P1
XS2P2 s2 qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XS1P2

* output buffer
XON dec qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the controller input
XOP dec qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS

* wire loads
XCWXP xp vss cparasitic c=5f
XCWXN xn vss cparasitic c=5f
.ends rcf_comp
