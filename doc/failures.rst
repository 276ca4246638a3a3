Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Every figure here is
from the schematic netlists, simulated with ``signoff sim`` at the corner named, by the bench
given in brackets after the entry's title, unless the entry says otherwise. The bias and OTA
figures come from their block benches, ``benches/bias_compliance.sp`` and
``benches/ota_block.sp``.

Trapezoidal integration ringing
-------------------------------
(func and nl, plain ngspice through ``scripts/run_deck.tcl``, typical resistors and capacitors)

Under ngspice's default trapezoidal rule at tran 5n, D and R alternated by about 4 mV from one
time step to the next during the read, and vout zigzagged with them. At ss, 1.98 V and -40 C the
sequencer's armed latch (a dlxtn_1) also fell to 0 as it closed on the phi1 edge, inside one
0.4 ns step, so the write was lost in 6 of 9 periods. Every transient now runs with
``method=gear``. To check that the figures no longer depend on the step, func and nl were run
again at tran 1n, a fifth of the bench step:

.. list-table::
   :header-rows: 1

   * - Bench
     - Point
     - tran 5n
     - tran 1n
   * - func, hold_error_pct
     - tt, 1.8 V, 27 C
     - 0.038739 %
     - 0.038739 %
   * - func, hold_error_pct
     - ss, 1.98 V, -40 C
     - 0.073048 %
     - 0.073342 %
   * - nl, nl_pct
     - tt, 1.8 V, 27 C
     - 0.002148 %
     - 0.001764 %
   * - nl, nl_pct
     - ss, 1.98 V, -40 C
     - 0.002726 %
     - 0.002407 %

The figures move by at most 0.0004 percentage points, against limits of 1 % and 0.19 %.

The same check was made again once the core was drawn and every run moved to reltol 1e-4 (see
the next entry), with ``signoff sim`` on the extracted core and a copy of each deck at tran 1n:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - tran 5n
     - tran 1n
   * - func, hold_error_pct
     - tt
     - 0.035962 %
     - 0.035962 %
   * - func, hold_error_pct
     - ss_cold
     - 0.10592 %
     - 0.10592 %
   * - func, hold_error_pct
     - ff_hot
     - 0.087946 %
     - 0.087930 %
   * - nl, nl_pct
     - tt
     - 0.004569 %
     - 0.004561 %
   * - nl, nl_pct
     - ss_cold
     - 0.007156 %
     - 0.007128 %
   * - nl, nl_pct
     - ff_hot
     - 0.006720 %
     - 0.006648 %

Sequencer latch flipped at the default tolerance
------------------------------------------------
(core_nl at ff_hot on the extracted core, through a scratch configuration)

With the extracted core in place, the sequencer's armed latch fell from 1.98 V to 0.08 V within
one time step as phi1 rose, on most edges from the eleventh period on, although its D input had
been steady for 100 ns. Five samples in a row were skipped and core_nl read 18.7 % at tran 5n
and 20.0 % at tran 1n, so a smaller step alone did not help. The latch holds at reltol 1e-4 and
1e-5, where core_nl reads 0.00182 % and 0.00185 %, so the flip is the solver settling a bistable into its other
state under ngspice's default reltol of 1e-3, not the circuit. Every configuration and
``scripts/run_deck.tcl`` now run at reltol 1e-4, which also suits a channel judged to 0.1 % of
span. It costs about twice the simulation time.

Second C_C capacitor left open
------------------------------
(plain ngspice of func at ss, 1.98 V, -40 C)

When C_C was split into two capacitors to fit the kit's 30 um side, the second one was placed
without its two wires, so the netlist joined it to two new nets and the OTA ran with half its
Miller capacitance. The operating point reported a singular matrix at ``xota.net1``, every AC analysis aborted,
and the start-up transient stopped on a time step too small. The wires
are drawn, and ``make build`` now fails on any net that xschem had to name itself.

Sensor pin outside the rails at over-range
------------------------------------------
(over_range at every corner)

At ss_cold and +40 uA the NMOS switches between the pin and D or the dump node had no
overdrive left, and the pin rose to 2.67 V, past the switches' 1.8 V oxide. At -40 uA nothing
could source the current, so the pin fell to -0.55 V and G, through the closed S_s, to -0.23 V.
S_wr and S_dump now have PMOS halves, and an NMOS clamp from vdd with its gate on vbn sources the
current once the pin falls below about 0.2 V.

S_by's well forward-biased in write
-----------------------------------
(review of the first cut, ff_hot at -10 uA)

With its n-well on ib, S_by's drain junction at y sat 0.36 V forward in every write, because ib
follows D down to 0.64 V while y stays at vref. It put 0.42 nA into D, which would grow about
sevenfold every 60 mV. The well is now on y.

Sequencer order lost in synthesis
---------------------------------
(Yosys netlist, read by hand)

The first netlist cleared write on the same edge that dropped sample. The ``~sample`` term of
the clear is logically redundant, because sample is already low whenever phi2 is high or enable
is low, so ABC removed it and the flip-flop's reset came straight from ``enable & ~phi2``. The
gate that makes sample is now a module of its own with ``keep_hierarchy``, so the clear has to
wait for the real sample net.

Bias copy short of its current
------------------------------
(bias_compliance)

An NMOS copy of W=4 beside the 8/2 input carried 9.0 uA instead of 10 uA because of the kit's
narrow-width effect, and I_B came out at 18.0 uA at ss_cold. The copy is now W=4.25, which puts
I_B within 3 % of 20 uA at every corner.

PMOS cascode gate from the reference branch
-------------------------------------------
(bias_compliance)

A resistor in the PMOS reference branch that set the cascode gate left the NMOS copy's cascode
no room at 1.62 V, and its fixed drop left the source devices at the edge of saturation at
ff_hot (I_B moved 28 nA between 0.85 V and 1.05 V). The cascode gate now comes from its own
5 uA branch.

Cascode gate diode too narrow
-----------------------------
(bias_compliance, plain ngspice at the crossing)

A 0.8/2 diode for the PMOS cascode gate let the source devices' V_SD grow with temperature, to
0.43 V at ff, 1.62 V and 85 C, which pushed the output cascode into triode at 1.05 V (-31 nA).
The diode now matches one cascode finger, with an 80 um resistor in series, and the sources sit
at 0.35 to 0.37 V at every corner.

I_B source output conductance
-----------------------------
(bias_compliance)

With L=2 sources the I_B step between 0.85 V and 1.05 V was -13.7 nA at ss_cold and -28 nA at
ff_hot. L=4 sources under L=3 cascodes bring it to -2 to -3 nA.

Reset flip-flop storing the wrong value
---------------------------------------
(func at ff_hot, offset at tt, both first under trapezoidal integration, then again under Gear)

write was first a sky130_fd_sc_hd__dfrtp_1 clocked by phi1 with its reset from the clear. After
every reset its master holds a node charged to vdd, which shares charge onto the master's
storage node when the next phi1 edge arrives with D high. In ngspice the master flipped on some
of these edges, at ff_hot on the second sample and at tt in 2 of 30 mismatch samples, so a whole
sample was skipped and the offset run read -20 uA. The sequencer is now two latches (armed,
captured while phi1 is low, and write, set while phi1 is high), so no edge waits on a reset.

We ran the flip-flop sequencer again under Gear, with the rest of the channel as it is now
(``signoff sim`` on a scratch copy, schematic). func at ff_hot still skipped the second sample
(it held +10 uA where -10 uA was written, 99.99 % error), so that failure is the circuit's own.
The 30 mismatch samples of offset at tt all stored correctly under Gear (-77 to +50 nA), so the
two failing samples at tt came from the trapezoidal integrator.

Sequencer latches racing in the gate-level netlist
--------------------------------------------------
(logic bench on the synthesised cells, Icarus with the kit's functional cell models at zero delay)

Yosys maps an RTL latch with a clear and a set to a D latch whose gate opens for either and
whose data is the inverse of the clear. When the clear falls with the set low, the data rises on
the same edge as the gate closes. The logic bench on that netlist counted 36 failed checks:
write rose at phi2 falling, 100 ns before phi1, and armed was caught at enable rising in
mid-Phi1, which restarted one sample and changed two held reads. The RTL alone passed. armed and
write are now set-reset latches, each a sky130_fd_sc_hd__dlrtp_1 placed in the RTL under
``SYNTHESIS``, with its data tied to its reset input, so no edge moves data and gate together.
The logic bench runs the RTL and the synthesised cells, and both pass.

Power-up state in the over-range figure
--------------------------------------
(over_range at ff_hot)

With the set-reset latches, the operating point at t = 0 came out with write high and S_s open,
so I_B lifted the idle pin to 1.67 V and over_range_pin_high read -0.31 V, where the +40 uA
sample itself peaks at -1.13 V. The pin figures are now taken from the first over-range level
on, and read -1.13 V again. A channel that powers up this way stays within the rails, and its
first read is not valid in any case.

Signal switches short of overdrive at ss_cold
---------------------------------------------
(func at ss_cold)

With S_wr, S_dump and S_bd at W=2 to 4 um and S_rd at W=4 um, the lvt switches had only about
0.1 V of overdrive at ss_cold with their sources near 0.8 V. At +10 uA the read path ran out of
room (A railed at 1.53 V, Mc in triode, S_rd dropping 0.21 V), the held output lost 0.4 uA and
the sensor pin rose to 1.55 V in Phi1. S_wr, S_dump and S_bd are now 10 um and S_rd 16 um, which
keeps R under Y by more than Mc's V_dsat at 30 uA.

OTA phase margin at ff_hot, -10 uA
----------------------------------
(ota_block)

The first OTA had 49 degrees at ff_hot with -10 uA, where the output PMOS carries its bias less
10 uA and the R_F pole with y's capacitance costs about 16 degrees. The sink went to 35 uA, the
nulling resistor to 15 kOhm (a left-half-plane zero) and C_F to 1.2 pF.

OTA systematic offset
---------------------
(ota_block)

Long mirror loads (16/6) sat 0.17 V above the output PMOS's V_SG and gave 1.2 mV of systematic
offset at ff_hot. The loads are now 32/4, whose V_SG matches the 56/1 output device within 4 mV
at every corner.

OTA random offset
-----------------
(an operating-point mismatch run of the OTA, 300 samples, not kept)

An input pair in strong inversion (12/10) gave an offset sigma of 1.23 mV, mostly from the
mirror. A larger pair in weaker inversion (32/4) with a 2.3 pF C_C to hold the crossover brings
it to about 0.85 mV.

OTA linearity against loop gain
-------------------------------
(ota_block)

The second stage drives R_F directly, so the gain that the input current sees is the loop gain
divided by 1 + Z_out/R_F, 57.8 dB against 73.6 dB from Tian's method at ff_hot. The OTA bench
measures linearity directly rather than inferring it from the loop gain.

Start-up judged through phase-edge glitches
-------------------------------------------
(startup at tt)

With enable high during power-up, every phase edge kicks the bias lines by up to 7 mV, so a
1 mV settling band was left for the last time near the end of the run (17.7 us). The lines are
settled by 2 us. The start-up bench now holds enable low through power-up, as the MCU does.

Regulating amplifier offset and margin
--------------------------------------
(plain ngspice of func at tt with extra saves, stab_cascode at every corner)

With a 4/1 pair and 4/1 loads the regulating amplifier had about 13 mV of systematic offset,
so D stepped 13 mV at phi2 rising and sat that far from G through the read. A longer pair (8/2)
with 4/3 loads cut the step to about 5 mV but put the mirror pole close to the crossover, and
the write-phase margin fell to 35 degrees at ss_cold, where Mc carries only the idle current.
The loads are now 4/2 and C_A is 0.8 pF, which gives at least 70 degrees in both phases.

The 5 mV figure above was the step at tt. Over the corners the settled read leaves D further from
G. The static read configuration of stab_cascode (G held by the fixture, extracted core, operating
point only, ``signoff sim`` of 2026-12-23) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - D - G at -10 / 0 / +10 uA
     - g_ds of T_mem at -10 / +10 uA
     - Held-current error at -10 / +10 uA
   * - tt
     - 6.5 / 5.2 / 4.4 mV
     - 0.74 / 1.60 uS
     - 4.8 / 7.0 nA
   * - ss_cold
     - 0.66 / -0.51 / -1.58 mV
     - 0.83 / 1.76 uS
     - 0.5 / -2.8 nA
   * - ff_hot
     - 12.2 / 10.6 / 9.6 mV
     - 0.68 / 1.53 uS
     - 8.3 / 14.7 nA

T_mem carries I_B + i, so 28 to 30 uA at +10 uA, and its g_ds there is about twice the 0.7 to
0.8 uS at -10 uA. The error is D - G times g_ds at each end. It is at most 14.7 nA at ff_hot,
where most of it is offset, and the 6.4 nA between the two ends there is a gain error of 0.03 %
of the span.

Sense switch at its threshold at fs, 1.62 V, -40 C
--------------------------------------------------
(stab_cascode at the skewed crossings of ``make crossings``, extracted core)

The regulating loop kept 48.9 degrees in the write configuration at +10 uA, at fs, 1.62 V and
-40 C with the passives low, and 54.2 degrees with them high, under the 55 degrees of its row.
The write phase at +10 uA puts G, and so R, at 0.82 V. S_kR, the 0.5/0.15 lvt switch that
carries R to the amplifier's input K, then had 0.80 V of gate drive against a threshold of
0.88 V. The kit's fs corner has the slow NMOS, and a narrow lvt device there has its threshold
raised further by the narrow channel and the 0.82 V of back bias. It was in weak inversion, with g_ds of 3 uS, and its
330 kOhm with the 80 fF at K (the 8/2 input device's gate) made a pole at about 6 MHz, next to
the loop's 5.7 MHz crossover. Adding capacitance at R, Y or the I_B node, removing the sensor's
10 pF, or doubling the idle sink each moved the margin by 2 degrees at most. Widening S_kR alone
to 2 um gave 74.7 degrees.

S_kR and S_kD are now 2/0.15. The wider device has a threshold of 0.83 V there, and its g_ds at
the same point is 43 uS, so the pole at K moves to about 80 MHz. Both switches still carry no
current. The least margin over the 23 crossings is 74.4 degrees (fs, 1.62 V,
-40 C, passives low), and at the signoff corners it went from 69.6 to 78.3 degrees. The larger
switches add junction and overlap capacitance only to K, D and R, none of which holds the
sample. The drawn core follows the schematic. With the new switches and the bias of the entry on
the I_B source below, func and nl at a fifth of their time step (tran 1n, ``signoff sim`` of a
scratch copy, extracted core) read 0.043322 / 0.10942 / 0.070146 % and 0.004367 / 0.007173 /
0.006404 % at tt / ss_cold / ff_hot, against 0.043460 / 0.10942 / 0.070100 % and 0.004395 /
0.007123 / 0.006477 % at tran 5n in the signoff run.

OTA loop gain at 1.62 V, 85 C with res high
-------------------------------------------
(ota_block at ff_hot_low_vdd_rc_high, make crossings)

R_F reads 43.6 kOhm at res high and 85 C, so full scale puts the output at 1.44 V and leaves the
56/1 output PMOS 0.18 V against a V_dsat of 0.22 V. Its g_ds rose to 105 uS against a g_m of
341 uS, the second stage gave 10 dB, and the DC loop gain fell to 52.4 dB, under the 60 dB that
the error budget gives the OTA. A wider output device alone was not enough. The lvt PMOS keeps a
high g_ds at 0.18 V whatever its size (59 uS at 168/1), and a wider device has a lower V_SG,
which is all the voltage that the mirror loads get. With 168/1 and matched 64/3 loads the first
stage lost 2.6 dB, and the loop gain reached only 58.6 dB.
Mout is now 168/1 and the loads 150/6, whose V_SG still matches Mout at 35 uA. The second stage
gives 19 dB there and the first 42 dB, for 61.2 dB. The loads put a pole of 1.6 to 2.6 MHz at the
mirror node, so the OTA margin at ff_hot went from 71.0 to 65.7 degrees (stab_ota).

I_B cascode in triode at 1.62 V, 85 C with res high
---------------------------------------------------
(bias at ff_hot_low_vdd_rc_high, make crossings)

The 80 um cascode-gate resistor dropped 0.55 V at res high and 85 C, against 0.43 to 0.44 V at
the signoff corners, because there the resistor corner and the temperature offset each other. The
I_B sources then sat at 0.44 V, which left the cascode 0.13 V at 1.05 V, under its V_dsat of
0.17 V, and I_B moved by -20.02 nA, outside the ±20 nA row. The resistor is now 64 um. The sources
sit at 0.22 to 0.37 V at every corner, the cascode keeps 0.20 V, and the worst step is -10.0 nA
at that crossing and -4.4 nA at ff_hot.

I_B source near triode at fs, 1.62 V, 85 C with res low
------------------------------------------------------
(bias at the skewed crossings of ``make crossings``)

Once the compliance bench swept the I_B node from 0.60 V rather than from 0.85 V, I_B moved by
-24.2 nA at fs, 1.62 V, 85 C with the passives low, outside the ±20 nA row. The low resistors
shift the cascode gate least, so the 96/4 source device kept 0.277 V against a V_dsat of
0.220 V (its V_dsat grows with temperature), and its g_ds of 9.1 uS cut the cascode's output resistance to about
10 MOhm near 1.05 V. More shift alone (Rshift 72 um) gave -18.0 nA there but took the room from
the cascode at res high (-15.2 nA at ff, 1.62 V, 85 C). The source devices of I_B and I_dump are
now 144/4 and the reference's 72/4, so the ratio and the currents are unchanged and V_dsat falls
to 0.185 V, and Rshift is 70 um. The source device then keeps 0.11 V over V_dsat at that
crossing, and the worst change over the 23 crossings is -13.6 nA. At res high, 85 C and 1.62 V
the cascode keeps only about 10 mV over its V_dsat at 1.05 V (-12.3 nA), which is the other end
of the same budget. Start-up at ss_cold went from 2.02 to 2.09 us with the larger gate line.

C_mem's bottom plate left floating does not fail thd_model
----------------------------------------------------------
(core_nl on the extracted core of a patched copy of ``layout/chancopier_core.tcl``, at tt,
ss_cold and ff_hot, and the model bench at tt)

The plan's fault for thd_model was C_mem's bottom plate left floating. With the stacks that tie
the plate to the guard ring removed, the core still copied the input, and the core's own cubic
gave these figures, where the THD is that of a 9 uA sine from a2 and a3:

.. list-table::
   :header-rows: 1

   * - Slip
     - NL tt / ss_cold / ff_hot
     - THD at ss_cold, the worst corner
   * - C_mem's bottom plate floating
     - 0.050 / 0.123 / 0.036 %
     - -59.2 dBc
   * - Mc drawn as nfet_01v8, not the native device
     - 0.052 / 0.061 / 0.001 %
     - -65.7 dBc
   * - S_s drawn without its lvt implant
     - 0.0005 / 0.107 / 0.0005 %
     - -60.8 dBc

G then holds only T_mem's gate, its wiring and C_mem in series with the floating plate's own
capacitance. The charge that S_s leaves on G grows several times over, but most of it does not
depend on the signal, and the regulated drain keeps the read path linear, so none of these
slips reaches -54 dBc. The second and third slips were tried as the next candidates and fell
short in the same way, although the native-device slip fails core_held at ss_cold (2.14 %).

The fault that thd_model catches is therefore the OTA's output sink (Msink, 14/2 on vbn) drawn
1.4 um wide, a decimal slip in its width (``tests/faults/sink_narrow.patch``). It sinks 3.5 uA
in place of 35 uA, so vout cannot follow a read below about -3.5 uA and the negative half of the
sine is clipped. The model bench read thd_model at -3.57 dBc at tt with it, and the model's NL at
32.7 % against the transistors' 72.1 %.

Sensor pin driven above the supply at ss_cold
---------------------------------------------
(over_range, signoff sim at ss_cold)

The first steering block had S_in and S_pd as NMOS switches alone. At ss_cold, +40 uA of
over-range lifts the copier's D to about 0.9 V, where a 1.62 V gate leaves the lvt NMOS too
little drive for 40 uA, so the sensor's 10 pF charged until the switch carried it. The pin
reached 3.54 V in the single mode, 3.49 V interleaved and 2.54 V in cal, 1.92 V above vdd against
the 0.3 V that over_range_pin_high allows. Both are transmission gates now, each PMOS half
(10/0.35 and 5/0.35 lvt, n-well on vdd) driven by a local inverter, and the pin stays 0.53 V
below vdd at ss_cold in every mode.

A floating node in the loop-gain fixture
----------------------------------------
(stab_ota, plain ngspice at tt)

The shared fixture of the loop-gain benches carried a wire estimate on vout, but stab_ota breaks
the OTA's loop between out and fb and has no vout. The capacitor alone made vout a floating node,
the operating point failed with a singular matrix, and ngspice fell back to a transient one
without an error. G then sat at -0.29 V, so T_mem was off, and the margin read 63.1 deg at every
signal level against 75.2 deg before. The estimate was removed from the fixture, and the margins
again change with the level (72.6, 77.1 and 79.7 deg at -10, 0 and +10 uA at tt).

A string test that compared vectors
-----------------------------------
(over_range, plain ngspice at tt)

The first over-range deck looped over the modes by name and tested ``if $mode eq interleaved``.
ngspice evaluates both sides of ``eq`` as expressions, and the deck's pattern sources had nodes
named single and interleaved, so the test compared two waveforms and took the interleaved branch
in the single mode. The recovery figure read 150 %. The loop now runs over the numbers 0, 1 and 2,
and the pattern nodes have names of their own.

Whole-channel runs four times slower with the modes
---------------------------------------------------
(func, plain ngspice on signoff's deck at tt)

With both copiers, the steering, the trim DACs, the new bias and the larger sequencer, the
channel grew to 4,389 circuit equations, and func took 78 s of CPU time against about 15 s
before. The sequencer's 14 code latches are 1,368 of those equations and the two trim DACs 816.
The transient ran at the 5 ns print step throughout (12,554 time points for 45 us). Two changes
that leave the circuit alone brought it to 5,021 time points and 41.5 s: ngspice's KLU solver,
and a largest time step of 50 ns in every transient, so that quiet stretches take longer steps
while the phase edges still set break points. Both times were taken while other runs shared the
machine. hold_error_pct read 0.03762865 % in every run. The noise bench
switches back to the default solver, because ngspice has no noise analysis under KLU.

The figures were checked at a fifth of that step (tran 1n, largest step 10 ns) against a
signoff run of signoff/chancopier.toml on 2026-12-23 (largest step 50 ns), with the extracted
core and the other blocks as schematics. That run came before S_in became a transmission gate
and before the largest step went to 100 ns:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 50 ns / 10 ns
     - ss_cold, 50 ns / 10 ns
     - ff_hot, 50 ns / 10 ns
   * - func, hold_error_pct (%)
     - 0.03763 / 0.03749
     - 0.1011 / 0.1009
     - 0.06789 / 0.06809
   * - nl, nl_pct (%)
     - 0.004643 / 0.004624
     - 0.006892 / 0.007018
     - 0.007216 / 0.007215
   * - settle, error_pct (%)
     - 0.0002359 / 1.991e-05
     - 0.0003928 / 0.000279
     - 0.0001734 / 8.467e-05
   * - func_interleaved, hold_error_pct (%)
     - 0.03666 / 0.03666
     - 0.09893 / 0.09854
     - 0.0678 / 0.06804
   * - nl_interleaved, nl_pct (%)
     - 0.003482 / 0.003468
     - 0.006112 / 0.006241
     - 0.005469 / 0.005482
   * - settle_interleaved, error_pct (%)
     - 0.003402 / 0.003138
     - 0.00237 / 0.002214
     - 0.005674 / 0.005491
   * - droop, droop_na (nA)
     - 
     - 
     - 1.434 / 1.403
   * - trim, offset_a_na and offset_b_na (nA), nominal sample
     - -5.865, -5.773 / -5.848, -5.765
     - 
     - 

The settling figures sit below 0.006 %, where the two steps differ by a few thousandths of a
percentage point against a limit of 0.1 %, and every other figure moves by under 2 %. The trim
search found codes 65 and 65 at both steps.

The largest step is now 100 ns, and the netlists are the final ones. At tt the check was made
again at a fifth of it (tran 1n, largest step 20 ns, ``signoff sim`` of a copy of the benches,
nominal sample), against the fresh-clone CI run of 2026-12-23 at 310c191 (the trim search against
a ``signoff sim`` of the same deck at 100 ns). The corners were not run again at the fifth step.

.. list-table::
   :header-rows: 1

   * - Figure, tt
     - 100 ns
     - 20 ns
   * - func, hold_error_pct (%)
     - 0.03749
     - 0.03749
   * - func_interleaved, hold_error_pct (%)
     - 0.03666
     - 0.03666
   * - nl_interleaved, nl_pct (%)
     - 0.003483
     - 0.003469
   * - settle_interleaved, error_pct (%)
     - 0.003346
     - 0.003388
   * - settle_interleaved, final_error_pct (%)
     - 0.03568
     - 0.03569
   * - trim, offset_a_na and offset_b_na (nA), search in one transient
     - -5.362, -5.407
     - -5.360, -5.415

Trim DAC zero from the sink's drain voltage
-------------------------------------------
(trim_dac, with an ideal 0.22 uA reference)

The DAC centres code 64 with a fixed NMOS sink of 64 units from y. Its reference diode sits at its
own V_GS (about 0.65 V) while the sink sits at y (1.0 V), and a stack of two 2/20 devices
conducts about 1 % more per volt, so code 64 put -2.3 nA into y. A stack of four 2/20 devices
halves that to -1.1 nA at every corner.

Operating point fallback in the trim DAC bench
----------------------------------------------
(trim_dac)

The DAC's reference line carries about 22 pF of gates and settles in about 100 us from a cold
start. When an operating point fails, ngspice quietly runs a 10 us transient and hands its end
back as the operating point, which would leave that line unsettled and the figures wrong, and a
test deck rated such a figure as met. The bench turns the fallback off (``optran 1 1 1 0 0 0``),
so a failed point stops the run, and it prints no figure unless all 128 codes were swept.

Bias devices that did not scale with width
------------------------------------------
(bias, signoff sim at every corner and crossing)

The kit's threshold depends on the total width (a 0.035 x 7 / W term), and its bins are chosen
by width, so devices of W 1, 2, 4 and 8 um do not scale as their W/L says. A W 1 copy of a
W 8 diode varied from 0.65 to 0.90 of its ratio over the corners. Matched devices now share W, L
and nf, ratios are set by stacks and copies, and vbn has a generator of its own at the width of
its copies.

Cascoded reference diode without room
-------------------------------------
(bias, crossing fs_hot_low_vdd)

With level shifts that track V_dsat, a cascoded lvt reference diode at fs, 1.62 V and 85 C has
V_SG less the two V_dsat of 0.39 - 0.19 - 0.17 = 34 mV for both devices' margins, and
Mref_cascode stayed 0 to 2 mV short of 30 mV whatever the replica level. Mref is a plain diode
now. I_B's ratio moves by about 1 %, which cancels in each copier.

I_B's compliance up to 1.10 V
-----------------------------
(bias, crossing fs_hot_low_vdd)

When the sweep was raised to 1.10 V for the steering switch in series, the replica-biased I_B
source sat near its V_dsat there, its g_ds rose from 2.3 to 14 uS, and ib_delta_na reached
-28 nA. The sources are now 216/6 and the cascodes 192/4, the same W/L at longer L, and the
worst over the crossings is -12.3 nA.

Copier B's bias leaking and disturbing copier A
-----------------------------------------------
(bias, scratch transients at the signoff corners and seven crossings)

Three faults were met while B's bias learned to switch off. Off, B's lvt cascode with its gate at
vdd and its source just below still leaked 12 to 42 nA at 85 C. Its source is now pulled to
vss, and the leak is 1.6 pA. An lvt PMOS switch passing vbp_b (0.82 V at ss_cold) left B's copy
in triode and ib_b at 10.7 uA. The switches are transmission gates now. Switching B kicked the
iref line through the copy stacks' gates and moved A's I_B by 5 to 12 nA, and 480 nA when the
off path went through a regular-threshold switch that could not pass the dummy's level. The off
path is now a transmission gate into a dummy diode equal to Mref_b, and B's copy gates take iref
through a 0.42/4 lvt PMOS (well on iref) with a pole near 1 MHz. A's I_B moves by 1.2 to 3.5 nA
when interleave changes, and B's I_B is within 0.1 % 1.06 to 1.29 us after interleave rises.

vpark follower error
--------------------
(stab_vpark, ff_hot)

The first vpark follower (tail about 4 uA, 16/1 pair, loads at L 2) was 44 mV from vref at
ff_hot. The tail is now about 5 uA, the pair 32/1 and the loads 4/3, and the worst error is
37.1 mV over the crossings, with the phase margin above 75 deg.

Sequencer bench on Icarus
-------------------------
(logic)

Icarus 13 cannot pass a ``parameter string`` to a child instance ("Unable to bind variable"),
so the bench's parameters are untyped, and ``inside`` is a SystemVerilog keyword, so the
argument that used it is called ``starts_high``. The first version of the new bench ran for
6 min 54 s, because every 1 ns poll built its message text even when a check passed. Messages
are built only on a failure now, and checks run 0.5 ns after each event, so both benches on
both views take 2.7 s. While write_b was still unknown after power-up, the check on pd flagged
it as unknown too, so pd is checked once the steering is known. A faulty select chain made
during the bench's own fault trials oscillated at zero delay and wrote a 2 GB log. The logic
bench has no time limit of its own, so such a fault stops only at signoff's time-out, which
fails the row.

Signoff run over CI's time with the modes
-----------------------------------------
(the whole ``.ci/run`` in a fresh clone, 8 cores)

With the rows of the modes at every corner, offset_b and the trim search with 30 samples each,
the fresh-clone CI run of 2026-12-23 passed every row but took 95 minutes of wall time: 75 for
the rows of signoff/chancopier.toml, 14 for its three faults and 5 for signoff/chancopier_core.toml.
The trim search alone took 23,000 s of the rows' run time, 255 s a sample, and offset_b 3,800 s.
A whole-channel ngspice process now spends about 20 CPU-s before its first time step: a deck
without the channel loads in 0.5 s, and the kit's models are expanded once for each of the
channel's 820 devices, 475 of them the sequencer's kit cells (264 in the two code registers).
Every phase edge then costs about 200 time points (offset_b at tt, 1,149 accepted points in
12.2 us, 25 % of the steps rejected), so a period costs about 10 CPU-s. The search ran each of
its seven trials as a transient of its own from the operating point.

Two changes leave the circuit and every limit alone. The search now runs in one transient that
pauses at each copier's read, sets that copier's next trial, and resumes: 44.7 us and one
operating point against 62.6 us and eight, 145 s a sample at tt against 233 s under the same
load, and offset_a_na read -5.362 nA against -5.360 nA at a fifth of the step (nominal sample,
tt). CI runs the rows of the modes at tt, and the nominal samples of offset_b and of the
trimmed offset at every corner, while ``make modes`` (signoff/modes) runs the rows at every corner
with their 30 samples, outside CI. signoff/pending lists each row that CI leaves to it, with
its figures from the run above. The locked rows keep every corner and their samples.

With both changes the fresh-clone CI run of 2026-12-23 passed in 37 minutes (2,218 s): 18.6
for the rows, 12.9 for the faults and about 5 for the core. It is still over the 30 minutes that
we keep CI to. The faults take most of the rest, since sink_narrow runs the model bench again at
each corner, about 6 minutes a corner, two corners at a time. What is left to cut is the
channel's own cost: the code registers' 264 kit-cell devices, and the model bench's whole-channel
sweep, which repeats the nl bench's.

The 37 minutes were measured beside other runs on the same machine. The same commit took about
12 minutes of wall time for its signoff runs on an idle machine, so ``make modes`` was removed
and CI runs every row of the modes at every corner, offset_b, offset_trimmed and
interleave_spur with their 30 samples. With the steering block and the trim DAC drawn and
extracted, the fresh-clone CI run of 2026-12-23 then took 36 minutes (2,158 s) on an idle
machine, 27 of them for the rows, and about 14,400 CPU-s in all. The sampled rows at every
corner take most of it: the trim search 6,600 CPU-s for its 90 runs, offset_b 1,600 and the
locked offset 1,300, each run about a third slower with eight at a time than alone. This is
still over the 30 minutes, and signoff/pending lists it. What is left to cut is each run's
start (about 20 CPU-s) and the search's seven trials.

Drawn trim DAC too slow to simulate
-----------------------------------
(chancopier_trim, extracted)

Magic extracts every finger of the DAC's unit array as its own transistor, 1,050 in all, 174 of
them dummies. The DAC's own bench then ran 468 CPU-s at tt against 33 s on the schematic
(``signoff sim`` of signoff/chancopier_trim.toml, 2026-12-23), and over 30 minutes at
ff_hot, where the first full run of that configuration stopped at signoff's 30-minute limit.
Both copiers carry a DAC, so every whole-channel bench would have slowed down the same way.
``scripts/merge_parallel.tcl`` now merges the transistors of equal model, size, gate and bulk
between the same two nodes into one line with m set to their count (74 lines), and every
configuration simulates that netlist as the cell's ``extracted``. The capacitances stay as Magic
extracted them. trim_step then read 3.41885 nA at tt on the schematic, on Magic's netlist and on
the merged one. The bench still took 397 s at ff_hot, because its DC sweep of the codes began
every code again with gmin stepping. It now counts through the codes in one transient, one code
every 0.5 us with 10 ns edges as a register drives them, and takes about 22 s at every corner
(``tclsh scripts/run_deck.tcl``, 2026-12-23). trim_step reads 3.41963 nA at tt and 3.4595 nA at
ff_hot against 3.41885 and 3.45878 nA from the sweep, and 3.45949 nA at a fifth of the time
step. trim_dnl, read 0.45 us after each code change, now includes the reference and sink lines'
recovery from the change: 0.07 to 0.1 step against 0.003 step from the sweep, with 0.5 step
allowed. Holding each code for 2 us lowered it only to 0.073 step at tt. A whole-channel bench costs about 16 %
more than with the DAC's schematic (func_interleaved at tt, 65 against 56 s).

The DAC's load on y at code 64 came out at 152 fF extracted (``signoff sim`` of trim_dac at tt with
the merged netlist, 2026-12-23) against the 5 fF wire estimate of the
schematic (24 fF in all with the devices). Most of it is bit 6's steering bus, which spans the
array over the reference gates and which the closed switch hangs on y. Every row still holds, so
the bus stays on metal2.

mode_change bench without figures
---------------------------------
(benches/mode_change.sp, ngspice control language)

The bench's first form gave no figures: ``repeat $&count`` inside the loop over the four mode
changes read the vector before the loop body had set it, because ngspice substitutes a nested
``repeat`` count when it reads the outer block. The reads of each change now run in a ``while``
loop, whose condition is evaluated on each pass.

Trim reference lines slow to start
----------------------------------
(startup at the signoff corners; benches/powerup.sp through ``scripts/run_deck.tcl``; a scratch
copy of the crossings configuration with the startup, stab_trim, bias and trim_dac benches)

Each trim DAC's reference line carried the gates of its 64-unit diode, its 127 units and its
16-unit copy, about 22 pF, and the supply ramp coupled it up to vdd. Only the bias's 0.22 uA pulled
it down, at about 11 mV/us, so it came within 1 mV of its operating point 115.8 us after a 1 us
ramp began at tt, 119.5 us at ss_cold and 113.0 us at ff_hot. The sink followed through the copy
and its own 2/80 NMOS diode with a lag, and at code 64 the DAC put up to 240 nA into y on the way.
The whole channel powered up at tt read within one trim step of its settled read only from
119.6 us on, and up to 197 nA off before that. The startup bench watched vbn, vbp and vcp for 20 us
and missed it. It now watches every line of the bias, over 150 us after a 1 us and a 100 us ramp.

A diode of unit devices cannot be made fast. A unit carries 3.4 nA on about 0.1 pF of gate, so any
such diode slews at about 30 mV/us and settles with a time constant near 1 us, whatever its size.
The units' stacks also answer their gate with a lag of about 130 degrees at 400 kHz, so a first
attempt that regulated the line through a follower from the reference stack's drain oscillated
with a period of about 3.5 us. The line is now driven by a five-transistor OTA in the bias from a
replica of a unit, four 0.42/6 lvt at the 0.22 uA, whose node has a time constant of about
0.2 us (195 to 227 ns from an ac run at the signoff corners, 2026-12-24). The 64 reference
units feed a 1:1 mirror of 1/20 NMOS stacks that takes their current from y, so the sink follows
the units through start-up. The 16 copy units are spares.

When the line falls by 0.6 V after the ramp, the inner nodes of the units' stacks fall with it and
recharge at the units' own nA for 2 to 4 us. Their charge flows back into the line, and the
buffer's output resistance turns it into a few mV. In a second attempt, with a 20 uA tail, a 16/1
pair in moderate inversion and 8/4 loads, the line came within 1 mV 4.4 to 5.1 us after power-up,
and the loads fell 78 mV short of saturation at fs, 1.98 V, 85 C, where the line sits 0.38 V below
vdd. A 160/1 pair in weak inversion (0.24 to 0.29 mS) and 16/2 loads bring the line to 3.1 to 3.6 us
at the signoff corners and at most 3.7 us over the 23 crossings, and the DACs' current into y to
within a trim step by 4.7 to 5.3 us (5.8 us at ss, 1.62 V, 85 C). A 30 uA tail would gain about
0.5 us for 20 uA more. vpark, into which the parked units' current flows, moves by up to 7 mV while
the stacks recover. It sets drains, not currents, and vpark_error allows 50 mV, so the bench holds
it to 1 % of its level. From power-up at +5 uA the whole channel's first read is 10 to 77 nA
off, and every later read is within 0.01 nA of the settled one at the three signoff corners. In the fresh-clone
CI run of 2026-12-24 the untrimmed offset of copier A reads 81.4 nA at ff_hot (mean + 3 sigma)
against 65.6 nA before, and copier B's 72.3 nA as before, both against 300 nA. We have not traced
how much of the change is the new mirror's matching.

trim_dnl, read 0.45 us after each code change, now gives 0.15 to 0.17 step at the signoff corners
against 0.07 to 0.10 before, and 0.0033 step at tt when each code is held 2 us and read 1.95 us
after its change (``scripts/run_deck.tcl`` on a copy of the bench, 2026-12-24). The DAC thus takes
longer to recover from a code change than it did. It is settled by the time of a read, which
comes at least 2 us after the end of the write in which its code register last moved.
