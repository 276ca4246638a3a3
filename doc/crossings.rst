Crossings
=========

The three signoff corners pair each process corner with one supply, one temperature and one
resistor corner. ss_cold is slow at 1.62 V, -40 C and high resistors, and ff_hot is fast at
1.98 V, 85 C and low resistors. The specification's ranges allow other combinations, and some of
them are harder on a block than either signoff corner. The clearest example is the OTA's output:
at res high and 85 C, R_F reads 43.6 kOhm, so full scale puts vout at 1.44 V, and with a 1.62 V
supply that leaves the output PMOS only 0.18 V.

We run the whole channel at 23 such crossings with ``make crossings``. The target runs
``signoff run`` on ``signoff/crossings/chancopier_crossings.toml`` with JOBS benches at a time
(all cores unless JOBS is given), and fails when that run fails. signoff judges every figure,
and ``scripts/crossings_table.tcl`` then lays out signoff's ``values.csv`` as the table in
``build/crossings/table.rst``. The configuration sits in a subfolder because CI runs every
``signoff/*.toml``, and these runs stay outside CI.

Corners and rows
----------------

The corners and rows are in ``signoff/crossings/chancopier_crossings.limits.toml``. Every row of
the locked file that these benches print is held to the same limit at every crossing: function
1 %, nl 0.19 %, settling 0.1 %, droop 40 nA, both phase margins 55 degrees, start-up 5 us and
offset 300 nA as mean ± 3 sigma of the 30 fixed-seed samples. The three over-range rows of
``signoff/chancopier.toml`` keep their limits too (pin within 0.3 V of the rails at ±40 uA, and
the first sample in range within 1 %). Two more rows are the project's own. The I_B compliance of
the bias block keeps its ±20 nA over the sweep from 0.60 V to the top of I_B's range in the
read (1.10 V), and the OTA's DC loop gain on its own bench (``benches/ota_block.sp``) must reach
the 60 dB that the error budget gives the OTA. The rows of the modes' blocks that are cheap to
run go to every crossing too: bias_headroom (every bias device 30 mV or more above its V_dsat),
the vpark follower's phase margin (55 degrees) and error (±50 mV), and S_out's on-resistance at
±10 µA (4 kΩ or less). The interleaved mode's four rows and the trim DAC's three keep their
limits at every crossing. Copier B's untrimmed offset and the trimmed offset after the
firmware's search run as their nominal sample alone (offset_b_nominal within ±300 nA,
offset_trimmed_nominal within ±20 nA), since their 30 samples at 23 crossings would cost about
40,000 CPU-s. The 30 samples of both, and the fs/2 tone, run at the three signoff corners in CI.

Seven crossings pair the fast and slow corners with the other supply, temperature or passives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high_vdd
     - ss
     - 1.98 V
     - -40 C
     - typical
   * - ss_hot_low_vdd
     - ss
     - 1.62 V
     - 85 C
     - typical
   * - ff_cold_low_vdd
     - ff
     - 1.62 V
     - -40 C
     - typical
   * - ff_hot_low_vdd_rc_high
     - ff
     - 1.62 V
     - 85 C
     - high
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - sf
     - sf
     - 1.8 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.8 V
     - 27 C
     - typical

The other 16 are the skewed corners sf and fs at both supply ends (1.62 and 1.98 V), both
temperature ends (-40 and 85 C) and both passive corners (resistors and capacitors high, or both
low). Each is named by process, temperature, supply and passives, so fs_cold_low_vdd_rc_high is
fs, 1.62 V, -40 C with the passives high. In this kit fs has the slow NMOS and the fast PMOS, and
sf the other way round. The NMOS switches that pass about 0.8 V with their gates at vdd are
weakest at fs and the low supply, a combination that no signoff corner reaches.

Results
-------

The table below is from ``make crossings JOBS=4`` of 2026-12-23, with the core and the steering
block drawn and extracted and the bias, trim DACs, OTA and sequencer as schematics, under Gear
at reltol 1e-4. The trim DAC's schematic had already lost its 20 fF of wire estimates for its
drawing, and the configuration now takes the drawn DAC, which this run did not simulate.
signoff's run ended in SIGNOFF PASS, with all 26 rows met at every crossing.
``scripts/crossings_table.tcl`` wrote the table from that run's ``values.csv``, and the offset
column gives mean - 3 sigma and mean + 3 sigma. The run took 84 minutes of wall time (5,022 s
for its rows) with four benches at a time beside other runs, most of it the 690 offset samples,
over_range in its three modes and the benches of the interleaved mode.

========================  ============  ========  ============  ==========  ======================  ==========================  =================  ==================  ==================  ========================  ================  ==========================  ==================  ===============  ======================  =======================  =======================  ========================  ==================  ========================  ============================  =====================  ===========================  ==============  ===============  ===============
Corner                    function (%)  nl (%)    settling (%)  droop (nA)  ota_phase_margin (deg)  cascode_phase_margin (deg)  bias_startup (us)  ib_compliance (nA)  bias_headroom (mV)  vpark_phase_margin (deg)  vpark_error (mV)  steer_out_resistance (Ohm)  ota_loop_gain (dB)  offset (nA)      over_range_pin_low (V)  over_range_pin_high (V)  over_range_recovery (%)  function_interleaved (%)  nl_interleaved (%)  settling_interleaved (%)  settle_interleaved_level (%)  offset_b_nominal (nA)  offset_trimmed_nominal (nA)  trim_step (nA)  trim_range (nA)  trim_dnl (step)
========================  ============  ========  ============  ==========  ======================  ==========================  =================  ==================  ==================  ========================  ================  ==========================  ==================  ===============  ======================  =======================  =======================  ========================  ==================  ========================  ============================  =====================  ===========================  ==============  ===============  ===============
ss_cold_high_vdd          0.09249       0.006587  0.0004033     1.031       77.1                    79.88                       2.433              -7.787              84.62               78.94                     25.47             492.8                       76.64               -81.89 to 67.77  -0.02436                -0.9143                  0.09057                  0.09293                   0.005453            0.003417                  0.0919                        -11.57                 -7.532                       3.414           214              0.003186
ss_hot_low_vdd            0.05161       0.004431  0.00118       1.252       67.78                   79.31                       2.572              -9.17               109.5               78.92                     -34.43            1299                        71.08               -68.98 to 70.11  -0.03241                -0.5908                  0.04591                  0.04939                   0.003197            0.005551                  0.04925                       -2.963                 -6.611                       3.306           207.3            0.002796
ff_cold_low_vdd           0.04565       0.004121  0.0003476     0.9929      78.22                   78.99                       2.268              -8.792              79.4                77.58                     -26.07            834.9                       72.69               -67.12 to 69.28  -0.02066                -0.6043                  0.04289                  0.04399                   0.003255            0.003117                  0.04358                       -2.88                  -6.195                       3.526           220.8            0.002282
ff_hot_low_vdd_rc_high    0.06728       0.003637  0.001478      1.145       76.75                   80.76                       2.316              -11.12              65.63               78.8                      30.66             831.2                       61.22               -45.9 to 67.14   -0.02572                -0.635                   0.07364                  0.06791                   0.002336            0.004249                  0.06537                       7.971                  -6.138                       3.43            214.9            0.002553
ss_cold_rc_low            0.114         0.009813  9.288e-05     1.138       67.51                   76.96                       2.41               -9.735              85.06               78.13                     -30.61            1506                        75.21               -95.74 to 77.24  -0.02621                -0.5404                  0.1097                   0.111                     0.009038            0.005069                  0.1109                        -14.24                 -7.31                        3.377           211.6            0.002482
sf                        0.04013       0.004832  0.0004585     0.8053      72.48                   80.2                        2.513              -6.225              98.37               78.89                     -28.66            664.6                       76.25               -68.7 to 71.46   -0.0255                 -0.8058                  0.03568                  0.03999                   0.003568            0.003929                  0.03888                       -2.533                 -5.704                       3.383           211.9            0.00295
fs                        0.03513       0.005043  0.0008436     0.8609      70.34                   78.45                       2.393              -5.269              104.9               77.05                     30.27             739.6                       75.38               -65.01 to 70.06  -0.0255                 -0.7504                  0.0336                   0.03374                   0.00397             0.004568                  0.03305                       -1.63                  -4.765                       3.456           216.7            0.002649
sf_cold_low_vdd_rc_high   0.07547       0.004699  0.0007035     0.8776      88.88                   81.26                       2.443              -9.661              83.21               80.26                     -30.38            1707                        70.72               -68.35 to 60.55  -0.02381                -0.603                   0.07297                  0.07497                   0.00369             0.002733                  0.07422                       -7.399                 -3.774                       3.405           213.1            0.002746
sf_cold_low_vdd_rc_low    0.08898       0.006337  0.0001113     1.068       69.02                   78.96                       2.444              -9.661              83.21               78.41                     -30.38            1707                        74.66               -89.15 to 80.41  -0.02381                -0.6033                  0.08564                  0.08764                   0.005394            0.004057                  0.08731                       -9.125                 -5.512                       3.405           213.1            0.002746
sf_hot_low_vdd_rc_high    0.03847       0.002997  0.00133       1.113       77.36                   81.82                       2.5                -8.793              108.2               80.02                     -33.84            1167                        65.62               -55.13 to 64.89  -0.02879                -0.6469                  0.04358                  0.03958                   0.001635            0.004417                  0.03699                       2.226                  -4.929                       3.334           208.9            0.002829
sf_hot_low_vdd_rc_low     0.04148       0.004596  0.0007513     1.388       60.68                   79.53                       2.591              -8.793              108.2               78.15                     -33.84            1167                        73.4                -73.93 to 84.64  -0.0288                 -0.647                   0.04022                  0.04287                   0.003193            0.00634                   0.03974                       1.735                  -5.655                       3.334           208.9            0.002829
sf_cold_high_vdd_rc_high  0.05742       0.005343  0.0006159     0.8776      88.88                   81.44                       2.434              -7.826              84.31               80.11                     -24.2             335.3                       76.32               -66.99 to 62.39  -0.02207                -0.9585                  0.05554                  0.05955                   0.004172            0.002721                  0.05792                       -6.018                 -2.209                       3.444           215.6            0.003537
sf_cold_high_vdd_rc_low   0.07579       0.006971  0.000125      1.068       68.99                   79.2                        2.472              -7.826              84.31               78.24                     -24.2             335.3                       76.44               -88.51 to 81.69  -0.02207                -0.9586                  0.07312                  0.07763                   0.005747            0.00404                   0.07646                       -8.39                  -4.591                       3.444           215.6            0.003537
sf_hot_high_vdd_rc_high   0.03368       0.004248  0.001059      1.113       77.85                   81.89                       2.508              -4.716              110.9               79.85                     32.67             404.9                       76.48               -54.98 to 65.28  -0.02675                -1.006                   0.04003                  0.03419                   0.002566            0.004228                  0.03234                       2.226                  -4.687                       3.363           210.8            0.003517
sf_hot_high_vdd_rc_low    0.03541       0.005664  0.0002737     1.388       61.14                   79.63                       2.554              -4.716              110.9               77.96                     32.67             404.9                       76.81               -74.28 to 84.59  -0.02675                -1.006                   0.03312                  0.03619                   0.003841            0.006182                  0.0338                        1.262                  -2.511                       3.363           210.8            0.003517
fs_cold_low_vdd_rc_high   0.05162       0.01679   0.004695      0.1003      85.36                   77.33                       2.295              -8.795              83.24               78.1                      -26.52            820.5                       70.05               -64.54 to 58.05  -0.02303                -0.4859                  0.04117                  0.04811                   0.01645             0.02884                   0.01028                       -6.848                 -6.672                       3.496           219.1            0.002247
fs_cold_low_vdd_rc_low    0.05576       0.02622   0.002069      0.7345      66.48                   74.29                       2.315              -8.795              83.24               76.09                     -26.52            820.5                       75.04               -83.81 to 77.95  -0.02303                -0.5075                  0.05683                  0.05125                   0.02564             0.01219                   0.02638                       -7.769                 -4.12                        3.496           219.1            0.002247
fs_hot_low_vdd_rc_high    0.07185       0.007512  0.001867      1.161       74.76                   79.46                       2.405              -12.34              53.76               78.51                     32.57             924                         61.05               -49.87 to 65.53  -0.02895                -0.595                   0.06028                  0.07156                   0.006211            0.004926                  0.06939                       4.76                   -5.672                       3.408           213.7            0.004928
fs_hot_low_vdd_rc_low     0.08422       0.01052   0.001067      1.451       59.09                   76.82                       2.533              -12.34              53.76               76.54                     32.57             924                         69.91               -67.13 to 85.69  -0.02895                -0.5988                  0.06166                  0.08392                   0.00932             0.006797                  0.08166                       5.173                  -5.419                       3.408           213.7            0.004928
fs_cold_high_vdd_rc_high  0.05278       0.004736  0.000639      0.9278      85.45                   79.73                       2.263              -6.068              82.85               77.9                      28.04             382.9                       76.79               -63.67 to 60.14  -0.02138                -0.9022                  0.0514                   0.05303                   0.003645            0.002733                  0.05178                       -5.582                 -5.218                       3.533           221.5            0.003044
fs_cold_high_vdd_rc_low   0.06778       0.006231  0.0001428     1.169       66.55                   77.16                       2.315              -6.068              82.85               75.87                     28.04             382.9                       76.95               -83.87 to 79.45  -0.02138                -0.9023                  0.06561                  0.06711                   0.005916            0.00409                   0.06611                       -7.275                 -6.938                       3.533           221.5            0.003044
fs_hot_high_vdd_rc_high   0.0675        0.009817  0.00128       1.161       75.5                    79.95                       2.44               -3.912              120.8               78.28                     37.07             441.5                       69.5                -50.14 to 65.79  -0.02702                -0.9495                  0.06063                  0.06646                   0.0083              0.004642                  0.06534                       4.453                  -5.698                       3.436           215.5            0.003276
fs_hot_high_vdd_rc_low    0.08013       0.01221   0.0007864     1.451       59.81                   77.43                       2.527              -3.912              120.8               76.27                     37.07             441.5                       70.07               -67.77 to 85.75  -0.02703                -0.9496                  0.06072                  0.07898                   0.01066             0.006592                  0.07772                       4.574                  -5.7                         3.436           215.5            0.003276
========================  ============  ========  ============  ==========  ======================  ==========================  =================  ==================  ==================  ========================  ================  ==========================  ==================  ===============  ======================  =======================  =======================  ========================  ==================  ========================  ============================  =====================  ===========================  ==============  ===============  ===============

23 corners and 621 figures. Extracted: chancopier_core and chancopier_steer drawn and extracted, with chancopier_bias, chancopier_ota, chancopier_sequencer and chancopier_trim as schematics. A sampled row gives the two ends of its band.

Of the rows of the modes' blocks, bias_headroom is least at fs_hot_low_vdd_rc_high (53.8 mV,
limit 30 mV), S_out's resistance highest at sf_cold_low_vdd_rc_low (1,707 Ohm, limit 4 kOhm), and
the vpark follower's phase margin least at fs_cold_high_vdd_rc_low (75.9 deg). Of the rows of
the interleaved mode, the function error is highest at ss_cold_rc_low (0.111 %), NL at
fs_cold_low_vdd_rc_low (0.026 %) and the settling error at fs_cold_low_vdd_rc_high (0.029 %,
limit 0.1 %). The trim step stays between 3.31 and 3.53 nA, the range each way is at least
207 nA, the DNL at most 0.005 step, and the trimmed offset's nominal sample at most 7.5 nA.

The highest NL is at fs, 1.62 V and -40 C (0.026 % with the passives low), still seven times
under its limit. There the read at +10 uA carries about 30 uA through S_rd, whose NMOS has
little overdrive at 0.81 V, so R sits 81 mV above D and Mc keeps only about 0.1 V between Y and
R (an operating point of the static read configuration, extracted core).

Misses that were mended
-----------------------

Two runs of this target missed a figure, and each was mended at its cause. The causes and the
fixes are in ``doc/failures.rst``.

.. list-table::
   :header-rows: 1

   * - Row
     - Crossing
     - Before
     - After
     - Fix
   * - cascode_phase_margin
     - fs_cold_low_vdd_rc_low
     - 48.9 deg (54.2 deg with the passives high)
     - 74.4 deg
     - Sense switches S_kR and S_kD 0.5/0.15 to 2/0.15
   * - ib_compliance
     - fs_hot_low_vdd_rc_low
     - -24.2 nA
     - -13.6 nA
     - I_B and I_dump sources 96/4 to 144/4, reference 48/4 to 72/4, Rshift 64 to 70 um
   * - ota_loop_gain
     - ff_hot_low_vdd_rc_high
     - 52.41 dB
     - 61.22 dB
     - Output PMOS 56/1 to 168/1, mirror loads 32/4 to 150/6
   * - ib_compliance
     - ff_hot_low_vdd_rc_high
     - -20.02 nA
     - -10.02 nA
     - Cascode-gate resistor Rshift 80 um to 64 um

The first two came with the 16 skewed crossings and the wider compliance sweep, and each was
followed by ``signoff run signoff/chancopier.toml``, which ended in SIGNOFF PASS. The last two
came from the first seven crossings on the schematic, and were checked at the signoff corners by
``signoff sim`` of every bench on the schematic, where every row held. The OTA's larger loads put a pole of 1.6 to 2.6 MHz at its mirror node, so its crossover
in the channel moved from 5 to 8 MHz down to 3.6 to 4.6 MHz at the signoff corners (3.1 MHz at
ff_hot_low_vdd_rc_high). Settling is unchanged because the loop still closes well inside the
2 us allowed.
