lapperiod supply current of the routed counter, extracted from its layout
.include $ROOT/build/lp_counter.spice

* supply and inputs
vdd vdd 0 {vdd}
ven en_drive 0 pulse(0 {vdd} 20n 2n 2n 1 2)
ren en_drive en 500
rtest test_en 0 500

* reference clock, 50 MHz with 1 ns edges through 50 ohm
vclk clk_drive 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
rclk clk_drive clk_ref 50

* out at the converter's period from 80 ns, 30 ns after the reset synchronizer
* lets go, 2 ns edges through 500 ohm
vout out_drive 0 pulse(0 {vdd} 80n 2n 2n $OUT_WIDTH $OUT_PERIOD)
rout out_drive out 500

xcounter vdd 0 clk_ref en test_en out
+ count15 count14 count13 count12 count11 count10 count9 count8
+ count7 count6 count5 count4 count3 count2 count1 count0
+ valid tap1 tap0 overflow st_done st_pass sel4 sel3 sel2 sel1 sel0 lp_counter

* estimated wire loads of the outputs
cw_c15 count15 0 20f
cw_c14 count14 0 20f
cw_c13 count13 0 20f
cw_c12 count12 0 20f
cw_c11 count11 0 20f
cw_c10 count10 0 20f
cw_c9 count9 0 20f
cw_c8 count8 0 20f
cw_c7 count7 0 20f
cw_c6 count6 0 20f
cw_c5 count5 0 20f
cw_c4 count4 0 20f
cw_c3 count3 0 20f
cw_c2 count2 0 20f
cw_c1 count1 0 20f
cw_c0 count0 0 20f
cw_valid valid 0 20f
cw_tap1 tap1 0 20f
cw_tap0 tap0 0 20f
cw_over overflow 0 20f
cw_done st_done 0 20f
cw_pass st_pass 0 20f
cw_sel4 sel4 0 20f
cw_sel3 sel3 0 20f
cw_sel2 sel2 0 20f
cw_sel1 sel1 0 20f
cw_sel0 sel0 0 20f

* KLU factors the extracted counter's 32600 equations. reltol 1e-3 reads within 0.5 % of the
* converter benches' 3e-4 at two thirds of its CPU time. Looser settings read 2 to 3 % low,
* and method=trap 7 % high.
.option klu reltol=1e-3

.save v(out) v(vdd) i(vdd) v(sel0) v(sel1)

.control
set num_threads=1
tran 2n $STOP_TIME

* The counter waits 16384 reference cycles (328 us) after en before its first window,
* far longer than this bench can run. Its current is taken in that wait, over one whole
* period of out, while its synchronizers, edge detector and running count clock as they do
* between reports. A window draws about 5 % more, from its edge count and its held loads.
let half = v(vdd)[0] / 2
let t_first = -1
let t_last = -1
meas tran t_first when v(out)=$&half rise=1
meas tran t_last when v(out)=$&half rise=2
meas tran sel0_min min v(sel0) from=100n
meas tran sel1_max max v(sel1) from=100n
if t_first < 0 or t_last < 0
  echo "isupply_counter: out did not toggle"
else
  if sel0_min < half or sel1_max > half
    echo "isupply_counter: the pad is not selected"
  else
    meas tran idd_avg avg i(vdd) from=$&t_first to=$&t_last
    let counter_ua = -idd_avg * 1e6
    echo "counter_ua = $&counter_ua"
  end
end
.endc
.end
