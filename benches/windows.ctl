* rising edges of out in each counting window
* Needs the vectors window_key (resistance, tap or supply), window_start, window_end and periods, and
* writes the key and time of every counted edge to edges.dat. Echo prints six digits, which is
* 0.1 ns beyond 10 us, so a deck that sets edges_from_start writes each edge's time from its
* window's start instead, to 0.01 ns or better.
let half = v(vdd)[0] / 2
let windows = length(window_key)
let window = 0

* pad a single window to two entries, because a scalar can't be indexed
if windows = 1
  compose window_key values $&window_key $&window_key
  compose window_start values $&window_start $&window_start
  compose window_end values $&window_end $&window_end
  compose periods values $&periods $&periods
end
let failed = 0
while window < windows
  let from = window_start[window]
  let edges = periods[window] + 1
  let key = window_key[window]
  let previous = from
  let edge = 1

  * reset before each measure, because a failed one keeps its old value
  while edge <= edges
    let t_edge = -1
    meas tran t_edge when v(out)=$&half rise=$&edge from=$&from
    if t_edge <= previous or t_edge > window_end[window]
      echo "windows: edge $&edge of window $&window missing"
      let failed = 1
      break
    end
    let t_record = t_edge
    if $?edges_from_start
      let t_record = t_edge - from
    end
    echo "$&key $&t_record" >> edges.dat
    let previous = t_edge
    let edge = edge + 1
  end
  let window = window + 1
end

* spoil the table, so an incomplete record fails
if failed > 0
  echo "incomplete record" >> edges.dat
end
