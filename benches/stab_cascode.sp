* stab_cascode: regulating loop gain by Tian's method, broken at Mc's source, read and write configurations
.include benches/fixture/static.sp

xcore vdd 0 iin_a ib dump y_a iidle vbn sample sample_n write write_n r_mc r_cell chancopier_core
xota vdd 0 vref y vout vout vbn chancopier_ota
radc vout adc 500
cadc adc 0 2p

vtian r_cell r_mc dc 0 ac 0
itian 0 r_cell dc 0 ac 0

.options num_threads=1
.control
save v(r_cell) i(vtian) v(vdd)

* T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), run 1 with the series source, run 2 with the
* shunt source, V at r_cell and I through vtian. In write, S_s closes and G is the diode's own.
op
let supply = v(vdd)
set supply_level = "$&supply"
set margin = 360
set measured = 0
set wr_singlescale
set phase_name = read
foreach phase 0 1
  if $phase = 1
    set phase_name = write
    alter vsample dc=$supply_level
    alter vsample_n dc=0
    alter vwrite dc=$supply_level
    alter vwrite_n dc=0
  end
  foreach current -10e-6 0 10e-6
    alter iin dc=$current
    let gate_current = 20e-6 + $current
    alter igset dc=$&gate_current
    alter vtian acmag=1
    alter itian acmag=0
    ac dec 40 1 1g
    set first = $curplot
    alter vtian acmag=0
    alter itian acmag=1
    ac dec 40 1 1g
    let v1 = {$first}.v(r_cell)
    let i1 = {$first}.i(vtian)
    let loop_gain = -1 / (1 - 1 / (2 * (i1 * v(r_cell) - v1 * i(vtian)) + v1 + i(vtian)))
    let gain_db = db(loop_gain)
    let phase_deg = 180 / pi * cph(loop_gain)
    wrdata loop_gain_{$phase_name}_{$current}.txt gain_db phase_deg
    let crossing = -1
    meas ac crossing when gain_db=0 cross=last
    if crossing gt 0
      let count = $measured + 1
      set measured = "$&count"
    end
    meas ac phase_at_crossing find phase_deg at=crossing
    let this_margin = 180 + phase_at_crossing
    let dc_gain_db = gain_db[0]
    echo "write $phase, iin $current: margin $&this_margin deg at $&crossing Hz, dc loop gain $&dc_gain_db dB"
    if this_margin lt $margin
      set margin = "$&this_margin"
    end
    destroy $first
  end
end
* a failed meas keeps its old value, so the figure stands only if every loop crossed 0 dB
if $measured = 6
  let phase_margin_deg = $margin
  print phase_margin_deg
else
  echo "only $measured of 6 loop gains crossed 0 dB, no margin"
end
.endc
.end
