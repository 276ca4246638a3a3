* startup: bias and both trim DACs from a supply ramp; time until every line of the bias stays in its band
.param ramp=1u

* supply, reference current and reference ramped together from 0 V
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iref vdd iref dc {iref} pwl(0 0 {ramp} {iref})
riref vdd iref 10meg
vref vref_source 0 dc {vref} pwl(0 0 {ramp} {vref})
rvref vref_source vref 1k
vinterleave interleave 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vcode_high code_high 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* the bias and both DACs at code 64 as at the top level
xbias vdd 0 iref vref interleave ib dump iidle vbn ib_b iidle_b vbn_b itrim_a itrim_b vpark
+ chancopier_bias
xtrim_a vdd 0 itrim_a y_a vpark 0 0 0 0 0 0 code_high chancopier_trim
xtrim_b vdd 0 itrim_b y_b vpark 0 0 0 0 0 0 code_high chancopier_trim

* the copiers' ends at their levels in the read, and each DAC's y at vref
vib ib 0 dc 1.05 pwl(0 0 {ramp} 1.05)
vidump dump 0 dc 0.8 pwl(0 0 {ramp} 0.8)
viidle iidle 0 dc 0.8 pwl(0 0 {ramp} 0.8)
vib_b ib_b 0 dc 1.05 pwl(0 0 {ramp} 1.05)
viidle_b iidle_b 0 dc 0.8 pwl(0 0 {ramp} 0.8)
vy_a y_a 0 dc {vref} pwl(0 0 {ramp} {vref})
vy_b y_b 0 dc {vref} pwl(0 0 {ramp} {vref})

* the OTA as vbn's largest load, following vref into the ADC's input. The copiers' own vbn gates
* (a 4/1 clamp and a 2/2 tail each) are left out.
xota vdd 0 vref y vout vout vbn chancopier_ota
radc vout adc 500
cadc adc 0 2p

* wire estimates of the top level
cw_ib ib 0 8f
cw_ib_b ib_b 0 8f
cw_dump dump 0 8f
cw_iidle iidle 0 5f
cw_iidle_b iidle_b 0 5f
cw_vbn vbn 0 20f
cw_vbn_b vbn_b 0 15f
cw_vpark vpark 0 15f
cw_itrim_a itrim_a 0 5f
cw_itrim_b itrim_b 0 5f
cw_y y 0 15f
cw_vout vout 0 10f

.options num_threads=1
.control
save v(vbn) v(vbn_b) v(vpark) v(itrim_a) v(itrim_b) v(xbias.vbp) v(xbias.vcp)
save i(vib) i(vidump) i(viidle) i(vib_b) i(viidle_b) i(vy_a) i(vy_b)

* The final values are the operating point. Its transient fallback is turned off, so a failed
* point stops the run rather than handing back an unsettled one.
optran 1 1 1 0 0 0
op
if length(v(vbn)) ne 1
  echo "the operating point failed"
  quit 1
end
set final = $curplot

* Each line is timed from power-up, the start of a 1 us ramp, and again from the end of a
* 100 us ramp. The 150 us window measures a slow line rather than cutting it off. Each
* transient makes a plot of its own, so the running figures are kept in shell variables.
set start = 0
set trim_settle = 0
foreach ramp 1u 100u
  alterparam ramp = $ramp
  reset
  let window = $ramp + 150u
  tran 10n $&window 0 100n uic
  let zero = 0
  if $ramp gt 1u
    let zero = $ramp
  end
  let ends = length(time) - 1

  * gate lines, 1 mV of the final value: about 1 % of a gate's current in strong inversion
  * and 3 % in the DACs' weak inversion
  foreach line v(vbn) v(vbn_b) v(itrim_a) v(itrim_b) v(xbias.vbp) v(xbias.vcp)
    let final_value = {$final}.$line
    let outside = abs($line - final_value) gt 1m
    let last = vecmax(time * outside) - zero
    if outside[ends] ne 0
      echo "$line not settled in the window after the $ramp ramp"
    end
    echo "$line after the $ramp ramp: $&last s"
    if last gt $start
      set start = "$&last"
    end
  end

  * vpark sets no current: it holds parked drains near vref, so 1 % of its level, as the
  * current outputs below
  foreach line v(vpark) i(vib) i(vidump) i(viidle) i(vib_b) i(viidle_b)
    let final_value = {$final}.$line
    let outside = abs($line - final_value) gt 0.01 * abs(final_value)
    let last = vecmax(time * outside) - zero
    if outside[ends] ne 0
      echo "$line not settled in the window after the $ramp ramp"
    end
    echo "$line after the $ramp ramp: $&last s"
    if last gt $start
      set start = "$&last"
    end
  end

  * each DAC's current into y at code 64, within one trim step of its final value
  foreach line i(vy_a) i(vy_b)
    let final_value = {$final}.$line
    let outside = abs($line - final_value) gt 3.4n
    let last = vecmax(time * outside) - zero
    if outside[ends] ne 0
      echo "$line not settled in the window after the $ramp ramp"
    end
    echo "$line after the $ramp ramp: $&last s"
    if last gt $trim_settle
      set trim_settle = "$&last"
    end
  end
end

let start_us = $start * 1e6
let trim_settle_us = $trim_settle * 1e6
print start_us
print trim_settle_us
.endc
.end
