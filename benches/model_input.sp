* model_input: the sensor pin's lag and the stored current's settling in write, small signal
.include benches/fixture/supply.sp
vref vref_source 0 {vref}
rvref vref_source vref 1k
.include benches/fixture/blocks.sp
xcore vdd 0 cell ib dump y_a iidle vbn sample sample_n write write_n r r chancopier_core
xota vdd 0 vref y vout vout vbn chancopier_ota
radc vout adc 500
cadc adc 0 2p

* write configuration, S_s closed
vsample sample 0 {vdd}
vsample_n sample_n 0 0
vwrite write 0 {vdd}
vwrite_n write_n 0 0

* sensor, its current into the cell read through vcell
iin 0 iin dc 0 ac 1
csensor iin 0 10p
rsensor iin 0 100meg
vcell iin_a cell 0

.options num_threads=1
.control
save i(vcell) v(xcore.g)
foreach level -10e-6 0 10e-6
  alter iin dc=$level

  * the sensor's 10 pF against the cell's input: the current into the cell lags by one pole
  ac dec 40 1k 1g
  let cell_gain = mag(i(vcell))
  meas ac lag_corner when cell_gain=0.70711 fall=1
  let lag_s = 1 / (2 * pi * lag_corner)
  set lag_value = "$&lag_s"

  * without the sensor's capacitance, G's own settling sets the corner of v(g)
  alter csensor 1e-18
  ac dec 40 1k 10g
  let gate_gain = mag(v(xcore.g)) / mag(v(xcore.g)[0])
  meas ac gate_corner when gate_gain=0.70711 fall=1
  let gate_tau_s = 1 / (2 * pi * gate_corner)
  alter csensor 10e-12

  echo "input_level $level lag_s $lag_value gate_tau_s $&gate_tau_s"
  destroy all
end
.endc
.end
