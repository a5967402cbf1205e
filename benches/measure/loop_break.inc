* Loop gain from a voltage and a current injection at one break (Tian)
* in: break_forward, break_return (voltages on the loop-input side and on the
* driving side, voltage injection), break_current (current through the break
* into the driving side, current injection), break_injection (the injected
* current, 2 for an antiphase pair read as p minus n)
* out: loop (complex loop gain T, positive at DC), loop_voltage, loop_current

* check the inputs
* A condition on a missing vector only warns and counts as false, so each
* length is read into a vector first, where a missing input is an error.
let break_points = 0
let break_points = length(break_forward)
if break_points = 0
  echo "Error: loop_break: break_forward is missing"
end
foreach break_name break_return break_current
  let break_length = 0
  let break_length = length({$break_name})
  if break_length ne break_points
    echo "Error: loop_break: $break_name is missing or differs from break_forward in length"
  end
end
let break_length = 0
let break_length = length(break_injection)
if break_length ne 1
  echo "Error: loop_break: break_injection is missing or not one value"
end
if break_injection le 0
  echo "Error: loop_break: break_injection is not positive"
end

* combine the two injections
let loop_voltage = -break_return / break_forward
let break_returned = -break_current
let loop_current = -break_returned / (break_returned + break_injection)
let loop = (loop_voltage * loop_current - 1) / (loop_voltage + loop_current + 2)
