lapperiod open sensor and pad shorted to vss

* With its control at the upper rail the oscillator crawls rather than stops:
* at fast_hot out gave edges 2, 38, 121 and 788 us after en, at tt one more
* near 3 ms. The figure is the longest interval without a rising edge, which
* must outlast the counter's window time-out of 65535 cycles at 50 MHz
* (1310.7 us), so the run lasts 3 ms. The step is capped at 100 ns, because
* this bench only looks for edges and a 2 ns cap would cost over a million
* points on a circuit that has stopped.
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

  * longest interval without a rising edge of out, from en to the end of the run
  let previous = t_enable
  let static_us = 0
  let edge = 1
  while edge <= 200
    let t_edge = -1
    meas tran t_edge when v(out)=$&half rise=$&edge
    if t_edge <= previous
      break
    end
    let gap_us = (t_edge - previous) * 1e6
    if gap_us > static_us
      let static_us = gap_us
    end
    let previous = t_edge
    let edge = edge + 1
  end
  let gap_us = (t_stop - previous) * 1e6
  if gap_us > static_us
    let static_us = gap_us
  end
  let edges = edge - 1
  let vctl_v = v(xdut.vctl)[length(v(xdut.vctl)) - 1]
  if $case = 0
    echo "static_open_us = $&static_us"
    echo "edges_open = $&edges"
    echo "vctl_open_v = $&vctl_v"
  else
    echo "static_short_us = $&static_us"
    echo "edges_short = $&edges"
    echo "vctl_short_v = $&vctl_v"
  end
end
.endc
.end
