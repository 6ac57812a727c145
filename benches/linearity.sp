lapperiod linearity from 100 kOhm to 1 MOhm
.include $ROOT/cells/lapperiod.spice
.include $ROOT/benches/fixture.spice

* column windows, each switched break-before-make
.param t1=19u t2=36.5u t3=70.5u

* supply and inputs
vdd vdd 0 {vdd}
xen en lp_enable
xsel vdd sel0 sel1 sel2 sel3 sel4 lp_pad_select

* sensor columns on the pad, one on at a time
xpad sens vdd 0 lp_pad
vc1 c1x 0 pwl(0 0 {t1} 0 {t1+2n} {vdd})
vc2 c2x 0 pwl(0 {vdd} {t1+10n} {vdd} {t1+12n} 0 {t2} 0 {t2+2n} {vdd})
vc3 c3x 0 pwl(0 {vdd} {t2+10n} {vdd} {t2+12n} 0 {t3} 0 {t3+2n} {vdd})
vc4 c4x 0 pwl(0 {vdd} {t3+10n} {vdd} {t3+12n} 0)
rc1 c1x c1_b 500
rc2 c2x c2_b 500
rc3 c3x c3_b 500
rc4 c4x c4_b 500
xcol1 vdd sens c1_b lp_column rsens=100k
xcol2 vdd sens c2_b lp_column rsens=200k
xcol3 vdd sens c3_b lp_column rsens=500k
xcol4 vdd sens c4_b lp_column rsens=1meg

xdut vdd 0 sens en sel0 sel1 sel2 sel3 sel4 out lapperiod
cout out 0 0.2p

.save v(out) v(vdd)

.control
set num_threads=1
tran 2n 123.5u

* count periods at the end of each window
* Each window opens 10 % later than the loop is within 0.02 % of its period at tt and slow_cold,
* and is long enough for one period more than it counts with every period 15 % long.
compose window_key values 100e3 200e3 500e3 1e6
compose window_start values 16u 30.5u 59u 106u
compose window_end values 19u 36.5u 70.5u 123.5u
compose periods values 4 4 3 2
.include $ROOT/benches/windows.ctl
.endc
.end
