* nl: 21 held levels from -10 to +10 uA for the cubic fit
.include benches/fixture/supply.sp
.include benches/fixture/channel.sp
.include benches/fixture/phases.sp
venable enable 0 {vdd}

* level k (-10 uA + k - 1) is taken in Phi1 of period k and replaced 0.4 us into its read;
* period 0 warms up at -10 uA
iin 0 iin pwl(0 -10u 8u -10u 8.05u -9u 13u -9u 13.05u -8u 18u -8u 18.05u -7u 23u -7u 23.05u -6u
+ 28u -6u 28.05u -5u 33u -5u 33.05u -4u 38u -4u 38.05u -3u 43u -3u 43.05u -2u 48u -2u
+ 48.05u -1u 53u -1u 53.05u 0u 58u 0u 58.05u 1u 63u 1u 63.05u 2u 68u 2u 68.05u 3u 73u 3u
+ 73.05u 4u 78u 4u 78.05u 5u 83u 5u 83.05u 6u 88u 6u 88.05u 7u 93u 7u 93.05u 8u 98u 8u
+ 98.05u 9u 103u 9u 103.05u 10u)

.options num_threads=1
.control
save v(vout)
tran 5n 110u 0 100n
let held = vector(21) * 0
let period = 1
repeat 21
  let at_time = period * 5u + 4.6u
  meas tran level_out find v(vout) at=$&at_time
  let held[period - 1] = level_out
  let period = period + 1
end

* the post script fits these
setplot new
let iin_a = (vector(21) - 10) * 1u
let vout_v = tran1.held
setscale iin_a
set wr_singlescale
wrdata nl_levels.txt vout_v
.endc
.end
