* trim: the firmware's search of both codes in cal, then zero input in normal operation with the codes found
.include benches/fixture/supply.sp
.include benches/fixture/channel.sp
.include benches/fixture/phases.sp
.include benches/fixture/replica.sp
venable enable 0 {vdd}
iin 0 iin 0

.options num_threads=1
.control
save v(vout) v(vref) v(replica_top) v(replica_bottom) i(vreplica)
set search_end = 44.7u
* cal falls in the gap after B's last read; B then writes its first normal sample in phi2
* (read at 42.1 us) and A in the next phi1 (read at 44.6 us)
stop when time = 37.55u
.endc
.include benches/fixture/trim_search.sp

.control
* paused in the gap after B's last read: normal operation with the codes found, zero input
alter vcal dc = 0
resume

meas tran replica_top_level find v(replica_top) at=44.6u
meas tran replica_bottom_level find v(replica_bottom) at=44.6u
let replica_drop = replica_top_level - replica_bottom_level
meas tran replica_current find i(vreplica) at=44.6u
meas tran vref_b find v(vref) at=42.1u
meas tran vref_a find v(vref) at=44.6u
let r_ohm = replica_drop / abs(replica_current)
meas tran held_b find v(vout) at=42.1u
meas tran held_a find v(vout) at=44.6u
let offset_a_na = (held_a - vref_a) / r_ohm * 1e9
let offset_b_na = (held_b - vref_b) / r_ohm * 1e9
let offset_trimmed_na = offset_a_na
if abs(offset_b_na) gt abs(offset_a_na)
  let offset_trimmed_na = offset_b_na
end

* fs/2 tone: half the difference of the two offsets against a 9 uA sine
let difference_na = abs(offset_a_na - offset_b_na)
let tone_na = difference_na / 2
if tone_na lt 1e-3
  let tone_na = 1e-3
end
let spur_dbc = 20 * log10(tone_na / 9000)
print offset_a_na offset_b_na offset_trimmed_na spur_dbc
.endc
.end
