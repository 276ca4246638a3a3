* nl_interleaved: 21 levels from -10 to +10 uA, each held a whole period and read by both copiers
.include benches/fixture/supply.sp
.include benches/fixture/channel.sp
.include benches/fixture/phases.sp
venable enable 0 {vdd}

* level k (-10 uA + k - 1) is set just before phi1 of period k, A takes it in Phi1 and B in
* Phi2; period 0 warms up at -10 uA
iin 0 iin pwl(0 -10u 5u -10u 5.05u -10u 10u -10u 10.05u -9u 15u -9u 15.05u -8u 20u -8u
+ 20.05u -7u 25u -7u 25.05u -6u 30u -6u 30.05u -5u 35u -5u 35.05u -4u 40u -4u 40.05u -3u
+ 45u -3u 45.05u -2u 50u -2u 50.05u -1u 55u -1u 55.05u 0u 60u 0u 60.05u 1u 65u 1u 65.05u 2u
+ 70u 2u 70.05u 3u 75u 3u 75.05u 4u 80u 4u 80.05u 5u 85u 5u 85.05u 6u 90u 6u 90.05u 7u 95u 7u
+ 95.05u 8u 100u 8u 100.05u 9u 105u 9u 105.05u 10u)

.options num_threads=1
.control
alter vinterleave dc = $&supply
save v(vout)
tran 5n 112.2u 0 100n
let held_a = vector(21) * 0
let held_b = vector(21) * 0
let period = 1
repeat 21
  let at_a = period * 5u + 4.6u
  let at_b = period * 5u + 7.1u
  meas tran level_a find v(vout) at=$&at_a
  meas tran level_b find v(vout) at=$&at_b
  let held_a[period - 1] = level_a
  let held_b[period - 1] = level_b
  let period = period + 1
end

* the post script fits each copier's sweep
setplot new
let iin_a = (vector(21) - 10) * 1u
let vout_v = tran1.held_a
setscale iin_a
set wr_singlescale
wrdata nl_levels_a.txt vout_v
let vout_v = tran1.held_b
wrdata nl_levels_b.txt vout_v
.endc
.end
