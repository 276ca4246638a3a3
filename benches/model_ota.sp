* model_ota: the OTA's own transfer and step, the read current pushed into y by the bench
.include benches/fixture/supply.sp
vref vref 0 {vref}
xbias vdd 0 iref ib dump iidle vbn chancopier_bias
xota vdd 0 vref y vout vout vbn chancopier_ota
radc vout adc 500
cadc adc 0 2p
cw_y y 0 10f
cw_vout vout 0 10f
cw_vbn vbn 0 15f

* the core's side of the bias, held at its read levels
vib_load ib 0 1.0
vdump_load dump 0 0.8
viidle_load iidle 0 0.8

* full-scale steps both ways, 1 ns edges
iread 0 y dc 0 pwl(0 10u 1u 10u 1.001u -10u 6u -10u 6.001u 10u)

.options num_threads=1
.control
save v(vout) v(vref)
dc iread -11u 11u 1u
let vout_v = v(vout) - v(vref)
set wr_singlescale
wrdata ota_transfer.txt vout_v

* tau from the last 1 % and 0.1 % crossings of each step's tail, the slower of the two;
* pushing current into y pulls vout down, so the first step rises
tran 1n 11u
meas tran up_final find v(vout) at=5.9u
meas tran down_final find v(vout) at=10.9u
let span = abs(up_final - down_final)
let up_one = up_final - 0.01 * span
let up_tenth = up_final - 0.001 * span
let down_one = down_final + 0.01 * span
let down_tenth = down_final + 0.001 * span
meas tran up_one_at when v(vout)=$&up_one cross=last from=1u to=5.9u
meas tran up_tenth_at when v(vout)=$&up_tenth cross=last from=1u to=5.9u
meas tran down_one_at when v(vout)=$&down_one cross=last from=6u to=10.9u
meas tran down_tenth_at when v(vout)=$&down_tenth cross=last from=6u to=10.9u
let up_tau = (up_tenth_at - up_one_at) / ln(10)
let down_tau = (down_tenth_at - down_one_at) / ln(10)
let settle_tau_s = up_tau
if down_tau gt up_tau
  let settle_tau_s = down_tau
end
print up_tau down_tau settle_tau_s
.endc
.end
