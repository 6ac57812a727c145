lapperiod ladder taps in turn
.include $ROOT/cells/lapperiod.spice
.include $ROOT/benches/fixture.spice

* tap windows, each switched break-before-make
* Each wait holds about six periods of the new tap, after which the loop was within 0.01 % of
* its final period at slow_cold and with high passives. Each window holds one spare period at +30 %.
.param t1=19.5u t2=35.5u t3=61u

* supply and inputs
vdd vdd 0 {vdd}
xen en lp_enable
rsel0 sel0 0 500
vs1 s1x 0 pwl(0 {vdd} {t1} {vdd} {t1+2n} 0)
vs2 s2x 0 pwl(0 0 {t1+10n} 0 {t1+12n} {vdd} {t2} {vdd} {t2+2n} 0)
vs3 s3x 0 pwl(0 0 {t2+10n} 0 {t2+12n} {vdd} {t3} {vdd} {t3+2n} 0)
vs4 s4x 0 pwl(0 0 {t3+10n} 0 {t3+12n} {vdd})
rs1 s1x sel1 500
rs2 s2x sel2 500
rs3 s3x sel3 500
rs4 s4x sel4 500

* pad idle with a sensor on it
xpad sens vdd 0 lp_pad
rcol col_b 0 500
xcol vdd sens col_b lp_column rsens=300k

xdut vdd 0 sens en sel0 sel1 sel2 sel3 sel4 out lapperiod
cout out 0 0.2p

.save v(out) v(vdd)

.control
set num_threads=1
tran 2n 107.2u

* count periods at the end of each window
compose window_key values 100e3 200e3 400e3 800e3
compose window_start values 16u 30u 53u 91.5u
compose window_end values 19.5u 35.5u 61u 107.2u
compose periods values 4 3 2 2
.include $ROOT/benches/windows.ctl
.endc
.end
