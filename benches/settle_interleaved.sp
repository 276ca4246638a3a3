* settle_interleaved: full-scale steps between the copiers, error 2 us after each phase edge
.include benches/fixture/supply.sp
.include benches/fixture/channel.sp
.include benches/fixture/phases.sp
.include benches/fixture/replica.sp
venable enable 0 {vdd}

* periods 1 and 2: A takes +10 uA and B -10 uA; periods 3 and 4 the other way round. Every
* read then starts with a full-scale step from the other copier's, rising into A and falling
* into B, then falling into A and rising into B.
iin 0 iin pwl(0 0 5.00u 0 5.05u 10u 7.50u 10u 7.55u -10u 10.00u -10u 10.05u 10u 12.50u 10u
+ 12.55u -10u 15.05u -10u 17.50u -10u 17.55u 10u 20.00u 10u 20.05u -10u 22.50u -10u 22.55u 10u)

.options num_threads=1
.control
alter vinterleave dc = $&supply
save v(vout) v(vref) v(replica_top) v(replica_bottom) i(vreplica)
tran 5n 27.6u 0 100n
meas tran replica_top_level find v(replica_top) at=27u
meas tran replica_bottom_level find v(replica_bottom) at=27u
let replica_drop = replica_top_level - replica_bottom_level
meas tran replica_current find i(vreplica) at=27u
meas tran vref_level find v(vref) at=27u
let r_ohm = replica_drop / abs(replica_current)
let span = 2 * r_ohm * 10u

* reads of period 2 (A rising, B falling) and period 4 (A falling, B rising); each read's end
* is 50 ns before the next phase edge, where the other copier takes vout over
compose edges values 12.6e-6 15.1e-6 22.6e-6 25.1e-6
compose levels values 10e-6 (-10e-6) (-10e-6) 10e-6
let errors = edges * 0
let final_errors = edges * 0
let index = 0
repeat 4
  let at_read = edges[index] + 2u
  let at_end = edges[index] + 2.45u
  meas tran early find v(vout) at=$&at_read
  meas tran late find v(vout) at=$&at_end
  let errors[index] = abs(early - late) / span * 100
  let final_errors[index] = abs(late - vref_level - r_ohm * levels[index]) / span * 100
  let index = index + 1
end
let error_pct = vecmax(errors)
let final_error_pct = vecmax(final_errors)
print error_pct final_error_pct
.endc
.end
