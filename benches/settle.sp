* settle: full-scale steps in both directions, error 2 us into the read
.include benches/fixture/supply.sp
.include benches/fixture/channel.sp
.include benches/fixture/replica.sp
venable enable 0 {vdd}

* -10 uA warm-up, +10 uA (rising step), -10 uA (falling step); reads of periods 1 and 2 last 8 us
iin 0 iin pwl(0 -10u 3u -10u 3.05u 10u 9u 10u 9.05u -10u)
vphi1 phi1_source 0 pwl(0 0 0.1u 0 0.101u {vdd} 2.5u {vdd} 2.501u 0 5.1u 0 5.101u {vdd} 7.5u {vdd} 7.501u 0
+ 15.7u 0 15.701u {vdd} 18.1u {vdd} 18.101u 0)
rphi1 phi1_source phi1 200
vphi2 phi2_source 0 pwl(0 0 2.6u 0 2.601u {vdd} 5.0u {vdd} 5.001u 0 7.6u 0 7.601u {vdd} 15.6u {vdd} 15.601u 0
+ 18.2u 0 18.201u {vdd} 26.2u {vdd} 26.201u 0)
rphi2 phi2_source phi2 200

.options num_threads=1
.control
save v(vout) v(vref) v(replica_top) v(replica_bottom) i(vreplica)
tran 5n 26u 0 100n
meas tran replica_top_level find v(replica_top) at=25u
meas tran replica_bottom_level find v(replica_bottom) at=25u
let replica_drop = replica_top_level - replica_bottom_level
meas tran replica_current find i(vreplica) at=25u
let r_ohm = replica_drop / abs(replica_current)
meas tran vref_level find v(vref) at=25u
let rise_at = 9.6u
let fall_at = 20.2u

* Each read's final value is carried back to its 2 us point along the droop of the read's last
* 3 us, so the figure counts settling alone. At ff_hot the droop over the rest of an 8 us read
* was most of the uncorrected figure.
meas tran rise_mid find v(vout) at=12.5u
meas tran rise_end find v(vout) at=15.5u
meas tran fall_mid find v(vout) at=23u
meas tran fall_end find v(vout) at=26u
let rise_final = rise_end - (rise_end - rise_mid) / 3u * (15.5u - rise_at)
let fall_final = fall_end - (fall_end - fall_mid) / 3u * (26u - fall_at)
let rise_droop_uv = (rise_end - rise_final) * 1e6
let fall_droop_uv = (fall_end - fall_final) * 1e6
print rise_droop_uv fall_droop_uv

* post.tcl takes the error 2 us into each read against that final value, and the final value
* against vref + R x level
print r_ohm vref_level rise_final fall_final rise_at fall_at > held.txt
set wr_singlescale
wrdata settle_trace.txt v(vout)
.endc
.end
