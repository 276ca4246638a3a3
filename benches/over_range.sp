* over_range: +-40 uA samples in the single mode, the interleaved mode and cal, pin extremes and the in-range samples after them
.include benches/fixture/supply.sp
.include benches/fixture/channel.sp
.include benches/fixture/phases.sp
.include benches/fixture/replica.sp
venable enable 0 {vdd}

* single mode and cal, one level a period: 0 warm-up, +40 uA, -10 uA, -40 uA, +10 uA. Each
* over-range level stays on through its read, so the dump path sees it too, and leaves 0.1 us
* before phi1.
vsingle pattern_single 0 pwl(0 0 5.0u 0 5.05u 40 10.0u 40 10.05u -10 13.0u -10 13.05u -40 20.0u -40
+ 20.05u 10)

* interleaved, one level a write in the order A B A B...: 0 0, +40 -10, -10 -40, +10 +10, so
* B takes the first in-range sample after A's +40 uA and A the first after B's -40 uA
vinterleaved pattern_interleaved 0 pwl(0 0 5.0u 0 5.05u 40 7.5u 40 7.55u -10 12.5u -10 12.55u -40
+ 15.0u -40 15.05u 10)

* sensor current in uA from the pattern of the mode
bsensor 0 iin i = 1e-6 * (v(pattern_single) * (1 - v(interleave) / v(vdd)) + v(pattern_interleaved) * v(interleave) / v(vdd))

.options num_threads=1
.control
save v(vout) v(vref) v(iin) v(vdd) v(replica_top) v(replica_bottom) i(vreplica)
* mode 0 single, 1 interleaved, 2 cal in the single mode
foreach mode 0 1 2
  set mode_name = single
  alter vinterleave dc = 0
  alter vcal dc = 0
  if $mode = 1
    set mode_name = interleaved
    alter vinterleave dc = $&supply
  end
  if $mode = 2
    set mode_name = cal
    alter vcal dc = $&supply
  end
  tran 5n 25u 0 100n
  meas tran replica_top_level find v(replica_top) at=24.6u
  meas tran replica_bottom_level find v(replica_bottom) at=24.6u
  let replica_drop = replica_top_level - replica_bottom_level
  meas tran replica_current find i(vreplica) at=24.6u
  meas tran vref_level find v(vref) at=24.6u
  let r_ohm = replica_drop / abs(replica_current)
  let span = 2 * r_ohm * 10u

* From the first over-range level on. The latches may power up with write high and S_s open,
* and I_B then lifts the idle pin in the operating point at t = 0.
  meas tran mode_pin_low min v(iin) from=5u
  meas tran mode_pin_high max v(iin) from=5u
  meas tran supply_level find v(vdd) at=24.6u
  let mode_pin_over = mode_pin_high - supply_level

* first in-range reads: after +40 and -40 uA in the single mode; in the interleaved mode B's at
* 12.1 us after A's +40, A's at 19.6 us after B's -40, and B's own at 22.1 us; in cal each read
* shows copier A's offset alone, whatever the pin does
  if $mode = 1
    meas tran after_one find v(vout) at=12.1u
    meas tran after_two find v(vout) at=19.6u
    meas tran after_three find v(vout) at=22.1u
    let first_error = abs(after_one - vref_level + r_ohm * 10u) / span * 100
    let second_error = abs(after_two - vref_level - r_ohm * 10u) / span * 100
    let third_error = abs(after_three - vref_level - r_ohm * 10u) / span * 100
  else
    meas tran after_one find v(vout) at=14.6u
    meas tran after_two find v(vout) at=24.6u
    let first_error = abs(after_one - vref_level + r_ohm * 10u) / span * 100
    let second_error = abs(after_two - vref_level - r_ohm * 10u) / span * 100
    if $mode = 2
      let first_error = abs(after_one - vref_level) / span * 100
      let second_error = abs(after_two - vref_level) / span * 100
    end
    let third_error = 0
  end
  let mode_recovery = first_error
  if second_error gt mode_recovery
    let mode_recovery = second_error
  end
  if third_error gt mode_recovery
    let mode_recovery = third_error
  end
  echo "$mode_name: pin from $&mode_pin_low to $&mode_pin_high V, first in-range reads $&first_error $&second_error $&third_error %"

* every mode's figures go to the constants plot, which outlives the runs
  set this_plot = "$curplot"
  setplot const
  let {$mode_name}_pin_min_v = {$this_plot}.mode_pin_low
  let {$mode_name}_pin_over_vdd_v = {$this_plot}.mode_pin_over
  let {$mode_name}_recovery_pct = {$this_plot}.mode_recovery
end
setplot const
print single_pin_min_v interleaved_pin_min_v cal_pin_min_v
print single_pin_over_vdd_v interleaved_pin_over_vdd_v cal_pin_over_vdd_v
print single_recovery_pct interleaved_recovery_pct cal_recovery_pct

* worst over the modes
let pin_min_v = single_pin_min_v
let pin_over_vdd_v = single_pin_over_vdd_v
let recovery_error_pct = single_recovery_pct
if interleaved_pin_min_v lt pin_min_v
  let pin_min_v = interleaved_pin_min_v
end
if interleaved_pin_over_vdd_v gt pin_over_vdd_v
  let pin_over_vdd_v = interleaved_pin_over_vdd_v
end
if interleaved_recovery_pct gt recovery_error_pct
  let recovery_error_pct = interleaved_recovery_pct
end
if cal_pin_min_v lt pin_min_v
  let pin_min_v = cal_pin_min_v
end
if cal_pin_over_vdd_v gt pin_over_vdd_v
  let pin_over_vdd_v = cal_pin_over_vdd_v
end
if cal_recovery_pct gt recovery_error_pct
  let recovery_error_pct = cal_recovery_pct
end
print pin_min_v pin_over_vdd_v recovery_error_pct
.endc
.end
