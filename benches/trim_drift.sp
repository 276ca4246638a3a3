* trim_drift: the trim search at 27 C, then zero input read at 27, -40 and 85 C with the codes found
.include benches/fixture/supply.sp
.include benches/fixture/channel.sp
.include benches/fixture/phases.sp
.include benches/fixture/replica.sp
venable enable 0 {vdd}
iin 0 iin 0

.options num_threads=1
.control
save v(vout) v(vref) v(replica_top) v(replica_bottom) i(vreplica)
option temp = 27
set search_end = 37.2u
.endc
.include benches/fixture/trim_search.sp

.control
* Each read starts from a fresh operating point at its temperature, because a temperature
* change applies only to a new analysis. The second reads of both copiers are taken, at 9.6 us
* for A and 12.1 us for B.
delete all
setplot const
alter vcal dc = 0
compose offsets_a values 0 0 0
compose offsets_b values 0 0 0
let read = 0
foreach temperature 27 -40 85
  option temp = $temperature
  tran 5n 12.2u 0 100n
  meas tran replica_top_level find v(replica_top) at=12.1u
  meas tran replica_bottom_level find v(replica_bottom) at=12.1u
  meas tran replica_current find i(vreplica) at=12.1u
  meas tran vref_a find v(vref) at=9.6u
  meas tran vref_b find v(vref) at=12.1u
  meas tran held_a find v(vout) at=9.6u
  meas tran held_b find v(vout) at=12.1u
  let r_ohm = (replica_top_level - replica_bottom_level) / abs(replica_current)
  let offset_a = (held_a - vref_a) / r_ohm * 1e9
  let offset_b = (held_b - vref_b) / r_ohm * 1e9
  set read_plot = "$curplot"
  setplot const
  let offset_a = {$read_plot}.offset_a
  let offset_b = {$read_plot}.offset_b
  let offsets_a[read] = offset_a
  let offsets_b[read] = offset_b
  echo "at $temperature C: offset of A $&offset_a nA, of B $&offset_b nA"
  let read = read + 1
end

* worst change from the 27 C read, either copier, either end of the range
let offset_27_a_na = offsets_a[0]
let offset_27_b_na = offsets_b[0]
let changes = abs(offsets_a - offsets_a[0])
let changes_b = abs(offsets_b - offsets_b[0])
let offset_trim_drift_na = vecmax(changes)
if vecmax(changes_b) gt offset_trim_drift_na
  let offset_trim_drift_na = vecmax(changes_b)
end
print offset_27_a_na offset_27_b_na offset_trim_drift_na
.endc
.end
