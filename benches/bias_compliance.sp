chancopier_bias output compliance

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 10meg

Xbias vdd 0 iref ib idump iidle vbn chancopier_bias

* output nodes held at their channel levels
Vib ib 0 0.85
Vidump idump 0 0.8
Viidle iidle 0 0.8

.control
set num_threads=1
save i(vdd) i(vib) i(vidump) i(viidle) vbn

* both phase levels of ib in one sweep
dc Vib 0.85 1.05 0.2

let ib_085_ua = i(vib)[0]*1e6
let ib_105_ua = i(vib)[1]*1e6
let ib_delta_na = (i(vib)[1] - i(vib)[0])*1e9
let idump_ua = i(vidump)[0]*1e6
let iidle_ua = -i(viidle)[0]*1e6
let vbn_v = v(vbn)[0]

* reference current counts as internal, the two outputs do not
let idd_internal_ua = -i(vdd)[0]*1e6 - ib_085_ua - idump_ua

echo "ib_085_ua = $&ib_085_ua"
echo "ib_105_ua = $&ib_105_ua"
echo "ib_delta_na = $&ib_delta_na"
echo "idump_ua = $&idump_ua"
echo "iidle_ua = $&iidle_ua"
echo "vbn_v = $&vbn_v"
echo "idd_internal_ua = $&idd_internal_ua"
.endc
.end
