// Unknown sequencer outputs and NaN vout after power-up with enable low
`timescale 1ns / 1ps

module logic_reset;

    // inside the channel model, single mode
    reset_case #(.NAME("idle"), .PHI1(1'b0), .PHI2(1'b0)) idle ();
    reset_case #(.NAME("phi1"), .PHI1(1'b1), .PHI2(1'b0)) in_phi1 ();
    reset_case #(.NAME("phi2"), .PHI1(1'b0), .PHI2(1'b1)) in_phi2 ();

    // the sequencer alone, interleaved and in cal
    unit_reset_case #(.NAME("interleaved_idle"), .PHI1(1'b0), .PHI2(1'b0), .INTERLEAVE(1'b1))
        interleaved_idle ();
    unit_reset_case #(.NAME("interleaved_phi1"), .PHI1(1'b1), .PHI2(1'b0), .INTERLEAVE(1'b1))
        interleaved_phi1 ();
    unit_reset_case #(.NAME("interleaved_phi2"), .PHI1(1'b0), .PHI2(1'b1), .INTERLEAVE(1'b1))
        interleaved_phi2 ();
    unit_reset_case #(.NAME("single_cal_phi1"), .PHI1(1'b1), .PHI2(1'b0), .CAL(1'b1))
        single_cal_phi1 ();
    unit_reset_case #(.NAME("interleaved_cal_phi2"), .PHI1(1'b0), .PHI2(1'b1),
        .INTERLEAVE(1'b1), .CAL(1'b1)) interleaved_cal_phi2 ();

    initial begin
        wait (idle.done && in_phi1.done && in_phi2.done && interleaved_idle.done
            && interleaved_phi1.done && interleaved_phi2.done && single_cal_phi1.done
            && interleaved_cal_phi2.done);
        $display("unknown_outputs = %0d", idle.unknown + in_phi1.unknown + in_phi2.unknown
            + interleaved_idle.unknown + interleaved_phi1.unknown + interleaved_phi2.unknown
            + single_cal_phi1.unknown + interleaved_cal_phi2.unknown);
        $finish;
    end

endmodule

// The phases hold their power-up levels through the window, which ends well inside a
// 2.4 us phase. Each output is counted once if it is unknown at any point of the window.
module reset_case #(
    parameter NAME = "idle",
    parameter logic PHI1 = 1'b0,
    parameter logic PHI2 = 1'b0
);

    localparam real SETTLE = 100.0;
    localparam real WINDOW_END = 1000.0;

    real  vout;
    logic phi1;
    logic phi2;
    logic enable;

    chancopier channel (
        .vdd(1.8), .vss(0.0), .iin(2e-6), .iref(20e-6), .vref(1.0),
        .phi1(phi1), .phi2(phi2), .enable(enable), .vout(vout)
    );

    output_watch #(.NAME(NAME)) watch (
        .sample_a  (channel.sequencer.sample_a),
        .sample_n_a(channel.sequencer.sample_n_a),
        .write_a   (channel.sequencer.write_a),
        .write_n_a (channel.sequencer.write_n_a),
        .sample_b  (channel.sequencer.sample_b),
        .sample_n_b(channel.sequencer.sample_n_b),
        .write_b   (channel.sequencer.write_b),
        .write_n_b (channel.sequencer.write_n_b),
        .in_a      (channel.sequencer.in_a),
        .in_b      (channel.sequencer.in_b),
        .pd        (channel.sequencer.pd),
        .code_a    ({channel.sequencer.code_a6, channel.sequencer.code_a5,
                     channel.sequencer.code_a4, channel.sequencer.code_a3,
                     channel.sequencer.code_a2, channel.sequencer.code_a1,
                     channel.sequencer.code_a0}),
        .code_b    ({channel.sequencer.code_b6, channel.sequencer.code_b5,
                     channel.sequencer.code_b4, channel.sequencer.code_b3,
                     channel.sequencer.code_b2, channel.sequencer.code_b1,
                     channel.sequencer.code_b0}),
        .vout      (vout)
    );

    int unknown = 0;
    bit done = 0;

    initial begin
        enable = 1'b0;
        phi1 = PHI1;
        phi2 = PHI2;

        #SETTLE;
        while ($realtime <= WINDOW_END) begin
            watch.look();
            #1;
        end
        unknown = watch.unknown;
        done = 1;
    end

endmodule

// The same window on the sequencer alone, with the modes that the model ties low
module unit_reset_case #(
    parameter NAME = "interleaved_idle",
    parameter logic PHI1 = 1'b0,
    parameter logic PHI2 = 1'b0,
    parameter logic INTERLEAVE = 1'b0,
    parameter logic CAL = 1'b0
);

    localparam real SETTLE = 100.0;
    localparam real WINDOW_END = 1000.0;

    logic       phi1;
    logic       phi2;
    logic       enable;
    logic [6:0] trim_a = 7'b1010011;
    logic [6:0] trim_b = 7'b0101100;
    wire        sample_a;
    wire        sample_n_a;
    wire        write_a;
    wire        write_n_a;
    wire        sample_b;
    wire        sample_n_b;
    wire        write_b;
    wire        write_n_b;
    wire        in_a;
    wire        in_b;
    wire        pd;
    wire  [6:0] code_a;
    wire  [6:0] code_b;

    chancopier_sequencer unit (
        .phi1(phi1), .phi2(phi2), .enable(enable), .interleave(INTERLEAVE), .cal(CAL),
        .trim_a0(trim_a[0]), .trim_a1(trim_a[1]), .trim_a2(trim_a[2]), .trim_a3(trim_a[3]),
        .trim_a4(trim_a[4]), .trim_a5(trim_a[5]), .trim_a6(trim_a[6]),
        .trim_b0(trim_b[0]), .trim_b1(trim_b[1]), .trim_b2(trim_b[2]), .trim_b3(trim_b[3]),
        .trim_b4(trim_b[4]), .trim_b5(trim_b[5]), .trim_b6(trim_b[6]),
        .sample_a(sample_a), .sample_n_a(sample_n_a), .write_a(write_a), .write_n_a(write_n_a),
        .sample_b(sample_b), .sample_n_b(sample_n_b), .write_b(write_b), .write_n_b(write_n_b),
        .in_a(in_a), .in_b(in_b), .pd(pd),
        .code_a0(code_a[0]), .code_a1(code_a[1]), .code_a2(code_a[2]), .code_a3(code_a[3]),
        .code_a4(code_a[4]), .code_a5(code_a[5]), .code_a6(code_a[6]),
        .code_b0(code_b[0]), .code_b1(code_b[1]), .code_b2(code_b[2]), .code_b3(code_b[3]),
        .code_b4(code_b[4]), .code_b5(code_b[5]), .code_b6(code_b[6])
    );

    output_watch #(.NAME(NAME)) watch (
        .sample_a(sample_a), .sample_n_a(sample_n_a), .write_a(write_a), .write_n_a(write_n_a),
        .sample_b(sample_b), .sample_n_b(sample_n_b), .write_b(write_b), .write_n_b(write_n_b),
        .in_a(in_a), .in_b(in_b), .pd(pd), .code_a(code_a), .code_b(code_b), .vout(0.0)
    );

    int unknown = 0;
    bit done = 0;

    initial begin
        enable = 1'b0;
        phi1 = PHI1;
        phi2 = PHI2;

        #SETTLE;
        while ($realtime <= WINDOW_END) begin
            watch.look();
            #1;
        end
        unknown = watch.unknown;
        done = 1;
    end

endmodule

// the 25 sequencer outputs and vout
module output_watch #(
    parameter NAME = "idle"
) (
    input logic       sample_a,
    input logic       sample_n_a,
    input logic       write_a,
    input logic       write_n_a,
    input logic       sample_b,
    input logic       sample_n_b,
    input logic       write_b,
    input logic       write_n_b,
    input logic       in_a,
    input logic       in_b,
    input logic       pd,
    input logic [6:0] code_a,
    input logic [6:0] code_b,
    input real        vout
);

    localparam int OUTPUTS = 26;

    int unknown = 0;
    bit seen[OUTPUTS];
    string names[OUTPUTS] = '{"sample_a", "sample_n_a", "write_a", "write_n_a", "sample_b",
        "sample_n_b", "write_b", "write_n_b", "in_a", "in_b", "pd", "code_a0", "code_a1",
        "code_a2", "code_a3", "code_a4", "code_a5", "code_a6", "code_b0", "code_b1", "code_b2",
        "code_b3", "code_b4", "code_b5", "code_b6", "vout"};

    // Icarus 13 reports any concatenation as unknown, so each net is tested alone.
    task automatic look();
        bit now[OUTPUTS];
        now[0] = $isunknown(sample_a);
        now[1] = $isunknown(sample_n_a);
        now[2] = $isunknown(write_a);
        now[3] = $isunknown(write_n_a);
        now[4] = $isunknown(sample_b);
        now[5] = $isunknown(sample_n_b);
        now[6] = $isunknown(write_b);
        now[7] = $isunknown(write_n_b);
        now[8] = $isunknown(in_a);
        now[9] = $isunknown(in_b);
        now[10] = $isunknown(pd);
        for (int index = 0; index < 7; index++) begin
            now[11 + index] = $isunknown(code_a[index]);
            now[18 + index] = $isunknown(code_b[index]);
        end
        now[25] = vout != vout;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (now[index] && !seen[index]) begin
                seen[index] = 1;
                unknown++;
                $display("UNKNOWN %s %s at %.3f us", NAME, names[index], $realtime / 1000.0);
            end
        end
    endtask

endmodule
