// Switch controls of the current copier, from the two sampling phases and enable.
// armed is set while phi1 is low and cleared whenever phi2 is high or enable is low, so
// write can only be set by a phi1 that rose with enable high and phi2 low. write is cleared
// while phi2 is high or enable is low, but only after sample has fallen, so the sampling
// switch always opens before the sensor and I_B leave D. An overlap, a lone phase or enable
// changing in mid-phase can therefore only skip or cut a sample, never restart one.
module chancopier_sequencer (
    input  logic phi1,
    input  logic phi2,
    input  logic enable,
    output logic sample,
    output logic sample_n,
    output logic write,
    output logic write_n
);

    logic armed;
    logic clear;

    // Both latches are set-reset latches. With plain D latches the gate-level netlist raised
    // write at phi2 falling and armed at enable rising in mid-Phi1.
    chancopier_set_latch arm_latch (
        .set  (~phi1),
        .reset(phi2 | ~enable),
        .q    (armed)
    );

    chancopier_sample_gate gate (
        .phi1  (phi1),
        .phi2  (phi2),
        .enable(enable),
        .write (write),
        .sample(sample)
    );

    // The dummy's control is an inverter on the sample net itself, so the dummy turns on
    // only after S_s has begun to open and takes its charge from G, not from D.
    chancopier_dummy_driver dummy_driver (
        .sample  (sample),
        .sample_n(sample_n)
    );

    // Logically the ~sample term is redundant, so synthesis would drop it and let write
    // race sample on one edge. The gate is kept as its own module to hold the order.
    assign clear = (phi2 | ~enable) & ~sample;

    chancopier_set_latch write_latch (
        .set  (phi1 & armed),
        .reset(clear),
        .q    (write)
    );

    assign write_n = ~write;

endmodule

// Reset wins over set. Synthesis maps this to a D latch whose data and gate both follow
// reset, which races them when reset falls, so the kit's reset latch is placed by hand with
// its data on reset_n.
(* keep_hierarchy *)
module chancopier_set_latch (
    input  logic set,
    input  logic reset,
    output logic q
);

`ifdef SYNTHESIS
    logic reset_n;

    assign reset_n = ~reset;

    sky130_fd_sc_hd__dlrtp_1 latch (
        .D      (reset_n),
        .GATE   (set),
        .RESET_B(reset_n),
        .Q      (q)
    );
`else
    always_latch begin
        if (reset)
            q <= 1'b0;
        else if (set)
            q <= 1'b1;
    end
`endif

endmodule

(* keep_hierarchy *)
module chancopier_sample_gate (
    input  logic phi1,
    input  logic phi2,
    input  logic enable,
    input  logic write,
    output logic sample
);

    assign sample = phi1 & write & enable & ~phi2;

endmodule

(* keep_hierarchy *)
module chancopier_dummy_driver (
    input  logic sample,
    output logic sample_n
);

    assign sample_n = ~sample;

endmodule
