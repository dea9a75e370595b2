* Integrator OTA loop stability
* The OTA is drawn only inside the core, so this bench runs its schematic.
.include $ROOT/cells/rcf_ota.spice

* supplies and references
Vdd vdd 0 {vdd}
Vota vdda 0 {vdd}
Vicm vicm 0 {vdd/6}
Vocm vocm 0 {vdd/2} ac 0
Vmid mid 0 {vdd/2}
Vchop chop 0 0
Ven en 0 {vdd}

* bias mirror sinking 5 uA out of ibias
Iref vdd nref 5u
XMR1 nref nref 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMR2 nmir nref 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMR3 ibias ncas nmir 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
Vcas ncas 0 {vdd/2+0.1}

* amplifier under test
XOTA sp sn outp_o outn_o chop 0 ibias vocm en vdda 0 rcf_ota

* loop break at the outputs
Vzp outp_o outp dc 0 ac 0
Vzn outn_o outn dc 0 ac 0
Izp 0 outp dc 0 ac 0
Izn 0 outn dc 0 ac 0

* integrating capacitors and summing-node resistors
XCIP sp outn cap_cmim w=68.26u l=68.26u
XCIN sn outp cap_cmim w=68.26u l=68.26u
XRIP sp vicm 0 rhigh w=0.5u l=1353u
XRIN sn vicm 0 rhigh w=0.5u l=1353u

* filter branches through the demodulator switches
XDSP sp vdd dp 0 sg13_lv_nmos w=40u l=0.13u ng=10 as=6.96p ad=5.8p ps=52.1u pd=43.5u
XDSN sn vdd dn 0 sg13_lv_nmos w=40u l=0.13u ng=10 as=6.96p ad=5.8p ps=52.1u pd=43.5u
XCFP xp dp cap_cmim w=57.7u l=57.7u
XCFN xn dn cap_cmim w=57.7u l=57.7u
XRFP xp mid 0 rppd w=0.5u l=159.3u
XRFN xn mid 0 rppd w=0.5u l=159.3u

* sample-and-hold tracking loads
XTNP outp vdd hp 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.68p ps=7.16u pd=4.68u
XTPP outp 0 hp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.36p ad=1.36p ps=13.16u pd=8.68u
XTNN outn vdd hn 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.68p ps=7.16u pd=4.68u
XTPN outn 0 hn vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.36p ad=1.36p ps=13.16u pd=8.68u
XCHP hp 0 cap_cmim w=25.8u l=25.8u
XCHN hn 0 cap_cmim w=25.8u l=25.8u
XVRP mid hp mid 0 sg13_lv_nmos w=10u l=2u ng=5 as=1.74p ad=1.74p ps=13.7u pd=13.7u
XVRN mid hn mid 0 sg13_lv_nmos w=10u l=2u ng=5 as=1.74p ad=1.74p ps=13.7u pd=13.7u

* comparator input, reset drain and wire loads
XKCP outp 0 cparasitic c=20f
XKCN outn 0 cparasitic c=20f
XKRP outp 0 cparasitic c=10f
XKRN outn 0 cparasitic c=10f
XKWP outp 0 cparasitic c=10f
XKWN outn 0 cparasitic c=10f
XKSP sp 0 cparasitic c=20f
XKSN sn 0 cparasitic c=20f

.option method=gear reltol=1e-4

.control
save all

set best_dm_pm = 1e9
set best_dm_ugf = 0
set best_dm_gain = 1e9
set best_cm_pm = 1e9
set best_cm_ugf = 0
set failed = 0

foreach state 0 1

* set the chopper state
  if $state = 1
    alter vchop dc = $supply
  end
  op
  let vsup = v(vdd)
  set supply = "$&vsup"
  let idd_state = -i(vota)
  if $state = 0
    set idd = "$&idd_state"
  end
  echo "chop $state: operating point, outp $&v(outp_o) V, outn $&v(outn_o) V, supply $&idd_state A"

* inject voltage in differential mode
  alter vzp acmag = 0.5
  alter vzn acmag = 0.5
  alter @vzn[acphase] = 180
  alter izp acmag = 0
  alter izn acmag = 0
  alter vocm acmag = 0
  ac dec 40 1 1g
  let tv = -(v(outp_o)-v(outn_o))/(v(outp)-v(outn))
  let gain = (v(outp_o)-v(outn_o))/(v(sp)-v(sn))
  let dc_gain_db = db(gain[0])
  set gain_db = "$&dc_gain_db"
  set vplot = "$curplot"

* inject current in differential mode
  alter vzp acmag = 0
  alter vzn acmag = 0
  alter izp acmag = 1
  alter izn acmag = 1
  alter @izn[acphase] = 180
  ac dec 40 1 1g
  let drive = i(vzp)-i(vzn)
  let ti = -drive/(drive+2)
  let tv_copy = {$vplot}.tv
  let tdm = (tv_copy*ti-1)/(tv_copy+ti+2)
  let dm_db = db(tdm)
  let dm_phase = 180/pi*cph(tdm)
  let dm_ugf = -1
  let dm_ph = -1e9
  meas ac dm_ugf when dm_db=0 fall=1
  meas ac dm_ph find dm_phase at=dm_ugf
  let dm_pm = 180+dm_ph
  if dm_ugf < 0 | dm_ph < -1e8
    set failed = 1
  end
  set dm_pm_state = "$&dm_pm"
  set dm_ugf_state = "$&dm_ugf"

* excite vocm for the common-mode loop
* The CMFB loop closes inside the cell, so no break at the output pins can reach it.
* Its return ratio is taken at the error amplifier input instead, from the sense node xota.cs.
  alter izp acmag = 0
  alter izn acmag = 0
  alter vocm acmag = 1
  ac dec 40 1 1g
  let tcm = v(xota.cs)/(v(vocm)-v(xota.cs))
  let cm_db = db(tcm)
  let cm_phase = 180/pi*cph(tcm)
  let cm_ugf = -1
  let cm_ph = -1e9
  meas ac cm_ugf when cm_db=0 fall=1
  meas ac cm_ph find cm_phase at=cm_ugf
  let cm_pm = 180+cm_ph
  if cm_ugf < 0 | cm_ph < -1e8
    set failed = 1
  end
  echo "chop $state: differential margin $dm_pm_state deg at $dm_ugf_state Hz, common-mode margin $&cm_pm deg at $&cm_ugf Hz, gain $gain_db dB"

* keep the worse state
  if $dm_pm_state < $best_dm_pm
    set best_dm_pm = $dm_pm_state
    set best_dm_ugf = $dm_ugf_state
  end
  if $gain_db < $best_dm_gain
    set best_dm_gain = $gain_db
  end
  if cm_pm < $best_cm_pm
    set best_cm_pm = "$&cm_pm"
    set best_cm_ugf = "$&cm_ugf"
  end
  alter vocm acmag = 0
end

* report
if $failed = 1
  echo "dm_pm_deg = nan"
  echo "cm_pm_deg = nan"
  quit 1
end
let dm_ugf_mhz = $best_dm_ugf/1e6
let cm_ugf_mhz = $best_cm_ugf/1e6
let idd_ua = $idd*1e6
echo "dm_pm_deg = $best_dm_pm"
echo "dm_ugf_mhz = $&dm_ugf_mhz"
echo "dm_gain_db = $best_dm_gain"
echo "cm_pm_deg = $best_cm_pm"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "idd_ua = $&idd_ua"
.endc
.end
