Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the
plan. Each finding below is a case that failed on the plan, with its severity, the fix, and the
run that covers it. A second reading of the plan added the cases R1 to R3. Open means the
covering test is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 26 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - R floated in Phi1 with S_rd open, so Mc pulled it above G, the amplifier railed and its
       G-side device took about 1.5 fC from C_mem when the loop rebalanced (about -200 nA of
       offset, 0.04 % NL, a step on D at phi2 rising).
     - Blocks offset
     - Switched 2 uA idle sink on R during write. The amplifier's inverting input moves from R
       (write) to D (read), so its pair is balanced in both phases.
     - offset at every corner, func with full-scale steps both ways
   * - 2
     - S_rd sat outside the loop, leaving D (I_B + i) x R_on below G (0.03 % NL at ss_cold).
     - NL margin
     - The sense switch S_kD senses D itself during the read.
     - nl at ss_cold, nl_stretch at tt
   * - 3
     - A 40 kOhm R_F reached 1.44 to 1.47 V at the resistor corners, where the output PMOS
       leaves saturation (about 0.4 % NL).
     - Blocks nl at ss_cold
     - R_F is 36 kOhm, and the output PMOS is sized for V_dsat of 0.15 V or less at ss_cold.
     - nl and stab_ota at ss_cold. The crossing of res high, 85 C and 1.62 V is open.
   * - 4
     - S_s could close with write low (enable rising in mid-Phi1, overlap, power-up in Phi1),
       storing a current set by the read path. Sample and write could fall on one edge.
     - Wrong held value after a phase or enable fault
     - sample needs phi1, write and enable and is blocked by phi2. write is cleared only after
       sample has fallen, and is armed only by a phi1 that rose with enable high.
     - The enable-toggle run (benches/enable_toggle.sp). The logic bench is open.
   * - 5
     - The I_B source lost its cascode through S_by at ss_cold, moving I_B by up to 240 nA
       between the phases.
     - Offset margin
     - I_B and I_dump sources with V_dsat of 0.18 V or less, S_by wide with its well on I_B.
     - ib_compliance row (bias bench, every corner)
   * - 6
     - A planted fault of a minimum read switch could escape thd_model.
     - A fault that escapes
     - Faults are slips with a miss well beyond their row, each shown to fail first.
     - Open, the faults come with the model and layout
   * - 7
     - stab_cascode at mid-scale alone could pass while the loop failed at -10 uA, and G was
       set by gmin in an operating point.
     - Stability margin
     - Loop gain at -10, 0 and +10 uA with G held from a replica diode through 1 GOhm.
     - stab_cascode at every corner
   * - 8
     - The CPU budget counted only half the whole-channel time.
     - Minor
     - 2,700 us at 4 CPU-seconds per us or better, and the rate is measured.
     - Bench run times in the README
   * - R1
     - Offset, droop, settling, function and nl_stretch ran only on the schematic core, so
       1 fF of extra coupling onto G in the layout (about 200 nA) would pass every row.
     - Blocks a true sign-off of offset
     - These rows must run with the extracted core in place of its schematic.
     - Open, the core is not drawn yet
   * - R2
     - The regulating loop was checked only in read, while in write Mc carries only the idle
       current and the second pole drops.
     - Stability margin
     - stab_cascode also runs the write configuration (K on R, Mc at I_idle, S_rd open) and
       prints the least margin of both.
     - stab_cascode at every corner
   * - R3
     - vout was called valid in reads that had no complete sample: after a long idle with
       enable low, or when enable dropped and returned within Phi1.
     - Wrong value handed to the ADC
     - vout is valid only when enable was high from before phi1 rose until phi2 rose. A cut
       sample is stored, not skipped, so the plan's "never store" claim was wrong.
     - The enable-toggle run shows the cut sample. The logic bench cases are open.
