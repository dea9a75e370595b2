* Trim words on the controller's pins
* The deck sets trim_coarse (0 to 31) and trim_fine (-256 to 255, two's complement).
.param fine_word={trim_fine < 0 ? trim_fine + 512 : trim_fine}
vti4 ti4 0 {vdd*(floor(trim_coarse/16)-2*floor(trim_coarse/32))}
vti3 ti3 0 {vdd*(floor(trim_coarse/8)-2*floor(trim_coarse/16))}
vti2 ti2 0 {vdd*(floor(trim_coarse/4)-2*floor(trim_coarse/8))}
vti1 ti1 0 {vdd*(floor(trim_coarse/2)-2*floor(trim_coarse/4))}
vti0 ti0 0 {vdd*(trim_coarse-2*floor(trim_coarse/2))}
vfi8 fi8 0 {vdd*(floor(fine_word/256)-2*floor(fine_word/512))}
vfi7 fi7 0 {vdd*(floor(fine_word/128)-2*floor(fine_word/256))}
vfi6 fi6 0 {vdd*(floor(fine_word/64)-2*floor(fine_word/128))}
vfi5 fi5 0 {vdd*(floor(fine_word/32)-2*floor(fine_word/64))}
vfi4 fi4 0 {vdd*(floor(fine_word/16)-2*floor(fine_word/32))}
vfi3 fi3 0 {vdd*(floor(fine_word/8)-2*floor(fine_word/16))}
vfi2 fi2 0 {vdd*(floor(fine_word/4)-2*floor(fine_word/8))}
vfi1 fi1 0 {vdd*(floor(fine_word/2)-2*floor(fine_word/4))}
vfi0 fi0 0 {vdd*(fine_word-2*floor(fine_word/2))}
