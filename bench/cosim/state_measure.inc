* The logic's state at the end of a run, as its STATUS register reads it
* It needs the vectors half and t_end, and the status levels of cosim/logic.inc.
.control
let status_ok = 1
if v(handed)[length(v(handed)) - 1] < half
  echo "logic state measurement failed: the logic never took over the loop"
  let status_ok = 0
end
if time[length(time) - 1] < t_end - 1p
  echo "logic state measurement failed: the run ended before $&t_end"
  let status_ok = 0
end
if status_ok
  let last = length(time) - 1
  let logic_state = 4*(v(state2)[last] gt half) + 2*(v(state1)[last] gt half) + (v(state0)[last] gt half)
  let logic_locked = v(locked)[last] gt half
  let logic_lol = v(lol)[last] gt half
  let logic_lor = v(lor)[last] gt half
  echo "logic_state = $&logic_state"
  echo "logic_locked = $&logic_locked"
  echo "logic_lol = $&logic_lol"
  echo "logic_lor = $&logic_lor"
end
.endc
