Channel model
=============

``model/chancopier.sv`` is a real-number SystemVerilog model of the whole channel, with the
top level's ports (iin and vout are reals). It runs in Icarus (``iverilog -g2012``) and takes
its switch controls from the sequencer's own RTL, which it instantiates, so a skipped or cut
sample shows in the model as it does in the transistors. It is used where a transistor run is
too long, above all the 4096-read THD record, and by the sequencer's logic bench.

Equations
---------

The model steps every 10 ns. With m the current over 10 uA:

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Quantity
     - Rule
     - Parameters
   * - Current into the cell
     - Follows iin with tau_lag = LAG0 + LAG1 m + LAG2 m^2, the sensor's 10 pF over the cell's
       input conductance, which changes with the current
     - LAG0, LAG1, LAG2
   * - Held current on G
     - Follows the cell's current while sample is high, with tau_gate = GATE0 + GATE1 m +
       GATE2 m^2, and drifts by DROOP (A/s) while it is low
     - GATE0, GATE1, GATE2, DROOP
   * - Read target
     - vref + A0 + A1 m + A2 m^2 + A3 m^3, with m from the held current
     - A0 to A3
   * - Write target
     - vref + WRITE_LEVEL, the idle sink's current through the OTA
     - WRITE_LEVEL
   * - vout
     - Follows its target with SETTLE_TAU, clipped to the supplies
     - SETTLE_TAU

At power-up T_mem holds no current, so the held current starts at -iref, and a channel whose
enable was low since power-up reads about -20 uA, as the transistors do. While sample or write is unknown, vout is NaN, so an
unknown control is seen at the output.

Parameters
----------

The ``model`` bench (``scripts/model_bench.tcl``, a command bench of
``signoff/chancopier.toml``) takes every parameter from block runs at the same corner, never
from the whole-channel sweep that the model is compared with:

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Deck
     - Run
     - Gives
   * - ``benches/core_nl.sp``
     - The extracted core over the 21 levels, its y current read through a 0 V source into
       its own bias, sequencer and OTA
     - The held current at each level, and vout at each level as the whole channel's own
       sweep on transistors
   * - ``benches/model_ota.sp``
     - The OTA with R_F, a bench current pushed into y, swept from -11 to +11 uA, then
       stepped between +10 and -10 uA
     - The OTA's own cubic, and SETTLE_TAU from the error 0.3 and 0.6 us after each step
   * - ``benches/model_hold.sp``
     - The core as in core_nl, one normal period and a 10 us read at +10 uA
     - DROOP over 2.4 us of the read, and the idle current in write
   * - ``benches/model_input.sp``
     - The core in its write configuration, small signal at -10, 0 and +10 uA
     - tau_lag from the corner of the cell's current, tau_gate from the corner of v(g)
       without the sensor's capacitance

A0 to A3 are the cubic fit of the core's held currents passed through the OTA's cubic, and
WRITE_LEVEL is the idle current through the same cubic. The bench writes them to
``parameters.txt`` in its run folder.

The bench then fits vout of the core_nl run, which is the whole channel on transistors (the
probe in y is a 0 V source), and runs the model on the same 21 levels through
``benches/model_bench.sv``, and fits both with the measurement package.
It prints both NL figures and their difference (``nl_match_pp``, row model_nl_match). Last, the
model runs a coherent record of 4096 reads of a 9 uA sine at 21 cycles, 1025.39 Hz at 200 kS/s,
taken 2 us into each read. THD is summed over harmonics 2 to 10, folded into the first Nyquist
zone (``thd_dbc``, row thd_model).

The record's figures hold at a finer step. With the model stepping every 2 ns, THD at tt read
-82.37 dBc against -82.86 dBc at 10 ns. With every transient block deck of the bench at a fifth
of its time step (``signoff sim`` of the model bench at tt, extracted core, 2026-12-23), THD read
-82.87 dBc, the model's NL 0.00458 % against 0.00460 %, and the transistors' NL 0.00456 %
against 0.00457 %.

``make model CORNER=ss_cold`` runs the bench through ``signoff sim`` and keeps the parameters in
``build/model/ss_cold``. ``make thd CORNER=ss_cold`` then runs the record on them and prints
THD, SFDR and each harmonic, and draws the spectrum in ``build/model/ss_cold/spectrum.png``. The figures of the signoff run are in the datasheet.

Limits of the model
-------------------

The model has no slew limit and one pole of settling, so its vout early in the read is not the
transistors'. It has no noise, no mismatch and no over-range behaviour. The pin clamp, the
dump node and the supply's effect on the transfer are left out, and vdd and vss only clip vout.
