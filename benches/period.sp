lapperiod period at 300 kOhm
.include $ROOT/cells/lapperiod.spice
.include $ROOT/benches/fixture.spice

* supply and inputs
vdd vdd 0 {vdd}
xen en lp_enable
xsel vdd sel0 sel1 sel2 sel3 sel4 lp_pad_select

* sensor column on the pad
xpad sens vdd 0 lp_pad
vcol colx 0 0
rcol colx col_b 500
xcol vdd sens col_b lp_column rsens=300k

xdut vdd 0 sens en sel0 sel1 sel2 sel3 sel4 out lapperiod
cout out 0 0.2p

.save v(out) v(vdd) v(en)

.control
set num_threads=1
tran 2n 37u

* Count 4 output periods once settled. Periods are within 0.02 % of their
* final value from 28 us at slow_cold, and the window holds 5 periods 15 % long.
compose window_key values 300e3
compose window_start values 28u
compose window_end values 37u
compose periods values 4
.include $ROOT/benches/windows.ctl

* mean period and gain
let t_first = -1
let t_last = -1
let t_fall = -1
let from = window_start[0]
let count = periods[0]
let stop = count + 1
meas tran t_first when v(out)=$&half rise=1 from=$&from
meas tran t_last when v(out)=$&half rise=$&stop from=$&from
if t_first > 0
  meas tran t_fall when v(out)=$&half fall=1 from=$&t_first
end
if t_first < 0 or t_last < 0 or t_fall < t_first
  echo "period: out did not toggle in the window"
else
  let period_us = (t_last - t_first) / count * 1e6
  let gain_error_pct = abs(period_us / 1.5 - 1) * 100

  * settled levels in the middle of one high and one low half
  let quarter = (t_fall - t_first) / 4
  let high_from = t_first + quarter
  let high_to = t_fall - quarter
  let low_from = t_fall + quarter
  let low_to = t_fall + 3 * quarter
  meas tran out_high avg v(out) from=$&high_from to=$&high_to
  meas tran out_low avg v(out) from=$&low_from to=$&low_to
  let swing_pct = (out_high - out_low) / v(vdd)[0] * 100

  echo "period_us = $&period_us"
  echo "gain_error_pct = $&gain_error_pct"
  echo "swing_pct = $&swing_pct"

  * first rising edges of out after en rises
  let t_en = -1
  let t_rise1 = -1
  let t_rise2 = -1
  meas tran t_en when v(en)=$&half rise=1
  if t_en > 0
    meas tran t_rise1 when v(out)=$&half rise=1 from=$&t_en
    meas tran t_rise2 when v(out)=$&half rise=2 from=$&t_en
  end
  if t_en < 0 or t_rise1 <= t_en or t_rise2 <= t_rise1
    echo "period: ERROR no first edges of out after en rises"
  else
    * Count the delay in oscillator cycles of the settled loop, half an output period each.
    let first_edge_cycles = (t_rise1 - t_en) / (period_us * 1e-6 / 2)
    let first_period_us = (t_rise2 - t_rise1) * 1e6
    let first_period_change_pct = (first_period_us / period_us - 1) * 100
    let first_period_dev_pct = abs(first_period_change_pct)
    echo "first edge of out $&t_rise1 s, first period $&first_period_us us ($&first_period_change_pct %)"
    echo "first_edge_cycles = $&first_edge_cycles"
    echo "first_period_dev_pct = $&first_period_dev_pct"
  end
end
.endc
.end
