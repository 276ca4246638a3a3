* offset: held output at zero input, referred to the input
.include benches/fixture/supply.sp
.include benches/fixture/channel.sp
.include benches/fixture/phases.sp
.include benches/fixture/replica.sp
venable enable 0 {vdd}
iin 0 iin 0

.options num_threads=1
.control
save v(vout) v(vref) v(replica_top) v(replica_bottom) i(vreplica)
tran 5n 10u 0 100n
meas tran replica_top_level find v(replica_top) at=9.6u
meas tran replica_bottom_level find v(replica_bottom) at=9.6u
let replica_drop = replica_top_level - replica_bottom_level
meas tran replica_current find i(vreplica) at=9.6u
meas tran vref_level find v(vref) at=9.6u
let r_ohm = replica_drop / abs(replica_current)
meas tran held find v(vout) at=9.6u
* post.tcl refers it to the input
print r_ohm vref_level held > held.txt
.endc
.end
