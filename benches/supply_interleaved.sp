* supply_interleaved: average supply current over whole periods with both copiers alternating
.include benches/fixture/supply.sp
.include benches/fixture/channel.sp
.include benches/fixture/phases.sp
venable enable 0 {vdd}
iin 0 iin 0

.options num_threads=1
.control
alter vinterleave dc = $&supply
save i(vdd)
tran 5n 15.1u 0 100n
meas tran charge integ i(vdd) from=5.1u to=15.1u
let idd_ua = -charge / 10u * 1e6
print idd_ua
.endc
.end
