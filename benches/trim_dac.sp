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
Vsupply vdd vdd_trim 0
Vy y 0 dc 1.0 ac 1
Vpark park 0 1.0
Xtrim vdd_trim 0 itrim_a y park code0 code1 code2 code3 code4 code5 code6 chancopier_trim
Cw_itrim_a itrim_a 0 5f

* Code bits as a register drives them, counting from 0 to 127 with one code every 0.5 us and
* 10 ns edges. A DC sweep of the codes restarted with gmin stepping at every code, which took
* 350 s at ff_hot on the drawn DAC.
.csparam supply = {vdd}
Vcode0 code0 0 dc 0 pulse(0 {vdd} 0.5u 10n 10n 0.49u 1u)
Vcode1 code1 0 dc 0 pulse(0 {vdd} 1u 10n 10n 0.99u 2u)
Vcode2 code2 0 dc 0 pulse(0 {vdd} 2u 10n 10n 1.99u 4u)
Vcode3 code3 0 dc 0 pulse(0 {vdd} 4u 10n 10n 3.99u 8u)
Vcode4 code4 0 dc 0 pulse(0 {vdd} 8u 10n 10n 7.99u 16u)
Vcode5 code5 0 dc 0 pulse(0 {vdd} 16u 10n 10n 15.99u 32u)
Vcode6 code6 0 dc 0 pulse(0 {vdd} 32u 10n 10n 31.99u 64u)

.control
save i(vy) i(vsupply) v(itrim_a) @m.xbias.xmtrim_replica.msky130_fd_pr__pfet_01v8_lvt[id]

* The transient fallback of op is turned off, so a failed operating point stops the run
* rather than handing back the end of a 10 us transient.
optran 1 1 1 0 0 0

* Each code is read 0.45 us after it is set, so the DNL includes the reference and sink lines'
* recovery from the code change.
tran 5n 64u 0 50n
let replica_current = @m.xbias.xmtrim_replica.msky130_fd_pr__pfet_01v8_lvt[id]
let current = vector(128)
let reference_current = vector(128)
let supply_current = vector(128)
let reference_level = vector(128)
let code = 0
while code lt 128
  let at = code * 0.5u + 0.45u
  meas tran sample_y find i(vy) at=$&at
  meas tran sample_reference find replica_current at=$&at
  meas tran sample_supply find i(vsupply) at=$&at
  meas tran sample_level find v(itrim_a) at=$&at
  let current[code] = sample_y * 1e9
  let reference_current[code] = sample_reference
  let supply_current[code] = sample_supply
  let reference_level[code] = sample_level
  let code = code + 1
end

let trim_step_na = (current[127] - current[0])/127
let steps = current[1,127] - current[0,126]
let trim_dnl_lsb = vecmax(abs(steps - trim_step_na))/trim_step_na
let trim_range_na = abs(current[0])
if abs(current[127]) lt trim_range_na
  let trim_range_na = abs(current[127])
end
let trim_zero_na = current[64]
let trim_reference_na = abs(mean(reference_current))*1e9
let trim_supply_na = vecmax(supply_current)*1e9
let trim_reference_v = mean(reference_level)
echo "trim_step_na = $&trim_step_na"
echo "trim_range_na = $&trim_range_na"
echo "trim_dnl_lsb = $&trim_dnl_lsb"
echo "trim_zero_na = $&trim_zero_na"
echo "trim_reference_na = $&trim_reference_na"
echo "trim_supply_na = $&trim_supply_na"
echo "trim_reference_v = $&trim_reference_v"

* load on y at code 64
alter vcode6 dc = $&supply
ac lin 1 1meg 1meg
let trim_y_cap_ff = -imag(i(vy))/(2*pi*1e6)*1e15
echo "trim_y_cap_ff = $&trim_y_cap_ff"
.endc
.end
