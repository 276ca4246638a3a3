* stab_trim: the buffer that drives a trim DAC's reference line, loop gain by Tian's method
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 10meg
Vref vref_source 0 {vref}
Rvref vref_source vref 1k
Vinterleave interleave 0 {vdd}

Xbias vdd 0 iref vref interleave ib idump iidle vbn ib_b iidle_b vbn_b itrim_a itrim_b vpark chancopier_bias

* other outputs at their channel levels
Vib ib 0 1.05
Vib_b ib_b 0 1.05
Vidump idump 0 0.8
Viidle iidle 0 0.8
Viidle_b iidle_b 0 0.8

* both DACs as at the top level, y at vref; A's code is altered, B stays at 64
.csparam supply = {vdd}
Vcode code 0 0
Vcode_high code_high 0 {vdd}
Vy_a y_a 0 {vref}
Vy_b y_b 0 {vref}
Xtrim_a vdd 0 itrim_a y_a vpark code code code code code code code chancopier_trim
Xtrim_b vdd 0 itrim_b y_b vpark 0 0 0 0 0 0 code_high chancopier_trim
Cw_itrim_a itrim_a 0 5f
Cw_itrim_b itrim_b 0 5f
Cw_vpark vpark 0 15f

.options num_threads=1
.control
save v(itrim_a) i(v.xbias.vtrim_probe_a)

* T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), run 1 with the series source and run 2
* with the shunt source of the probe in the block, V at the line and I through the probe
set margin = 360
set measured = 0
foreach level 0 $&supply
  alter vcode dc=$level
  alter v.xbias.vtrim_probe_a acmag=1
  alter i.xbias.itrim_probe_a acmag=0
  ac dec 40 1k 1g
  set first = $curplot
  alter v.xbias.vtrim_probe_a acmag=0
  alter i.xbias.itrim_probe_a acmag=1
  ac dec 40 1k 1g
  let v1 = {$first}.v(itrim_a)
  let i1 = {$first}.i(v.xbias.vtrim_probe_a)
  let loop_gain = -1 / (1 - 1 / (2 * (i1 * v(itrim_a) - v1 * i(v.xbias.vtrim_probe_a)) + v1 + i(v.xbias.vtrim_probe_a)))
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  let crossing = -1
  meas ac crossing when gain_db=0 cross=last
  if crossing gt 0
    let count = $measured + 1
    set measured = "$&count"
  end
  meas ac phase_at_crossing find phase_deg at=crossing
  let this_margin = 180 + phase_at_crossing
  let dc_gain_db = gain_db[0]
  echo "code bits at $level V: margin $&this_margin deg at $&crossing Hz, dc loop gain $&dc_gain_db dB"
  if this_margin lt $margin
    set margin = "$&this_margin"
  end
  destroy $first
end

* a failed meas keeps its old value, so the figure stands only if both loops crossed 0 dB
if $measured = 2
  echo "phase_margin_deg = $margin"
else
  echo "only $measured of 2 loop gains crossed 0 dB, no margin"
end
.endc
.end
