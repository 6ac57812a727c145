lapperiod period at 100 kOhm with sensor capacitance
.include $ROOT/cells/lapperiod.spice
.include $ROOT/benches/fixture.spice

* extra capacitance from the pad to vss and across the sensor
.param cpad_extra=0 cacross_extra=0

* counting window's opening
.param window_from=14u

* supply and inputs
vdd vdd 0 {vdd}
xen en lp_enable
xsel vdd sel0 sel1 sel2 sel3 sel4 lp_pad_select

* sensor column on the pad
xpad sens vdd 0 lp_pad
cpad_extra sens 0 {cpad_extra}
vcol colx 0 0
rcol colx col_b 500
xcol vdd sens col_b lp_column rsens=100k cacross={cacross_extra}

xdut vdd 0 sens en sel0 sel1 sel2 sel3 sel4 out lapperiod
cout out 0 0.2p
xstop out done lp_window_stop from={window_from} edges=5

.save v(out) v(vdd) v(done)

.control
set num_threads=1

* Keep trtol at its default of 7. ngspice lowers it to 1 for the whole circuit once an XSPICE
* device is present, which the convergence check was not run with.
set xtrtol=7

* Run the fixture's 2 pF column first, then 50 pF more from the pad to vss,
* across the sensor, and split between them, then the light loads of 5, 10 and
* 20 pF from the pad to vss, where the move peaks. Each case starts again from en,
* because the pad's capacitance can't be switched like a column. A change from
* the 50 pF column to the 2 pF one also settles slower than a restart, as the
* open column's top node relaxes (to 0.002 % in 16 us at tt).
foreach case 0 1 2 3 4 5 6
  * The window closes 3.3 us after it opens, 5.5 periods of 0.6 us (20 % long), but the run
  * stops on its last edge.
  set window_from = 14u
  set window_to = 17.3u
  if $case = 0
    alterparam cpad_extra = 0
    alterparam cacross_extra = 0

    * The 2 pF column settles from above and needs 2 us more at slow_cold.
    set window_from = 16u
    set window_to = 19.3u
  end
  if $case = 1
    alterparam cpad_extra = 50e-12
    alterparam cacross_extra = 0
  end
  if $case = 2
    alterparam cpad_extra = 0
    alterparam cacross_extra = 50e-12
  end
  if $case = 3
    alterparam cpad_extra = 25e-12
    alterparam cacross_extra = 25e-12
  end
  if $case = 4
    alterparam cpad_extra = 5e-12
    alterparam cacross_extra = 0
  end
  if $case = 5
    alterparam cpad_extra = 10e-12
    alterparam cacross_extra = 0
  end
  if $case = 6
    alterparam cpad_extra = 20e-12
    alterparam cacross_extra = 0
  end
  alterparam window_from = $window_from
  reset

  * The stop is set again after each reset, which clears it
  stop when v(done) < 0.5
  tran 2n $window_to

  * count 4 periods once settled
  compose window_key values $case
  compose window_start values $window_from
  compose window_end values $window_to
  compose periods values 4
  .include $ROOT/benches/windows.ctl
end
.endc
.end
