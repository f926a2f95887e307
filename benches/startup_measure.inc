* Start-up of one copy of the core from a transient, included by the start-up benches after it.
* Reads the vectors icore (the mirror's current), inject (the injector's current), supply_now and
* ok_now (the copy's supply and core_ok), and the values iref (settled current), unit (I_U),
* supply_value (the full supply) and t_up (when the supply reached 1.619 V for the start that is timed,
* 0 on a steady supply, -1 when it never did, which fails the run).
* Sets t_low, t_high, t_inj, t_ok (last crossings of the 1 % band, of 0.02 % of I_U by the injector
* and of half the supply by core_ok), ok_false_us (time with core_ok high under half the current),
* i_end_rel (current at the end over iref), t_start_us (the latest of the four crossings after t_up,
* 1 s after t_up when the run fails) and t_settle_us (0.1 % band after core_ok's rise).
.control
* a failed crossing keeps its preset, which reads as no start
let tnever = 1
let t_low = tnever
let t_high = 0
let t_inj = tnever
let t_ok = tnever
let t_settle_low = 0
let t_settle_high = 0
let ok_false = 0
let half = supply_value / 2
meas tran t_low when icore=$&iref*0.99 cross=last
meas tran t_high when icore=$&iref*1.01 cross=last
meas tran t_inj when inject=$&unit*2e-4 cross=last
meas tran t_ok when ok_now=$&half rise=last
meas tran t_settle_low when icore=$&iref*0.999 cross=last
meas tran t_settle_high when icore=$&iref*1.001 cross=last

* core_ok counts as high above half the present supply, once the supply can run the logic
let lie = (ok_now gt 0.5 * supply_now) * (supply_now gt 0.6) * (icore lt 0.5 * iref)
meas tran ok_false integ lie
let ok_false_us = ok_false * 1e6

let t_done = t_low
if t_high > t_done
  let t_done = t_high
end
if t_inj > t_done
  let t_done = t_inj
end
if t_ok > t_done
  let t_done = t_ok
end
if ok_false > 0
  let t_done = t_up + tnever
end

* the last crossing of the band means nothing unless the run ends inside it
let i_end_rel = icore[length(icore) - 1] / iref
if abs(i_end_rel - 1) > 1e-3
  let t_done = t_up + tnever
end
* on a slow ramp the core can be within 1 % before the supply reaches 1.62 V
let t_start_us = (t_done - t_up) * 1e6
if t_start_us < 0
  let t_start_us = 0
end

* core_ok can rise before the supply stops, so its settling includes the rest of a ramp
let t_settle = t_settle_low
if t_settle_high > t_settle
  let t_settle = t_settle_high
end
let t_settle_us = (t_settle - t_ok) * 1e6
if t_settle_us < 0
  let t_settle_us = 0
end
.endc
