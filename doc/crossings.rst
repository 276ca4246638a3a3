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

The table below is from ``make crossings`` of 2026-12-23, with the core drawn and extracted and
the bias, OTA and sequencer as schematics, under Gear at reltol 1e-4. signoff's run ended in
SIGNOFF PASS, with every figure met. ``scripts/crossings_table.tcl`` wrote the table from that
run's ``values.csv``, and the offset column gives mean - 3 sigma and mean + 3 sigma. The run took
14.7 minutes of wall time with four benches at a time (52 CPU-minutes), most of it the 690
offset samples.

========================  ============  ========  ============  ==========  ======================  ==========================  =================  ==================  ==================  ===============  ======================  =======================  =======================
Corner                    function (%)  nl (%)    settling (%)  droop (nA)  ota_phase_margin (deg)  cascode_phase_margin (deg)  bias_startup (us)  ib_compliance (nA)  ota_loop_gain (dB)  offset (nA)      over_range_pin_low (V)  over_range_pin_high (V)  over_range_recovery (%)
========================  ============  ========  ============  ==========  ======================  ==========================  =================  ==================  ==================  ===============  ======================  =======================  =======================
ss_cold_high_vdd          0.1015        0.006255  0.01249       1.031       80.37                   80.08                       1.793              -4.739              76.64               -101.8 to 75.05  -0.02164                -1.085                   0.09396
ss_hot_low_vdd            0.04994       0.004171  0.01585       1.28        71.81                   79.27                       1.945              -8.395              71.08               -87.48 to 79.87  -0.02379                -0.6581                  0.04257
ff_cold_low_vdd           0.0553        0.003949  0.01223       0.9929      81.26                   79.2                        1.956              -5.798              72.69               -85.93 to 75.71  -0.01866                -0.7391                  0.04772
ff_hot_low_vdd_rc_high    0.07          0.003372  0.01599       1.145       79.23                   80.87                       2.442              -12.29              61.22               -59.4 to 75.88   -0.0202                 -0.7633                  0.04994
ss_cold_rc_low            0.115         0.00976   0.01388       1.103       71.07                   77                          1.76               -9.246              75.21               -118.6 to 88.34  -0.0217                 -0.5982                  0.1066
sf                        0.04749       0.004319  0.01009       0.8331      76.45                   80.29                       1.942              -4.279              76.25               -87.69 to 78.78  -0.01913                -0.9558                  0.04013
fs                        0.03818       0.005099  0.01091       0.8609      73.76                   78.6                        1.916              -5.191              75.38               -83.32 to 79     -0.02293                -0.8924                  0.03082
sf_cold_low_vdd_rc_high   0.09002       0.004206  0.01088       0.8776      91.74                   81.49                       2.17               -4.809              70.72               -86.69 to 64.44  -0.0197                 -0.749                   0.08325
sf_cold_low_vdd_rc_low    0.09632       0.005888  0.01331       1.102       72.67                   79.09                       1.804              -7.501              74.66               -111.7 to 89.14  -0.01812                -0.7507                  0.08764
sf_hot_low_vdd_rc_high    0.03196       0.002487  0.01396       1.137       80.79                   81.9                        2.177              -8.025              65.62               -70.77 to 72.09  -0.02083                -0.7721                  0.0148
sf_hot_low_vdd_rc_low     0.04143       0.003965  0.01732       1.388       65.51                   79.39                       1.731              -8.962              73.4                -93.99 to 96.01  -0.01662                -0.7718                  0.01599
sf_cold_high_vdd_rc_high  0.07046       0.004599  0.01082       0.8776      91.85                   81.64                       2.042              -3.17               76.32               -84.42 to 66.77  -0.01866                -1.132                   0.06369
sf_cold_high_vdd_rc_low   0.0813        0.006233  0.01337       1.102       72.72                   79.3                        1.719              -5.642              76.44               -110.1 to 90.84  -0.01705                -1.132                   0.07295
sf_hot_high_vdd_rc_high   0.02385       0.003585  0.01392       1.113       81.65                   81.96                       2.106              -2.735              76.48               -71.19 to 71.49  -0.0196                 -1.142                   0.008289
sf_hot_high_vdd_rc_low    0.03446       0.004869  0.01725       1.419       65.84                   79.49                       1.696              -5.052              76.81               -94.34 to 95.57  -0.0153                 -1.142                   0.01009
fs_cold_low_vdd_rc_high   0.05789       0.0167    0.01029       0.6519      87.74                   77.59                       2.08               -5.672              70.05               -81.9 to 64.76   -0.02295                -0.534                   0.04187
fs_cold_low_vdd_rc_low    0.05609       0.0234    0.01399       1.068       69.85                   74.4                        1.754              -9.959              75.04               -105.2 to 89.93  -0.02131                -0.5573                  0.03355
fs_hot_low_vdd_rc_high    0.07347       0.00733   0.01722       1.161       77.58                   79.52                       2.477              -11.49              61.05               -64.71 to 74.73  -0.02435                -0.6505                  0.04711
fs_hot_low_vdd_rc_low     0.09442       0.009865  0.01885       1.451       63.62                   76.65                       1.883              -13.56              69.91               -85.99 to 99.6   -0.02015                -0.6544                  0.06154
fs_cold_high_vdd_rc_high  0.06168       0.004695  0.01149       0.9278      87.91                   80.01                       1.907              -3.305              76.79               -80.45 to 66.12  -0.02203                -1.076                   0.05479
fs_cold_high_vdd_rc_low   0.06911       0.006387  0.01425       1.135       69.91                   77.35                       1.597              -6.981              76.95               -104.6 to 90.48  -0.02036                -1.075                   0.06077
fs_hot_high_vdd_rc_high   0.06225       0.009626  0.01671       1.161       78.69                   80.09                       2.262              -3.129              69.5                -66.13 to 72.96  -0.02326                -1.084                   0.03581
fs_hot_high_vdd_rc_low    0.08464       0.01149   0.01879       1.451       64.02                   77.39                       1.752              -6.646              70.07               -87.32 to 98.01  -0.01899                -1.084                   0.05163
========================  ============  ========  ============  ==========  ======================  ==========================  =================  ==================  ==================  ===============  ======================  =======================  =======================

23 corners and 322 figures. Extracted: chancopier_core drawn and extracted, with chancopier_bias, chancopier_ota and chancopier_sequencer as schematics. A sampled row gives the two ends of its band.

The highest NL is at fs, 1.62 V and -40 C (0.023 % with the passives low), still eight times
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
