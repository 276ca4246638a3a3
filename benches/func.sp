* func: eight held levels against vref + R x iin
.include benches/fixture/supply.sp
.include benches/fixture/channel.sp
.include benches/fixture/phases.sp
.include benches/fixture/replica.sp
venable enable 0 {vdd}

* levels in uA, one a period after a warm-up period at zero: +10 -10 +10 0 -5 +7.5 -10 +2.5
* each level is taken in Phi1 and replaced 0.4 us into the read that follows it
iin 0 iin pwl(0 0 3.0u 0 3.05u 10u 8.0u 10u 8.05u -10u 13.0u -10u 13.05u 10u 18.0u 10u 18.05u 0
+ 23.0u 0 23.05u -5u 28.0u -5u 28.05u 7.5u 33.0u 7.5u 33.05u -10u 38.0u -10u 38.05u 2.5u)

.options num_threads=1
.control
save v(vout) v(vref) v(replica_top) v(replica_bottom) i(vreplica)
tran 5n 45u 0 100n
meas tran replica_top_level find v(replica_top) at=44u
meas tran replica_bottom_level find v(replica_bottom) at=44u
let replica_drop = replica_top_level - replica_bottom_level
meas tran replica_current find i(vreplica) at=44u
meas tran vref_level find v(vref) at=44u
let r_ohm = replica_drop / abs(replica_current)
let span = 2 * r_ohm * 10u
compose levels values 10e-6 (-10e-6) 10e-6 0 (-5e-6) 7.5e-6 (-10e-6) 2.5e-6
let errors = levels * 0
let period = 1
repeat 8
  let at_time = period * 5u + 4.6u
  meas tran held find v(vout) at=$&at_time
  let errors[period - 1] = abs(held - vref_level - r_ohm * levels[period - 1]) / span * 100
  let level_ua = levels[period - 1] * 1e6
  echo "held level $&period: iin_ua $&level_ua vout $&held"
  let period = period + 1
end
let hold_error_pct = vecmax(errors)
print r_ohm
print hold_error_pct
.endc
.end
