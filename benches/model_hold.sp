* model_hold: the core's held current over a lengthened read, and its idle current in write
.include benches/fixture/supply.sp
.include benches/fixture/core_probe.sp
venable enable 0 {vdd}
iin 0 iin 10u

* one normal period, then a read of 10 us from 7.6 us, as in droop.sp
vphi1 phi1_source 0 pwl(0 0 0.1u 0 0.101u {vdd} 2.5u {vdd} 2.501u 0 5.1u 0 5.101u {vdd} 7.5u {vdd} 7.501u 0)
rphi1 phi1_source phi1 200
vphi2 phi2_source 0 pwl(0 0 2.6u 0 2.601u {vdd} 5.0u {vdd} 5.001u 0 7.6u 0 7.601u {vdd} 17.6u {vdd} 17.601u 0)
rphi2 phi2_source phi2 200

.options num_threads=1
.control
save i(vheld)
tran 5n 12.2u 0 100n
meas tran idle_current avg i(vheld) from=5.6u to=7.4u
meas tran held_settled find i(vheld) at=9.6u
meas tran held_later find i(vheld) at=12u

* the core sinks the held current from y, so the input-referred droop is its fall
let droop_a_per_s = (held_settled - held_later) / 2.4u
print idle_current droop_a_per_s
.endc
.end
