lapperiod period change across the supply
.include $ROOT/cells/lapperiod.spice
.include $ROOT/benches/fixture.spice

* supply at vdd_lo, moved slowly to vdd_hi from 85 us to 125 us
vsup vdd 0 pwl(0 {vdd_lo} 85u {vdd_lo} 125u {vdd_hi})

* inputs follow the supply
ven enx 0 pwl(0 0 2u 0 2.002u {vdd_lo} 85u {vdd_lo} 125u {vdd_hi})
ren enx en 500
xsel vdd sel0 sel1 sel2 sel3 sel4 lp_pad_select

xpad sens vdd 0 lp_pad
rcol col_b 0 500
xcol vdd sens col_b lp_column rsens=300k

xdut vdd 0 sens en sel0 sel1 sel2 sel3 sel4 out lapperiod
cout out 0 0.2p

.save v(out) v(vdd)

.control
set num_threads=1
tran 2n 200u

* 20 periods at each end of the supply range
let t_lo_first = -1
let t_lo_last = -1
let t_hi_first = -1
let t_hi_last = -1
let half_lo = v(vdd)[0] / 2
let half_hi = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_lo_first when v(out)=$&half_lo rise=1 from=42u
meas tran t_lo_last when v(out)=$&half_lo rise=21 from=42u
meas tran t_hi_first when v(out)=$&half_hi rise=1 from=160u
meas tran t_hi_last when v(out)=$&half_hi rise=21 from=160u
if t_lo_first < 0 or t_lo_last < 0 or t_hi_first < 0 or t_hi_last < 0 or t_lo_last > 85u
  echo "supply: out did not toggle in both windows"
else
  let period_lo_us = (t_lo_last - t_lo_first) / 20 * 1e6
  let period_hi_us = (t_hi_last - t_hi_first) / 20 * 1e6
  let period_change_pct = abs(period_hi_us / period_lo_us - 1) * 100
  echo "period_lo_us = $&period_lo_us"
  echo "period_hi_us = $&period_hi_us"
  echo "period_change_pct = $&period_change_pct"
end
.endc
.end
