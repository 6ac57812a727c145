lapperiod bias start-up

.param tramp=1u up=0 tden=1p tren=1u

* Gear integration keeps the 10 Ohm supply from ringing point to point in the supply current.
.option method=gear

* supply and enable
vsup src 0 pwl(0 {up*vdd} {tramp} {vdd})
rsup src vddr 10
vmdd vddr vdd 0
ven enin 0 pwl(0 0 {tden} 0 {tden+tren} {vdd})
ren enin en 500

xbias vdd 0 en ib_int ib_vco lp_bias

* consumer input diodes
vmint ib_int dint 0
xlint dint dint 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmvco ib_vco dvco 0
xlvco dvco dvco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(src) v(vdd) v(en) v(xbias.y) i(vmdd) i(vmint) i(vmvco)

.control
set num_threads=1
set bad = 0
set worst_time = 0
set least_bias = 1e9
set most_total = 0
set most_kick = 0

* run both supply ramps with en tied to the supply
foreach ramp 1e-6 1e-3
  alterparam tramp = $ramp
  alterparam tren = $ramp
  alterparam up = 0
  alterparam tden = 1e-12
  reset
  let tstop = $ramp + 60e-6
  let tstep = 1e-8 + $ramp*1e-4
  let tfrom = tstop - 5e-6
  tran $&tstep $&tstop

  * The reference is the mean of the two core branches, the supply current less both outputs.
  let iref = (i(vmdd) - i(vmint) - i(vmvco))/2
  let vfin = v(src)[length(v(src))-1]
  let thr = 0.9*vfin
  let iset = -1
  let iint = -1
  let itot = -1
  let kick = -1
  let t90 = -1
  let tlast = -1
  meas tran iset avg iref from=$&tfrom to=$&tstop
  meas tran iint avg i(vmint) from=$&tfrom to=$&tstop
  meas tran itot avg i(vmdd) from=$&tfrom to=$&tstop
  meas tran kick avg v(xbias.y) from=$&tfrom to=$&tstop
  meas tran t90 when v(vdd)=$&thr rise=1
  if iset < 0.1e-6
    echo "startup: no bias current after the $ramp s ramp"
    set bad = 1
  else
    let err = abs(iref/iset - 1)
    meas tran tlast when err=0.05 cross=last
  end
  if t90 < 0
    echo "startup: supply never reached 90 % on the $ramp s ramp"
    set bad = 1
  end
  if iint < 0 | itot < 0 | kick < -0.5
    echo "startup: a settled value is missing on the $ramp s ramp"
    set bad = 1
  end
  if tlast < 0
    echo "startup: settling edge not found on the $ramp s ramp"
    set bad = 1
  end

  let settle = tlast - t90
  if settle < 0
    let settle = 0
  end
  let settle_us = settle*1e6
  let iset_ua = iset*1e6
  let itot_ua = itot*1e6
  let iint_ua = iint*1e6
  echo "startup: ramp $ramp s settles in $&settle_us us at $&iset_ua uA"
  if settle_us > $worst_time
    set worst_time = "$&settle_us"
  end
  if iset_ua < $least_bias
    set least_bias = "$&iset_ua"
  end
  if itot_ua > $most_total
    set most_total = "$&itot_ua"
  end
  set out_current = "$&iint_ua"
  let kick_mv = kick*1e3
  if kick_mv > $most_kick
    set most_kick = "$&kick_mv"
  end
end

* raise en with the supply already up
alterparam up = 1
alterparam tramp = 1e-9
alterparam tden = 5e-6
alterparam tren = 2e-9
reset
tran 10n 65u
let iref = (i(vmdd) - i(vmint) - i(vmvco))/2
let vfin = v(src)[length(v(src))-1]
let thr = 0.5*vfin
let iset = -1
let ioff = -1
let ten = -1
let tlast = -1
meas tran iset avg iref from=60e-6 to=65e-6
meas tran ioff avg i(vmdd) from=1e-6 to=4.5e-6
meas tran ten when v(en)=$&thr rise=1
if iset < 0.1e-6
  echo "startup: no bias current after en rose"
  set bad = 1
else
  let err = abs(iref/iset - 1)
  meas tran tlast when err=0.05 cross=last
end
if ten < 0
  echo "startup: en edge not found"
  set bad = 1
end
if ioff < -0.5
  echo "startup: no current reading while en was low"
  set bad = 1
end
if tlast < 0
  echo "startup: settling edge not found after en rose"
  set bad = 1
end

* fail the run on any lost measure
if $bad > 0
  echo "startup: a measure failed, no figures printed"
  quit 1
end

let en_time_us = (tlast - ten)*1e6
let ioff_na = ioff*1e9
echo "time_us = $worst_time"
echo "bias_ua = $least_bias"
echo "iout_ua = $out_current"
echo "itotal_ua = $most_total"
echo "en_time_us = $&en_time_us"
echo "ioff_na = $&ioff_na"
echo "kick_mv = $most_kick"
.endc
.end
