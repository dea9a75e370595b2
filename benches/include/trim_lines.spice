* Trim lines on a bench clock
* Drives tc4..tc0, tf8..tf0 and trst of rcf_core through kit buffers, as the controller will.
* The deck sets vdd, cycle (one ring cycle, drive edges at cycle 1 + 16 n), edge, trim_coarse
* (0 to 31) and trim_fine (-256 to 255).

* static coarse code
.param coarse_bit0={trim_coarse - 2*floor(trim_coarse/2)}
.param coarse_bit1={floor(trim_coarse/2) - 2*floor(trim_coarse/4)}
.param coarse_bit2={floor(trim_coarse/4) - 2*floor(trim_coarse/8)}
.param coarse_bit3={floor(trim_coarse/8) - 2*floor(trim_coarse/16)}
.param coarse_bit4={floor(trim_coarse/16)}
vtc0 tc0_src 0 {vdd*coarse_bit0}
vtc1 tc1_src 0 {vdd*coarse_bit1}
vtc2 tc2_src 0 {vdd*coarse_bit2}
vtc3 tc3_src 0 {vdd*coarse_bit3}
vtc4 tc4_src 0 {vdd*coarse_bit4}
xbtc0 tc0 tc0_src vdd 0 sg13g2_buf_2
xbtc1 tc1 tc1_src vdd 0 sg13g2_buf_2
xbtc2 tc2 tc2_src vdd 0 sg13g2_buf_2
xbtc3 tc3 tc3_src vdd 0 sg13g2_buf_2
xbtc4 tc4 tc4_src vdd 0 sg13g2_buf_2

* reset of the fine array's top nodes, in the bias wait
vtrst trst_src 0 pwl(0 {vdd} {24*cycle} {vdd} {24*cycle+edge} 0)
xbtrst trst trst_src vdd 0 sg13g2_buf_2

* fine lines in offset binary
* Each line holds the half pattern (tf8 high, the rest low) until the drive edge at cycle 33,
* then follows drv where its bit is 1 and the complement of drv where it is 0. A line leaves
* the half pattern at cycle 33 if its first level differs from it, and at cycle 49 if not.
.param fine_offset={trim_fine + 256}
.param fine_bit0={fine_offset - 2*floor(fine_offset/2)}
.param fine_bit1={floor(fine_offset/2) - 2*floor(fine_offset/4)}
.param fine_bit2={floor(fine_offset/4) - 2*floor(fine_offset/8)}
.param fine_bit3={floor(fine_offset/8) - 2*floor(fine_offset/16)}
.param fine_bit4={floor(fine_offset/16) - 2*floor(fine_offset/32)}
.param fine_bit5={floor(fine_offset/32) - 2*floor(fine_offset/64)}
.param fine_bit6={floor(fine_offset/64) - 2*floor(fine_offset/128)}
.param fine_bit7={floor(fine_offset/128) - 2*floor(fine_offset/256)}
.param fine_bit8={floor(fine_offset/256)}
vtf0 tf0_src 0 pulse(0 {vdd} {(49-16*fine_bit0)*cycle} {edge} {edge} {16*cycle-edge} {32*cycle})
vtf1 tf1_src 0 pulse(0 {vdd} {(49-16*fine_bit1)*cycle} {edge} {edge} {16*cycle-edge} {32*cycle})
vtf2 tf2_src 0 pulse(0 {vdd} {(49-16*fine_bit2)*cycle} {edge} {edge} {16*cycle-edge} {32*cycle})
vtf3 tf3_src 0 pulse(0 {vdd} {(49-16*fine_bit3)*cycle} {edge} {edge} {16*cycle-edge} {32*cycle})
vtf4 tf4_src 0 pulse(0 {vdd} {(49-16*fine_bit4)*cycle} {edge} {edge} {16*cycle-edge} {32*cycle})
vtf5 tf5_src 0 pulse(0 {vdd} {(49-16*fine_bit5)*cycle} {edge} {edge} {16*cycle-edge} {32*cycle})
vtf6 tf6_src 0 pulse(0 {vdd} {(49-16*fine_bit6)*cycle} {edge} {edge} {16*cycle-edge} {32*cycle})
vtf7 tf7_src 0 pulse(0 {vdd} {(49-16*fine_bit7)*cycle} {edge} {edge} {16*cycle-edge} {32*cycle})
vtf8 tf8_src 0 pulse({vdd} 0 {(33+16*fine_bit8)*cycle} {edge} {edge} {16*cycle-edge} {32*cycle})
xbtf0 tf0 tf0_src vdd 0 sg13g2_buf_2
xbtf1 tf1 tf1_src vdd 0 sg13g2_buf_2
xbtf2 tf2 tf2_src vdd 0 sg13g2_buf_2
xbtf3 tf3 tf3_src vdd 0 sg13g2_buf_2
xbtf4 tf4 tf4_src vdd 0 sg13g2_buf_2
xbtf5 tf5 tf5_src vdd 0 sg13g2_buf_2
xbtf6 tf6 tf6_src vdd 0 sg13g2_buf_2
xbtf7 tf7 tf7_src vdd 0 sg13g2_buf_2
xbtf8 tf8 tf8_src vdd 0 sg13g2_buf_2
