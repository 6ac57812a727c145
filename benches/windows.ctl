* mean output period at the end of each window
* Needs the vectors resistance, window_start, window_end and periods, and
* writes one line of resistance and period to periods.dat for each window.
let half = v(vdd)[0] / 2
let windows = length(resistance)
let window = 0
let failed = 0
while window < windows
  let t_first = -1
  let t_last = -1
  let from = window_start[window]
  let count = periods[window]
  let stop = count + 1
  meas tran t_first when v(out)=$&half rise=1 from=$&from
  meas tran t_last when v(out)=$&half rise=$&stop from=$&from
  if t_first < 0 or t_last < 0 or t_last > window_end[window]
    echo "windows: too few periods in window $&window"
    let failed = 1
  else
    let period = (t_last - t_first) / count
    let rvalue = resistance[window]
    echo "$&rvalue $&period" >> periods.dat
  end
  let window = window + 1
end

* spoil the table, so an incomplete record fails
if failed > 0
  echo "incomplete record" >> periods.dat
end
