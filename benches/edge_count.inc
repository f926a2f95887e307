.control
let supply_value = vsupply
let half = supply_value / 2

* a failed crossing keeps its preset, which reads as no conversion
let never = 1
let t_valid = never
let t_open = never
let t_close = never
meas tran t_valid when v(valid)=half rise=1
meas tran t_open when v(gate)=half rise=1
meas tran t_close when v(gate)=half fall=1 td=$&t_open

* the word is read half a clk_ref cycle into valid, after its bits have settled
let t_read = t_valid + 0.5e-6
let count = 0
let weight = 1
let bit = 0
while bit < 16
  let level = 0
  meas tran level find v(count$&bit) at=$&t_read
  if level > half
    let count = count + weight
  end
  let weight = 2 * weight
  let bit = bit + 1
end

* osc_clk rising edges before t_open and before t_close, by bisection on the edge number
let edges_before = vector(2)
let limits = vector(2)
let limits[0] = t_open
let limits[1] = t_close
let side = 0
while side < 2
  let low = 0
  let high = 4096
  while high - low > 1
    let middle = floor((low + high) / 2)
    let t_edge = never
    meas tran t_edge when v(osc_clk)=half rise=$&middle
    if t_edge < limits[side]
      let low = middle
    else
      let high = middle
    end
  end
  let edges_before[side] = low
  let side = side + 1
end
let edges = edges_before[1] - edges_before[0]
let window_us = (t_close - t_open) * 1e6
print count edges window_us

* no valid word, the fault code, or an implausible gate or edge count fails the row
let count_err_lsb = abs(count - edges)
if t_valid >= never
  let count_err_lsb = 1e6
end
if count < 1
  let count_err_lsb = 1e6
end
if edges < 120 | edges > 1200
  let count_err_lsb = 1e6
end
if abs(window_us - 240) > 1
  let count_err_lsb = 1e6
end
print count_err_lsb
.endc
