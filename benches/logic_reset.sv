// Unknown sequencer outputs and NaN vout after power-up with enable low
`timescale 1ns / 1ps

module logic_reset;

    reset_case #(.NAME("idle"), .PHI1(1'b0), .PHI2(1'b0)) idle ();
    reset_case #(.NAME("phi1"), .PHI1(1'b1), .PHI2(1'b0)) in_phi1 ();
    reset_case #(.NAME("phi2"), .PHI1(1'b0), .PHI2(1'b1)) in_phi2 ();

    initial begin
        wait (idle.done && in_phi1.done && in_phi2.done);
        $display("unknown_outputs = %0d", idle.unknown + in_phi1.unknown + in_phi2.unknown);
        $finish;
    end

endmodule

// The phases hold their power-up levels through the window, which ends well inside a
// 2.4 us phase. Each output is counted once if it is unknown at any point of the window.
module reset_case #(
    parameter string NAME = "idle",
    parameter logic PHI1 = 1'b0,
    parameter logic PHI2 = 1'b0
);

    localparam real SETTLE = 100.0;
    localparam real WINDOW_END = 1000.0;
    localparam int OUTPUTS = 5;

    real  vout;
    logic phi1;
    logic phi2;
    logic enable;

    chancopier channel (
        .vdd(1.8), .vss(0.0), .iin(2e-6), .iref(20e-6), .vref(1.0),
        .phi1(phi1), .phi2(phi2), .enable(enable), .vout(vout)
    );

    int unknown = 0;
    bit done = 0;
    bit seen[OUTPUTS];
    string names[OUTPUTS] = '{"sample", "sample_n", "write", "write_n", "vout"};

    // Icarus 13 reports any concatenation as unknown, so each net is tested alone.
    task automatic look();
        bit now[OUTPUTS];
        now[0] = $isunknown(channel.sequencer.sample);
        now[1] = $isunknown(channel.sequencer.sample_n);
        now[2] = $isunknown(channel.sequencer.write);
        now[3] = $isunknown(channel.sequencer.write_n);
        now[4] = vout != vout;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (now[index] && !seen[index]) begin
                seen[index] = 1;
                unknown++;
                $display("UNKNOWN %s %s at %.3f us", NAME, names[index], $realtime / 1000.0);
            end
        end
    endtask

    initial begin
        enable = 1'b0;
        phi1 = PHI1;
        phi2 = PHI2;

        #SETTLE;
        while ($realtime <= WINDOW_END) begin
            look();
            #1;
        end
        done = 1;
    end

endmodule
