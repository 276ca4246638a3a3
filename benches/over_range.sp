* over_range: +-40 uA samples, pin extremes and the in-range sample after each
.include benches/fixture/supply.sp
.include benches/fixture/channel.sp
.include benches/fixture/phases.sp
.include benches/fixture/replica.sp
venable enable 0 {vdd}

* periods: 0 warm-up at zero, 1 at +40 uA, 2 at -10 uA, 3 at -40 uA, 4 at +10 uA. Each over-range
* level stays on through its read, so the dump path sees it too, and leaves 0.1 us before phi1.
iin 0 iin pwl(0 0 5.0u 0 5.05u 40u 10.0u 40u 10.05u -10u 13.0u -10u 13.05u -40u 20.0u -40u 20.05u 10u)

.options num_threads=1
.control
save v(vout) v(vref) v(iin) v(vdd) v(replica_top) v(replica_bottom) i(vreplica)
tran 5n 25u
meas tran replica_top_level find v(replica_top) at=24.6u
meas tran replica_bottom_level find v(replica_bottom) at=24.6u
let replica_drop = replica_top_level - replica_bottom_level
meas tran replica_current find i(vreplica) at=24.6u
meas tran vref_level find v(vref) at=24.6u
let r_ohm = replica_drop / abs(replica_current)
let span = 2 * r_ohm * 10u

* From the first over-range level on. The latches may power up with write high and S_s open,
* and I_B then lifts the idle pin in the operating point at t = 0.
meas tran pin_min_v min v(iin) from=5u
meas tran pin_max_v max v(iin) from=5u
meas tran supply_level find v(vdd) at=24.6u
let pin_over_vdd_v = pin_max_v - supply_level

* first in-range reads after +40 uA and after -40 uA
meas tran after_high find v(vout) at=14.6u
meas tran after_low find v(vout) at=24.6u
let high_error = abs(after_high - vref_level + r_ohm * 10u) / span * 100
let low_error = abs(after_low - vref_level - r_ohm * 10u) / span * 100
let recovery_error_pct = high_error
if low_error gt high_error
  let recovery_error_pct = low_error
end
print pin_min_v pin_over_vdd_v high_error low_error recovery_error_pct
.endc
.end
