lapperiod supply current at 100 kOhm
.include $ROOT/cells/lapperiod.spice
.include $ROOT/benches/fixture.spice

* supply and inputs
vdd vdd 0 {vdd}
xen en lp_enable
xsel vdd sel0 sel1 sel2 sel3 sel4 lp_pad_select

xpad sens vdd 0 lp_pad
rcol col_b 0 500
xcol vdd sens col_b lp_column rsens=100k

xdut vdd 0 sens en sel0 sel1 sel2 sel3 sel4 out lapperiod
cout out 0 0.2p

.save v(out) v(vdd) i(vdd)

.control
set num_threads=1
tran 2n 54u

* count 40 whole output periods
compose window_key values 100e3
compose window_start values 30u
compose window_end values 54u
compose periods values 40
.include $ROOT/benches/windows.ctl

* average over those periods, sensor included
let t_first = -1
let t_last = -1
let from = window_start[0]
meas tran t_first when v(out)=$&half rise=1 from=$&from
meas tran t_last when v(out)=$&half rise=41 from=$&from
if t_first < 0 or t_last < 0
  echo "isupply: out did not toggle in the window"
else
  meas tran idd_avg avg i(vdd) from=$&t_first to=$&t_last
  let idd_ua = -idd_avg * 1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
