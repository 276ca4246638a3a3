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

Steering block
--------------

Each copier's steering switches are drawn by ``layout/chancopier_steer.tcl``, 18.3 x 14.9 um
(272.4 um2, 50.2 fF of extracted wiring, from the signoff run of signoff/chancopier_steer.toml on
2026-12-23). One row holds the switches, each transmission gate's nfet and pfet side by side,
with S_out and S_park together under y. The signal tracks (iin, y and dump nearest the row, then
pin, out and vpark, then vdd) run on metal3 above the row, and the control buses run below it,
with in and write nearest the row and cal, cal_n and clamp furthest off. No control wire crosses
iin or y. The inverters, the clamp's gate switch and its pull-down sit in a row at the bottom.

.. image:: chancopier_steer_layout.png

The coupling that reaches iin and y comes from the switches' own gates beside their drains, so
the layout cannot take it away. A vss shield between the buses and the row moved these figures
by less than 0.001 fF and was left out. In fF, from ``signoff extract`` of the same layout:

.. list-table::
   :header-rows: 1

   * - Control net
     - To y
     - To iin
   * - write
     - 0.482
     - 0
   * - write_n
     - 0.230
     - 0.002
   * - in
     - 0
     - 0.235
   * - in_n
     - 0
     - 0.357
   * - cal, cal_n
     - 0
     - 0
   * - clamp
     - 0
     - 0.001

Trim DAC
--------

Each copier's trim DAC is drawn by ``layout/chancopier_trim.tcl``, 290.2 x 127.8 um (37,085 um2,
from the lvs figure of the signoff run of signoff/chancopier_trim.toml on 2026-12-24). Its unit is
a stack of four 0.42/20 pfets, so the 207 stacks of the seven bits (127), the reference that
feeds the sink (64) and the spares (16) fill most of the area. Each stack is one kit cell with
four series fingers, placed again for every stack in 3 columns of 69 rows. Every stack's gate is
on the reference line, which the bias drives.

.. image:: chancopier_trim_layout.png

* The array is common centroid: bit 0 sits at the centre, and every other group fills pairs of
  places mirrored through the centre, so each group's centroid is the array's and each group
  spreads over the rows like the whole array.
* Dummy rows run above and below the array, and each row ends in a dummy finger on both sides.
  Every dummy's strips and gate go to vdd.
* Each group's strips join its own vertical metal2 bus, and the buses of the three columns meet
  on metal3, so the nodes between the series fingers are shared by the group as in the
  schematic. The gate buses have a metal3 row of their own, which carries the reference port,
  and the spares' outputs join the vdd buses.
* One n-tap ring surrounds the array, with five n-tap rows across it placed symmetrically about
  the centre row, since every p-diffusion must lie within 15 um of an n-tap.
* The seven switch pairs sit under the middle column. The code lines run on metal3 between the
  array and the switches, with the inverters under the first column, far from y. y runs on
  metal3 below the switches and reaches the sink's drains in about 11 um.
* The reference group's output runs down the middle column to the sink mirror, six rows of
  1/20 nfet stacks (dummy, sink, diode, diode, sink, dummy) in their own p-tap ring.

Magic extracts every finger as its own transistor, 1,046 in all with 174 dummies. Simulated as
extracted, the DAC's own bench ran 14 times slower than the schematic (468 against 33 CPU-s at
tt, ``signoff sim`` on 2026-12-23, with the DAC as drawn then), and the channel holds two DACs.
``scripts/merge_parallel.tcl`` therefore merges the transistors of equal model, size, gate and
bulk between the same two nodes into one line each (74 lines), with their junction areas averaged
and every extracted capacitance kept, and every configuration simulates that netlist
(``extracted`` of the cell). The reference line carries 4.9 pF of extracted wiring besides the
gates, and the sink's gate line 0.35 pF (sums of the capacitances that Magic extracted on each
net, 2026-12-24).

The load that the DAC puts on y at code 64 is 139 fF extracted (``trim_y_cap_ff`` of trim_dac at
tt in the signoff run of signoff/chancopier.toml on 2026-12-24, 137 to 139 fF over the corners).
Most of it is the bus of bit 6, which the closed switch puts onto y and which spans the whole
array over the gates. Every row of the channel holds with it (the same run). Moving the switched
buses up to metal3 would lower it and was not tried.
