// Drives the channel model as the transistor benches drive the channel: phases at 200 kS/s,
// vout taken 2 us into each read. +levels=FILE runs the 21 NL levels of nl.sp, and
// +record=FILE a coherent sine of +cycles=M periods in +samples=N reads.
`timescale 1ns / 1ps

module model_bench #(
    parameter real A0 = 0.0,
    parameter real A1 = 0.36,
    parameter real A2 = 0.0,
    parameter real A3 = 0.0,
    parameter real WRITE_LEVEL = -0.072,
    parameter real LAG0 = 60e-9,
    parameter real LAG1 = 0.0,
    parameter real LAG2 = 0.0,
    parameter real GATE0 = 15e-9,
    parameter real GATE1 = 0.0,
    parameter real GATE2 = 0.0,
    parameter real SETTLE_TAU = 150e-9,
    parameter real DROOP = 0.0,
    parameter real VDD = 1.8,
    parameter real VREF = 1.0,
    parameter real IREF = 20e-6
);

    localparam real PERIOD = 5000.0;
    localparam real READ_AT = 4600.0;
    localparam real PI = 3.14159265358979323846;

    real  iin = -10e-6;
    real  vout;
    logic phi1 = 1'b0;
    logic phi2 = 1'b0;

    chancopier #(
        .A0(A0), .A1(A1), .A2(A2), .A3(A3), .WRITE_LEVEL(WRITE_LEVEL),
        .LAG0(LAG0), .LAG1(LAG1), .LAG2(LAG2), .GATE0(GATE0), .GATE1(GATE1), .GATE2(GATE2),
        .SETTLE_TAU(SETTLE_TAU), .DROOP(DROOP)
    ) channel (
        .vdd(VDD), .vss(0.0), .iin(iin), .iref(IREF), .vref(VREF),
        .phi1(phi1), .phi2(phi2), .enable(1'b1), .vout(vout)
    );

    // phi1 high from 0.1 us to 2.5 us, phi2 from 2.6 us to 5.0 us
    always begin
        #100 phi1 = 1'b1;
        #2400 phi1 = 1'b0;
        #100 phi2 = 1'b1;
        #2400 phi2 = 1'b0;
    end

    string path;
    integer file;
    integer samples;
    integer cycles;
    real amplitude;
    real frequency;

    // level k is taken in Phi1 of period k and replaced 0.4 us into its read
    task automatic run_levels();
        for (int k = 1; k <= 21; k++) begin
            #(k * PERIOD + 3050.0 - $realtime) iin = (k < 21 ? k - 10 : 10) * 1e-6;
            #(k * PERIOD + READ_AT - $realtime);
            $fwrite(file, "%.6e %.12e\n", (k - 11) * 1e-6, vout - VREF);
        end
    endtask

    // The sine runs from time zero and the record starts after eight warm-up periods. It is
    // updated every 50 ns, half a model step off its own steps to keep the two apart.
    task automatic run_record();
        frequency = cycles / (samples * PERIOD * 1e-9);
        fork
            begin
                #5;
                forever #50 iin = amplitude * $sin(2.0 * PI * frequency * $realtime * 1e-9);
            end
        join_none
        for (int k = 8; k < 8 + samples; k++) begin
            #(k * PERIOD + READ_AT - $realtime);
            $fwrite(file, "%.12e\n", vout - VREF);
        end
        disable fork;
    endtask

    initial begin
        if ($value$plusargs("levels=%s", path)) begin
            file = $fopen(path, "w");
            if (file == 0) $fatal(1, "cannot write %s", path);
            run_levels();
        end else if ($value$plusargs("record=%s", path)) begin
            if (!$value$plusargs("samples=%d", samples)) samples = 4096;
            if (!$value$plusargs("cycles=%d", cycles)) cycles = 21;
            if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 9e-6;
            file = $fopen(path, "w");
            if (file == 0) $fatal(1, "cannot write %s", path);
            run_record();
        end else begin
            $fatal(1, "give +levels=FILE or +record=FILE");
        end
        $fclose(file);
        $finish;
    end

endmodule
