bias start-up with a fixed tail load
.include build/xschem/bias.spice

* supplies
vdd vdd 0 {vdd}
vcell vdd vdd_bias 0
vcm vcm 0 {vcm}

* enable through 50 Ohm, 20 ns low pulse at 10.1 us
ven en_src 0 pwl(0 0 0.1u 0 0.101u {vdd} 10.1u {vdd} 10.101u 0 10.12u 0 10.121u {vdd})
ren en_src en 50

xbias vdd_bias 0 en vbn bias

* ten comparator tail units on VBN, drains on TAIL, sources on VSS
xtail0 tail vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xtail1 tail vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xtail2 tail vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xtail3 tail vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xtail4 tail vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xtail5 tail vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xtail6 tail vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xtail7 tail vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xtail8 tail vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xtail9 tail vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* preamplifier pair at rest with both inputs on VCM, which holds TAIL
xpairp vdd vcm tail 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
xpairn vdd vcm tail 0 sg13_lv_nmos w=10u l=1u ng=1 m=1

* sense unit
vsense vdd sense 0
xsense sense vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

.control
set num_threads=1
save i(vsense) i(vcell)
tran 1n 20.12u 0 5n

* start windows, from edge start to end of run
let rise = vector(2)
let rise[0] = 0.1u
let rise[1] = 10.12u
let runlength = 10
let isense = i(vsense)

* measure each start
let settle = vector(2)
let final = vector(2)
let k = 0
while k < 2
  let tstart = rise[k]
  let tstop = tstart + runlength * 1u
  let tsample = tstop - 1n

* take the final value just before the run ends
  let ifinal = -1
  meas tran ifinal find isense at=$&tsample > /dev/null
  let iend = -1
  meas tran iend find i(vcell) at=$&tsample > /dev/null
  let final[k] = ifinal

* find the last exit from the 1% band
* A reference that never started keeps the full run length, so it cannot pass.
  let tlast = -1
  if ifinal > 0.5u
    let deviation = abs(isense / ifinal - 1)
    meas tran tlast when deviation=0.01 cross=LAST from=$&tstart to=$&tstop > /dev/null
  end
  if tlast > 0
    let settle[k] = (tlast - tstart) * 1e6
  else
    let settle[k] = runlength
  end

  let shown = settle[k]
  echo "start $&k: sense current $&ifinal A, settled after $&shown us, bias cell draws $&iend A"
  let k = k + 1
end

* report
let iref_ua = final[1] * 1e6
let settle_us = vecmax(settle)
echo "iref_ua = $&iref_ua"
echo "settle_us = $&settle_us"
.endc

.end
