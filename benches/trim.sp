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

* Successive approximation from the top bit, both copiers at once in the interleaved cal mode,
* in one transient as the firmware runs it: the run pauses at each read, the code of that copier
* is decided and its next trial set, and the run resumes. A copier's code register takes its
* input only while that copier writes, so a code set during its read holds for its next write.
* A higher code adds more current into y and lowers vout, so a trial bit stays while vout is
* still at or above vref. The ADC's averaging is not modelled, since transients carry no noise.
*   copier A: writes in phi1 of period k (0.1 us + 5k), read 2 us into phi2, at 4.6 us + 5k
*   copier B: writes in phi2 of period k (2.6 us + 5k), read 2 us into phi1, at 7.1 us + 5k
* After B's last read cal falls in the gap at 37.55 us, B writes its first normal sample in
* phi2 (read at 42.1 us) and A in the next phi1 (read at 44.6 us).
setplot const
let supply_level = supply
let code_a = 0
let code_b = 0
let trial_a = 64
let trial_b = 64
compose weights values 1 2 4 8 16 32 64
alter vinterleave dc = $&supply_level
alter vcal dc = $&supply_level
foreach index 0 1 2 3 4 5 6
  let level_a = supply_level * (floor(trial_a / weights[$index]) - 2 * floor(trial_a / weights[$index] / 2))
  let level_b = supply_level * (floor(trial_b / weights[$index]) - 2 * floor(trial_b / weights[$index] / 2))
  alter vtrim_a$index dc = $&level_a
  alter vtrim_b$index dc = $&level_b
end
foreach pause 4.6u 7.1u 9.6u 12.1u 14.6u 17.1u 19.6u 22.1u 24.6u 27.1u 29.6u 32.1u 34.6u 37.1u 37.55u
  stop when time = $pause
end
tran 5n 44.7u 0 100n

foreach bit 6 5 4 3 2 1 0
  * paused at copier A's read of this trial
  set search_plot = "$curplot"
  let last = length(time) - 1
  let read_time = time[last]
  let step = v(vout)[last] - v(vref)[last]
  setplot const
  let read_time = {$search_plot}.read_time
  let step_a = {$search_plot}.step
  echo "A trial $&trial_a at $&read_time s: vout - vref $&step_a V"
  if step_a ge 0
    let code_a = trial_a
  end
  let trial_a = code_a
  if $bit gt 0
    let trial_a = code_a + weights[$bit - 1]
  end
  foreach index 0 1 2 3 4 5 6
    let level_a = supply_level * (floor(trial_a / weights[$index]) - 2 * floor(trial_a / weights[$index] / 2))
    alter vtrim_a$index dc = $&level_a
  end
  setplot $search_plot
  resume

  * paused at copier B's read of this trial
  let last = length(time) - 1
  let read_time = time[last]
  let step = v(vout)[last] - v(vref)[last]
  setplot const
  let read_time = {$search_plot}.read_time
  let step_b = {$search_plot}.step
  echo "B trial $&trial_b at $&read_time s: vout - vref $&step_b V"
  if step_b ge 0
    let code_b = trial_b
  end
  let trial_b = code_b
  if $bit gt 0
    let trial_b = code_b + weights[$bit - 1]
  end
  foreach index 0 1 2 3 4 5 6
    let level_b = supply_level * (floor(trial_b / weights[$index]) - 2 * floor(trial_b / weights[$index] / 2))
    alter vtrim_b$index dc = $&level_b
  end
  setplot $search_plot
  resume
end

* paused in the gap after B's last read: normal operation with the codes found, zero input
setplot const
alter vcal dc = 0
print code_a code_b
setplot $search_plot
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
