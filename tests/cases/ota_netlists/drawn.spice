* A drawn core in the form of the extraction, cut down to the nets the loop breaks touch
.subckt rcf_core drv ref outp outn vdd vss
X1 xota_fa xota_g1 xota_ts xota_ts sg13_lv_pmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.5u
X2 xota_ts xota_g1 xota_fa xota_ts sg13_lv_pmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.5u
X3 xota_fb xota_g2 xota_ts xota_ts sg13_lv_pmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.5u
X4 xota_ts xota_g2 xota_fb xota_ts sg13_lv_pmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.5u
X5 sp xota_chop_b xota_g1 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u
X6 vdd xota_dm xota_ua vdd sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=1u
X7 xota_ub xota_dm vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u
X8 xota_dm xota_dm vdd vdd sg13_lv_pmos ad=1.16p pd=8.58u as=1.16p ps=8.58u w=4u l=1u
X9 sp outn cap_cmim l=34.1u w=34.1u
X10 sn outp cap_cmim l=34.1u w=34.1u
Cw0 xota_g1 xota_g2 3e-15
.ends
