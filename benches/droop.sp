* droop: held output over 2.4 us of a lengthened read
.include benches/fixture/supply.sp
.include benches/fixture/channel.sp
.include benches/fixture/replica.sp
venable enable 0 {vdd}
iin 0 iin 10u

* one normal period, then a read of 10 us from 7.6 us
vphi1 phi1_source 0 pwl(0 0 0.1u 0 0.101u {vdd} 2.5u {vdd} 2.501u 0 5.1u 0 5.101u {vdd} 7.5u {vdd} 7.501u 0)
rphi1 phi1_source phi1 200
vphi2 phi2_source 0 pwl(0 0 2.6u 0 2.601u {vdd} 5.0u {vdd} 5.001u 0 7.6u 0 7.601u {vdd} 17.6u {vdd} 17.601u 0)
rphi2 phi2_source phi2 200

.options num_threads=1
.control
save v(vout) v(replica_top) v(replica_bottom) i(vreplica)
tran 5n 12.2u 0 100n
meas tran replica_top_level find v(replica_top) at=12u
meas tran replica_bottom_level find v(replica_bottom) at=12u
let replica_drop = replica_top_level - replica_bottom_level
meas tran replica_current find i(vreplica) at=12u
let r_ohm = replica_drop / abs(replica_current)
meas tran settled find v(vout) at=9.6u
meas tran later find v(vout) at=12u
* post.tcl refers it to the input
print r_ohm settled later > held.txt
.endc
.end
