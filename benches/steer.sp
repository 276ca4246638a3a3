* steer: S_out's on-resistance carrying the read current, and the leakage of its open switches
.include benches/fixture/supply.sp
vvbn vbn 0 0.75
vhigh high 0 {vdd}

* reading copier: S_out closed, y held at vref, the read current forced through S_out
xread vdd 0 pin_read iin_read y_read out_read park_read dump_read vbn 0 0 high 0 chancopier_steer
vy_read y_read 0 {vref}
iout_read 0 out_read dc 10u
vpark_read park_read 0 {vref}
vpin_read pin_read 0 0.8
viin_read iin_read 0 0.8
vdump_read dump_read 0 0.8

* writing copier, parked: S_out and S_in open, y on vpark 50 mV below vref, and the pin 0.1 V
* from the copier's own input
xpark vdd 0 pin_park iin_park y_park out_park park_park dump_park vbn 0 high 0 0 chancopier_steer
vout_park out_park 0 {vref}
vpark_park park_park 0 {vref - 0.05}
vpin_park pin_park 0 0.8
viin_park iin_park 0 0.7
vdump_park dump_park 0 0.8

.options num_threads=1
.control
save v(out_read) v(y_read) i(vout_park) i(vpin_park)
dc iout_read -10u 10u 20u
let s_out_ohm = vecmax(abs(v(out_read) - v(y_read))) / 10u
let s_out_leak_na = abs(i(vout_park)[0]) * 1e9
let s_in_leak_na = abs(i(vpin_park)[0]) * 1e9
print s_out_ohm s_out_leak_na s_in_leak_na
.endc
.end
