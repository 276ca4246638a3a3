* core_nl: held current of the core over 21 levels, read into its own bias, sequencer and OTA
.include benches/fixture/supply.sp
.include benches/fixture/phases.sp
.include benches/fixture/core_probe.sp
venable enable 0 {vdd}

* levels as in nl.sp: level k taken in Phi1 of period k, replaced 0.4 us into its read
iin 0 iin pwl(0 -10u 8u -10u 8.05u -9u 13u -9u 13.05u -8u 18u -8u 18.05u -7u 23u -7u 23.05u -6u
+ 28u -6u 28.05u -5u 33u -5u 33.05u -4u 38u -4u 38.05u -3u 43u -3u 43.05u -2u 48u -2u
+ 48.05u -1u 53u -1u 53.05u 0u 58u 0u 58.05u 1u 63u 1u 63.05u 2u 68u 2u 68.05u 3u 73u 3u
+ 73.05u 4u 78u 4u 78.05u 5u 83u 5u 83.05u 6u 88u 6u 88.05u 7u 93u 7u 93.05u 8u 98u 8u
+ 98.05u 9u 103u 9u 103.05u 10u)

.options num_threads=1
.control
save i(vheld) v(vout)
tran 5n 110u 0 100n
let held = vector(21) * 0
let read = vector(21) * 0
let period = 1
repeat 21
  let at_time = period * 5u + 4.6u
  meas tran level_current find i(vheld) at=$&at_time
  meas tran level_out find v(vout) at=$&at_time
  let held[period - 1] = level_current
  let read[period - 1] = level_out
  let period = period + 1
end

* held current against the input itself, so a stuck or halved core fails too
let inputs = (vector(21) - 10) * 1u
let held_error_pct = vecmax(abs(held + inputs)) / 20u * 100
print held_error_pct

* the post script fits the held currents; the model bench takes vout of the same run as the
* whole channel's own sweep, since the probe in y is a 0 V source
setplot new
let iin_a = (vector(21) - 10) * 1u
let held_a = tran1.held
setscale iin_a
set wr_singlescale
wrdata nl_levels.txt held_a
let vout_v = tran1.read
wrdata vout_levels.txt vout_v
.endc
.end
