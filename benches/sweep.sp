lapperiod single periods at one sensor value
.include $ROOT/cells/lapperiod.spice
.include $ROOT/benches/fixture.spice

.param rsens = 300k
.csparam rsens = {rsens}

* supply and inputs
vdd vdd 0 {vdd}
xen en lp_enable
xsel vdd sel0 sel1 sel2 sel3 sel4 lp_pad_select

* sensor column on the pad
xpad sens vdd 0 lp_pad
vcol colx 0 0
rcol colx col_b 500
xcol vdd sens col_b lp_column rsens={rsens}

xdut vdd 0 sens en sel0 sel1 sel2 sel3 sel4 out lapperiod
cout out 0 0.2p

.save v(out) v(vdd)

.control
set num_threads=1

* Wait 30 us or 12 nominal periods after en rises at 2 us, whichever is longer
* The loop settles in a number of its own periods after the start-up slew, so a
* fixed wait leaves the first recorded periods long above about 800 kOhm.
let nominal = 5e-12 * rsens
let wait_time = 12 * nominal
if wait_time < 30e-6
  let wait_time = 30e-6
end
let settled = 2e-6 + wait_time

* Record 30 us or 14 nominal periods, whichever is longer
* 14 nominal periods hold at least 12 whole periods up to 7 % above nominal.
let minimum = 12
let record = 14 * nominal
if record < 30e-6
  let record = 30e-6
end
let stop = settled + record
tran 2n $&stop
let half = v(vdd)[0] / 2

* Count rising edges of out after the wait, never more than are there
let high = v(out) gt half
let late = time gt settled
let n = length(high)
let rises = (high[1,n-1] gt high[0,n-2]) * late[0,n-2]
let edges = floor(mean(rises) * length(rises) + 0.5)

* Write every period between consecutive rising edges
echo "# rsens_ohm edge t_rise_us period_ns" > periods.dat
let periods = 0
let total = 0
let t_previous = -1
let edge = 1
while edge <= edges
  let t_rise = -1
  meas tran t_rise when v(out)=$&half rise=$&edge from=$&settled
  if t_rise < 0
    echo "sweep: rising edge $&edge not found"
    echo "missing edge" >> periods.dat
    break
  end
  if t_previous > 0
    let period_ns = (t_rise - t_previous) * 1e9
    let t_us = t_rise * 1e6
    let rvalue = rsens
    echo "$&rvalue $&edge $&t_us $&period_ns" >> periods.dat
    let periods = periods + 1
    let total = total + period_ns
  end
  let t_previous = t_rise
  let edge = edge + 1
end

* Print nothing usable on a short record
if periods < minimum
  echo "sweep: $&periods periods after the wait, $&minimum needed"
  echo "short record" >> periods.dat
else
  let mean_period_us = total / periods / 1e3
  echo "periods = $&periods"
  echo "mean_period_us = $&mean_period_us"
end
.endc
.end
