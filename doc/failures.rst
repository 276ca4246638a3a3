Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Sequencer order lost in synthesis
---------------------------------
The first netlist cleared write on the same edge that dropped sample. The ``~sample`` term of
the clear is logically redundant, because sample is already low whenever phi2 is high or enable
is low, so ABC removed it and the flip-flop's reset came straight from ``enable & ~phi2``. The
gate that makes sample is now a module of its own with ``keep_hierarchy``, so the clear has to
wait for the real sample net.

Bias copy short of its current
------------------------------
An NMOS copy of W=4 beside the 8/2 input carried 9.0 uA instead of 10 uA because of the kit's
narrow-width effect, and I_B came out at 18.0 uA at ss_cold. The copy is now W=4.25, which puts
I_B within 3 % of 20 uA at every corner.

PMOS cascode gate from the reference branch
-------------------------------------------
A resistor in the PMOS reference branch that set the cascode gate left the NMOS copy's cascode
no room at 1.62 V, and its fixed drop left the source devices at the edge of saturation at
ff_hot (I_B moved 28 nA between 0.85 V and 1.05 V). The cascode gate now comes from its own
5 uA branch.

Cascode gate diode too narrow
-----------------------------
A 0.8/2 diode for the PMOS cascode gate let the source devices' V_SD grow with temperature, to
0.43 V at ff, 1.62 V and 85 C, which pushed the output cascode into triode at 1.05 V (-31 nA).
The diode now matches one cascode finger, with an 80 um resistor in series, and the sources sit
at 0.35 to 0.37 V at every corner.

I_B source output conductance
-----------------------------
With L=2 sources the I_B step between 0.85 V and 1.05 V was -13.7 nA at ss_cold and -28 nA at
ff_hot. L=4 sources under L=3 cascodes bring it to -2 to -3 nA.
