* A schematic core in the form of the cells, cut down to the nets the loop breaks touch
.subckt rcf_core drv ref outp outn vdd vss
xota sp sn outp outn vdd vss rcf_ota
xcip1 sp outn cap_cmim w=34.1u l=34.1u ; integrating capacitor
xcin1 sn outp cap_cmim w=34.1u l=34.1u
.ends

.subckt rcf_ota sp sn outp outn vdd vss
XIC1 sp chop_b g1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; chopper
XIP1 fa g1 ts ts sg13_lv_pmos w=24u l=0.5u ng=4
+ as=5.22p ad=3.48p ps=37.74u pd=25.16u ; continued line
XIP2 fb g2 ts ts sg13_lv_pmos w=24u l=0.5u ng=4 as=5.22p ad=3.48p ps=37.74u pd=25.16u
XTM1 ua dm vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XTM2 ub dm vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XED1 dm dm vdd vdd sg13_lv_pmos w=4u l=1u ng=1
.ends rcf_ota
