* func_interleaved: held levels read by copiers A and B in turn, against vref + R x iin
.include benches/fixture/supply.sp
.include benches/fixture/channel.sp
.include benches/fixture/phases.sp
.include benches/fixture/replica.sp
venable enable 0 {vdd}

* after a warm-up period at zero, A writes in Phi1 and B in Phi2; each level is set in the gap
* before its write, so consecutive samples step by up to full scale in both directions
* A: 10 10 -10 0 -5 7.5 -10 2.5 uA, B: -10 -10 10 -10 5 -7.5 10 -2.5 uA
iin 0 iin pwl(0 0 5.00u 0 5.05u 10u 7.50u 10u 7.55u -10u 10.00u -10u 10.05u 10u 12.50u 10u
+ 12.55u -10u 15.00u -10u 15.05u -10u 17.50u -10u 17.55u 10u 20.00u 10u 20.05u 0u 22.50u 0u
+ 22.55u -10u 25.00u -10u 25.05u -5u 27.50u -5u 27.55u 5u 30.00u 5u 30.05u 7.5u 32.50u 7.5u
+ 32.55u -7.5u 35.00u -7.5u 35.05u -10u 37.50u -10u 37.55u 10u 40.00u 10u 40.05u 2.5u
+ 42.50u 2.5u 42.55u -2.5u)

.options num_threads=1
.control
alter vinterleave dc = $&supply
save v(vout) v(vref) v(replica_top) v(replica_bottom) i(vreplica)
tran 5n 47.2u 0 100n
meas tran replica_top_level find v(replica_top) at=47u
meas tran replica_bottom_level find v(replica_bottom) at=47u
let replica_drop = replica_top_level - replica_bottom_level
meas tran replica_current find i(vreplica) at=47u
meas tran vref_level find v(vref) at=47u
let r_ohm = replica_drop / abs(replica_current)
let span = 2 * r_ohm * 10u

* A reads 2 us after phi2 rises, B 2 us after the next phi1 rises
compose levels_a values 10e-6 10e-6 (-10e-6) 0e-6 (-5e-6) 7.5e-6 (-10e-6) 2.5e-6
compose levels_b values (-10e-6) (-10e-6) 10e-6 (-10e-6) 5e-6 (-7.5e-6) 10e-6 (-2.5e-6)
let errors_a = levels_a * 0
let errors_b = levels_b * 0
let period = 1
repeat 8
  let at_a = period * 5u + 4.6u
  let at_b = period * 5u + 7.1u
  meas tran held_a find v(vout) at=$&at_a
  meas tran held_b find v(vout) at=$&at_b
  let errors_a[period - 1] = abs(held_a - vref_level - r_ohm * levels_a[period - 1]) / span * 100
  let errors_b[period - 1] = abs(held_b - vref_level - r_ohm * levels_b[period - 1]) / span * 100
  echo "period $&period: copier A vout $&held_a, copier B vout $&held_b"
  let period = period + 1
end
let a_error_pct = vecmax(errors_a)
let b_error_pct = vecmax(errors_b)
let hold_error_pct = a_error_pct
if b_error_pct gt a_error_pct
  let hold_error_pct = b_error_pct
end
print r_ohm a_error_pct b_error_pct hold_error_pct
.endc
.end
