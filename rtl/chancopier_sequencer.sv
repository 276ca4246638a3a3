// Switch controls of the current copier, from the two sampling phases and enable.
// write is set on phi1 rising with enable high and cleared while phi2 is high or enable
// is low, but only after sample has fallen, so the sampling switch always opens before
// the sensor and I_B leave D. sample needs phi1, write and enable and is blocked by phi2,
// so an overlap, a lone phase or enable rising in mid-phase can only skip a sample.
module chancopier_sequencer (
    input  logic phi1,
    input  logic phi2,
    input  logic enable,
    output logic sample,
    output logic sample_n,
    output logic write,
    output logic write_n
);

    logic clear;

    chancopier_sample_gate gate (
        .phi1    (phi1),
        .phi2    (phi2),
        .enable  (enable),
        .write   (write),
        .sample  (sample),
        .sample_n(sample_n)
    );

    // Logically the ~sample term is redundant, so synthesis would drop it and let write
    // race sample on one edge. The gate is kept as its own module to hold the order.
    assign clear = (phi2 | ~enable) & ~sample;

    always_ff @(posedge phi1 or posedge clear) begin
        if (clear)
            write <= 1'b0;
        else
            write <= enable;
    end

    assign write_n = ~write;

endmodule

(* keep_hierarchy *)
module chancopier_sample_gate (
    input  logic phi1,
    input  logic phi2,
    input  logic enable,
    input  logic write,
    output logic sample,
    output logic sample_n
);

    assign sample   = phi1 & write & enable & ~phi2;
    assign sample_n = ~sample;

endmodule
