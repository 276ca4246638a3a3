chancopier_trim transfer over all 128 codes, fed by the bias

* steady supply, and the reference current with its source impedance
.include benches/fixture/supply.sp
Vref vref 0 {vref}
Vinterleave interleave 0 {vdd}

Xbias vdd 0 iref vref interleave ib idump iidle vbn ib_b iidle_b vbn_b itrim_a itrim_b vpark chancopier_bias

* bias outputs at their channel levels
Vib ib 0 1.05
Vib_b ib_b 0 1.05
Vidump idump 0 0.8
Viidle iidle 0 0.8
Viidle_b iidle_b 0 0.8

* copier B's DAC at code 64 loads itrim_b
Xtrim_b vdd 0 itrim_b park park 0 0 0 0 0 0 vdd chancopier_trim

* DAC under test, with y and its park level held by sources that also measure the current.
* The park level gets a node of its own because the bias drives vpark from its own buffer.
Vreference reference itrim_a 0
Vsupply vdd vdd_trim 0
Vy y 0 dc 1.0 ac 1
Vpark park 0 1.0
Xtrim vdd_trim 0 reference y park code0 code1 code2 code3 code4 code5 code6 chancopier_trim

* code bits from one swept source
Vcode code 0 0
Bcode0 code0 0 v = {vdd}*(floor(v(code) + 0.001) - 2*floor(v(code)/2 + 0.001))
Bcode1 code1 0 v = {vdd}*(floor(v(code)/2 + 0.001) - 2*floor(v(code)/4 + 0.001))
Bcode2 code2 0 v = {vdd}*(floor(v(code)/4 + 0.001) - 2*floor(v(code)/8 + 0.001))
Bcode3 code3 0 v = {vdd}*(floor(v(code)/8 + 0.001) - 2*floor(v(code)/16 + 0.001))
Bcode4 code4 0 v = {vdd}*(floor(v(code)/16 + 0.001) - 2*floor(v(code)/32 + 0.001))
Bcode5 code5 0 v = {vdd}*(floor(v(code)/32 + 0.001) - 2*floor(v(code)/64 + 0.001))
Bcode6 code6 0 v = {vdd}*(floor(v(code)/64 + 0.001) - 2*floor(v(code)/128 + 0.001))

.control
set num_threads=1
save i(vy) i(vreference) i(vsupply) v(reference)

* The transient fallback of op is turned off, because its 10 us run would hand back the
* reference line unsettled (it needs about 100 us) as an operating point. A point that fails
* then stops the run with an error.
optran 1 1 1 0 0 0

dc vcode 0 127 1
let points = length(i(vy))
if points eq 128
  let current = i(vy)*1e9
  let trim_step_na = (current[127] - current[0])/127
  let steps = current[1,127] - current[0,126]
  let trim_dnl_lsb = vecmax(abs(steps - trim_step_na))/trim_step_na
  let trim_range_na = abs(current[0])
  if abs(current[127]) lt trim_range_na
    let trim_range_na = abs(current[127])
  end
  let trim_zero_na = current[64]
  let trim_reference_na = mean(i(vreference))*1e9
  let trim_supply_na = vecmax(i(vsupply) - i(vreference))*1e9
  let trim_reference_v = mean(v(reference))
  echo "trim_step_na = $&trim_step_na"
  echo "trim_range_na = $&trim_range_na"
  echo "trim_dnl_lsb = $&trim_dnl_lsb"
  echo "trim_zero_na = $&trim_zero_na"
  echo "trim_reference_na = $&trim_reference_na"
  echo "trim_supply_na = $&trim_supply_na"
  echo "trim_reference_v = $&trim_reference_v"
else
  echo "trim_dac: the sweep stopped after $&points of 128 codes, no figures"
end

* load on y at code 64
alter vcode dc = 64
ac lin 1 1meg 1meg
let trim_y_cap_ff = -imag(i(vy))/(2*pi*1e6)*1e15
echo "trim_y_cap_ff = $&trim_y_cap_ff"
.endc
.end
