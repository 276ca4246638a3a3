* startup: supply and reference ramp together; time until the bias lines stay within 1 mV
.include benches/fixture/channel.sp
.include benches/fixture/phases.sp

vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u {iref})
riref vdd iref 10meg
* enable is held low through power-up, as the MCU does, so no switch edge disturbs the lines
venable enable 0 0
iin 0 iin 0

.options num_threads=1
.control
save v(xchan.vbn) v(xchan.xbias.vbp) v(xchan.xbias.vcp)

* uic starts every node at 0 V, so a dead operating point would stay dead
tran 5n 20u 0 100n uic

* 1 mV on a gate line is about 1 % of its current
let start = 0
foreach line xchan.vbn xchan.xbias.vbp xchan.xbias.vcp
  let trace = v($line)
  let final = trace[length(trace) - 1]
  let outside = abs(trace - final) gt 1m
  let last_outside = vecmax(time * outside)
  if last_outside gt start
    let start = last_outside
  end
end
let start_us = start * 1e6
print start_us
.endc
.end
