lapperiod model comparison, converter at 300 kOhm
.include $ROOT/cells/lapperiod.spice
.include $ROOT/benches/fixture.spice

* supply and inputs
vdd vdd 0 {vdd}
xen en lp_enable
xsel vdd sel0 sel1 sel2 sel3 sel4 lp_pad_select

* sensor column on the pad
xpad sens vdd 0 lp_pad
vcol colx 0 0
rcol colx col_b 500
xcol vdd sens col_b lp_column rsens=300k

xdut vdd 0 sens en sel0 sel1 sel2 sel3 sel4 out lapperiod
cout out 0 0.2p

.save v(out) v(vdd)

.control
set num_threads=1
tran 2n 37u

* count 4 output periods from 28 us, 26 us after en, as the period bench does
compose window_key values 300e3
compose window_start values 28u
compose window_end values 37u
compose periods values 4
.include $ROOT/benches/windows.ctl
.endc
.end
