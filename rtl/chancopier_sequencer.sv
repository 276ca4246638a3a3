// Switch controls of both current copiers, the sensor pin steering and the trim code registers.
// Copier A writes in Phi1 and reads in Phi2. Copier B runs the same logic with the phases swapped
// while interleave is high, and is held in write with its sampling switch closed while it is low.
// For each copier, write is set only by a write phase that rose with enable high and the other
// phase low, and is cleared only after sample has fallen, so an overlap, a lone phase or a change
// of enable, interleave or cal in mid-phase can only skip or cut a sample, never restart one.
module chancopier_sequencer (
    input  logic phi1,
    input  logic phi2,
    input  logic enable,
    input  logic interleave,
    input  logic cal,
    input  logic trim_a0,
    input  logic trim_a1,
    input  logic trim_a2,
    input  logic trim_a3,
    input  logic trim_a4,
    input  logic trim_a5,
    input  logic trim_a6,
    input  logic trim_b0,
    input  logic trim_b1,
    input  logic trim_b2,
    input  logic trim_b3,
    input  logic trim_b4,
    input  logic trim_b5,
    input  logic trim_b6,
    output logic sample_a,
    output logic sample_n_a,
    output logic write_a,
    output logic write_n_a,
    output logic sample_b,
    output logic sample_n_b,
    output logic write_b,
    output logic write_n_b,
    output logic in_a,
    output logic in_b,
    output logic pd,
    output logic code_a0,
    output logic code_a1,
    output logic code_a2,
    output logic code_a3,
    output logic code_a4,
    output logic code_a5,
    output logic code_a6,
    output logic code_b0,
    output logic code_b1,
    output logic code_b2,
    output logic code_b3,
    output logic code_b4,
    output logic code_b5,
    output logic code_b6
);

    logic armed_a;
    logic clear_a;
    logic armed_b;
    logic clear_b;
    logic b_writes;

    // Copier A

    // Both latches are set-reset latches. With plain D latches the gate-level netlist raised
    // write at phi2 falling and armed at enable rising in mid-Phi1.
    chancopier_set_latch arm_latch_a (
        .set  (~phi1),
        .reset(phi2 | ~enable),
        .q    (armed_a)
    );

    chancopier_sample_gate sample_gate_a (
        .phi1  (phi1),
        .phi2  (phi2),
        .enable(enable),
        .write (write_a),
        .sample(sample_a)
    );

    // The dummy's control is an inverter on the sample net itself, so the dummy turns on
    // only after S_s has begun to open and takes its charge from G, not from D.
    chancopier_dummy_driver dummy_driver_a (
        .sample  (sample_a),
        .sample_n(sample_n_a)
    );

    // Logically the ~sample_a term is redundant, so synthesis would drop it and let write
    // race sample on one edge. The gate is kept as its own module to hold the order.
    assign clear_a = (phi2 | ~enable) & ~sample_a;

    chancopier_set_latch write_latch_a (
        .set  (phi1 & armed_a),
        .reset(clear_a),
        .q    (write_a)
    );

    assign write_n_a = ~write_a;

    // Copier B

    chancopier_set_latch arm_latch_b (
        .set  (~phi2),
        .reset(phi1 | ~enable),
        .q    (armed_b)
    );

    chancopier_sample_gate_b sample_gate_b (
        .phi1      (phi1),
        .phi2      (phi2),
        .enable    (enable),
        .interleave(interleave),
        .write     (write_b),
        .sample    (sample_b)
    );

    chancopier_dummy_driver dummy_driver_b (
        .sample  (sample_b),
        .sample_n(sample_n_b)
    );

    // The interleave term keeps the clear low in the single mode, where sample_b follows
    // write_b. Without it the gate-level netlist powers up with write_b, sample_b and the
    // clear holding one another unknown.
    assign clear_b = interleave & (phi1 | ~enable) & ~sample_b;

    chancopier_set_latch write_latch_b (
        .set  ((phi2 & armed_b) | ~interleave),
        .reset(clear_b),
        .q    (write_b)
    );

    assign write_n_b = ~write_b;

    // Sensor pin steering

    assign b_writes = write_b & interleave;

    // The three selects form a make-before-break chain. Each one opens only after the one
    // taking over the pin has closed, so the pin sees a short overlap at every change and
    // never a gap, whatever order the inputs arrive in.
    chancopier_input_select_a input_select_a (
        .b_writes(b_writes),
        .cal     (cal),
        .pd      (pd),
        .in_b    (in_b),
        .in_a    (in_a)
    );

    chancopier_input_select_b input_select_b (
        .b_writes(b_writes),
        .cal     (cal),
        .pd      (pd),
        .in_a    (in_a),
        .in_b    (in_b)
    );

    chancopier_dump_select dump_select (
        .cal (cal),
        .in_a(in_a),
        .in_b(in_b),
        .pd  (pd)
    );

    // Trim code registers

    chancopier_code_register code_register_a (
        .enable(enable),
        .write (write_a),
        .trim0 (trim_a0),
        .trim1 (trim_a1),
        .trim2 (trim_a2),
        .trim3 (trim_a3),
        .trim4 (trim_a4),
        .trim5 (trim_a5),
        .trim6 (trim_a6),
        .code0 (code_a0),
        .code1 (code_a1),
        .code2 (code_a2),
        .code3 (code_a3),
        .code4 (code_a4),
        .code5 (code_a5),
        .code6 (code_a6)
    );

    chancopier_code_register code_register_b (
        .enable(enable),
        .write (write_b),
        .trim0 (trim_b0),
        .trim1 (trim_b1),
        .trim2 (trim_b2),
        .trim3 (trim_b3),
        .trim4 (trim_b4),
        .trim5 (trim_b5),
        .trim6 (trim_b6),
        .code0 (code_b0),
        .code1 (code_b1),
        .code2 (code_b2),
        .code3 (code_b3),
        .code4 (code_b4),
        .code5 (code_b5),
        .code6 (code_b6)
    );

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

// sample stays behind write in both directions, also when interleave moves B into or out
// of its held state.
(* keep_hierarchy *)
module chancopier_sample_gate_b (
    input  logic phi1,
    input  logic phi2,
    input  logic enable,
    input  logic interleave,
    input  logic write,
    output logic sample
);

    assign sample = write & (~interleave | (phi2 & enable & ~phi1));

endmodule

(* keep_hierarchy *)
module chancopier_dummy_driver (
    input  logic sample,
    output logic sample_n
);

    assign sample_n = ~sample;

endmodule

// in_a falls only once in_b or pd has risen.
(* keep_hierarchy *)
module chancopier_input_select_a (
    input  logic b_writes,
    input  logic cal,
    input  logic pd,
    input  logic in_b,
    output logic in_a
);

    assign in_a = ~(cal & pd) & ~(b_writes & in_b);

endmodule

// in_b falls only once in_a or pd has risen.
(* keep_hierarchy *)
module chancopier_input_select_b (
    input  logic b_writes,
    input  logic cal,
    input  logic pd,
    input  logic in_a,
    output logic in_b
);

    assign in_b = ~(cal & pd) & (b_writes | ~in_a);

endmodule

// pd falls only once in_a or in_b has risen.
(* keep_hierarchy *)
module chancopier_dump_select (
    input  logic cal,
    input  logic in_a,
    input  logic in_b,
    output logic pd
);

    assign pd = cal | ~(in_a | in_b);

endmodule

// The register is transparent while enable is low or its copier writes, and holds through the
// read. The data is an external level, so plain latches do. Their gate is a single cell on
// enable and write, so it has no hazard of its own and opens in a read only when enable falls.
(* keep_hierarchy *)
module chancopier_code_register (
    input  logic enable,
    input  logic write,
    input  logic trim0,
    input  logic trim1,
    input  logic trim2,
    input  logic trim3,
    input  logic trim4,
    input  logic trim5,
    input  logic trim6,
    output logic code0,
    output logic code1,
    output logic code2,
    output logic code3,
    output logic code4,
    output logic code5,
    output logic code6
);

    logic transparent;

    assign transparent = ~enable | write;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlxtp_1 latch0 (.D(trim0), .GATE(transparent), .Q(code0));
    sky130_fd_sc_hd__dlxtp_1 latch1 (.D(trim1), .GATE(transparent), .Q(code1));
    sky130_fd_sc_hd__dlxtp_1 latch2 (.D(trim2), .GATE(transparent), .Q(code2));
    sky130_fd_sc_hd__dlxtp_1 latch3 (.D(trim3), .GATE(transparent), .Q(code3));
    sky130_fd_sc_hd__dlxtp_1 latch4 (.D(trim4), .GATE(transparent), .Q(code4));
    sky130_fd_sc_hd__dlxtp_1 latch5 (.D(trim5), .GATE(transparent), .Q(code5));
    sky130_fd_sc_hd__dlxtp_1 latch6 (.D(trim6), .GATE(transparent), .Q(code6));
`else
    always_latch begin
        if (transparent) begin
            code0 <= trim0;
            code1 <= trim1;
            code2 <= trim2;
            code3 <= trim3;
            code4 <= trim4;
            code5 <= trim5;
            code6 <= trim6;
        end
    end
`endif

endmodule
