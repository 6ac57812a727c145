lapperiod period change across the supply
.include $ROOT/cells/lapperiod.spice
.include $ROOT/benches/fixture.spice

* holds in rising edges of out
* The supply ramps from vdd_lo to vdd_hi over 4 us from the first window's last edge, and the run
* stops on the second window's last edge, so every wait follows the corner's own period. Each
* window opens at least one period after the loop is within 0.01 % of its final period at tt,
* slow_cold and fast_hot, and counts two periods, whose mean is that of four once settled.
.param hold_lo=14 hold_hi=15
.csparam hold_lo = {hold_lo}
.csparam hold_hi = {hold_hi}

* count the rising edges of out
aedge [out] [out_d] edge_bridge
.model edge_bridge adc_bridge(in_low={0.5*vdd_lo} in_high={0.5*vdd_hi})
alo out_d lo_held lo_count
ahi out_d hi_held hi_count
.model lo_count d_fdiv(div_factor=100000 i_count=1 high_cycles={hold_lo})
.model hi_count d_fdiv(div_factor=100000 i_count=1 high_cycles={hold_lo+hold_hi})
adone [hi_held] [done] done_drive
.model done_drive dac_bridge(out_low=0 out_high=1 t_rise=2n t_fall=2n)
aramp [lo_held] [at_lo] ramp_drive
.model ramp_drive dac_bridge(out_low=0 out_high=1 t_rise=4u t_fall=4u)

* supply at vdd_lo until the ramp
vsup_hi supply_hi 0 {vdd_hi}
esup vdd supply_hi at_lo 0 {vdd_lo - vdd_hi}

* inputs follow the supply
ven_on en_on 0 pwl(0 0 2u 0 2.002u 1)
ben enx 0 v = v(vdd) * v(en_on)
ren enx en 500
xsel vdd sel0 sel1 sel2 sel3 sel4 lp_pad_select

xpad sens vdd 0 lp_pad
rcol col_b 0 500
xcol vdd sens col_b lp_column rsens=300k

xdut vdd 0 sens en sel0 sel1 sel2 sel3 sel4 out lapperiod
cout out 0 0.2p

.save v(out) v(vdd) v(done)

.control
set num_threads=1

* Keep trtol at its default of 7. ngspice lowers it to 1 for the whole circuit once an XSPICE
* device is present, which the convergence check was not run with.
set xtrtol=7

* Stop on the second window's last edge, with a limit past the slowest case
stop when v(done) < 0.5
tran 2n 100u

* count 2 periods at each end of the supply range
let supply_lo = v(vdd)[0]
let supply_hi = v(vdd)[length(v(vdd)) - 1]
compose window_key values $&supply_lo $&supply_hi
compose periods values 2 2
compose holds values $&hold_lo $&hold_hi
.include $ROOT/benches/holds.ctl
.include $ROOT/benches/windows.ctl
.endc
.end
