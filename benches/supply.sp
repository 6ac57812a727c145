lapperiod period change across the supply
.include $ROOT/cells/lapperiod.spice
.include $ROOT/benches/fixture.spice

* supply at vdd_lo, moved to vdd_hi from 39 us to 43 us
* The second window opens 12.5 us after the ramp, where the loop was within 0.005 % of its
* final period at fast_hot, the corner slowest to recover.
vsup vdd 0 pwl(0 {vdd_lo} 39u {vdd_lo} 43u {vdd_hi})

* inputs follow the supply
ven enx 0 pwl(0 0 2u 0 2.002u {vdd_lo} 39u {vdd_lo} 43u {vdd_hi})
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
tran 2n 64.2u

* count 4 periods at each end of the supply range
let supply_lo = v(vdd)[0]
let supply_hi = v(vdd)[length(v(vdd)) - 1]
compose window_key values $&supply_lo $&supply_hi
compose window_start values 30u 55.5u
compose window_end values 38.7u 64.2u
compose periods values 4 4
.include $ROOT/benches/windows.ctl
.endc
.end
