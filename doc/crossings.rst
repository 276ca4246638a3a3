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
the vpark follower's phase margin (55 degrees) and error (±50 mV), the phase margin of the
buffers that drive the trim DACs' reference lines (55 degrees), the trim DACs' current into y
within a step 7 us after power-up (trim_startup), and S_out's on-resistance at ±10 µA (4 kΩ or
less). The interleaved mode's four rows and the trim DAC's three keep their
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

The table below is from ``make crossings JOBS=8`` of 2026-12-24, with the core, the steering
block and the trim DAC drawn and extracted and the bias, OTA and sequencer as schematics, under
Gear at reltol 1e-4. signoff's run ended in SIGNOFF PASS, with all 28 rows met at every crossing.
``scripts/crossings_table.tcl`` wrote the table from that run's ``values.csv``, and the offset
column gives mean - 3 sigma and mean + 3 sigma. The run took about 53 minutes of wall time
(3,085 s for its rows) with eight benches at a time, most of it the 690 offset samples,
over_range in its three modes and the benches of the interleaved mode.

========================  ============  ========  ============  ==========  ======================  ==========================  =================  =================  ==============================  ==================  ==================  ========================  ================  ==========================  ==================  ===============  ======================  =======================  =======================  ========================  ==================  ========================  ============================  =====================  ===========================  ==============  ===============  ===============
Corner                    function (%)  nl (%)    settling (%)  droop (nA)  ota_phase_margin (deg)  cascode_phase_margin (deg)  bias_startup (us)  trim_startup (us)  trim_buffer_phase_margin (deg)  ib_compliance (nA)  bias_headroom (mV)  vpark_phase_margin (deg)  vpark_error (mV)  steer_out_resistance (Ohm)  ota_loop_gain (dB)  offset (nA)      over_range_pin_low (V)  over_range_pin_high (V)  over_range_recovery (%)  function_interleaved (%)  nl_interleaved (%)  settling_interleaved (%)  settle_interleaved_level (%)  offset_b_nominal (nA)  offset_trimmed_nominal (nA)  trim_step (nA)  trim_range (nA)  trim_dnl (step)
========================  ============  ========  ============  ==========  ======================  ==========================  =================  =================  ==============================  ==================  ==================  ========================  ================  ==========================  ==================  ===============  ======================  =======================  =======================  ========================  ==================  ========================  ============================  =====================  ===========================  ==============  ===============  ===============
ss_cold_high_vdd          0.09249       0.006579  0.0003189     1.001       75.23                   79.97                       3.456              5.221              92.62                           -7.787              84.62               78.94                     25.47             492.8                       76.64               -79.59 to 65.87  -0.02435                -0.9143                  0.08984                  0.09043                   0.006296            0.003667                  0.09131                       -11.22                 -7.773                       3.211           201.4            0.1789
ss_hot_low_vdd            0.05147       0.004435  0.001404      1.252       65.88                   79.43                       3.665              5.765              92.7                            -9.17               109.5               78.92                     -34.43            1299                        71.08               -65.52 to 66.3   -0.03241                -0.5908                  0.04744                  0.04744                   0.004049            0.005523                  0.04841                       -2.663                 -6.464                       3.167           198.6            0.1648
ff_cold_low_vdd           0.0451        0.004125  0.0006091     0.9654      76.03                   79.1                        3.101              4.244              93.57                           -8.792              79.4                77.58                     -26.07            834.9                       72.69               -67.44 to 70.58  -0.02065                -0.6043                  0.04165                  0.04192                   0.003754            0.003393                  0.04317                       -2.568                 -6.206                       3.64            228              0.1184
ff_hot_low_vdd_rc_high    0.06782       0.003699  0.001803      1.122       74.64                   80.87                       3.231              4.731              93.35                           -11.12              65.63               78.8                      30.66             831.2                       61.22               -45.49 to 67.3   -0.02571                -0.635                   0.0741                   0.06873                   0.003296            0.004455                  0.06614                       8.429                  -6.775                       3.622           227              0.1384
ss_cold_rc_low            0.1138        0.009866  0.0001289     1.103       65.76                   77.09                       3.559              5.326              93.15                           -9.735              85.06               78.13                     -30.61            1506                        75.21               -91.86 to 73     -0.0262                 -0.5403                  0.1091                   0.1095                    0.009355            0.00531                   0.1105                        -14.06                 -7.793                       3.174           199              0.1504
sf                        0.03957       0.004845  0.0004208     0.8053      70.51                   80.29                       3.509              5.208              92.8                            -6.225              98.37               78.89                     -28.66            664.6                       76.25               -66.73 to 70.02  -0.02549                -0.8058                  0.03513                  0.03693                   0.004434            0.004152                  0.03763                       -2.077                 -5.696                       3.47            217.4            0.1559
fs                        0.03485       0.005067  0.0009184     0.8331      68.16                   78.56                       3.126              4.726              93.29                           -5.269              104.9               77.05                     30.27             739.6                       75.38               -62.51 to 67.61  -0.0255                 -0.7504                  0.03475                  0.03124                   0.004696            0.004721                  0.03194                       -1.261                 -4.729                       3.473           217.9            0.156
sf_cold_low_vdd_rc_high   0.07497       0.004662  0.0004027     0.8776      87.2                    81.35                       3.526              5.169              93.23                           -9.661              83.21               80.26                     -30.38            1707                        70.72               -70.28 to 63.86  -0.0238                 -0.603                   0.07196                  0.07284                   0.004234            0.002971                  0.07347                       -7.109                 -7.111                       3.418           214              0.1333
sf_cold_low_vdd_rc_low    0.08831       0.006449  0.0001489     1.102       67.3                    79.08                       3.526              5.169              93.23                           -9.661              83.21               78.41                     -30.38            1707                        74.66               -86.29 to 78.02  -0.0238                 -0.6033                  0.08464                  0.08564                   0.005856            0.00434                   0.08647                       -8.848                 -5.469                       3.418           214              0.1333
sf_hot_low_vdd_rc_high    0.03883       0.003075  0.001513      1.089       75.41                   81.92                       3.69               5.49               92.83                           -8.793              108.2               80.02                     -33.84            1167                        65.62               -54.23 to 64.52  -0.02879                -0.6469                  0.04405                  0.04038                   0.00264             0.004559                  0.03762                       2.653                  -4.997                       3.414           213.9            0.1499
sf_hot_low_vdd_rc_low     0.04182       0.004705  0.0006619     1.388       58.73                   79.66                       3.688              5.488              92.83                           -8.793              108.2               78.15                     -33.84            1167                        73.4                -69.07 to 79.42  -0.02879                -0.647                   0.04069                  0.0438                    0.004158            0.00645                   0.04036                       2.145                  -5.722                       3.414           213.9            0.1499
sf_cold_high_vdd_rc_high  0.05704       0.005331  0.0006262     0.8525      87.21                   81.5                        3.473              5.1                92.61                           -7.826              84.31               80.11                     -24.2             335.3                       76.32               -68.65 to 65.54  -0.02203                -0.9585                  0.05441                  0.05617                   0.004994            0.002858                  0.05692                       -5.577                 -5.556                       3.458           216.5            0.1589
sf_cold_high_vdd_rc_low   0.07546       0.006931  4.996e-05     1.068       67.28                   79.28                       3.491              5.116              92.61                           -7.826              84.31               78.24                     -24.2             335.3                       76.44               -85.26 to 79     -0.02203                -0.9586                  0.07212                  0.07429                   0.006548            0.004207                  0.07529                       -7.94                  -4.504                       3.458           216.5            0.1587
sf_hot_high_vdd_rc_high   0.03418       0.004267  0.00123       1.089       75.86                   81.98                       3.627              5.527              92.35                           -4.716              110.9               79.85                     32.67             404.9                       76.48               -53.9 to 64.79   -0.02674                -1.006                   0.0405                   0.03561                   0.003899            0.004488                  0.03329                       2.842                  -4.732                       3.443           215.8            0.1804
sf_hot_high_vdd_rc_low    0.03591       0.005724  0.0006264     1.356       59.15                   79.75                       3.614              5.514              92.35                           -4.716              110.9               77.96                     32.67             404.9                       76.81               -69.16 to 79.19  -0.02674                -1.006                   0.03359                  0.03763                   0.005205            0.006324                  0.03476                       1.861                  -2.47                        3.443           215.8            0.1804
fs_cold_low_vdd_rc_high   0.05162       0.01682   0.00489       0.1003      83.22                   77.42                       3.102              4.399              93.53                           -8.795              83.24               78.1                      -26.52            820.5                       70.05               -65.85 to 60.01  -0.02303                -0.4858                  0.04137                  0.04811                   0.01669             0.02884                   0.009904                      -6.622                 -6.687                       3.449           216.3            0.1309
fs_cold_low_vdd_rc_low    0.05576       0.02618   0.001788      0.7679      64.33                   74.42                       3.111              4.408              93.53                           -8.795              83.24               76.09                     -26.52            820.5                       75.04               -81.04 to 74.97  -0.02303                -0.5075                  0.05704                  0.05125                   0.02589             0.01219                   0.02604                       -7.566                 -7.622                       3.449           216.3            0.1309
fs_hot_low_vdd_rc_high    0.07194       0.007544  0.001875      1.137       72.74                   79.57                       3.253              4.753              93.62                           -12.34              53.76               78.51                     32.57             924                         61.05               -48.8 to 64.56   -0.02894                -0.595                   0.06039                  0.07193                   0.007131            0.004997                  0.06965                       5.092                  -5.75                        3.449           216.3            0.148
fs_hot_low_vdd_rc_low     0.08423       0.01054   0.001078      1.451       57.05                   76.97                       3.213              4.813              93.62                           -12.34              53.76               76.54                     32.57             924                         69.91               -62.55 to 80.37  -0.02894                -0.5987                  0.06182                  0.08415                   0.01013             0.006608                  0.08195                       5.52                   -5.491                       3.449           216.3            0.148
fs_cold_high_vdd_rc_high  0.05278       0.004724  0.0007492     0.9278      83.22                   79.82                       3.055              4.354              93.22                           -6.068              82.85               77.9                      28.04             382.9                       76.79               -64.01 to 61.27  -0.02137                -0.9022                  0.05002                  0.0504                    0.004444            0.003034                  0.05153                       -5.208                 -5.205                       3.487           218.7            0.1556
fs_cold_high_vdd_rc_low   0.06761       0.006254  6.399e-05     1.169       64.31                   77.29                       3.03               4.43               93.22                           -6.068              82.85               75.87                     28.04             382.9                       76.95               -79.79 to 75.33  -0.02138                -0.9023                  0.06427                  0.06477                   0.005903            0.004457                  0.06611                       -6.915                 -6.915                       3.487           218.7            0.1555
fs_hot_high_vdd_rc_high   0.06771       0.009841  0.001668      1.137       73.35                   80.05                       3.215              4.815              93.25                           -3.912              115.7               78.28                     37.07             441.5                       69.5                -48.56 to 64.41  -0.02701                -0.9495                  0.06075                  0.06725                   0.009446            0.004867                  0.06597                       4.997                  -5.755                       3.477           218.2            0.1784
fs_hot_high_vdd_rc_low    0.08029       0.01228   0.00082       1.451       57.64                   77.57                       3.178              4.778              93.25                           -3.912              115.7               76.27                     37.07             441.5                       70.07               -62.49 to 79.87  -0.02702                -0.9496                  0.06088                  0.07961                   0.01181             0.006545                  0.0783                        5.11                   -5.756                       3.477           218.2            0.1784
========================  ============  ========  ============  ==========  ======================  ==========================  =================  =================  ==============================  ==================  ==================  ========================  ================  ==========================  ==================  ===============  ======================  =======================  =======================  ========================  ==================  ========================  ============================  =====================  ===========================  ==============  ===============  ===============

23 corners and 667 figures. Extracted: chancopier_core, chancopier_steer and chancopier_trim drawn and extracted, with chancopier_bias, chancopier_ota and chancopier_sequencer as schematics. A sampled row gives the two ends of its band.

Of the rows of the modes' blocks, bias_headroom is least at fs_hot_low_vdd_rc_high (53.8 mV,
limit 30 mV), S_out's resistance highest at sf_cold_low_vdd_rc_low (1,707 Ohm, limit 4 kOhm), and
the vpark follower's phase margin least at fs_cold_high_vdd_rc_low (75.9 deg). The bias starts
within 3.69 us at every crossing (sf_hot_low_vdd_rc_high), the trim DACs' current into y is
within a step by 5.77 us (ss_hot_low_vdd, limit 7 us), and the trim reference buffers keep at
least 92.3 deg of phase margin. Of the rows of the interleaved mode, the function error is
highest at ss_cold_rc_low (0.109 %), NL at fs_cold_low_vdd_rc_low (0.026 %) and the settling
error at fs_cold_low_vdd_rc_high (0.029 %, limit 0.1 %). The trim step stays between 3.17 and
3.64 nA, the range each way is at least 199 nA, the DNL read 0.45 us after each code change at
most 0.18 step, and the trimmed offset's nominal sample at most 7.8 nA.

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
