* model_ota: the OTA's own transfer and step, the read current pushed into y by the bench
.include benches/fixture/supply.sp
vref vref_source 0 {vref}
rvref vref_source vref 1k
xbias vdd 0 iref vref interleave ib dump iidle vbn ib_b iidle_b vbn_b itrim_a itrim_b vpark
+ chancopier_bias
vinterleave interleave 0 0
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
vtrim_a_load itrim_a 0 1.3
vtrim_b_load itrim_b 0 1.3

* full-scale steps both ways, 1 ns edges
iread 0 y dc 0 pwl(0 10u 1u 10u 1.001u -10u 6u -10u 6.001u 10u)

.options num_threads=1
.control
save v(vout) v(vref)
dc iread -11u 11u 1u
let vout_v = v(vout) - v(vref)
set wr_singlescale
wrdata ota_transfer.txt vout_v

* tau from the error 0.3 us and 0.6 us after each step, against the end of that step; the slower
* step sets it. Pushing current into y pulls vout down, so the first step rises.
tran 1n 11u
meas tran up_final find v(vout) at=5.9u
meas tran up_early find v(vout) at=1.3u
meas tran up_late find v(vout) at=1.6u
meas tran down_final find v(vout) at=10.9u
meas tran down_early find v(vout) at=6.3u
meas tran down_late find v(vout) at=6.6u
let up_tau = 0.3u / ln(abs(up_early - up_final) / abs(up_late - up_final))
let down_tau = 0.3u / ln(abs(down_early - down_final) / abs(down_late - down_final))
let settle_tau_s = up_tau
if down_tau gt up_tau
  let settle_tau_s = down_tau
end
print up_tau down_tau settle_tau_s
.endc
.end
