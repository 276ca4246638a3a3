* offset_b: copier B's held output at zero input in the interleaved mode, untrimmed
.include benches/fixture/supply.sp
.include benches/fixture/channel.sp
.include benches/fixture/phases.sp
.include benches/fixture/replica.sp
venable enable 0 {vdd}
iin 0 iin 0

.options num_threads=1
.control
alter vinterleave dc = $&supply
save v(vout) v(vref) v(replica_top) v(replica_bottom) i(vreplica)
tran 5n 12.2u 0 100n

* B's second read, 2 us after phi1 rises in period 2
meas tran replica_top_level find v(replica_top) at=12.1u
meas tran replica_bottom_level find v(replica_bottom) at=12.1u
let replica_drop = replica_top_level - replica_bottom_level
meas tran replica_current find i(vreplica) at=12.1u
meas tran vref_level find v(vref) at=12.1u
let r_ohm = replica_drop / abs(replica_current)
meas tran held find v(vout) at=12.1u
print r_ohm vref_level held > held.txt
.endc
.end
