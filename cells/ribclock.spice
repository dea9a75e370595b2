* Ribclock analog top
.subckt ribclock en drv ref chop rst hold cmp_clk c0 c1 c2 c3 dec clk
+ tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst vdd vss

* bias
xbias en ibias vicm vocm vdd vss rcf_bias

* filter, demodulator and integrator
xcore drv ref chop rst tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst outp outn ibias vicm vocm en vdd vss rcf_core

* comparator on the integrator
xcomp outp outn cmp_clk dec vdd vss rcf_comp

* ring oscillator tuned by the held integrator outputs
* outp rises while the ring runs fast, so it lowers the ring frequency
xdco outn outp hold c0 c1 c2 c3 en clk vdd vss rcf_dco
.ends
