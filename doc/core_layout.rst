Core layout
===========

The core (memory cell, switches, C_mem and the regulated cascode) is drawn by
``layout/chancopier_core.tcl``, a Magic script that places the kit's device generators and
paints the wiring and the two MIM capacitors by hand. ``make build`` runs it and writes
``build/layout/chancopier_core.gds``, and ``make png`` redraws the picture below from that GDS.
The cell is 55.5 x 54.3 um (3014.6 um2, from the lvs figure of ``signoff run
signoff/chancopier_core.toml``).

.. image:: chancopier_core_layout.png

Floorplan
---------

C_mem (28 x 28 um) and C_A (20 x 20 um) fill the top half. Below them, row 1 holds the devices
that touch G or need matching: T_mem beside its dump replica in the same orientation, the sample
switch with its dummy, the amplifier pair and its loads, and the native cascode Mc. Row 2, at the
bottom, holds the switches and the pin clamp. The nets between the rows run on metal2 tracks in a
channel, and the control nets (sample, sample_n, write, write_n) stay in that channel and in the
bus along the bottom edge. write and write_n run side by side.

Every device sits inside its own generator guard ring, and a vss substrate ring surrounds the
whole core. Mc is thick-oxide and native, so it is kept 1.6 um clear of the thin-oxide rings.

Matching and the held gate
--------------------------

* T_mem and T_dump are side by side, same orientation, in one ring.
* The amplifier pair is common centroid (Mn Mp Mp Mn, each device split in two), and the loads
  follow the same order.
* S_s and its half-size dummy share one G diffusion.
* C_mem's top plate is G on metal4 and its bottom plate is vss on metal3, which shields G from
  everything below. G comes down on metal4 over that shield to T_mem, S_s and Mp, and no control
  net runs over C_mem or beside G.

1 fF from a control net to G costs about 280 nA of offset, so the coupling to G is the figure to
watch. The extraction (``signoff extract signoff/chancopier_core.toml chancopier_core``,
capacitance only) gives:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance
     - Main parts
   * - g
     - 84.0 fF
     - 80.4 fF to vss, 1.18 fF to d, 0.74 fF to the amplifier tail
   * - d
     - 22.0 fF
     - 5.4 fF to vss, 4.0 fF to iin, 3.3 fF to rs
   * - r
     - 5.9 fF
     - 2.6 fF to vss, 2.0 fF to y
   * - sample, sample_n, write, write_n to g
     - 0.173 fF
     - 0.113, 0.057, 0.002 and 0.002 fF

The sample and sample_n terms sit inside the S_s and dummy structure, between each gate's poly
and G's contacts. Note that about 65 fF of g's 80 fF to vss is not real. Magic's extraction rules
count the metal4 plate over the metal3 bottom plate across the whole MIM area, although the
capacitor's top plate lies between them at g's own potential. With the plate's metal4 cut to a
1 um strip as a trial, g to vss fell to 15.7 fF. We keep the full plate contact, so the
extracted netlist puts about 4 % more capacitance on G than the silicon has, which slightly
understates charge injection.

Schematic against extracted
---------------------------

The rows below compare the core's schematic (no wire estimates, since the drawn core carries its
own) with its extraction, both inside the whole channel with the bias, OTA and sequencer as
schematics. Both columns are ``signoff sim signoff/chancopier.toml BENCH --corner CORNER`` of
2026-12-23 on the netlists of this commit, the schematic one with ``--schematic``, under Gear at
reltol 1e-4. The extracted column draws the same fixed-seed samples as ``signoff run`` and gave
the same figures as the run of record. The datasheet (``doc/datasheet.md``) holds that run's
figures and is written from it by ``make datasheet``, so it is the reference when the two
differ. Offset is given as mean - 3 sigma and mean + 3 sigma of the 30 samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Schematic
     - Extracted
   * - offset (nA)
     - tt
     - -63.7 to 64.0
     - -85.8 to 78.6
   * - offset (nA)
     - ss_cold
     - -72.5 to 50.1
     - -92.9 to 62.8
   * - offset (nA)
     - ff_hot
     - -58.2 to 80.2
     - -82.5 to 97.1
   * - droop (nA)
     - tt
     - 0.89
     - 0.83
   * - droop (nA)
     - ss_cold
     - 0.93
     - 0.91
   * - droop (nA)
     - ff_hot
     - 1.31
     - 1.43
   * - settling (%)
     - tt
     - 0.0109
     - 0.0104
   * - settling (%)
     - ss_cold
     - 0.0117
     - 0.0113
   * - settling (%)
     - ff_hot
     - 0.0166
     - 0.0179
   * - nl (%)
     - tt
     - 0.0020
     - 0.0044
   * - nl (%)
     - ss_cold
     - 0.0021
     - 0.0071
   * - nl (%)
     - ff_hot
     - 0.0039
     - 0.0065

The drawn core widens the offset's 3 sigma by about 30 % and moves its mean by about -4 nA, and
it doubles to triples the NL, which is still 25 times under its limit. The core alone (core_nl,
the held current read into its real neighbours) is in the datasheet, from ``signoff run
signoff/chancopier_core.toml``.
