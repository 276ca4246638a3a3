chancopier_bias output compliance

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 10meg

Xbias vdd 0 iref ib idump iidle vbn chancopier_bias

* output nodes held at their channel levels
Vib ib 0 1.05
Vidump idump 0 0.8
Viidle iidle 0 0.8

.control
set num_threads=1
save i(vdd) i(vib) i(vidump) i(viidle) vbn

* In Phi1 the I_B node sits at V_G, which falls to 0.64 V at ff_hot with -10 uA, and in Phi2
* at Y (1.05 V at most). The sweep starts at 0.60 V to cover both with room.
dc Vib 0.60 1.05 0.01
let top = length(i(vib)) - 1
let ib_060_ua = i(vib)[0]*1e6
let ib_105_ua = i(vib)[top]*1e6
let deltas = (i(vib)[top] - i(vib))*1e9
let rise_na = vecmax(deltas)
let fall_na = vecmin(deltas)
let ib_delta_na = rise_na
if abs(fall_na) gt abs(rise_na)
  let ib_delta_na = fall_na
end
let idump_ua = i(vidump)[0]*1e6
let iidle_ua = -i(viidle)[0]*1e6
let vbn_v = v(vbn)[0]

* reference current counts as internal, the two outputs do not
let idd_internal_ua = -i(vdd)[top]*1e6 - ib_105_ua - idump_ua

echo "ib_060_ua = $&ib_060_ua"
echo "ib_105_ua = $&ib_105_ua"
echo "ib_delta_na = $&ib_delta_na"
echo "idump_ua = $&idump_ua"
echo "iidle_ua = $&iidle_ua"
echo "vbn_v = $&vbn_v"
echo "idd_internal_ua = $&idd_internal_ua"
.endc
.end
