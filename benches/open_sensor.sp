lapperiod open sensor and pad shorted to vss

* Out must stay static for longer than the counter's window time-out of 65535
* cycles at 50 MHz (1310.7 us). At fast_hot the oscillator slows down over its
* last cycles and gives its last edge about 790 us after en, so the run lasts
* 3 ms. The step is capped at 100 ns, because this bench only looks for edges
* and a 2 ns cap would cost over a million points on a circuit that has stopped.
.include $ROOT/cells/lapperiod.spice
.include $ROOT/benches/fixture.spice

* supply and inputs
vdd vdd 0 {vdd}
xen en lp_enable
xsel vdd sel0 sel1 sel2 sel3 sel4 lp_pad_select

* column with no sensor, and a short from the pad to vss for the second run
xpad sens vdd 0 lp_pad
rcol col_b 0 500
xcol vdd sens col_b lp_column rsens=1e12
rshort sens 0 1e12

xdut vdd 0 sens en sel0 sel1 sel2 sel3 sel4 out lapperiod
cout out 0 0.2p

.save v(out) v(vdd) v(xdut.vctl)

.control
set num_threads=1
let t_stop = 3e-3
let t_enable = 2e-6

* run open (case 0), then with the pad shorted (case 1)
foreach case 0 1
  if $case = 1
    alter rshort = 1
  end
  tran 2n 3m 0 100n
  let half = v(vdd)[0] / 2

  * last rising edge of out, or en if out never rose
  let t_last = -1
  meas tran t_last when v(out)=$&half rise=last
  if t_last < t_enable
    let t_last = t_enable
  end
  let static_us = (t_stop - t_last) * 1e6
  let vctl_v = v(xdut.vctl)[length(v(xdut.vctl)) - 1]
  if $case = 0
    echo "static_open_us = $&static_us"
    echo "vctl_open_v = $&vctl_v"
  else
    echo "static_short_us = $&static_us"
    echo "vctl_short_v = $&vctl_v"
  end
end
.endc
.end
