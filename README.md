# chancopier

chancopier is a current-input sample-and-hold channel on SKY130 for an MCU's sensor pins. A
photodiode or electrochemical sensor current of up to ±10 µA is written into a second-generation
current copier and held on the copier's gate while a transimpedance OTA hands the SAR ADC
`vref + 36 kΩ × iin` on its 2 pF input. Each copier's drain is regulated to its own held gate
voltage during the read, through a sense switch that carries no current, so it sees the same
drain voltage when it writes and when it reads. The bias current I_B is steered into the read
path with the signal, so the copier's own bias cancels without a second matched source.

The channel has two identical copiers, A and B, each the drawn core. In the single mode copier A
alone writes in Phi1 and reads in Phi2, 200 kS/s. In the interleaved mode copier B writes in Phi2
and reads in Phi1, so vout always shows a held sample and the channel acquires continuously at
400 kS/s from the same phases. Each copier has a 7-bit offset trim, whose code the MCU finds in a
calibration mode.

```
                          +-- S_in_a --> iin [copier A] y_a --+-- S_out_a --+
 iin (pin) ---------------+                                   +-- S_park_a -|-- vpark
  10 pF, 100 MOhm         +-- S_in_b --> iin [copier B] y_b --+-- S_out_b --+
                          |                                   +-- S_park_b -|-- vpark
                          +-- S_pd (cal) --> dump replica                    |
                                              [trim A] -> y_a, [trim B] -> y_b
                                                                            v
                          vref --> [chancopier_ota: R_F 36 kOhm || C_F from vout to Y] --> vout --> SAR ADC

 iref, interleave --> [chancopier_bias] --> I_B, idle sink and tail bias of each copier,
                                            I_dump, the trim references, vpark
 phi1, phi2, enable, interleave, cal, trim_a, trim_b --> [chancopier_sequencer] --> both copiers'
                                            sample and write, S_in, S_pd, trim code registers

 inside each copier (chancopier_core):
 iin --+-- S_wr (write) --- D --- S_rd (write_n) --- R --- Mc (nvt, gate A) --- y
       +-- S_dump (write_n) -- dump      T_mem, gate G: S_s + dummy, C_mem
       I_B: S_bd (write) to D, S_by (write_n) to y;  amplifier: A follows G - K,
       K on R in write (S_kR) and on D in read (S_kD);  idle sink on R in write
```

| Mode | interleave | cal | Copier A | Copier B | Sensor pin | Output rate |
|---|---|---|---|---|---|---|
| Single | low | low | Writes in Phi1, reads in Phi2 | Held in write with its bias off, y parked on vpark | On copier A | 200 kS/s, valid in Phi2 |
| Interleaved | high | low | Writes in Phi1, reads in Phi2 | Writes in Phi2, reads in Phi1 | On B while B writes, on A otherwise | 400 kS/s, valid in both phases |
| Cal | either | high | As in that mode, storing I_B alone | As in that mode, storing I_B alone | On the dump replica through S_pd | Each read shows that copier's offset with its trim |

## Calibration

The firmware trims each copier once after power-up, and again after a large change of
temperature or supply. It sets cal high, keeps enable and the phases running, and finds each
copier's code by successive approximation from the top bit:

1. Start both codes at 0. For bit 6 down to bit 0, set the bit in both codes.
2. Wait for one write of each copier with the new codes, since a code register takes its input
   only while its copier writes (or while enable is low). Then read vout in each copier's valid
   window (copier A 2 µs after phi2 rises, copier B 2 µs after phi1 rises, in the interleaved mode).
3. Average N readings of each copier and compare the mean with vref. A higher code adds current
   into the copier's output, which lowers vout, so keep the bit while the mean is at or above
   vref, and clear it otherwise.
4. Clear cal. The codes found hold every later sample.

The channel's noise at the input is about 18 nA rms at tt (the `.noise` estimate of the
datasheet, run D), against a trim step of about 3.4 nA, so one reading cannot decide the lower
bits. A reading's error moves the decision only when the copier's residual lies within a few
standard deviations of zero, and the residual halves with each bit. We average 16 readings for
bits 6 to 4, 256 for bits 3 and 2 and 1024 for bits 1 and 0 (σ of 0.57 nA at the last step,
under a quarter of a step). At 200 kS/s per copier the search takes about 13 ms.

The trim does not follow temperature. With the codes found at 27 °C, a trimmed copier's offset
at -40 °C or 85 °C moves by the offset_trim_drift figure of the results, about 5 nA, or 0.08 nA
for each degree. The firmware should therefore trim again once the temperature has moved by
about 40 °C since the last search, which moves the offset by about one trim step.

In cal the sensor pin sits on the dump replica, so the sensor's own shunt current (about 8 nA
through 100 MΩ at 0.8 V) goes to the dump and not into the copier. The trimmed offset in normal
operation therefore keeps that current as a mean, about -8 nA at tt. Firmware that knows the
sensor's shunt resistance can subtract it. The trim bench judges the trimmed offset in normal
operation with zero sensor current, with the codes that its search found in cal.

## Results

<!-- results: written by scripts/datasheet.tcl (make datasheet) -->
Every figure below comes from the runs of `doc/datasheet.md`: the signoff run of signoff/chancopier.toml on 2026-12-24 and the
signoff run of signoff/chancopier_core.toml on 2026-12-24. The worst corner is given, with the margin to the limit and the source of each figure.
The status is signoff's own. Its table adds "on the schematic" to every status of the channel because
signoff/chancopier.toml takes chancopier_bias, chancopier_ota and chancopier_sequencer from their schematics. That
wording is left out here, and the Source column says what each figure was simulated on.

| Row | Limit | Worst | Unit | Corner | Margin | Source | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| Held output against input over a pattern, typical (function_tt) | at most 1 | 0.03707 | % | tt | 0.963 | extracted | func | met |
| Held output against input over a pattern (function) | at most 1 | 0.1006 | % | ss_cold | 0.899 | extracted | func | met |
| Non-linearity over +-10 uA (nl) | at most 0.19 | 0.007191 | % | ff_hot | 0.183 | extracted | nl | met |
| Non-linearity over +-10 uA, stretch (nl_stretch) | at most 0.097 | 0.004623 | % | tt | 0.0924 | extracted | nl | met (stretch) |
| Input-referred offset, untrimmed, mean +- 3 sigma (offset) | at least -300, at most 300 | 81.43 | nA | ff_hot, 3sigma of 30 samples | 219 | extracted | offset | met |
| Hold droop across the read phase (droop) | at most 40 | 1.403 | nA | ff_hot | 38.6 | extracted | droop | met |
| Settling error 2 us after Phi2 opens, full-scale step (settling) | at most 0.1 | 0.0009223 | % | tt | 0.0991 | extracted | settle | met |
| OTA phase margin, 2 pF load (ota_phase_margin) | at least 55 | 58.71 | deg | ff_hot | 3.71 | extracted | stab_ota | met |
| Regulated cascode loop phase margin (cascode_phase_margin) | at least 55 | 78.55 | deg | ff_hot | 23.6 | extracted | stab_cascode | met |
| Bias start-up from power-up (bias_startup) | at most 5 | 3.568 | us | ss_cold | 1.43 | extracted | startup | met |
| Supply current (supply_current) | at most 300 | 202.1 | uA | tt | 97.9 | extracted | supply | met |
| THD, 9 uA sine near 1 kHz at 200 kS/s, on the model (thd_model) | at most -54 | -80.79 | dBc | ff_hot | 26.8 | model | model | met |
| Model NL against transistor NL (model_nl_match) | at most 0.05 | 0.0001487 | pp | ss_cold | 0.0499 | model against extracted | model | met |
| Sequencer bench failures (logic_bench) | at most 0 | 0 | count | no corner (Icarus) | 0 | schematic (RTL and synthesised cells) | logic | met |
| Unknown outputs after reset (logic_reset) | at most 0 | 0 | count | no corner (Icarus) | 0 | schematic (RTL and synthesised cells) | logic | met |
| Routing and DRC violations of the sequencer (flow_violations) | at most 0 | 0 | count | no corner (routed once) | 0 | extracted (routed sequencer) | flow | met |
| Worst setup and hold slack of the sequencer (flow_slack) | at least 0 | 0 | ns | slow Liberty (ss, 1.60 V, 100 °C), setup | 0 | extracted (routed sequencer) | flow | met |
| Trim DACs' current into y at code 64 within one step of its final value after power-up (trim_startup) | at most 7 | 5.342 | us | ss_cold | 1.66 | extracted | startup | met |
| I_B at 1.10 V less I_B anywhere from 0.60 V to 1.10 V, largest (ib_compliance) | at least -20, at most 20 | -9.735 | nA | ss_cold | 10.3 | schematic | bias | met |
| Least V_DS less V_dsat over the bias devices meant for saturation (bias_headroom) | at least 30 | 85.06 | mV | ss_cold | 55.1 | schematic | bias | met |
| Copier B's I_B with interleave low (ib_b_off) | at most 1 | 0.001637 | nA | ff_hot | 0.998 | schematic | bias | met |
| vpark buffer phase margin, 0 and 3 uA load, 0.2 and 1 pF (vpark_phase_margin) | at least 55 | 76.58 | deg | ff_hot | 21.6 | schematic | stab_vpark | met |
| vpark against vref, 0.5 uA sunk to 3 uA sourced, DC (vpark_error) | at least -50, at most 50 | 35.3 | mV | ff_hot | 14.7 | schematic | stab_vpark | met |
| Trim reference buffer phase margin, DAC at codes 0 and 127 (trim_buffer_phase_margin) | at least 55 | 92.93 | deg | tt | 37.9 | extracted | stab_trim | met |
| Sensor pin at -40 uA, lowest voltage (over_range_pin_low) | at least -0.3 | -0.0262 | V | ss_cold | 0.274 | extracted | over_range | met |
| Sensor pin at +40 uA, highest voltage above vdd (over_range_pin_high) | at most 0.3 | -0.5286 | V | ss_cold | 0.829 | extracted | over_range | met |
| First in-range sample after a +-40 uA sample, against the input (over_range_recovery) | at most 1 | 0.09673 | % | ss_cold | 0.903 | extracted | over_range | met |
| End of each settling read against vref + R x input (settle_level) | at most 1 | 0.1005 | % | ss_cold | 0.899 | extracted | settle | met |
| Largest deviation of the 21 measured levels from their end-point line (nl_points) | at most 0.19 | 0.007215 | % | ff_hot | 0.183 | extracted | nl | met |
| Held output against input, both copiers alternating (function_interleaved) | at most 1 | 0.09712 | % | ss_cold | 0.903 | extracted | func_interleaved | met |
| Non-linearity over +-10 uA in the interleaved mode, worse copier (nl_interleaved) | at most 0.19 | 0.006692 | % | ss_cold | 0.183 | extracted | nl_interleaved | met |
| Settling error 2 us after each phase edge, full-scale step between the copiers (settling_interleaved) | at most 0.1 | 0.006193 | % | ff_hot | 0.0938 | extracted | settle_interleaved | met |
| End of each interleaved read against vref + R x input (settle_interleaved_level) | at most 1 | 0.09789 | % | ss_cold | 0.902 | extracted | settle_interleaved | met |
| Input-referred offset of copier B, untrimmed, mean +- 3 sigma (offset_b) | at least -300, at most 300 | 72.32 | nA | ff_hot, 3sigma of 30 samples | 228 | extracted | offset_b | met |
| Supply current, interleaved (supply_interleaved) | at most 300 | 239.7 | uA | tt | 60.3 | extracted | supply_interleaved | met |
| Trim DAC step, mean over the 127 transitions (trim_step) | at most 5 | 3.652 | nA | ff_hot | 1.35 | extracted | trim_dac | met |
| Trim DAC range each way from code 64, smaller side (trim_range) | at least 150 | 199 | nA | ss_cold | 49 | extracted | trim_dac | met |
| Trim DAC differential non-linearity, largest (trim_dnl) | at most 0.5 | 0.1663 | step | ff_hot | 0.334 | extracted | trim_dac | met |
| Input-referred offset after the trim search, worse copier, mean +- 3 sigma (offset_trimmed) | at least -20, at most 20 | -8.795 | nA | ss_cold, 3sigma of 30 samples | 11.2 | extracted | trim | met |
| fs/2 tone of the trimmed copiers against a 9 uA sine, from half their offset difference (interleave_spur) | at most -60 | -66.63 | dBc | ss_cold sample 8 | 6.63 | extracted | trim | met |
| Sensor pin through the mode changes at +5 uA, lowest voltage (mode_change_pin_low) | at least -0.3 | 0.5832 | V | ff_hot | 0.883 | extracted | mode_change | met |
| Sensor pin through the mode changes at +5 uA, highest voltage above vdd (mode_change_pin_high) | at most 0.3 | -0.7927 | V | ss_cold | 1.09 | extracted | mode_change | met |
| Longest wait from a change of interleave or cal to the first read from which every read is valid (mode_change_valid) | at most 10 | 7.2 | us | tt | 2.8 | extracted | mode_change | met |
| Largest change of a trimmed copier's offset from 27 C to -40 C or 85 C, codes found at 27 C (offset_trim_drift) | at most 20 | 5.543 | nA | ss_cold | 14.5 | extracted | trim_drift | met (stretch) |
| S_out on-resistance at +-10 uA, y at vref (steer_out_resistance) | at most 4000 | 1506 | Ohm | ss_cold | 2.49e+03 | extracted | steer | met |
| Open S_out between Y and a parked y 50 mV below vref (steer_out_leakage) | at most 1 | 0.000597 | nA | tt | 0.999 | extracted | steer | met |
| Open S_in with 0.1 V across it (steer_in_leakage) | at most 1 | 0.006683 | nA | ff_hot | 0.993 | extracted | steer | met |
| Non-linearity of the core's held current over +-10 uA, extracted (core_nl) | at most 0.19 | 0.00551 | % | ss_cold | 0.184 | extracted | core_nl | met |
| Held current of the core against the input, over the 21 levels (core_held) | at most 1 | 0.08034 | % | ss_cold | 0.92 | extracted | core_nl | met |
| Largest deviation of the core's 21 held currents from their end-point line (core_nl_points) | at most 0.19 | 0.005549 | % | ss_cold | 0.184 | extracted | core_nl | met |

- `signoff run signoff/chancopier.toml` on 2026-12-24: SIGNOFF PASS
- `signoff run signoff/chancopier_core.toml` on 2026-12-24: SIGNOFF PASS
- `signoff run signoff/chancopier_steer.toml` on 2026-12-24: SIGNOFF PASS
- `signoff run signoff/chancopier_trim.toml` on 2026-12-24: SIGNOFF PASS

Planted faults:

- miller_missing (signoff/chancopier.toml): caught by spec:ota_phase_margin: -22.8002 deg (at least 55) at ff_hot; 3 values from -22.8 to -19.226, 3 outside
- sink_narrow (signoff/chancopier.toml): caught by spec:thd_model: -3.7605 dBc (at most -54) at tt; 3 values from -5.5213 to -3.7605, 3 outside
- trim_diode_short (signoff/chancopier.toml): caught by spec:trim_range: 121.107 nA (at least 150) at ss_cold; 3 values from 121.11 to 123.87, 3 outside
- write_early (signoff/chancopier.toml): caught by spec:logic_bench: 220 count (at most 0) at tt
- cmem_via_dropped (signoff/chancopier_core.toml): caught by lvs:chancopier_core: 21 nets in the layout, 20 in the schematic; unmatched nets of the layout: net@(7.635,16.26) (1 nfet_01v8 gate, 1 nfet_01v8_lvt gate, 3 nfet_01v8_lvt source/drain), net@(1.5,24.6)c1 (1 cap_mim_m3_1 top plate); unmatched nets of the schematic: g (1 cap_mim_m3_1 top plate, 1 nfet_01v8 gate, 1 nfet_01v8_lvt gate, 3 nfet_01v8_lvt source/drain)
- steer_out_strip (signoff/chancopier_steer.toml): caught by lvs:chancopier_steer: in the layout, port y lacks 1 pfet_01v8_lvt source/drain; in the layout, port out also has 1 pfet_01v8_lvt source/drain
<!-- end of results -->

The full datasheet, with the crossings, noise, power, area and the main curves, is
`doc/datasheet.md`. The crossings outside CI are in `doc/crossings.rst`, and the drawn core, the
steering block and the trim DAC, their parasitics and a comparison of the core with its
schematic are in `doc/core_layout.rst`.

![Drawn core](doc/chancopier_core_layout.png)

![Drawn steering block](doc/chancopier_steer_layout.png)

![Drawn trim DAC](doc/chancopier_trim_layout.png)

## Getting started

```
.ci/run       # Debian packages, then make test: build, tcltest suite, signoff run of every configuration
make bench    # the whole channel in ngspice at tt (1.8 V, 27 C, typical passives): held levels against the input
```

These two commands set up a fresh machine. Once `.ci/run` has installed the packages, `make test`
alone repeats its checks.

Every command that simulates takes its conditions from make variables:

| Variable | Values | Taken by |
|---|---|---|
| CORNER | A signoff corner: tt (tt, 1.8 V, 27 C, typical passives), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) or ff_hot (ff, 1.98 V, 85 C, low). Default tt | every command below |
| CORNER | Or a process: tt, ss, ff, sf or fs | bench and nl |
| VDD, TEMP, PASSIVES | Supply 1.62 to 1.98 V, temperature -40 to 85 C, passives typical, high or low, for a process. Default 1.8, 27 and typical | bench and nl |
| OUT_OF_RANGE | 1 runs a supply or temperature outside the ranges above, with a warning beside the figures | bench and nl |
| BENCH | A bench of `signoff/chancopier.toml` | sim |
| JOBS | Cores for signoff, default all | core, crossings and modes |

A signoff corner is loaded exactly as signoff loads it, so `make bench CORNER=ss_cold` gives the
func figures of the signoff run at ss_cold, and `make bench CORNER=ss VDD=1.62 TEMP=-40
PASSIVES=high` is the same run. A value outside its range, an unknown corner, a variable given
empty, or a VDD, TEMP or PASSIVES that disagrees with a signoff corner is refused with a message that names it. Each
command also checks the kit under `PDK_ROOT` and the tools it runs before its first simulation.

| Command | What it does |
|---|---|
| `make bench CORNER=ss_cold` | The func bench on the whole channel in plain ngspice: the held levels against the input, with the conditions and the blocks' source printed beside the figures |
| `make nl CORNER=ss_cold` | The 21-level sweep: NL, the end-point deviation and the THD of the fitted static cubic at A = 0.9 and 1 (not the model's record), also kept in `figures.txt` |
| `make sim BENCH=offset CORNER=ss_cold` | One signoff bench at one corner, while designing |
| `make model CORNER=ss_cold` | The model bench: block runs, parameters in `build/model/ss_cold/parameters.txt`, the model against its own transistor sweep |
| `make thd CORNER=ss_cold` | The coherent 4096-read record on those parameters: THD, SFDR, each harmonic, and `build/model/ss_cold/spectrum.png` |
| `make core JOBS=4` | The core drawn, then DRC, LVS, extraction and the extracted benches of both configurations through signoff, each configuration's rows printed after its run |
| `make logic` | The sequencer's logic bench and reset test in Icarus, on the RTL and on the synthesised cells |
| `make flow` | The sequencer through the stock OpenROAD flow, with timing at the slow and fast corners |
| `make noise` | The `.noise` estimate at the three signoff corners, in `build/noise` |
| `make crossings` | The channel at the 23 crossings of `doc/crossings.rst`, outside CI |
| `make datasheet` | `doc/datasheet.md`, its plots and the results above, from the signoff runs that `.ci/run`, `make test` or `make core` leave in `build/signoff` |
| `make png` | The pictures of the drawn blocks |

bench and nl use the extracted core and steering blocks, which `make extract` writes, for both copiers, with the bias, trim DACs, OTA and sequencer
from their schematics. Their runs go to `build/run/BENCH_PROCESS_VDD_TEMP_PASSIVES`, and bench,
nl, model and thd replace an earlier result only when the new run succeeds. `make model` and
`make thd` need only the build.

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`).
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
`signoff/pending`. It also needs ngspice, xschem, Yosys, Magic, Netgen, KLayout, Icarus Verilog,
OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`), tclsh with
tcllib, gnuplot and the SKY130 PDK under `PDK_ROOT` (default `/opt/pdk`). The layout picture needs
KLayout's Python module under `PYTHON_EXE`. `.ci/run` installs the Debian packages it uses
(tcl, tcllib, make and gnuplot-nox) and checks for the rest.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | One supply |
| iin | analog in | ±10 µA | Sensor current, positive into the pin. Up to ±40 µA is held within the rails in every mode, and the next sample in range is correct |
| iref | analog in | 20 µA | Reference current sunk by the bias block (the pin sits about 0.5 V below vdd) |
| vref | analog in | 1.00 V, source resistance 1 kΩ or less | Output zero and OTA reference. It drives only gates (the OTA and the vpark follower), and every bench drives it through 1 kΩ |
| phi1, phi2 | digital in | 200 kHz | Non-overlapping phases. Copier A writes in Phi1 and reads in Phi2, copier B the other way round |
| enable | digital in | level | Low: the sensor goes to the dump node and the read path idles. The trim registers follow their inputs |
| vout | analog out | 0.64 to 1.36 V at typical R_F | `vref + R_F × iin`, valid from 2 µs after phi2 rises until phi1 rises (copier A), and in the interleaved mode also from 2 µs after phi1 rises until phi2 rises (copier B). R_F is 38.6 kΩ at ss_cold (0.61 to 1.39 V) and 32.8 kΩ at ff_hot (0.67 to 1.33 V), read by the replica in func in the signoff run of 2026-12-24 |
| interleave | digital in | level | High: copiers A and B alternate. Low: copier A alone, copier B held in write with its bias off |
| cal | digital in | level | High: the sensor goes to the dump replica, and each copier that writes stores I_B alone, so its read shows its own offset with its trim |
| trim_a0 to trim_a6, trim_b0 to trim_b6 | digital in | levels | Offset-binary trim codes of copiers A and B, bit 6 the most significant. Code 64 adds no current. A higher code adds about 3.4 nA a step into the copier's output, which lowers vout. A copier's register follows its inputs while enable is low or while that copier writes, and holds during its read |

The subcircuit is `chancopier vdd vss iin iref vref phi1 phi2 enable vout interleave cal trim_a0
... trim_a6 trim_b0 ... trim_b6`, so the first nine ports keep their order.

vout is valid only for a read whose sample had enable high from before its write phase rose
until it fell. When enable rises in mid-Phi1 the sample is skipped, and the read shows a gate that may
have drifted for as long as enable was low. When enable drops in mid-Phi1, S_s opens at once and
the cut sample is held and read. For example, `benches/enable_toggle.sp` at ff, 1.98 V and 85 C
(plain ngspice through `scripts/run_deck.tcl` on 2026-12-23, typical passives, extracted core)
reads -8.92 µA for a -10 µA input cut 50 ns after a +10 µA one, and -9.99 µA for the next whole
sample, in the single mode with copier B present. sample_a falls 465 ps before write_a there. A channel whose enable was low since power-up reads -20.4 µA, below
the valid range, until the first whole sample (an earlier run on the schematic core). The sequencer's latches have no reset, so the first read after power-up is
not valid either: a latch that powers up the other way with enable high skips the first Phi1.
In the single mode vout rests near vref during Phi1, because copier A's idle current now comes
from vpark and not from the OTA.

Copier B's first read after interleave rises may be cut, and its bias needs about 1.3 µs to
settle (B's I_B within 0.1 %, from the bias block's own run), so the first valid sample of
copier B is its second read. The datasheet's table of mode changes gives the waits that the
mode_change bench measured, 7.2 µs from interleave rising 0.1 µs before phi2 falls to copier
B's first valid read at every corner (extracted, signoff run of signoff/chancopier.toml on
2026-12-24).

After power-up the bias, the trim DACs' reference lines among them, and the DACs' own currents
settle before the second read, which comes 2 µs into the second Phi2, at least 7 µs after
power-up. The rows bias_startup and trim_startup hold this at every corner (Results). Powered
up from 0 V in 1 µs with +5 µA at the input, both codes at 64 and the phases running, the whole
channel's first read was 14.7 nA from the settled read at tt, 76.5 nA at ss_cold and 9.6 nA at
ff_hot, and every later read within 0.01 nA of it. The settled read was within 16 nA of
`vref + R × iin` (`benches/powerup.sp` through `scripts/run_deck.tcl` on 2026-12-24, extracted
core, steering blocks and trim DACs, 60 µs).

## Blocks

| Block | Source | Contents |
|---|---|---|
| chancopier_bias | xschem/chancopier_bias.sch | iref into a wide-swing NMOS input whose level shifts are triode replica stacks, so they track V_dsat; lvt PMOS cascode sources for I_B and I_dump (20 µA), the 2 µA idle sink and the tail line vbn; copier B's own reference, I_B, idle sink and vbn_b, switched off while interleave is low; a replica of a trim unit (four 0.42/6 lvt at 0.22 µA) and, for each trim DAC, a five-transistor OTA with a 20 µA tail that drives the DAC's reference line to the replica's level; and the vpark follower, a five-transistor OTA at vref with 1 pF on its output |
| memory_cell | xschem/memory_cell.sch | T_mem (10/2), C_mem (cap_mim_m3_1, 1.6 pF), S_s with a half-size dummy, S_rd, S_wr and S_dump as transmission gates, the dump replica, the pin clamp, and the I_B steering pair S_bd and S_by (its well on y) |
| regulated_cascode | xschem/regulated_cascode.sch | Mc (nfet_03v3_nvt), the five-transistor amplifier with its pair on G and K, the sense switches S_kR and S_kD, and S_idle |
| chancopier_core | xschem/chancopier_core.sch, layout/chancopier_core.tcl | memory_cell and regulated_cascode, drawn by a Magic script. R leaves the core twice (r at Mc's source, rs at S_rd where the sense taps) and is joined at the top level. Both copiers are this core |
| chancopier_steer | xschem/chancopier_steer.sch | One per copier: S_in from the pin to the copier, S_out from the copier's y to the OTA's input and S_park from y to vpark (transmission gates, S_out and S_park on write_n and write), S_pd to the dump replica in cal, and the pin's own clamp, whose gate reaches vbn only in cal |
| chancopier_trim | xschem/chancopier_trim.sch, layout/chancopier_trim.tcl | One per copier: a 7-bit offset-binary current DAC into y. Its units' gates are the reference line that the bias drives, each bit's units are steered between y and vpark and never switched off, and 64 more units feed a 1:1 NMOS mirror that takes the same current from y, so code 64 adds almost none (-1.3 to -1.6 nA, trim_zero_na of trim_dac in the signoff run of 2026-12-24, extracted) |
| chancopier_ota | xschem/chancopier_ota.sch | Two-stage Miller OTA with an lvt NMOS pair at vref, R_F (four res_high_po segments) and C_F between fb and y, C_C (two capacitors) with a nulling resistor. The output (out) and the feedback end (fb) are separate ports joined at the load |
| chancopier_sequencer | rtl/chancopier_sequencer.sv | Both copiers' switch controls, the pin's steering and the trim code registers, synthesised by `make build` onto sky130_fd_sc_hd (45 cells) and written as a SPICE netlist of kit cells |
| chancopier | spice/chancopier.spice | Top level, with wire estimates between the blocks |

| Control | Logic | Closes |
|---|---|---|
| sample_a | phi1, write_a and enable, and not phi2 | Copier A's S_s (the dummy takes sample_n_a, an inverter on sample_a, so it turns on after S_s opens) |
| write_a | armed by a phi1 that rose with enable high and phi2 low; cleared while phi2 is high or enable is low, once sample_a has fallen | S_wr, S_bd, S_kR, S_idle and S_park of copier A (S_by, S_out and S_dump's PMOS open) |
| write_n_a | not write_a | S_rd, S_dump, S_kD and S_out of copier A (S_wr's PMOS and S_park open) |
| sample_b, write_b, write_n_b | As copier A's with phi1 and phi2 swapped while interleave is high. While it is low, write_b and sample_b are held high | The same switches of copier B |
| in_b | write_b and interleave, and not cal | S_in of copier B |
| in_a | not in_b, and not cal | S_in of copier A |
| pd | cal | S_pd, and the pin clamp's gate onto vbn |
| code_a, code_b | trim_a and trim_b, latched while enable is high and the copier reads | The trim DACs' bits |

in_a, in_b and pd form a make-before-break chain, so each opens only once the one taking over the
pin has closed. The pin therefore never floats, not even after an overlap of the phases, enable
rising in mid-phase or power-up. The logic bench checks this at every event, with an overlap of
5 ns at most. When interleave rises, sample_b falls before write_b can, so copier B leaves its
held state by the same edge order as every write.

Each copier's armed and write are set-reset latches, each the kit's reset latch (sky130_fd_sc_hd__dlrtp_1)
with its data tied to its reset input, placed in the RTL for synthesis. An edge flip-flop with an
asynchronous reset stored the wrong value on some phi1 edges that followed its reset, and plain D
latches from synthesis raced their data against their gate (see `doc/failures.rst`).

## Benches

Every bench is a plain ngspice deck of the whole channel, except bias and core_nl. The sensor is a current source with
10 pF and 100 MΩ, the phases come through 200 Ω with 1 ns edges (phi1 high 2.4 µs, gaps 0.1 µs,
period 5 µs), iref comes from a source with 10 MΩ across it, and the ADC is 2 pF behind 500 Ω
(`benches/fixture/`). The transimpedance R is taken from a replica of R_F in the same run.

| Bench | Figure | Run | CPU time at tt |
|---|---|---|---|
| func | hold_error_pct | Eight held levels with full-scale steps both ways, the input moved 0.4 µs into each read, 45 µs | 60 s |
| nl | nl_pct, endpoint_dev_pct | 21 levels, vout 2 µs into each read, cubic fit and the points' own end-point line by `benches/post.tcl`, 110 µs | 142 s |
| offset | offset_na | Zero input, held output referred to the input by `benches/post.tcl`, 30 seeded samples | 458 s at tt (30 runs) |
| droop | droop_na | A 10 µs read, change over 2.4 µs from 2 µs into it | 15 s (ff_hot) |
| settle | error_pct, final_error_pct | Full-scale steps both ways with 8 µs reads, error 2 µs in against the end of the read, and the end of the read against `vref + R_F × level` | 18 s |
| stab_ota | phase_margin_deg | Tian's method between out and fb, read configuration, G held for -10, 0 and +10 µA | 7 s |
| stab_cascode | phase_margin_deg | Tian's method at Mc's source, read and write configurations, -10, 0 and +10 µA | 11 s |
| startup | start_us, trim_settle_us | The bias with both trim DACs at code 64, the OTA on vbn and the copiers' ends held at their levels, from a supply, iref and vref ramp of 1 µs (timed from its start) and of 100 µs (timed from its end), 150 µs each: the last time that a gate line leaves 1 mV of its operating point, or vpark or a current output 1 % of its own (vpark sets drains, not currents), and when each DAC's current into y stays within a trim step | 7 s |
| supply | idd_ua | Average supply current over two whole periods, iref included | 17 s |
| bias | ib_delta_na, bias_headroom_mv, ib_b_off_na | The bias block alone: I_B swept from 0.60 V (below the lowest V_G) to 1.10 V (I_B's highest node in the read, with S_out in series), its largest change against the top of the sweep; the least V_DS less V_dsat over the bias devices; copier B's I_B with interleave low; the trim replica, the reference buffers' offsets and vpark | 7 s |
| over_range | pin_min_v, pin_over_vdd_v, recovery_error_pct | +40 µA and -40 µA samples, each held through its read, followed by full-scale samples in range, 25 µs in each of the single mode, the interleaved mode and cal, the worst of the three | 117 s |
| core_nl | nl_pct, endpoint_dev_pct, held_error_pct | The core's held current into its own bias, sequencer and OTA over the 21 levels of nl (signoff/chancopier_core.toml) | 117 s |
| model | nl_model_pct, nl_transistor_pct, nl_match_pp, thd_dbc | Block runs of the core and the OTA for the model's parameters, its own 21-level transistor sweep, the model on the same levels and the 4096-read record (`scripts/model_bench.tcl`, `doc/model.rst`) | 193 s |
| logic | failures, unknown_outputs | The sequencer's logic bench and reset test in Icarus, on the RTL and on the synthesised cells (`scripts/logic_bench.tcl`) | 2 s |
| flow | violations, worst_slack_ns | The sequencer through ORFS on sky130hd, then timed at the slow and fast Liberty corners with 5 % derates (`scripts/flow.tcl`) | 67 s |
| func_interleaved | hold_error_pct | The interleaved mode: held levels read by both copiers in turn, with full-scale steps between them, 47.2 µs | 87 s |
| nl_interleaved | nl_pct | The 21 levels, each held a whole period so that both copiers read it, the worse copier's NL by `benches/post.tcl`, 112.2 µs | 234 s |
| settle_interleaved | error_pct, final_error_pct | Full-scale steps between the copiers, error 2 µs after each phase edge against the end of the read, 27.6 µs | 74 s |
| offset_b | offset_na | Copier B untrimmed at zero input, its second read, 12.2 µs, 30 seeded samples at each corner | 825 s at tt (30 runs) |
| supply_interleaved | idd_ua | Average supply current over whole periods with both copiers alternating, 15.1 µs | 38 s |
| trim_dac | trim_step_na, trim_range_na, trim_dnl_lsb | The trim DAC alone, fed by the bias and loaded as in the channel, counting through its 128 codes in one transient, each code read 0.45 µs after it is set, 64 µs | 24 s |
| trim | offset_trimmed_na, spur_dbc | The firmware's search of both codes in cal, in one transient that pauses at each read to set the next trial, then zero input in normal operation with the codes found, 44.7 µs, 30 seeded samples at each corner | 2,336 s at ss_cold (30 runs, at most 100 s a run) |
| trim_drift | offset_27_a_na, offset_27_b_na, offset_trim_drift_na | The trim search at 27 °C with the corner's process and supply, then a 12.2 µs read of both copiers at -40 °C and at 85 °C with the codes found, the largest change of either offset | 116 s |
| mode_change | pin_min_v, pin_over_vdd_v, mode_change_valid_us | +5 µA held while interleave rises 0.1 µs before phi2 falls, cal rises and falls in mid-write and interleave falls in mid-read, 70 µs; the pin over the whole run and the wait from each change to its first valid read | 118 s |
| steer | s_out_ohm, s_out_leak_na, s_in_leak_na | One copier's drawn steering switches alone, extracted: S_out carrying ±10 µA of read current, and the leakage of the open switches | under 1 s |
| stab_vpark | phase_margin_deg, vpark_error_mv | The vpark follower: its error from vref over its load range, and its loop by Tian's method | 2 s |
| stab_trim | phase_margin_deg | The buffer that drives trim DAC A's reference line, with both DACs on their lines, loop by Tian's method with A's code at 0 and at 127 | 2 s |
| noise | the datasheet's noise table | `.noise` of the static read configuration by block, and the noise that the write configuration freezes on G (T_mem, I_B and S_s among it). No row, so `make noise` runs it | about 36 CPU-s a corner (`make noise` on 2026-12-24, 108 s of user time for the three) |

Every transient runs under Gear at reltol 1e-4, with a largest step of 100 ns (see
`doc/failures.rst`). The times are the seconds from a run's deck to its log in the signoff run
of signoff/chancopier.toml that `.ci/run` made in a fresh clone on 2026-12-24 (for the model,
logic and flow commands, from the command's start to its log), with eight benches at a time on
8 cores, the worst corner where a bench runs at three. Each run is one ngspice thread, so they
are about its CPU time, but eight runs at a time make each slower than alone. core_nl is from
signoff/chancopier_core.toml in the same run. A whole-channel ngspice process spends about 20
CPU-seconds before its first time step (the kit's models set up for the channel's devices), and
a period of the phases costs about 10 CPU-seconds after that.

That `.ci/run` took 40 minutes of wall time on 8 cores (2,382 s), over the 30 minutes that we
keep it to: 30 minutes for the rows of signoff/chancopier.toml, 6 for its four faults, and the
rest for the build, the tcltest suite and the configurations of the core, the steering block and
the trim DAC. Most of the rows' time is the sampled rows at every corner: the trim search takes
6,900 CPU-seconds (90 runs), offset_b 2,300 and the locked offset 1,300. The whole run used
about 15,000 CPU-seconds (user time), so a 2-core machine would need about 125 minutes, more
than CI's 120. It has not been run on 2 cores. signoff/pending lists CI's time as unmet.

Three decks run outside CI. `benches/ota_block.sp` is the OTA's own bench (loop gain, linearity,
settling, supply current), `benches/enable_toggle.sp` drops enable 50 ns into Phi1 and raises
it again before Phi2, and `benches/powerup.sp` powers the whole channel up from 0 V and compares
each read with the settled one, which must itself be within 300 nA of `vref + R × iin` (about
150 CPU-s). Run any of them with `tclsh scripts/run_deck.tcl
DECK PROCESS VDD TEMP FOLDER`.

`make crossings` runs the channel's benches in both modes, the offset bench with its 30
samples, the trim DAC's bench and the trim search's nominal sample, and the bias, startup, steer,
stab_vpark and stab_trim benches and `benches/ota_block.sp` at 23 crossings of process, supply,
temperature and passives that the signoff corners leave out, among them sf and fs at both supply
ends, both temperature ends and both passive corners. On 8 cores it took about 53 minutes of
wall time on 2026-12-24, most of it the 690 offset samples, over_range and the interleaved
benches, and ended in SIGNOFF PASS with all 28 rows met at every crossing, the drawn blocks
extracted. Its configuration is `signoff/crossings/`, outside CI, and its table and the cases it
found are in `doc/crossings.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols, and the xschemrc that adds them to the kit's |
| spice/ | The hand-written top level |
| rtl/ | The sequencer |
| model/ | The real-number model of the channel |
| flow/ | The sequencer's ORFS configuration and constraints |
| benches/ | Signoff decks, their fixtures and post scripts |
| tcl/measure/ | The measurement package (cubic fit, NL, THD, settling, droop, offset) |
| layout/ | The Magic script that draws the core |
| tests/ | tcltest suites, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| scripts/ | Synthesis, the Verilog-to-SPICE and SPICE-to-Verilog writers, the plain ngspice runner, the model, logic and flow benches, the crossings table, the plots, the datasheet and the layout picture |
| signoff/ | The two configurations (the channel, and the drawn core alone), the locked limits, the pending list and the crossings configuration (crossings/) |
| doc/ | The datasheet and its plots, the design review table, the design failures, the crossings, the model and the core layout |
