* mode_change: interleave and cal switched in mid-phase, the sensor pin and the first valid read after each change
.include benches/fixture/supply.sp
.include benches/fixture/channel.sp
.include benches/fixture/phases.sp
.include benches/fixture/replica.sp
venable enable 0 {vdd}
iin 0 iin 5u

* mode changes, with 1 ns edges
*   14.9 us  interleave rises 0.1 us before phi2 ends, so B writes for 0.1 us only
*   31.3 us  cal rises in the middle of A's write
*   46.3 us  cal falls in the middle of A's write
*   61.3 us  interleave falls in the middle of A's write and B's read
.options num_threads=1
.control
alter @vinterleave[pwl] = [ 0 0 14.9u 0 14.901u $&supply 61.3u $&supply 61.301u 0 ]
alter @vcal[pwl] = [ 0 0 31.3u 0 31.301u $&supply 46.3u $&supply 46.301u 0 ]
save v(vout) v(vref) v(iin) v(vdd) v(replica_top) v(replica_bottom) i(vreplica)
tran 5n 70u 0 100n

meas tran replica_top_level find v(replica_top) at=69.6u
meas tran replica_bottom_level find v(replica_bottom) at=69.6u
meas tran replica_current find i(vreplica) at=69.6u
meas tran vref_level find v(vref) at=69.6u
let r_ohm = (replica_top_level - replica_bottom_level) / abs(replica_current)
let span = 2 * r_ohm * 10u

* pin over the whole run
meas tran pin_min_v min v(iin)
meas tran pin_high max v(iin)
meas tran supply_level find v(vdd) at=69.6u
let pin_over_vdd_v = pin_high - supply_level

* A reads at 5k + 4.6 us and B at 5k + 7.1 us. A read counts within 0.1 % of the span of
* vref + R x 5 uA. In cal it counts within 0.1 % of that copier's last read in cal, while that
* read shows an offset within the untrimmed limit of 300 nA.
meas tran cal_level_a find v(vout) at=44.6u
meas tran cal_level_b find v(vout) at=42.1u
let normal_level = vref_level + r_ohm * 5u
compose changes values 14.9u 31.3u 46.3u 61.3u
compose reads_0 values 17.1u 22.1u 27.1u
compose reads_1 values 34.6u 37.1u 39.6u 42.1u 44.6u
compose reads_2 values 49.6u 52.1u 54.6u 57.1u 59.6u
compose reads_3 values 64.6u 69.6u
compose waits values 0 0 0 0

* a change's wait runs to its first read from which every later read counts
let change = 0
repeat 4
  let times = reads_$&change
  let first = -1
  let index = 0
  while index lt length(times)
    let at = times[index]
    meas tran held find v(vout) at=$&at
    let expected = normal_level
    if change eq 1
      let expected = cal_level_b
      if at / 5u - floor(at / 5u) gt 0.7
        let expected = cal_level_a
      end
    end
    let error_pct = abs(held - expected) / span * 100
    if change eq 1
      if abs(expected - vref_level) / r_ohm gt 300n
        let error_pct = 100
      end
    end
    echo "change $&change read at $&at: vout $&held, error $&error_pct %"
    if error_pct lt 0.1
      if first lt 0
        let first = at
      end
    else
      let first = -1
    end
    let index = index + 1
  end
  if first lt 0
    let waits[change] = 1000
  else
    let waits[change] = (first - changes[change]) * 1e6
  end
  let change = change + 1
end
let b_first_valid_us = waits[0]
let cal_first_valid_us = waits[1]
let normal_first_valid_us = waits[2]
let single_first_valid_us = waits[3]
let mode_change_valid_us = vecmax(waits)
print pin_min_v pin_over_vdd_v b_first_valid_us cal_first_valid_us normal_first_valid_us single_first_valid_us mode_change_valid_us
.endc
.end
