lapperiod ladder taps in turn
.include $ROOT/cells/lapperiod.spice
.include $ROOT/benches/fixture.spice

* tap holds in rising edges of out
* Each tap is stepped on an edge of out, as lp_counter does, so every wait follows the corner's own
* period. The first hold counts from the start. Each window opens where every later period of its
* hold stays within 0.01 % of the final one at tt, slow_cold, fast_hot and with high passives.
.param hold1=19 hold2=13 hold3=11 hold4=10
.csparam hold1 = {hold1}
.csparam hold2 = {hold2}
.csparam hold3 = {hold3}
.csparam hold4 = {hold4}

* supply and inputs
vdd vdd 0 {vdd}
xen en lp_enable
rsel0 sel0 0 500

* count the rising edges of out
aedge [out] [out_d] edge_bridge
.model edge_bridge adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})
aend1 out_d end1 end1_count
aend2 out_d end2 end2_count
aend3 out_d end3 end3_count
aend4 out_d end4 end4_count
.model end1_count d_fdiv(div_factor=100000 i_count=1 high_cycles={hold1})
.model end2_count d_fdiv(div_factor=100000 i_count=1 high_cycles={hold1+hold2})
.model end3_count d_fdiv(div_factor=100000 i_count=1 high_cycles={hold1+hold2+hold3})
.model end4_count d_fdiv(div_factor=100000 i_count=1 high_cycles={hold1+hold2+hold3+hold4})

* tap selects, break-before-make
ainv1 end1 ended1 tap_inverter
ainv2 end2 ended2 tap_inverter
ainv3 end3 ended3 tap_inverter
.model tap_inverter d_inverter(rise_delay=1n fall_delay=1n)
atap1 end1 tap1 tap_buffer
atap2 [ended1 end2] tap2 tap_and
atap3 [ended2 end3] tap3 tap_and
atap4 ended3 tap4 tap_buffer
.model tap_buffer d_buffer(rise_delay=10n fall_delay=1n)
.model tap_and d_and(rise_delay=10n fall_delay=1n)
adrive [tap1 tap2 tap3 tap4] [s1x s2x s3x s4x] tap_drive
.model tap_drive dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
rs1 s1x sel1 500
rs2 s2x sel2 500
rs3 s3x sel3 500
rs4 s4x sel4 500

* end of the last hold
adone [end4] [done] done_drive
.model done_drive dac_bridge(out_low=0 out_high=1 t_rise=2n t_fall=2n)

* pad idle with a sensor on it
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

* Stop on the last hold's end. The limit lies past the slowest case, so a loop that stalls
* leaves edges missing and fails.
stop when v(done) < 0.5
tran 2n 150u

* count periods at the end of each hold
compose window_key values 100e3 200e3 400e3 800e3
compose periods values 4 2 2 2
compose holds values $&hold1 $&hold2 $&hold3 $&hold4
.include $ROOT/benches/holds.ctl
.include $ROOT/benches/windows.ctl
.endc
.end
