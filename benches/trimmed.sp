Trimmed whole circuit with one fine-code correction, as a tester makes it
.include $ROOT/cells/rcf_core.spice
.include $ROOT/cells/ribclock.spice
.include $ROOT/benches/include/controller.spice

* trim words from the trim search on the core, and its fine step per code
.param trim_coarse=13 trim_fine=0 fine_step=6.8e-5
.param target=16e6
.include $ROOT/benches/include/trim_words.spice
.param forced_code=8

* supply
vsupply vdd 0 {vdd}

* enable at 1 us
.param edge=200p
.param clk_to_q=1p
ven en_src 0 pwl(0 0 1u 0 {1u+edge} {vdd})
xben en en_src vdd 0 sg13g2_buf_2

* warm start with the ring's code nearest the target
vforce force 0 {vdd}
vci3 ci3 0 {vdd*floor(forced_code/8)}
vci2 ci2 0 {vdd*(floor(forced_code/4)-2*floor(forced_code/8))}
vci1 ci1 0 {vdd*(floor(forced_code/2)-2*floor(forced_code/4))}
vci0 ci0 0 {vdd*(forced_code-2*floor(forced_code/2))}

* circuit and controller
xtop en drv ref chop rst hold cmp_clk c0 c1 c2 c3 dec clk
+ tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst vdd 0 ribclock
xctrl en force ci3 ci2 ci1 ci0 clk dec drv ref chop rst hold cmp_clk c3 c2 c1 c0 ready clk_out
+ ti4 ti3 ti2 ti1 ti0 fi8 fi7 fi6 fi5 fi4 fi3 fi2 fi1 fi0
+ tc4 tc3 tc2 tc1 tc0 tf8 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0 trst vdd 0 rcf_ctrl_port

* carry the trim into the control section
.csparam supply={vdd}
.csparam first_fine={trim_fine}
.csparam step_per_code={fine_step}
.csparam target_hz={target}

* start from rest
* Tighten reltol, because at the default of 1e-3 the settled loop's drive periods wander by
* about 3e-4 at slow_cold, against a reading to 20 ppm.
.option method=trap reltol=1e-4
.save v(drv) v(rst) v(en) v(ready)
.control
set numdgt=12

* simulate in 2 us steps, at most 100 us
* The tester's two readings are the loop's final frequency, extrapolated from the last
* three chopping periods once at most 20 ppm of the approach remains (settled.ngs).
let settled_limit = 2e-5
let limit = 100u
let tnext = 6u
stop when time = $&tnext
tran 1n $&limit uic
let half = supply / 2
echo "# rising drive edges" > edges.txt
let k = 1
let e1 = 0
let e2 = 0
let e3 = 0
let e4 = 0
let e5 = 0
let e6 = 0
let e7 = 0
let trelease = -1
let tcorrect = -1
let first_hz = -1
let second_hz = -1
let fine = first_fine
while 1

  * collect the new drive edges, each 32 ring cycles apart
  source $ROOT/benches/include/edges.ngs
  if trelease < 0
    meas tran trelease when v(rst)=$&half fall=1
  end

  * read the output once settled, and correct the fine code by the nearest whole step
  if trelease > 0 & k > 7
    if tcorrect < 0 & e3 > trelease
      source $ROOT/benches/include/settled.ngs
      if settled > 0
        let first_hz = settled_final
        let fine = first_fine + floor((target_hz / first_hz - 1) / step_per_code + 0.5)
        if fine > 255
          let fine = 255
        end
        if fine < -256
          let fine = -256
        end
        let word = fine
        if fine < 0
          let word = fine + 512
        end
        let tcorrect = time[length(time) - 1]
        alter @vfi0[dc] = $&supply * (word - 2 * floor(word / 2))
        alter @vfi1[dc] = $&supply * (floor(word / 2) - 2 * floor(word / 4))
        alter @vfi2[dc] = $&supply * (floor(word / 4) - 2 * floor(word / 8))
        alter @vfi3[dc] = $&supply * (floor(word / 8) - 2 * floor(word / 16))
        alter @vfi4[dc] = $&supply * (floor(word / 16) - 2 * floor(word / 32))
        alter @vfi5[dc] = $&supply * (floor(word / 32) - 2 * floor(word / 64))
        alter @vfi6[dc] = $&supply * (floor(word / 64) - 2 * floor(word / 128))
        alter @vfi7[dc] = $&supply * (floor(word / 128) - 2 * floor(word / 256))
        alter @vfi8[dc] = $&supply * floor(word / 256)
      end
    end
    if tcorrect > 0 & e3 > tcorrect
      source $ROOT/benches/include/settled.ngs
      if settled > 0
        let second_hz = settled_final
        break
      end
    end
  end

  * go on, or stop at the limit, or where the transient ended short of its stop time
  let tnow = time[length(time) - 1]
  if tnow < tnext - 1n
    echo "the transient ended before its stop time"
    print tnow
    break
  end
  if tnow > limit - 1n
    echo "the loop did not settle within the run"
    break
  end
  let tnext = tnow + 2u
  delete all
  stop when time = $&tnext
  resume
end
let stop = time[length(time) - 1]

* both readings and the codes
echo "# trimmed run" > trimmed_data.txt
let enable = 1u
print enable trelease tcorrect stop first_fine fine first_hz second_hz >> trimmed_data.txt
.endc
.end
