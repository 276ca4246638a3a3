* noise: read path held in Phi2, output noise from .noise referred to the held current, and the noise sampled on G in Phi1
.include benches/fixture/static.sp

xcore vdd 0 iin_a ib dump y_a iidle vbn sample sample_n write write_n r r chancopier_core
xota vdd 0 vref y vout vout vbn chancopier_ota
radc vout adc 500
cadc adc 0 2p

* test currents: one beside T_mem for the transimpedance, one into G for its capacitance and gm
itest 0 xcore.d dc 0 ac 0
igate 0 xcore.g dc 0 ac 0
btemperature temperature 0 v=temper

.options num_threads=1
.control
* KLU has no noise analysis
option sparse
* Integration band. The SAR samples vout once a period with no filter ahead of it, so all the
* read path passes folds into each sample, and the band runs far past the closed-loop
* bandwidth (about 3 MHz). It stops at 100 MHz, under the 160 MHz pole of the ADC's own 500 Ohm
* and 2 pF. The low end is a one-second record (200,000 samples). The copier writes and reads
* within about 2 us, so much of T_mem's and I_B's noise below 100 kHz cancels in the real
* channel. .noise counts it in full, and those two figures are upper bounds.
set band_low = 1
set band_high = 100e6
set probe_frequency = 10e3

echo "noise: an estimate from .noise on the static read configuration, not a periodic noise analysis"
listing expand > netlist.txt
op
let supply = v(vdd)
set supply_level = "$&supply"
let absolute_temperature = v(temperature) + 273.15
set temperature_k = "$&absolute_temperature"

set level = 0
foreach current -10e-6 0 10e-6
  alter iin dc=$current
  let gate_current = 20e-6 + $current
  alter igset dc=$&gate_current

  * transimpedance from a current beside T_mem, and the read path's bandwidth
  alter itest acmag=1
  alter igate acmag=0
  ac dec 20 $band_low $band_high
  let z_db = db(v(vout))
  meas ac z_probe find vm(vout) at=$probe_frequency
  let z_edge = db(z_probe) - 3
  meas ac read_bw_hz when z_db=z_edge fall=1
  set transfer = $curplot

  * G's capacitance from its admittance, and gm of T_mem as vout per volt on G over vout per ampere at D
  alter itest acmag=0
  alter igate acmag=1
  ac lin 1 $probe_frequency $probe_frequency
  let gate_admittance = 1 / v(xcore.g)
  let cg_f = imag(gate_admittance) / (2 * pi * $probe_frequency)
  let gm_s = abs(v(vout) / v(xcore.g)) / {$transfer}.z_probe
  let ktc_na = sqrt(1.380649e-23 * $temperature_k / cg_f) * gm_s * 1e9
  let transimpedance_ohm = {$transfer}.z_probe
  let bandwidth_hz = {$transfer}.read_bw_hz
  let cg_pf = cg_f * 1e12
  let gm_us = gm_s * 1e6
  let temperature_k = $temperature_k
  print transimpedance_ohm bandwidth_hz cg_pf gm_us ktc_na temperature_k > level_{$level}.txt

  * Every device's output noise over the band, sorted by block in noise_groups.tcl. rgset's own
  * noise is the kT/C of G through 1 GOhm, so it is kept out of the read path and printed as a
  * check on ktc_na.
  alter itest acmag=1
  noise v(vout) itest dec 20 $band_low $band_high 1
  print all > devices_{$level}.txt

  let next = $level + 1
  set level = "$&next"
end

* Sampled noise: the write configuration, S_s closed and T_mem a diode carrying I_B + i. Every
* source's noise on G is integrated over G's own bandwidth (tens of MHz, so up to 10 GHz), and
* T_mem's gm refers it to the held current. I_B's channel noise flows into the same diode and
* is frozen on G with T_mem's own. Below 100 kHz the noise is common to the write and the read
* that follows it 2.5 us later, and the read path's figures count it already.
set sampled_low = 100e3
set sampled_high = 10e9
alter vsample dc=$supply_level
alter vsample_n dc=0
alter vwrite dc=$supply_level
alter vwrite_n dc=0
alter itest acmag=1
set level = 0
foreach current -10e-6 0 10e-6
  alter iin dc=$current
  let gate_current = 20e-6 + $current
  alter igset dc=$&gate_current
  noise v(xcore.g) itest dec 20 $sampled_low $sampled_high 1
  print all > sampled_{$level}.txt
  let next = $level + 1
  set level = "$&next"
end

let noise_band_low_hz = $band_low
let noise_band_hz = $band_high
let sampled_band_low_hz = $sampled_low
let sampled_band_hz = $sampled_high
print noise_band_low_hz noise_band_hz sampled_band_low_hz sampled_band_hz > band.txt
.endc
.end
