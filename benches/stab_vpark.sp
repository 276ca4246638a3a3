* stab_vpark: vpark buffer, DC error over its load range and loop gain by Tian's method
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 10meg
Vref vref_source 0 {vref}
Rvref vref_source vref 1k
Vinterleave interleave 0 {vdd}

Xbias vdd 0 iref vref interleave ib idump iidle vbn ib_b iidle_b vbn_b itrim_a itrim_b vpark chancopier_bias

* other outputs at their channel levels
Vib ib 0 1.0
Vib_b ib_b 0 1.0
Vidump idump 0 0.8
Viidle iidle 0 0.8
Viidle_b iidle_b 0 0.8

* parked copier and trim current, positive out of vpark
Iload vpark 0 0
Cload vpark 0 1p

.options num_threads=1
.control
save v(vpark) v(vref) v(xbias.park_fb) i(v.xbias.vpark_probe)

* DC error from 0.5 uA sunk to 3 uA sourced; a failed op leaves no vector of length 1
set worst = 0
set failed = 0
foreach load -0.5e-6 0 1e-6 2e-6 3e-6
  alter iload dc=$load
  op
  if length(v(vpark)) = 1
    let error_mv = (v(vpark) - v(vref)) * 1000
    echo "load $load: error $&error_mv mV"
    if abs(error_mv) gt abs($worst)
      set worst = "$&error_mv"
    end
  else
    let count = $failed + 1
    set failed = "$&count"
  end
end
if $failed = 0
  echo "vpark_error_mv = $worst"
else
  echo "$failed operating points failed, no error figure"
end

* T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), run 1 with the series source and run 2
* with the shunt source of the probe in the block, V at park_fb and I through the probe
set margin = 360
set measured = 0
foreach load 0 3e-6
  foreach cap 0.2p 1p
    alter iload dc=$load
    alter cload $cap
    alter v.xbias.vpark_probe acmag=1
    alter i.xbias.ipark_probe acmag=0
    ac dec 40 10 10g
    set first = $curplot
    alter v.xbias.vpark_probe acmag=0
    alter i.xbias.ipark_probe acmag=1
    ac dec 40 10 10g
    let v1 = {$first}.v(xbias.park_fb)
    let i1 = {$first}.i(v.xbias.vpark_probe)
    let loop_gain = -1 / (1 - 1 / (2 * (i1 * v(xbias.park_fb) - v1 * i(v.xbias.vpark_probe)) + v1 + i(v.xbias.vpark_probe)))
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
    echo "load $load, $cap: margin $&this_margin deg at $&crossing Hz, dc loop gain $&dc_gain_db dB"
    if this_margin lt $margin
      set margin = "$&this_margin"
    end
    destroy $first
  end
end
* a failed meas keeps its old value, so the figure stands only if every loop crossed 0 dB
if $measured = 4
  echo "phase_margin_deg = $margin"
else
  echo "only $measured of 4 loop gains crossed 0 dB, no margin"
end
.endc
.end
