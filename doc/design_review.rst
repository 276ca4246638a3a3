Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the
plan. Each finding below is a case that failed on the plan, with its severity, the fix, and the
run that covers it. A second reading of the plan added the cases R1 to R3, and the review of the
first cut of the circuit added D1 to D8, and the gate-level run of the sequencer added D9. The
review of the signed-off channel, with its crossings, netlists and extraction, added L1 to L6,
and a trial of the make targets on a clean clone, as an integrator would run them, added C1 to
C7. The plan of the interleaved mode and the offset trim was reviewed in the same way (I1 to I5),
and the review of the repaired channel added I6 to I8 for the modes and L7, L8 and C8 for the
channel. A power-up run of the whole channel added P1. Every row is closed by the test or run
named beside it.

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
     - nl and stab_ota at ss_cold, and the crossing ff_hot_low_vdd_rc_high (res high, 85 C,
       1.62 V) of ``make crossings`` in doc/crossings.rst
   * - 4
     - S_s could close with write low (enable rising in mid-Phi1, overlap, power-up in Phi1),
       storing a current set by the read path. Sample and write could fall on one edge.
     - Wrong held value after a phase or enable fault
     - sample needs phi1, write and enable and is blocked by phi2. write is cleared only after
       sample has fallen, and is armed only by a phi1 that rose with enable high.
     - logic_bench row, on the RTL and on the synthesised cells: overlapping phases, a lone
       phi1 or phi2, enable rising and falling in mid-Phi1 and mid-Phi2, power-up inside Phi1.
       The planted fault write_early (write cleared at phi1 falling) must fail it. The
       enable-toggle run (benches/enable_toggle.sp) shows a cut sample on transistors.
   * - 5
     - The I_B source lost its cascode through S_by at ss_cold, moving I_B by up to 240 nA
       between the phases.
     - Offset margin
     - I_B and I_dump sources with V_dsat of 0.18 V or less, S_by wide with its well on I_B.
     - ib_compliance row (bias bench, every corner)
   * - 6
     - A planted fault of a minimum read switch could escape thd_model.
     - A fault that escapes
     - Faults are slips with a miss well beyond their row, each shown to fail first. C_mem's
       bottom plate left floating, the plan's candidate for thd_model, moved THD only to
       -59.2 dBc at ss_cold, and two other slips stayed under -54 dBc as well
       (doc/failures.rst). The OTA's output sink drawn a tenth of its width took its place.
     - The four [[fault]] entries: miller_missing fails ota_phase_margin, sink_narrow fails
       thd_model and write_early fails logic_bench (signoff/chancopier.toml), and
       cmem_via_dropped fails LVS (signoff/chancopier_core.toml)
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
     - offset, droop, settle, func and nl in signoff/chancopier.toml, which runs the extracted
       core in place of its schematic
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
     - logic_bench row, with a read after four periods of enable low and enable dropping and
       returning within one Phi1. The enable-toggle run shows the cut sample on transistors.
   * - D1
     - Under the default trapezoidal integration at tran 5n, D and R alternated by about 4 mV
       from step to step in the read, and at ss, 1.98 V, -40 C the sequencer's armed latch
       flipped inside one 0.4 ns step, losing the write in 6 of 9 periods.
     - Blocks function and nl at one crossing, false figures everywhere
     - Every transient runs under Gear (the [spice] options of both configurations and
       scripts/run_deck.tcl). Figures are checked once at a fifth of the time step.
     - The tran 1n runs of func and nl in doc/failures.rst, and the crossing of ss, 1.98 V,
       -40 C in doc/crossings.rst
   * - D2
     - settle judged the error against the end of its own read, so an output that never moved
       passed.
     - A stuck channel passes
     - The end of each read is also held to vref + R_F x level, with R_F from the replica.
     - settle_level row, and the stuck-output cases of tests/post.test
   * - D3
     - The fitted cubic spreads a clipped end point over its curvature: a +10 uA point 0.3 %
       of span low read 0.125 % NL and passed.
     - A clipped end passes
     - The measured points are also held to their own end-point line, at 0.19 %.
     - nl_points row, and the clipped sweep of tests/measure.test
   * - D4
     - G left memory_cell beside the control nets, and 1 fF from write_n to G moved the
       output by 284 nA at ff_hot. The dummy's sample_n also rose before sample fell.
     - Blocks offset once drawn
     - G stays inside the drawn core with T_mem, C_mem, S_s, its dummy and the pair, under
       C_mem's top plate with a vss bottom plate and no control net beside it. write and
       write_n run as a pair. sample_n is an inverter on the sample net.
     - offset row on the extracted core, and the coupling to G in the extraction
   * - D5
     - S_by's n-well sat on ib, which falls 0.36 V below y in write at ff_hot and -10 uA, so its
       drain junction was forward-biased and put 0.42 nA into D.
     - Offset and NL grow with temperature
     - The well is on y, which is at or above ib in both phases.
     - ib_compliance, offset and nl rows
   * - D6
     - Over-range input drove the pin to 2.67 V at +40 uA (the NMOS switches ran out of
       overdrive) and to -0.55 V at -40 uA, with G at -0.23 V.
     - Oxide stress and junction injection on G
     - S_wr and S_dump are transmission gates, and an NMOS clamp from vdd, its gate on vbn,
       holds the pin near ground for negative over-range.
     - over_range bench at every corner, rows over_range_pin_low, over_range_pin_high and
       over_range_recovery
   * - D7
     - The OTA's 34 um C_C was larger than the 30 um side that the kit's generator draws.
     - Cannot be drawn
     - C_C is two 24 x 24.1 um capacitors in parallel.
     - stab_ota at every corner
   * - D8
     - The documents gave vout as 0.64 to 1.36 V at every corner, D 5 mV from G in the read,
       and the first read after power-up as valid.
     - Wrong data for the integrator
     - The README gives the span at the resistor corners and the first-read exception, and
       doc/failures.rst the D to G offset measured at three corners.
     - The figures in the README and doc/failures.rst name their runs
   * - D9
     - Synthesis turned each latch with a clear and a set into a D latch whose data and gate
       both followed the clear. On the synthesised cells write rose at phi2 falling and armed
       was caught at enable rising in mid-Phi1, which restarted a sample (36 failed checks of
       the logic bench, with the RTL passing).
     - Wrong held value after an enable change
     - armed and write are set-reset latches on the kit's reset latch, placed in the RTL, with
       their data tied to the reset input.
     - logic_bench row on the synthesised cells, and flow_slack with the latches' recovery
       checks at the slow and fast corners
   * - L1
     - The note on D against G in the read gave the slow corner's figures as the fast corner's
       and the other way round, and bounded the error with T_mem's g_ds at 20 uA, where +10 uA
       puts about 30 uA through it.
     - Wrong data in a document
     - D - G and g_ds measured again at -10, 0 and +10 uA at the three signoff corners. The
       worst held-current error is 14.7 nA at ff_hot and +10 uA.
     - The table under "Regulating amplifier offset and margin" in doc/failures.rst, from the
       static read configuration of stab_cascode
   * - L2
     - The drawn core's comparison of schematic and extraction gave offsets older than the run
       of record (-76.4 to 80.9 nA against 101.6 nA at ff_hot).
     - Wrong data in a document
     - doc/core_layout.rst takes both columns from one pair of runs on one netlist and names
       them, and points to the datasheet for the run of record.
     - The datasheet generator, which writes every row from the signoff run
   * - L3
     - The sampled-noise estimate counted only T_mem's kT/C. I_B's channel noise also flows into
       the diode-connected T_mem in Phi1 and is frozen on G.
     - Sampled noise understated (10.5 nA rms by kT/C against 15.8 nA by .noise at tt)
     - The noise bench also runs .noise on the write configuration and integrates every
       source's noise on G from 100 kHz to 10 GHz, times T_mem's gm. The models' own noise
       carries each device's gamma, and I_B's share is printed on its own.
     - The noise bench (make noise) and the datasheet's noise table
   * - L4
     - Offset and over-range ran only at the three signoff corners.
     - Untested crossings
     - Both benches are in the crossings configuration, offset with its 30 samples at every
       crossing.
     - make crossings, doc/crossings.rst
   * - L5
     - The compliance bench stepped the I_B node from 0.85 V, while in Phi1 it sits at V_G,
       0.64 V at ff_hot with -10 uA.
     - ib_compliance too lenient
     - The bench sweeps the node from 0.60 V to 1.05 V and prints the largest change of I_B
       against its value at 1.05 V. The wider sweep found -24.2 nA at fs, 1.62 V, 85 C with
       the passives low, so the I_B and I_dump source devices are 144/4 and Rshift 70 um.
     - ib_compliance at every corner and crossing
   * - L6
     - The regulating loop kept 54.2 degrees at fs, 1.62 V, -40 C with the passives high, and
       48.9 degrees with them low, in the write configuration at +10 uA. S_kR (0.5/0.15) sat
       below its threshold there, and its 330 kOhm made a pole at K near the crossover.
     - Misses cascode_phase_margin at a crossing
     - S_kR and S_kD are 2/0.15, in the schematic and the drawn core.
     - cascode_phase_margin at every corner, and at the 16 skewed crossings (sf and fs at both
       supply ends, both temperature ends and both passive corners) of make crossings
   * - C1
     - make bench VDD=3.3 printed a normal result, TEMP=500 failed only inside ngspice, and an
       empty CORNER gave a bare usage line.
     - Wrong figures taken as valid
     - Supply and temperature outside the specification's ranges, and an empty, unknown or
       contradicting variable, are refused by name before the build. OUT_OF_RANGE=1 runs
       outside the ranges with a warning beside the figures.
     - tests/conditions.test (range-*, empty-*, unknown-*, corner-disagree, precheck-*)
   * - C2
     - With PDK_ROOT on an empty folder, make bench overwrote the last good run and make model
       removed build/model/tt before failing.
     - Lost results
     - The kit is checked first and named in the error. Each run is written to a fresh folder
       that replaces the last one only when it succeeds.
     - tests/conditions.test (kit-empty, kit-partial, run-kit-missing, run-fails,
       run-check-fails, run-passes, commit-replaces)
   * - C3
     - Without gnuplot, make datasheet ran 7.5 minutes of simulations before failing on the
       plots, and make thd the same.
     - Lost time
     - Every target checks its tools before its build and first simulation.
     - tests/conditions.test (tools-missing, tools-python, tools-targets)
   * - C4
     - make bench used typical passives only, so it could not reproduce a signoff corner, and
       bench and nl took other corner names than model, thd and sim.
     - Figures that disagree with signoff's
     - CORNER takes a signoff corner everywhere, loaded as signoff loads it, and for bench and
       nl also a process with VDD, TEMP and PASSIVES. make bench CORNER=ss_cold reads
       0.109418 % and 38.61 kOhm, as signoff's func at ss_cold does.
     - tests/conditions.test (corner-*, kit-lines), and make bench CORNER=ss_cold against
       signoff sim of func
   * - C5
     - make bench, make nl and make thd printed bare figures, and nl's THD of the fitted
       cubic read like the model's record.
     - Figures without their conditions
     - Each prints its process, supply, temperature, passives and source, with units. make nl
       keeps its figures in figures.txt and names the static cubic's THD as such.
     - make bench, make nl and make thd runs, tests/measure.test
   * - C6
     - make core ran on one core for about 19 minutes and printed only pass counts.
     - Slow, and silent on figures
     - make core and make crossings take JOBS for signoff's -j, and make core prints each
       configuration's rows.
     - tests/conditions.test (precheck-jobs)
   * - C7
     - The datasheet said "met on the schematic" beside extracted figures, gave flow_slack at
       tt, explained the latches' zero slack only in a script, disagreed with the crossings
       table on the source, left out the passives of the corners, reordered the faults when
       regenerated, and its plots hid the crossover, the margin, the read windows and the
       settling error, with overlapping labels and no scale on the layout picture.
     - Wrong or unreadable data for the integrator
     - The generator and the plots were mended item by item, and the output is byte-stable.
     - tests/datasheet.test and tests/plots.test, and two runs of make datasheet giving the
       same files
   * - I1
     - A writing copier's y parked at vdd leaves S_by (lvt, gate on write, well on y) at zero
       gate drive with 1.26 V across it, leaking 2.7 uA into I_B at ff_hot, and the open S_out
       another 0.4 uA into Y.
     - Blocks offset and function
     - S_park is a transmission gate to vpark, a local copy of vref, never to vdd.
     - offset, function and offset_b with its 30 samples at ff_hot with both copiers present;
       steer_out_leakage
   * - I2
     - The pin floated in the interleaved mode whenever neither copier wrote (enable rising
       just after phi2, overlapping phases, power-up).
     - Reliability of the pin
     - S_in_a is not S_in_b, built as a make-before-break chain of in_a, in_b and pd in the
       sequencer, so the pin is always on a copier or on the dump replica.
     - logic_bench (pin never floating, overlap of 5 ns at most, in both modes and in every
       power-up case); over_range in the single mode, the interleaved mode and cal
   * - I3
     - Trim registers taken only at the start of a write stayed unknown after power-up with
       enable low.
     - Blocks logic_reset
     - Each register follows its input while enable is low or its copier writes, and holds
       during the read.
     - logic_reset (every output, the 14 code bits among them); logic_bench cases that change
       a code in mid-read, in the write and with enable low
   * - I4
     - Six offset-binary bits left a window of 4.84 to 5.00 nA for the unit current.
     - Likely misses trim_step or trim_range
     - Seven bits with code 64 for zero. The unit is the DAC's own reference over 64, about
       3.4 nA.
     - trim_step, trim_range and trim_dnl at every corner
   * - I5
     - The trim search needs 5,000 to 9,000 us of whole-channel time, and each ngspice process
       costs about 6 CPU-s to start.
     - CPU budget
     - Each sample's search runs in one ngspice process and in one transient, which pauses at
       each copier's read while the bench decides that bit and alters the code sources, then
       resumes. A process costs about 20 CPU-s to start with both copiers (the kit's models for
       820 devices). CI runs every row of the modes at every corner, offset_b, offset_trimmed
       and interleave_spur with their 30 samples
     - trim, with its run time and CI's wall time in the README
   * - I6
     - A unit of 2.4 to 5 nA cannot be mirrored from vbp, since it needs L of 47 to 100 um at
       W 0.42 while the kit's models end at 20 um.
     - Blocks the trim rows
     - The DAC's units, each four 0.42/20 devices in series, take their gate line from a buffer
       in the bias that copies a replica of a unit at 0.22 uA.
     - trim_dac at every corner, with the replica's current printed (trim_reference_na)
   * - I7
     - S_out carries the read current, so I_B's node in the read rises by its drop, beyond the
       0.60 to 1.05 V that ib_compliance covered.
     - Offset and NL margin
     - S_out's PMOS is 10/0.35 lvt (at most 1.55 kOhm at 10 uA at the signoff corners), and
       ib_compliance sweeps up to 1.10 V.
     - steer_out_resistance at every corner and at the crossings; ib_compliance to 1.10 V;
       over_range in both modes
   * - I8
     - Every bench drove vref from an ideal source, so the parked copier's load steps on vref
       could not show.
     - Offset and the fs/2 tone
     - Every bench drives vref through 1 kOhm, the largest source resistance the datasheet
       allows. vpark is a follower in the bias, so vref carries only gates.
     - every whole-channel bench (benches/fixture/channel.sp, static.sp, core_probe.sp);
       stab_vpark (vpark_phase_margin, vpark_error)
   * - L7
     - The bias's reference cascode sat 114 mV in triode at ff, 1.62 V, 85 C, passives high,
       and the NMOS input devices within 6 mV of the triode edge when hot, since resistor
       drops set the level shifts.
     - Margin
     - Triode replica stacks set both level shifts, so they track V_dsat. The reference is a
       plain diode, because a cascoded lvt diode leaves only 34 mV for two margins at fs,
       1.62 V, 85 C.
     - bias_headroom (30 mV or more over the bias's devices) at every corner and in make
       crossings
   * - L8
     - The settling figure at ff_hot was mostly the droop over the rest of an 8 us read.
     - Document
     - The settle bench carries each read's final value back to its 2 us point along the
       droop of the read's last 3 us.
     - settle (rise_droop_uv and fall_droop_uv printed beside error_pct)
   * - C8
     - make sim wrote into signoff's default run folder, so two runs of one bench at two
       corners overwrote each other.
     - Lost results
     - make sim runs in build/sim/BENCH_CORNER.
     - tests/make_sim.test
   * - P1
     - The trim lines, 22 pF slewed by 0.22 uA, settled 113 to 120 us after power-up.
     - Wrong reads
     - A buffered replica drives each line, and the reference units feed the sink.
     - startup (bias_startup, trim_startup), stab_trim
