chancopier_ota block bench

* supplies, reference buffer and bias diode
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref_buf 0 {vref}
Rref vref_buf vref 200
Vdd_ref vdd_ref 0 {vdd}
Iref vdd_ref vbn {iref}
Riref vdd_ref vbn 10Meg
XMbias vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

* device under test with the loop break between out and fb
Xdut vdd vss vref y out fb vbn chancopier_ota
Vtian fb out dc 0 ac 0
Itian 0 fb dc 0 ac 0

* ADC sampling load
Radc out adc 500
Cadc adc 0 2p

* cascode drain and switch at y
Cy y 0 150f
Ry y yhold 5Meg
Vyhold yhold 0 {vref}

* input current, pulled out of y
Iin y 0 dc 0 pwl(0 -10u 500n -10u 501n 10u 3500n 10u 3501n -10u)

.control
set num_threads=1
save v(fb) i(vtian) v(out) v(adc) v(y) v(vref) i(vdd)

* supply current and input offset at zero input
alter iin dc=0
op
let idd = -i(vdd)*1e6
let offset = (v(y)-v(vref))*1e3
echo "idd_ua = $&idd"
echo "offset_mv = $&offset"

* end-point linearity over the full range
* Tolerances are tightened here and for the steps, because the default reltol
* allows about 1 mV of error and the bands we check are 0.1 to 0.7 mV.
option reltol=1e-6 vntol=1e-9
dc iin -10u 10u 0.5u
let vo = v(out)
let last = length(vo)-1
let step = vector(length(vo))
let line = vo[0] + (vo[last]-vo[0])*step/last
let nl = 100*vecmax(abs(vo-line))/abs(vo[last]-vo[0])
let gain_kohm = (vo[last]-vo[0])/20u/1e3
let vout_max = vecmax(vo)
let idd_full = -i(vdd)[last]*1e6
* The gain seen by the input current is the loop gain divided by 1 + Zout/R_F,
* because the second stage drives R_F directly, so it sets the linearity.
let signal_gain = vecmin(abs(deriv(vo)/deriv(v(y))))
let signal_gain_db = db(signal_gain)
echo "nl_pct = $&nl"
echo "transimpedance_kohm = $&gain_kohm"
echo "vout_max = $&vout_max"
echo "idd_full_ua = $&idd_full"
echo "signal_gain_db = $&signal_gain_db"

* default tolerances for the AC runs
option reltol=1e-3 vntol=1e-6

* loop gain by Tian's method at -10, 0 and +10 uA
* T = -1/(1 - 1/(2*(I1*V2 - V1*I2) + V1 + I2)), with V = v(fb) and I = i(vtian),
* run 1 with the series source vtian and run 2 with the shunt source itian.
* The phase is read at the first and the last 0 dB crossing.
set pm_min = 999
set gain_min = 999
set ugf_min = 1e12
foreach current -10u 0 10u
  alter iin dc=$current
  alter vtian acmag=1
  alter itian acmag=0
  ac dec 40 1 1G
  set run1 = $curplot
  alter vtian acmag=0
  alter itian acmag=1
  ac dec 40 1 1G
  let v1 = {$run1}.v(fb)
  let i1 = {$run1}.i(vtian)
  let tloop = -1/(1-1/(2*(i1*v(fb)-v1*i(vtian))+v1+i(vtian)))
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac ugf when tdb=0
  meas ac ugf_last when tdb=0 cross=last
  meas ac phase_ugf find tph at=ugf
  meas ac phase_last find tph at=ugf_last
  let pm = min(180+phase_ugf, 180+phase_last)
  let gain_dc = tdb[0]
  let ugf_mhz = ugf/1e6
  echo "at $current: pm $&pm deg, ugf $&ugf_mhz MHz, dc gain $&gain_dc dB"
  if pm < $pm_min
    set pm_min = "$&pm"
  end
  if gain_dc < $gain_min
    set gain_min = "$&gain_dc"
  end
  if ugf_mhz < $ugf_min
    set ugf_min = "$&ugf_mhz"
  end
  destroy $run1
end
echo "pm_deg = $pm_min"
echo "dc_gain_db = $gain_min"
echo "ugf_mhz = $ugf_min"

* full-scale steps of 20 uA in both directions
option reltol=1e-5 vntol=1e-8
tran 1n 6.5u 0 2n
meas tran v_high find v(adc) at=3490n
meas tran v_low find v(adc) at=6490n
let err_rise = abs(v(adc)-v_high)
let err_fall = abs(v(adc)-v_low)
meas tran t_rise when err_rise=0.72m cross=last from=500n to=3490n
meas tran t_fall when err_fall=0.72m cross=last from=3500n to=6490n
let settle_rise = (t_rise-500n)*1e9
let settle_fall = (t_fall-3500n)*1e9
let settle = max(settle_rise, settle_fall)
let level_20 = v_low+0.2*(v_high-v_low)
let level_80 = v_low+0.8*(v_high-v_low)
meas tran t20_rise when v(adc)=level_20 rise=1
meas tran t80_rise when v(adc)=level_80 rise=1
meas tran t80_fall when v(adc)=level_80 fall=1
meas tran t20_fall when v(adc)=level_20 fall=1
let slew_rise = 0.6*(v_high-v_low)/(t80_rise-t20_rise)/1e6
let slew_fall = 0.6*(v_high-v_low)/(t20_fall-t80_fall)/1e6
let slew = min(slew_rise, slew_fall)
echo "settle_rise_ns = $&settle_rise"
echo "settle_fall_ns = $&settle_fall"
echo "settle_ns = $&settle"
echo "slew_v_per_us = $&slew"
.endc
.end
