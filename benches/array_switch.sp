lapperiod array switch on-resistance and idle leakage
.include $ROOT/benches/fixture.spice

* Tight tolerances and a small gmin, because the switch drops only 0.5 mV at the
* sensor current and the idle leakage is read in pA.
.option reltol=1e-7 vntol=1e-10 abstol=1e-16 gmin=1e-15

* rails, with both pads held at two thirds of the supply
vsup vdd 0 {vdd}
vpad pad 0 {vdd*2/3}
vidle idle_pad 0 {vdd*2/3}

* supply range
vlo lo 0 {vdd_lo}
vhi hi 0 {vdd_hi}

* selected column of 100 kOhm
von on_b 0 0
xcol vdd pad on_b lp_column rsens=100k

* seven idle columns of 100 kOhm on their own pad, switches off
voff off_b 0 {vdd}
xidle1 vdd idle_pad off_b lp_column rsens=100k
xidle2 vdd idle_pad off_b lp_column rsens=100k
xidle3 vdd idle_pad off_b lp_column rsens=100k
xidle4 vdd idle_pad off_b lp_column rsens=100k
xidle5 vdd idle_pad off_b lp_column rsens=100k
xidle6 vdd idle_pad off_b lp_column rsens=100k
xidle7 vdd idle_pad off_b lp_column rsens=100k

.control
set num_threads=1
set bad = 0
set worst_leak = 0

* read the supply range
op
set vlo = "$&v(lo)"
set vhi = "$&v(hi)"
echo "array_switch: supply range $vlo to $vhi V"

* measure the switch and the idle columns at both ends of the supply
foreach supply $vlo $vhi
  let vc = $supply*2/3
  set vcm_now = "$&vc"
  alter vsup dc = $supply
  alter vpad dc = $vcm_now
  alter vidle dc = $vcm_now
  alter voff dc = $supply
  destroy all
  let current = -1e9
  op
  let current = abs(i(vpad))
  if current < 0
    echo "array_switch: operating point failed at $supply V"
    set bad = 1
  end
  let ron = ($supply - v(xcol.top))/current
  let leak = abs(i(vidle))*1e9
  echo "array_switch: at $supply V the switch carries $&current A with $&ron Ohm, seven idle columns put $&leak nA into the pad"
  if $supply = $vlo
    set ron_lo = "$&ron"
  else
    set ron_hi = "$&ron"
  end
  if leak > $worst_leak
    set worst_leak = "$&leak"
  end
end

* fail the run on any failed operating point
if $bad > 0
  echo "array_switch: an operating point failed, no figures printed"
  quit 1
end

let ron_worst = $ron_lo
if $ron_hi > ron_worst
  let ron_worst = $ron_hi
end
let change = abs($ron_lo - $ron_hi)

echo "ron_lo_ohm = $ron_lo"
echo "ron_hi_ohm = $ron_hi"
echo "ron_ohm = $&ron_worst"
echo "ron_change_ohm = $&change"
echo "idle_leak_na = $worst_leak"
.endc
.end
