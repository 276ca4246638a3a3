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

* Successive approximation from the top bit, both copiers at once in the interleaved cal mode.
* A higher code adds more current into y and lowers vout, so a trial bit stays while vout is
* still at or above vref. Each trial alters the code sources and runs again from t = 0 in the
* same process: A writes in the first Phi1 and reads 2 us into Phi2, B reads 2 us into the next
* Phi1. The ADC's averaging is not modelled, since transients carry no noise.
setplot const
let supply_level = supply
let code_a = 0
let code_b = 0
compose weights values 1 2 4 8 16 32 64
alter vinterleave dc = $&supply_level
alter vcal dc = $&supply_level
foreach bit 6 5 4 3 2 1 0
  setplot const
  let trial_a = code_a + weights[$bit]
  let trial_b = code_b + weights[$bit]
  foreach index 0 1 2 3 4 5 6
    let level_a = supply_level * (floor(trial_a / weights[$index]) - 2 * floor(trial_a / weights[$index] / 2))
    let level_b = supply_level * (floor(trial_b / weights[$index]) - 2 * floor(trial_b / weights[$index] / 2))
    alter vtrim_a$index dc = $&level_a
    alter vtrim_b$index dc = $&level_b
  end
  tran 5n 7.2u 0 100n
  meas tran read_a find v(vout) at=4.6u
  meas tran read_b find v(vout) at=7.1u
  meas tran reference find v(vref) at=7.1u
  set this_plot = "$curplot"
  setplot const
  let step_a = {$this_plot}.read_a - {$this_plot}.reference
  let step_b = {$this_plot}.read_b - {$this_plot}.reference
  echo "trial $&trial_a $&trial_b: vout - vref $&step_a $&step_b V"
  if step_a ge 0
    let code_a = trial_a
  end
  if step_b ge 0
    let code_b = trial_b
  end
end
setplot const
print code_a code_b

* normal operation with the codes found, zero input, both reads of the second period
foreach index 0 1 2 3 4 5 6
  let level_a = supply_level * (floor(code_a / weights[$index]) - 2 * floor(code_a / weights[$index] / 2))
  let level_b = supply_level * (floor(code_b / weights[$index]) - 2 * floor(code_b / weights[$index] / 2))
  alter vtrim_a$index dc = $&level_a
  alter vtrim_b$index dc = $&level_b
end
alter vcal dc = 0
tran 5n 12.2u 0 100n
meas tran replica_top_level find v(replica_top) at=12.1u
meas tran replica_bottom_level find v(replica_bottom) at=12.1u
let replica_drop = replica_top_level - replica_bottom_level
meas tran replica_current find i(vreplica) at=12.1u
meas tran vref_level find v(vref) at=12.1u
let r_ohm = replica_drop / abs(replica_current)
meas tran held_a find v(vout) at=9.6u
meas tran held_b find v(vout) at=12.1u
let offset_a_na = (held_a - vref_level) / r_ohm * 1e9
let offset_b_na = (held_b - vref_level) / r_ohm * 1e9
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
