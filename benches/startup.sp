* Bias start-up from enable and supply ramps

.option method=gear reltol=1e-4

* step the enable with the supply up
vdda vdd_a 0 {vdd}
ven en_drive 0 pwl(0 0 5u 0 5.00015u {vdd})
ren en_drive en_a 2k
xbias_a en_a ibias_a vicm_a vocm_a vdd_a 0 rcf_bias
* load ibias with a diode like the OTA's, vicm with 35 pF through a reset switch
vmeas_a load_a ibias_a 0
xload_a load_a load_a vdd_a vdd_a sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreset_a vicm_a vdd_a cap_a 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcint_a cap_a 0 cap_cmim w=152.7e-6 l=152.7e-6
xcmfb_a vocm_a 0 cparasitic c=20f

* ramp the supply in 1 us, en tied to it
vddb vdd_b 0 pwl(0 0 1u 0 2u {vdd})
xbias_b vdd_b ibias_b vicm_b vocm_b vdd_b 0 rcf_bias
vmeas_b load_b ibias_b 0
xload_b load_b load_b vdd_b vdd_b sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreset_b vicm_b vdd_b cap_b 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcint_b cap_b 0 cap_cmim w=152.7e-6 l=152.7e-6
xcmfb_b vocm_b 0 cparasitic c=20f

* ramp the supply in 100 us, en tied to it
vddc vdd_c 0 pwl(0 0 1u 0 101u {vdd})
xbias_c vdd_c ibias_c vicm_c vocm_c vdd_c 0 rcf_bias
vmeas_c load_c ibias_c 0
xload_c load_c load_c vdd_c vdd_c sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreset_c vicm_c vdd_c cap_c 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcint_c cap_c 0 cap_cmim w=152.7e-6 l=152.7e-6
xcmfb_c vocm_c 0 cparasitic c=20f

.control
save i(vmeas_a) i(vmeas_b) i(vmeas_c) i(vdda) v(vdd_a) v(vicm_a) v(vocm_a) v(load_a) v(cap_a)
echo "startup: transient to 125 us"
tran 10n 125u
if length(time) < 10
  echo "startup: transient failed"
  quit 1
end

let last = length(time) - 1
let ia = i(vmeas_a)
let ib = i(vmeas_b)
let ic = i(vmeas_c)
let ia_end = ia[last]
let ib_end = ib[last]
let ic_end = ic[last]
let idd_end = -i(vdda)[last]
echo "startup: final currents $&ia_end $&ib_end $&ic_end A"

* time the settling after the enable edge
let out_a = abs(ia - ia_end) gt 0.05 * abs(ia_end)
let t_out_a = vecmax(time * out_a)
let enable_us = (t_out_a - 5u) * 1e6

* check the ramps 5 us after their end
let out_b = abs(ib - ib_end) gt 0.05 * abs(ib_end)
let out_c = abs(ic - ic_end) gt 0.05 * abs(ic_end)
let ramp_fast_us = (vecmax(time * out_b) - 2u) * 1e6
let ramp_slow_us = (vecmax(time * out_c) - 101u) * 1e6
let ramp_fails = (ramp_fast_us gt 5) + (ramp_slow_us gt 5)

* time the 35 pF on vicm to 1 %
let cap_end = v(cap_a)[last]
let out_v = abs(v(cap_a) - cap_end) gt 0.01 * cap_end
let vicm_settle_us = (vecmax(time * out_v) - 5u) * 1e6

* average the power-down current before the enable edge
let window = (time gt 4u) * (time lt 4.9u)
let pd_ua = -1e6 * mean(i(vdda) * window) / mean(window)
let ibias_ua = ia_end * 1e6
let idd_ua = idd_end * 1e6
let vicm_v = v(vicm_a)[last]
let vocm_v = v(vocm_a)[last]
let load_v = v(load_a)[last]

* refuse a bias that never started
if (ia_end < 0.5u) | (ib_end < 0.5u) | (ic_end < 0.5u)
  echo "startup: bias did not start"
  echo "enable_us = failed"
  echo "ramp_fails = failed"
  quit 1
end
echo "enable_us = $&enable_us"
echo "ramp_fails = $&ramp_fails"
echo "ramp_fast_us = $&ramp_fast_us"
echo "ramp_slow_us = $&ramp_slow_us"
echo "ibias_ua = $&ibias_ua"
echo "idd_ua = $&idd_ua"
echo "powerdown_ua = $&pd_ua"
echo "vicm_v = $&vicm_v"
echo "vicm_settle_us = $&vicm_settle_us"
echo "vocm_v = $&vocm_v"
echo "load_v = $&load_v"
quit 0
.endc

.end
