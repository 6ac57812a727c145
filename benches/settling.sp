lapperiod settling from 100 kOhm to 1 MOhm
.include $ROOT/cells/lapperiod.spice
.include $ROOT/benches/fixture.spice

* step at 12 us, break-before-make
.param tstep=12u

* supply and inputs
vdd vdd 0 {vdd}
xen en lp_enable
xsel vdd sel0 sel1 sel2 sel3 sel4 lp_pad_select

* two columns on the pad
xpad sens vdd 0 lp_pad
vc1 c1x 0 pwl(0 0 {tstep} 0 {tstep+2n} {vdd})
vc2 c2x 0 pwl(0 {vdd} {tstep+10n} {vdd} {tstep+12n} 0)
rc1 c1x c1_b 500
rc2 c2x c2_b 500
xcol1 vdd sens c1_b lp_column rsens=100k
xcol2 vdd sens c2_b lp_column rsens=1meg

xdut vdd 0 sens en sel0 sel1 sel2 sel3 sel4 out lapperiod
cout out 0 0.2p
xstop out done lp_window_stop from={tstep} edges=21

.save v(out) v(vdd) v(done)

.control
set num_threads=1

* Keep trtol at its default of 7. ngspice lowers it to 1 for the whole circuit once an XSPICE
* device is present, which the convergence check was not run with.
set xtrtol=7

* Stop on the 21st rising edge of out after the step, at least one period beyond the ten settled
* periods that the measure needs. At slow_cold, the slowest corner in periods, the fixed end comes
* first, about 1.5 periods after them.
stop when v(done) < 0.5
tran 2n 107u
let half = v(vdd)[0] / 2

* write every rising edge of out from 6 us on
let edge = 1
let previous = 0
let t_edge = -1
while edge < 400
  meas tran t_edge when v(out)=$&half rise=$&edge from=6u
  if t_edge <= previous
    break
  end
  let whole_us = floor(t_edge * 1e6)
  let rest_ps = (t_edge * 1e6 - whole_us) * 1e6
  echo "$&whole_us $&rest_ps" >> edges.dat
  let previous = t_edge
  let edge = edge + 1
end
.endc
.end
