* Checks of the mode-change bench, included after benches/edge_count.inc, whose t_read, t_open, half,
* edges_before and count_err_lsb they read. Reads v(count_mode), v(mode_q) and v(osc_clk). Sets word_mode
* (the word's count_mode), settle_us (mode_q's rise to the gate's opening), f_mhz (mean frequency over
* the edges in the gate), f_start_mhz (over the first 25 periods in it) and broken (1 for a count off
* its edges by more than 1, a precise word, no frequency, no rise of mode_q, or a gate opened less than
* 7.9 us after mode_q rose).
.control
* the word's mode, and mode_q rising ahead of the gate
let level = 0
meas tran level find v(count_mode) at=$&t_read
let word_mode = 0
if level > half
  let word_mode = 1
end
let t_mode = never
meas tran t_mode when v(mode_q)=half rise=1
let settle_us = (t_open - t_mode) * 1e6

* mean frequency over the edges in the gate, and over its first 25 periods
let first_edge = edges_before[0] + 1
let start_edge = first_edge + 25
let last_edge = edges_before[1]
let t_first_edge = never
let t_start_edge = never
let t_last_edge = never
meas tran t_first_edge when v(osc_clk)=half rise=$&first_edge
meas tran t_start_edge when v(osc_clk)=half rise=$&start_edge
meas tran t_last_edge when v(osc_clk)=half rise=$&last_edge
let f_mhz = 0
let f_start_mhz = 0
if last_edge > start_edge & t_last_edge < never
  let f_mhz = (last_edge - first_edge) / (t_last_edge - t_first_edge) / 1e6
  let f_start_mhz = 25 / (t_start_edge - t_first_edge) / 1e6
end

* a count off its edges or a failed word, a precise word, or a gate opened before mode_q had
* risen 8 cycles earlier marks the run broken
let broken = 0
if count_err_lsb > 1 | word_mode < 0.5 | f_mhz <= 0 | t_mode >= never | settle_us < 7.9
  let broken = 1
end
print word_mode settle_us f_mhz f_start_mhz broken
.endc
