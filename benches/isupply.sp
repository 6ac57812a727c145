lapperiod supply current at 100 kOhm, converter with the counter's select drivers
.include $ROOT/cells/lapperiod.spice
.include $ROOT/benches/fixture.spice
.include $CELLS_HD

* supply and inputs
vdd vdd 0 {vdd}
xen en lp_enable

xpad sens vdd 0 lp_pad
rcol col_b 0 500
xcol vdd sens col_b lp_column rsens=100k

* select lines from the counter's own output cells, inputs tied as with test_en low
xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1
xsel0 tie_lo 0 0 vdd vdd sel0 sky130_fd_sc_hd__clkinv_1
xsel1 tie_hi tie_lo tie_lo 0 0 vdd vdd sel1 sky130_fd_sc_hd__nor3_1
xsel2 tie_lo tie_lo tie_lo 0 0 vdd vdd sel2 sky130_fd_sc_hd__and3_1
xsel3 tie_lo tie_lo tie_lo 0 0 vdd vdd sel3 sky130_fd_sc_hd__and3_1
xsel4 tie_hi tie_lo 0 0 vdd vdd sel4 sky130_fd_sc_hd__nor2_1

xdut vdd 0 sens en sel0 sel1 sel2 sel3 sel4 out lapperiod
cout out 0 0.2p

.save v(out) v(vdd) i(vdd)

.control
set num_threads=1
tran 2n 17.3u

* count 4 whole output periods once settled, with room for 5.5 periods 20 % long
compose window_key values 100e3
compose window_start values 14u
compose window_end values 17.3u
compose periods values 4
.include $ROOT/benches/windows.ctl

* average over those periods, sensor included
let t_first = -1
let t_last = -1
let from = window_start[0]
let count = periods[0]
let stop = count + 1
meas tran t_first when v(out)=$&half rise=1 from=$&from
meas tran t_last when v(out)=$&half rise=$&stop from=$&from
if t_first < 0 or t_last < 0
  echo "isupply: out did not toggle in the window"
else
  meas tran idd_avg avg i(vdd) from=$&t_first to=$&t_last
  let converter_ua = -idd_avg * 1e6
  let period_us = (t_last - t_first) / count * 1e6
  echo "converter_ua = $&converter_ua"
  echo "period_us = $&period_us"
end
.endc
.end
