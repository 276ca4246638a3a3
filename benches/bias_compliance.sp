chancopier_bias output compliance and headroom

* highest level of I_B's node in the read, with the steering switch in series
.param ib_top = 1.10
.csparam ib_top = {ib_top}

* supply, references and mode
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 10meg
Vref vref_source 0 {vref}
Rvref vref_source vref 1k
Vinterleave interleave 0 {vdd}

Xbias vdd 0 iref vref interleave ib idump iidle vbn ib_b iidle_b vbn_b itrim_a itrim_b vpark chancopier_bias

* outputs held at their channel levels
Vib ib 0 {ib_top}
Vib_b ib_b 0 {ib_top}
Vidump idump 0 0.8
Viidle iidle 0 0.8
Viidle_b iidle_b 0 0.8
Ipark vpark 0 2u

.control
set num_threads=1

* devices meant for saturation with interleave high; the triode halves of the
* replica stacks, the lower trim units, the switches and the idle dummy are left out
set nmos = ( minput_cascode mcopy_cascode mshift_cascode mbn_cascode mbn midle_cascode midle mtrim_diode mtrim_replica_sink5 mtrim_tail_a mtrim_tail_b mpark_tail mcopy_b_cascode mshift_b_cascode mcn_b_cascode mbn_b_cascode mbn_b midle_b_cascode midle_b )
set nmos_lvt = ( mtrim_plus_a mtrim_minus_a mtrim_plus_b mtrim_minus_b mpark_plus mpark_minus )
set pmos_lvt = ( mref mvcp_cascode mib mib_cascode mdump mdump_cascode mbn_source mbn_source_cascode mtrim_source mtrim_source_cascode mtrim_replica mtrim_load_diode_a mtrim_load_a mtrim_load_diode_b mtrim_load_b mpark_source mpark_source_cascode mpark_load_diode mpark_load mref_b mvcp_b_cascode mib_b mib_b_cascode mcn_b_source mbn_b_source mbn_b_source_cascode )

save i(vdd) i(vib) i(vib_b) i(vidump) i(viidle) i(viidle_b) vbn vpark itrim_a itrim_b xbias.trim_replica
save @m.xbias.xmtrim_replica.msky130_fd_pr__pfet_01v8_lvt[id]
foreach device $nmos
  save @m.xbias.x{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xbias.x{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach device $nmos_lvt
  save @m.xbias.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbias.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
foreach device $pmos_lvt
  save @m.xbias.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end

* compliance: I_B at the top of the range against anywhere in it
dc Vib 0.60 $&ib_top 0.01
let top = length(i(vib)) - 1
let ib_060_ua = i(vib)[0]*1e6
let ib_top_ua = i(vib)[top]*1e6
let deltas = (i(vib)[top] - i(vib))*1e9
let rise_na = vecmax(deltas)
let fall_na = vecmin(deltas)
let ib_delta_na = rise_na
if abs(fall_na) gt abs(rise_na)
  let ib_delta_na = fall_na
end
echo "ib_060_ua = $&ib_060_ua"
echo "ib_top_ua = $&ib_top_ua"
echo "ib_delta_na = $&ib_delta_na"

* Each op makes a plot of its own, so the running figures are kept in shell
* variables. A failed let keeps the old value and a failed op leaves the last
* plot in place, so each margin starts at a sentinel and each op is checked by
* the length of its vectors.
set headroom = 1e9
set missing = 0
set worst_device = none
foreach level $&ib_top 0.60
  alter vib dc=$level
  alter vib_b dc=$level
  op
  if length(i(vdd)) ne 1
    let count = $missing + 1
    set missing = "$&count"
  end
  foreach device $nmos
    let margin = 1e9
    let margin = (abs(@m.xbias.x{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.x{$device}.msky130_fd_pr__nfet_01v8[vdsat]))*1000
    if margin ge 1e9
      let count = $missing + 1
      set missing = "$&count"
    end
    if margin lt $headroom
      set headroom = "$&margin"
      set worst_device = $device
    end
  end
  foreach device $nmos_lvt
    let margin = 1e9
    let margin = (abs(@m.xbias.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbias.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
    if margin ge 1e9
      let count = $missing + 1
      set missing = "$&count"
    end
    if margin lt $headroom
      set headroom = "$&margin"
      set worst_device = $device
    end
  end
  foreach device $pmos_lvt
    let margin = 1e9
    let margin = (abs(@m.xbias.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
    if margin ge 1e9
      let count = $missing + 1
      set missing = "$&count"
    end
    if margin lt $headroom
      set headroom = "$&margin"
      set worst_device = $device
    end
  end
end

* levels and currents with I_B's node at the top, the park load excluded
alter vib dc=$&ib_top
alter vib_b dc=$&ib_top
op
if length(i(vdd)) = 1
  let idd_internal_ua = (-i(vdd) - i(vib) - i(vib_b) - i(vidump))*1e6 - 2
  let idump_ua = i(vidump)*1e6
  let iidle_ua = -i(viidle)*1e6
  let ib_b_ua = i(vib_b)*1e6
  let trim_replica_na = abs(@m.xbias.xmtrim_replica.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
  let trim_replica_v = v(xbias.trim_replica)
  let trim_offset_a_mv = (v(itrim_a) - v(xbias.trim_replica))*1000
  let trim_offset_b_mv = (v(itrim_b) - v(xbias.trim_replica))*1000
  let vbn_v = v(vbn)
  let vpark_v = v(vpark)
  echo "idump_ua = $&idump_ua"
  echo "iidle_ua = $&iidle_ua"
  echo "vbn_v = $&vbn_v"
  echo "idd_internal_ua = $&idd_internal_ua"
  echo "ib_b_ua = $&ib_b_ua"
  echo "trim_replica_na = $&trim_replica_na"
  echo "trim_replica_v = $&trim_replica_v"
  echo "trim_offset_a_mv = $&trim_offset_a_mv"
  echo "trim_offset_b_mv = $&trim_offset_b_mv"
  echo "vpark_v = $&vpark_v"
else
  echo "operating point failed, no currents or levels"
end
if $missing = 0
  echo "bias_headroom_mv = $headroom"
  echo "least headroom at $worst_device"
else
  echo "$missing operating points or device margins could not be read, no headroom figure"
end

* B switched off, at both ends of the range
alter vinterleave dc=0
set off_current = -1
set off_missing = 0
foreach level $&ib_top 0.60
  alter vib_b dc=$level
  op
  if length(i(vib_b)) = 1
    let off_na = abs(i(vib_b))*1e9
    if off_na gt $off_current
      set off_current = "$&off_na"
    end
  else
    let count = $off_missing + 1
    set off_missing = "$&count"
  end
end
if $off_missing = 0
  echo "ib_b_off_na = $off_current"
else
  echo "an operating point with interleave low failed, no off-state figure"
end
.endc
.end
