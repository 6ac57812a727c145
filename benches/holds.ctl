* counting windows at the end of each hold of out edges
* Needs the vectors holds (rising edges of out in each hold, the first counted from the start) and
* periods, and the node done, which a counter of the same edges pulls low after the last hold. Sets
* window_start and window_end for windows.ctl, each window taking the last periods of its hold.
let half = v(vdd)[0] / 2
let holds_count = length(holds)
let counted = 1

* pad a single hold to two entries, because a scalar can't be indexed
if holds_count = 1
  compose holds values $&holds $&holds
  compose periods values $&periods $&periods
end
let window_start = vector(2 * holds_count)
let window_end = vector(2 * holds_count)

* find each window's first and last edge
let last_edge = 0
let hold = 0
while hold < holds_count
  let last_edge = last_edge + holds[hold]
  let first_edge = last_edge - periods[hold]
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(out)=$&half rise=$&first_edge
  meas tran t_last when v(out)=$&half rise=$&last_edge
  if t_first <= 0 or t_last <= t_first
    echo "holds: edges $&first_edge to $&last_edge of out missing"
    let counted = 0
  end
  let window_start[hold] = t_first - 10n
  let window_end[hold] = t_last + 10n
  let hold = hold + 1
end
let window_start = window_start[0, holds_count - 1]
let window_end = window_end[0, holds_count - 1]
if holds_count = 1
  let periods = periods[0]
end

* check that the counter saw the same edges as meas
let t_done = -1
meas tran t_done when v(done)=0.5 fall=1
if t_done < t_last or t_done > t_last + 100n
  echo "holds: the last hold ended at $&t_done s, not on edge $&last_edge of out"
  let counted = 0
end

* spoil the table, so a miscounted hold fails
if counted = 0
  echo "incomplete record" >> edges.dat
end
