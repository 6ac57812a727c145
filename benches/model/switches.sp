lapperiod model switch resistances
.include $ROOT/benches/fixture.spice

* Small gmin and tight tolerances, because 100 ohm at a few uA drops well under a millivolt.
.csparam supply = {vdd}
.option reltol=1e-7 vntol=1e-10 abstol=1e-16 gmin=1e-14

* rails, with sum at vcm
vsup vdd 0 {vdd}
vsum sum 0 {vdd*ratio}

* select inputs through 500 ohm, pad gate first
vs0 s0 0 {vdd}
rs0 s0 sel0 500
vs1 s1 0 0
rs1 s1 sel1 500
rs2 sel2 0 500
rs3 sel3 0 500
rs4 sel4 0 500

* pad and tap 1 driven by test currents, the rest of the ladder open
isens 0 sens 0
itap t1 0 0
rlb lb 0 1g
rt2 t2 0 1g
rt3 t3 0 1g
rt4 t4 0 1g
xmux vdd 0 sens lb t1 t2 t3 t4 sel0 sel1 sel2 sel3 sel4 sum lp_mux

* array switch of the bench column, pad side held at vcm
vpad pad 0 {vdd*ratio}
von on_b 0 0
xcol vdd pad on_b lp_column rsens={rsens}

.control
set num_threads=1

* results in the constant plot, so that every operating point can update them
let high = 0
let low = 0
let column_current = 0
let column_top = 0
let r_gate_ohm = 0
let r_array_ohm = 0
let r_tap_ohm = 0
let r_series_ohm = 0
let inner_high = 0
let column_current_ua = 0

* measure the pad path with two currents, so that leakage cancels
* The path runs from sens to sum and so holds the gate's series resistor, which
* is also read alone from the gate's inner end.
alter isens dc = $&pad_high
op
let high = v(sens)
let inner_high = v(xmux.inner0)
let column_current = abs(i(vpad))
let column_top = v(xcol.top)
alter isens dc = $&pad_low
op
let r_gate_ohm = (high - v(sens)) / (pad_high - pad_low)
let r_series_ohm = (inner_high - v(xmux.inner0)) / (pad_high - pad_low)

* take the array switch at the sensor current
let r_array_ohm = (v(vdd) - column_top) / column_current

* measure tap switch 1 with full gate drive, drawing the 100 kOhm tap current and a tenth of it
alter isens dc = 0
alter vs0 dc = 0
alter vs1 dc = $&supply
alter itap dc = $&tap_high
op
let low = v(t1)
alter itap dc = $&tap_low
op
let r_tap_ohm = (v(t1) - low) / (tap_high - tap_low)

if r_gate_ohm <= r_series_ohm or r_series_ohm <= 0 or r_array_ohm <= 0 or r_tap_ohm <= 0
  echo "switches: a resistance is not positive"
  quit 1
end
print r_gate_ohm
print r_series_ohm
print r_array_ohm
print r_tap_ohm
let column_current_ua = column_current * 1e6
print column_current_ua
.endc
.end
