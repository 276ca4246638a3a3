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
±10 µA (4 kΩ or less). The whole-channel rows run in the single mode with copier B, the steering
and the trim DACs present; the interleaved mode and the trim search are not run at the
crossings yet.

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

The table below is from ``make crossings JOBS=8`` of 2026-12-23, with the core drawn and
extracted and the bias, steering, trim DACs, OTA and sequencer as schematics, under Gear at
reltol 1e-4. signoff's run ended in SIGNOFF PASS, with all 17 rows met at every crossing,
bias_headroom among them. ``scripts/crossings_table.tcl`` wrote the table from that run's
``values.csv``, and the offset column gives mean - 3 sigma and mean + 3 sigma. The run took
82 minutes of wall time (4,855 s for its rows) with eight benches at a time, the first half
beside other runs, most of it the 690 offset samples and over_range in its three modes.

========================  ============  ========  ============  ==========  ======================  ==========================  =================  ==================  ==================  ========================  ================  ==========================  ==================  ===============  ======================  =======================  =======================
Corner                    function (%)  nl (%)    settling (%)  droop (nA)  ota_phase_margin (deg)  cascode_phase_margin (deg)  bias_startup (us)  ib_compliance (nA)  bias_headroom (mV)  vpark_phase_margin (deg)  vpark_error (mV)  steer_out_resistance (Ohm)  ota_loop_gain (dB)  offset (nA)      over_range_pin_low (V)  over_range_pin_high (V)  over_range_recovery (%)
========================  ============  ========  ============  ==========  ======================  ==========================  =================  ==================  ==================  ========================  ================  ==========================  ==================  ===============  ======================  =======================  =======================
ss_cold_high_vdd          0.09249       0.006595  0.0001167     1.001       77.24                   79.88                       2.408              -7.787              84.62               78.94                     25.47             513.5                       76.64               -73.7 to 54.81   -0.02485                -0.9138                  0.09087
ss_hot_low_vdd            0.05175       0.004451  0.001202      1.224       67.92                   79.31                       2.572              -9.17               109.5               78.92                     -34.43            1340                        71.08               -61.74 to 58.43  -0.03291                -0.5895                  0.04591
ff_cold_low_vdd           0.04565       0.004104  0.0003291     0.9929      78.37                   78.99                       2.234              -8.792              79.4                77.58                     -26.07            881.9                       72.69               -60.36 to 58.06  -0.02117                -0.6038                  0.04303
ff_hot_low_vdd_rc_high    0.06735       0.003654  0.001466      1.145       76.88                   80.76                       2.307              -11.12              65.63               78.8                      30.66             869.5                       61.22               -40.53 to 58     -0.02625                -0.6345                  0.07352
ss_cold_rc_low            0.114         0.00978   7.42e-05      1.103       67.67                   76.96                       2.404              -9.735              85.06               78.13                     -30.61            1547                        75.21               -86.56 to 62.54  -0.0267                 -0.5392                  0.1098
sf                        0.04027       0.004815  0.0003926     0.8053      72.63                   80.2                        2.513              -6.225              98.37               78.89                     -28.66            682.9                       76.25               -61.18 to 59.46  -0.02601                -0.8053                  0.03596
fs                        0.03513       0.005059  0.0007466     0.8609      70.48                   78.45                       2.378              -5.269              104.9               77.05                     30.27             774.1                       75.38               -58.21 to 58.75  -0.02602                -0.7499                  0.0336
sf_cold_low_vdd_rc_high   0.0756        0.004616  0.0004782     0.8776      89.02                   81.26                       2.437              -9.661              83.21               80.26                     -30.38            1733                        70.72               -61.86 to 50.03  -0.0243                 -0.6026                  0.07322
sf_cold_low_vdd_rc_low    0.08898       0.006343  0.0001178     1.102       69.17                   78.96                       2.488              -9.661              83.21               78.41                     -30.38            1733                        74.66               -79.71 to 65.67  -0.0243                 -0.6029                  0.08581
sf_hot_low_vdd_rc_high    0.03852       0.00302   0.001188      1.113       77.49                   81.82                       2.486              -8.793              108.2               80.02                     -33.84            1197                        65.62               -49.04 to 55.02  -0.02931                -0.6464                  0.0437
sf_hot_low_vdd_rc_low     0.04152       0.004613  0.0007503     1.388       60.82                   79.53                       2.591              -8.793              108.2               78.15                     -33.84            1197                        73.4                -65.18 to 70.88  -0.02931                -0.6464                  0.04022
sf_cold_high_vdd_rc_high  0.05792       0.005379  0.0005178     0.8776      89.03                   81.44                       2.437              -7.826              84.31               80.11                     -24.2             360.3                       76.32               -60.37 to 51.56  -0.02256                -0.958                   0.05629
sf_cold_high_vdd_rc_low   0.07646       0.007021  3.789e-05     1.102       69.13                   79.19                       2.467              -7.826              84.31               78.24                     -24.2             360.3                       76.44               -78.89 to 66.52  -0.02257                -0.9581                  0.07412
sf_hot_high_vdd_rc_high   0.03344       0.004274  0.001088      1.113       78                      81.89                       2.508              -4.716              110.9               79.85                     32.67             426.4                       76.48               -48.8 to 55.2    -0.02727                -1.006                   0.03967
sf_hot_high_vdd_rc_low    0.03511       0.005709  0.0004188     1.388       61.29                   79.63                       2.554              -4.716              110.9               77.96                     32.67             426.4                       76.81               -65.42 to 70.59  -0.02727                -1.006                   0.03265
fs_cold_low_vdd_rc_high   0.05175       0.01682   0.004756      0.1003      85.51                   77.33                       2.254              -8.795              83.24               78.1                      -26.52            870.1                       70.05               -59.29 to 48.67  -0.02353                -0.4843                  0.04115
fs_cold_low_vdd_rc_low    0.05576       0.02624   0.001863      0.7679      66.63                   74.29                       2.312              -8.795              83.24               76.09                     -26.52            870.1                       75.04               -76.07 to 64.82  -0.02353                -0.506                   0.05683
fs_hot_low_vdd_rc_high    0.07195       0.007532  0.001511      1.161       74.89                   79.46                       2.371              -12.34              53.76               78.51                     32.57             970.9                       61.05               -44.54 to 56.24  -0.02947                -0.5936                  0.06028
fs_hot_low_vdd_rc_low     0.08433       0.01056   0.0008669     1.419       59.22                   76.82                       2.533              -12.34              53.76               76.54                     32.57             970.9                       69.91               -59.43 to 72.78  -0.02947                -0.5973                  0.06166
fs_cold_high_vdd_rc_high  0.05278       0.004743  0.0005903     0.9278      85.59                   79.73                       2.264              -6.068              82.85               77.9                      28.04             403.7                       76.79               -57.61 to 49.95  -0.02189                -0.9017                  0.05128
fs_cold_high_vdd_rc_low   0.06778       0.006251  0.0001066     1.135       66.69                   77.16                       2.316              -6.068              82.85               75.87                     28.04             403.7                       76.95               -75.09 to 65.27  -0.02189                -0.9017                  0.06594
fs_hot_high_vdd_rc_high   0.06744       0.009802  0.00117       1.161       75.64                   79.95                       2.429              -3.912              120.8               78.28                     37.07             462.1                       69.5                -44.45 to 56.11  -0.02753                -0.949                   0.06051
fs_hot_high_vdd_rc_low    0.08007       0.01228   0.0006049     1.482       59.95                   77.43                       2.527              -3.912              120.8               76.27                     37.07             462.1                       70.07               -59.59 to 72.34  -0.02753                -0.9491                  0.06056
========================  ============  ========  ============  ==========  ======================  ==========================  =================  ==================  ==================  ========================  ================  ==========================  ==================  ===============  ======================  =======================  =======================

23 corners and 414 figures. Extracted: chancopier_core drawn and extracted, with chancopier_bias, chancopier_ota, chancopier_sequencer, chancopier_steer and chancopier_trim as schematics. A sampled row gives the two ends of its band.

Of the rows of the modes' blocks, bias_headroom is least at fs_hot_low_vdd_rc_high (53.8 mV,
limit 30 mV), S_out's resistance highest at sf_cold_low_vdd_rc_low (1,733 Ohm, limit 4 kOhm), and
the vpark follower's phase margin least at fs_cold_high_vdd_rc_low (75.9 deg).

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
