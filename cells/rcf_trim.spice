* Fine trim array
.subckt rcf_trim tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst ap an vmid vdd vss

* plate drivers, one line a bit
* The p plates follow the line through two inverters and the n plates through one, so the
* n side takes the complement. The skew of one inverter lands long before the reference edge.
XL0N lb0 tf0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one bit's plates
XL0P lb0 tf0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XP0N pp0 lb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XL0N
XP0P pp0 lb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XL0P
XQ0N pn0 tf0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XL0N
XQ0P pn0 tf0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XL0P
XL1N lb1 tf1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one bit's plates
XL1P lb1 tf1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XP1N pp1 lb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XL1N
XP1P pp1 lb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XL1P
XQ1N pn1 tf1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XL1N
XQ1P pn1 tf1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XL1P
XL2N lb2 tf2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one bit's plates
XL2P lb2 tf2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XP2N pp2 lb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XL2N
XP2P pp2 lb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XL2P
XQ2N pn2 tf2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XL2N
XQ2P pn2 tf2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XL2P
XL3N lb3 tf3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one bit's plates
XL3P lb3 tf3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XP3N pp3 lb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XL3N
XP3P pp3 lb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XL3P
XQ3N pn3 tf3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XL3N
XQ3P pn3 tf3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XL3P
XL4N lb4 tf4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one bit's plates
XL4P lb4 tf4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XP4N pp4 lb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XL4N
XP4P pp4 lb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XL4P
XQ4N pn4 tf4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XL4N
XQ4P pn4 tf4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XL4P
XL5N lb5 tf5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one bit's plates
XL5P lb5 tf5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XP5N pp5 lb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XL5N
XP5P pp5 lb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XL5P
XQ5N pn5 tf5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XL5N
XQ5P pn5 tf5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XL5P
XL6N lb6 tf6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one bit's plates
XL6P lb6 tf6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XP6N pp6 lb6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XL6N
XP6P pp6 lb6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XL6P
XQ6N pn6 tf6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XL6N
XQ6P pn6 tf6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XL6P
XL7N lb7 tf7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; larger plates, edges within a few ns
XL7P lb7 tf7 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the NMOS
XP7N pp7 lb7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XL7N
XP7P pp7 lb7 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XL7P
XQ7N pn7 tf7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XL7N
XQ7P pn7 tf7 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XL7P
XL8N lb8 tf8 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; larger plates, edges within a few ns
XL8P lb8 tf8 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; twice the NMOS
XP8N pp8 lb8 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XL8N
XP8P pp8 lb8 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; as XL8P
XQ8N pn8 tf8 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XL8N
XQ8P pn8 tf8 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; as XL8P

* binary arrays, one plate a bit, area and fringe in binary ratio
XAP0 tp pp0 cap_cmim w=1.775e-6 l=1.775e-6 ; 5 fF, unit
XAP1 tp pp1 cap_cmim w=2.530e-6 l=2.530e-6 ; 10 fF
XAP2 tp pp2 cap_cmim w=3.600e-6 l=3.600e-6 ; 20 fF
XAP3 tp pp3 cap_cmim w=5.110e-6 l=5.110e-6 ; 40 fF
XAP4 tp pp4 cap_cmim w=7.250e-6 l=7.250e-6 ; 80 fF
XAP5 tp pp5 cap_cmim w=10.275e-6 l=10.275e-6 ; 160 fF
XAP6 tp pp6 cap_cmim w=14.555e-6 l=14.555e-6 ; 320 fF
XAP7 tp pp7 cap_cmim w=20.605e-6 l=20.605e-6 ; 640 fF
XAP8 tp pp8 cap_cmim w=29.160e-6 l=29.160e-6 ; 1280 fF
XAN0 tn pn0 cap_cmim w=1.775e-6 l=1.775e-6 ; as the p side
XAN1 tn pn1 cap_cmim w=2.530e-6 l=2.530e-6 ; as the p side
XAN2 tn pn2 cap_cmim w=3.600e-6 l=3.600e-6 ; as the p side
XAN3 tn pn3 cap_cmim w=5.110e-6 l=5.110e-6 ; as the p side
XAN4 tn pn4 cap_cmim w=7.250e-6 l=7.250e-6 ; as the p side
XAN5 tn pn5 cap_cmim w=10.275e-6 l=10.275e-6 ; as the p side
XAN6 tn pn6 cap_cmim w=14.555e-6 l=14.555e-6 ; as the p side
XAN7 tn pn7 cap_cmim w=20.605e-6 l=20.605e-6 ; as the p side
XAN8 tn pn8 cap_cmim w=29.160e-6 l=29.160e-6 ; as the p side

* series capacitors to the demodulator inputs
XSP tp ap cap_cmim w=5.015e-6 l=5.015e-6 ; 38.5 fF, about 68 ppm a step at 5 pF, so that the largest step, at coarse code 0 and the top fine codes, stays under 100 ppm in the extracted core
XSN tn an cap_cmim w=5.015e-6 l=5.015e-6 ; same as XSP

* reset the top nodes to mid-supply once per wake-up
XR1N rb trst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XR1P rb trst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XR2N rt rb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XR2P rt rb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS
XSTPN tp rt vmid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum junction on the top node
XSTPP tp rb vmid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; passes mid-supply with the NMOS
XSTNN tn rt vmid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XSTPN
XSTNP tn rb vmid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XSTPP

* hold the top nodes' average at mid-supply
XHP tp vmid vss rhigh w=0.5u l=6000u ; about 16 MOhm, 40 us with the array, long against a drive period
XHN tn vmid vss rhigh w=0.5u l=6000u ; same as XHP
.ends rcf_trim
