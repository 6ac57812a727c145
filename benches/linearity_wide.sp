lapperiod linearity from 100 kOhm to 3 MOhm
.include $ROOT/cells/lapperiod.spice
.include $ROOT/benches/fixture.spice

* column windows, each switched break-before-make
.param t1=15.5u t2=35u t3=86u t4=188u

* supply and inputs
vdd vdd 0 {vdd}
xen en lp_enable
xsel vdd sel0 sel1 sel2 sel3 sel4 lp_pad_select

* sensor columns on the pad, one on at a time
xpad sens vdd 0 lp_pad
vc1 c1x 0 pwl(0 0 {t1} 0 {t1+2n} {vdd})
vc2 c2x 0 pwl(0 {vdd} {t1+10n} {vdd} {t1+12n} 0 {t2} 0 {t2+2n} {vdd})
vc3 c3x 0 pwl(0 {vdd} {t2+10n} {vdd} {t2+12n} 0 {t3} 0 {t3+2n} {vdd})
vc4 c4x 0 pwl(0 {vdd} {t3+10n} {vdd} {t3+12n} 0 {t4} 0 {t4+2n} {vdd})
vc5 c5x 0 pwl(0 {vdd} {t4+10n} {vdd} {t4+12n} 0)
rc1 c1x c1_b 500
rc2 c2x c2_b 500
rc3 c3x c3_b 500
rc4 c4x c4_b 500
rc5 c5x c5_b 500
xcol1 vdd sens c1_b lp_column rsens=100k
xcol2 vdd sens c2_b lp_column rsens=300k
xcol3 vdd sens c3_b lp_column rsens=1meg
xcol4 vdd sens c4_b lp_column rsens=2meg
xcol5 vdd sens c5_b lp_column rsens=3meg

xdut vdd 0 sens en sel0 sel1 sel2 sel3 sel4 out lapperiod
cout out 0 0.2p

.save v(out) v(vdd)

.control
set num_threads=1
tran 2n 340.5u

* count periods at the end of each window
* An error at 3 MOhm moves the fit at 100 kOhm four times over, so each window opens one period
* of the previous column later than the loop at tt is within 0.02 % of its period.
compose window_key values 100e3 300e3 1e6 2e6 3e6
compose window_start values 12.5u 28u 68.5u 154u 289.5u
compose window_end values 15.5u 35u 86u 188u 340.5u
compose periods values 4 3 2 2 2
.include $ROOT/benches/windows.ctl
.endc
.end
