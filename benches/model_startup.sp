Bias start-up time from an enable step with the supply up

* supply, enable through a logic driver's resistance
vsupply vdd 0 {vdd}
ven en_drive 0 pwl(0 0 2u 0 2.00015u {vdd})
ren en_drive en 2k
xbias en ibias vicm vocm vdd 0 rcf_bias

* load ibias with a diode like the OTA's, vicm with 35 pF through a reset switch
vmeas load ibias 0
xload load load vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreset vicm vdd cap 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcint cap 0 cap_cmim w=152.7e-6 l=152.7e-6
xcmfb vocm 0 cparasitic c=20f

.option method=gear reltol=1e-4
.control
save i(vmeas) v(vicm) v(vocm)
tran 10n 12u
let last = length(time) - 1
let ibias_end = i(vmeas)[last]
if ibias_end < 0.5u
  echo "bias did not start"
  quit 1
end

* time from the enable edge to the last sample more than 5 % off the final current
let outside = abs(i(vmeas) - ibias_end) gt 0.05 * abs(ibias_end)
let startup_time = vecmax(time * outside) - 2u
let vocm_end = v(vocm)[last]
echo "# model bias start-up" > startup_data.txt
print ibias_end startup_time vocm_end >> startup_data.txt
quit 0
.endc
.end
