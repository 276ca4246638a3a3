* powerup: the whole channel from a 1 us supply ramp, each read of copier A against the settled read
.param window=60u
.csparam window = {window}
.include benches/fixture/channel.sp
.include benches/fixture/phases.sp
.include benches/fixture/replica.sp

vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u {iref})
riref vdd iref 10meg
venable enable 0 {vdd}
* +5 uA, so that an output stuck at vref fails
iin 0 iin 5u

.options num_threads=1
.control
save v(vout) v(replica_top) v(replica_bottom) i(vreplica)

* uic starts every node at 0 V, as at power-up
tran 5n $&window 0 100n uic
let last_read = floor((window - 4.6u) / 5u)
let read_at = last_read * 5u + 4.6u
meas tran replica_top_level find v(replica_top) at=$&read_at
meas tran replica_bottom_level find v(replica_bottom) at=$&read_at
meas tran replica_current find i(vreplica) at=$&read_at
let r_ohm = (replica_top_level - replica_bottom_level) / abs(replica_current)

* reads 2 us into each phi2, the last one taken as settled once it is within the untrimmed
* offset limit of vref + R x iin
meas tran settled find v(vout) at=$&read_at
let settled_error_na = (settled - 1.0) / r_ohm * 1e9 - 5000
print settled_error_na
if abs(settled_error_na) gt 300
  echo "the settled read is not vref + R x iin"
  quit 1
end
let reads = vector(last_read + 1)
let index = 0
while index le last_read
  let at = index * 5u + 4.6u
  meas tran held find v(vout) at=$&at
  let reads[index] = (held - settled) / r_ohm * 1e9
  let departure_na = reads[index]
  let read_us = at * 1e6
  echo "read at $&read_us us: $&departure_na nA from the settled read"
  let index = index + 1
end

* the first read from which every read stays within one trim step of the settled one
let first_valid = last_read
let index = last_read
while index ge 0
  if abs(reads[index]) gt 3.4
    break
  end
  let first_valid = index
  let index = index - 1
end
let valid_from_us = (first_valid * 5u + 4.6u) * 1e6
let later_departure_na = vecmax(abs(reads[1,last_read]))
let settled_drift_na = reads[last_read - 1]
print valid_from_us later_departure_na settled_drift_na
.endc
.end
