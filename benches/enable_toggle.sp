* enable_toggle: enable falls 50 ns into Phi1 and returns before Phi2
.include benches/fixture/supply.sp
.include benches/fixture/channel.sp
.include benches/fixture/phases.sp
.include benches/fixture/replica.sp

* +10 uA in period 0, -10 uA from the read of period 0 on; enable is low from 5.15 to 6.0 us
iin 0 iin pwl(0 10u 3u 10u 3.05u -10u)
venable enable 0 pwl(0 {vdd} 5.15u {vdd} 5.151u 0 6.0u 0 6.001u {vdd})

.options num_threads=1
.control
save v(vout) v(xchan.sample_a) v(xchan.write_a) v(vref) v(replica_top) v(replica_bottom) i(vreplica)
tran 5n 15u 0 100n
meas tran replica_top_level find v(replica_top) at=14u
meas tran replica_bottom_level find v(replica_bottom) at=14u
meas tran replica_current find i(vreplica) at=14u
let r_ohm = (replica_top_level - replica_bottom_level) / abs(replica_current)

* edge order when enable falls: sample must fall before write
meas tran sample_fall when v(xchan.sample_a)=0.9 fall=1 from=5.1u
meas tran write_fall when v(xchan.write_a)=0.9 fall=1 from=5.1u
let order_ps = (write_fall - sample_fall) * 1e12

* held values in input terms: the cut sample of period 1, then a whole one
meas tran held_0 find v(vout) at=4.6u
meas tran held_1 find v(vout) at=9.6u
meas tran held_2 find v(vout) at=14.6u
let read_0_ua = (held_0 - 1.0) / r_ohm * 1e6
let read_1_ua = (held_1 - 1.0) / r_ohm * 1e6
let read_2_ua = (held_2 - 1.0) / r_ohm * 1e6
print order_ps read_0_ua read_1_ua read_2_ua
.endc
.end
