// Sequencer RTL inside the channel model and on its own, held to the bench's reading of its rules
`timescale 1ns / 1ps

module logic_bench;

    // the channel model, single mode, reads judged
    logic_case #(.NAME("main"), .PLAN(0)) main ();
    logic_case #(.NAME("phi1_enabled"), .PLAN(1)) phi1_enabled ();
    logic_case #(.NAME("phi1_disabled"), .PLAN(2)) phi1_disabled ();

    // the sequencer alone, both modes
    sequence_case #(.NAME("single"), .PLAN(0), .INTERLEAVE(0)) single ();
    sequence_case #(.NAME("interleaved"), .PLAN(0), .INTERLEAVE(1)) interleaved ();
    sequence_case #(.NAME("single_phi1_enabled"), .PLAN(1), .INTERLEAVE(0), .ENABLED(1))
        single_phi1_enabled ();
    sequence_case #(.NAME("single_phi1_disabled"), .PLAN(1), .INTERLEAVE(0), .ENABLED(0))
        single_phi1_disabled ();
    sequence_case #(.NAME("single_phi2_enabled"), .PLAN(2), .INTERLEAVE(0), .ENABLED(1))
        single_phi2_enabled ();
    sequence_case #(.NAME("single_phi2_disabled"), .PLAN(2), .INTERLEAVE(0), .ENABLED(0))
        single_phi2_disabled ();
    sequence_case #(.NAME("interleaved_phi1_enabled"), .PLAN(1), .INTERLEAVE(1), .ENABLED(1))
        interleaved_phi1_enabled ();
    sequence_case #(.NAME("interleaved_phi1_disabled"), .PLAN(1), .INTERLEAVE(1), .ENABLED(0))
        interleaved_phi1_disabled ();
    sequence_case #(.NAME("interleaved_phi2_enabled"), .PLAN(2), .INTERLEAVE(1), .ENABLED(1))
        interleaved_phi2_enabled ();
    sequence_case #(.NAME("interleaved_phi2_disabled"), .PLAN(2), .INTERLEAVE(1), .ENABLED(0))
        interleaved_phi2_disabled ();

    initial begin
        wait (main.done && phi1_enabled.done && phi1_disabled.done && single.done
            && interleaved.done && single_phi1_enabled.done && single_phi1_disabled.done
            && single_phi2_enabled.done && single_phi2_disabled.done
            && interleaved_phi1_enabled.done && interleaved_phi1_disabled.done
            && interleaved_phi2_enabled.done && interleaved_phi2_disabled.done);
        $display("failures = %0d", main.total + phi1_enabled.total + phi1_disabled.total
            + single.total + interleaved.total + single_phi1_enabled.total
            + single_phi1_disabled.total + single_phi2_enabled.total
            + single_phi2_disabled.total + interleaved_phi1_enabled.total
            + interleaved_phi1_disabled.total + interleaved_phi2_enabled.total
            + interleaved_phi2_disabled.total);
        $finish;
    end

endmodule

// PLAN 0 powers up between the phases with enable low and runs every phase and enable case.
// PLAN 1 and 2 power up inside Phi1, with enable high and low.
module logic_case #(
    parameter NAME = "main",
    parameter int PLAN = 0
);

    localparam real PERIOD = 5000.0;
    localparam real READ_DELAY = 2000.0;
    localparam real VREF = 1.0;
    localparam real GAIN = 0.36 / 10e-6;

    // The model settles to within microvolts 2 us into a read. 0.1 mV is 2.8 nA at the input,
    // far below the 7 uA or more between the levels of neighbouring periods.
    localparam real TOLERANCE = 1e-4;

    localparam int MAIN_PERIODS = 28;
    localparam int POWER_UP_PERIODS = 5;

    typedef enum {NONE, WHOLE, CUT, SKIP} sample_kind;

    real  iin;
    real  vout;
    logic phi1;
    logic phi2;
    logic enable;

    chancopier channel (
        .vdd(1.8), .vss(0.0), .iin(iin), .iref(20e-6), .vref(VREF),
        .phi1(phi1), .phi2(phi2), .enable(enable), .vout(vout)
    );

    // every rule of the sequencer's outputs, on the model's own instance
    sequencer_checks #(.NAME(NAME)) checks (
        .phi1      (phi1),
        .phi2      (phi2),
        .enable    (enable),
        .interleave(channel.sequencer.interleave),
        .cal       (channel.sequencer.cal),
        .trim_a    ({channel.sequencer.trim_a6, channel.sequencer.trim_a5,
                     channel.sequencer.trim_a4, channel.sequencer.trim_a3,
                     channel.sequencer.trim_a2, channel.sequencer.trim_a1,
                     channel.sequencer.trim_a0}),
        .trim_b    ({channel.sequencer.trim_b6, channel.sequencer.trim_b5,
                     channel.sequencer.trim_b4, channel.sequencer.trim_b3,
                     channel.sequencer.trim_b2, channel.sequencer.trim_b1,
                     channel.sequencer.trim_b0}),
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
                     channel.sequencer.code_b0})
    );

    int failures = 0;
    int total = 0;
    bit done = 0;

    task automatic fail(input string check, input string detail);
        failures++;
        $display("FAIL %s %s at %.3f us (period %0d): %s", NAME, check, $realtime / 1000.0,
            int'($floor($realtime / PERIOD)), detail);
    endtask

    function automatic bit near(input real value, input real wanted);
        return value - wanted <= TOLERANCE && wanted - value <= TOLERANCE;
    endfunction

    // distinct neighbours, all inside +-10 uA
    function automatic real level(input int period);
        return (-9.5 + (period * 7) % 20 + 0.25 * ((period / 20) % 2)) * 1e-6;
    endfunction

    task automatic at(input real time_ns);
        #(time_ns - $realtime);
    endtask

    // Stimulus. Each input has its own process, so an edge may fall in the next period.

    task automatic main_phi1();
        for (int period = 0; period < MAIN_PERIODS; period++) begin
            // period 11 is a lone phi2
            if (period == 11) continue;
            at(period * PERIOD + 100.0);
            phi1 = 1'b1;
            at(period * PERIOD + 2500.0);
            phi1 = 1'b0;
        end
    endtask

    task automatic main_phi2();
        for (int period = 0; period < MAIN_PERIODS; period++) begin
            // period 9 is a lone phi1
            if (period == 9) continue;

            // In period 6, phi2 rises while phi1 is still high and stays high until 0.2 us
            // after the next phi1 rises.
            at(period * PERIOD + (period == 6 ? 2400.0 : 2600.0));
            phi2 = 1'b1;
            at(period * PERIOD + (period == 6 ? 5300.0 : 5000.0));
            phi2 = 1'b0;
        end
    endtask

    task automatic main_enable();
        // low since power-up, raised before phi1 of period 4
        at(4 * PERIOD + 50.0);
        enable = 1'b1;

        // dropped in mid-Phi2, raised in mid-Phi1
        at(12 * PERIOD + 3500.0);
        enable = 1'b0;
        at(13 * PERIOD + 1000.0);
        enable = 1'b1;

        // dropped in mid-Phi1, raised in mid-Phi2
        at(15 * PERIOD + 1000.0);
        enable = 1'b0;
        at(15 * PERIOD + 3500.0);
        enable = 1'b1;

        // dropped and raised within one Phi1
        at(17 * PERIOD + 600.0);
        enable = 1'b0;
        at(17 * PERIOD + 1400.0);
        enable = 1'b1;

        // dropped and raised within one Phi2
        at(19 * PERIOD + 3200.0);
        enable = 1'b0;
        at(19 * PERIOD + 3800.0);
        enable = 1'b1;

        // low for four whole periods, raised before phi1 of period 26
        at(21 * PERIOD + 3500.0);
        enable = 1'b0;
        at(26 * PERIOD + 50.0);
        enable = 1'b1;
    endtask

    // The next period's level arrives 0.45 us into this read, so a sample switch left
    // closed in the read shows as a wrong held value.
    task automatic levels(input int periods);
        for (int period = 0; period < periods; period++) begin
            at(period * PERIOD + 3050.0);
            iin = level(period + 1);
        end
    endtask

    task automatic run_main();
        phi1 = 1'b0;
        phi2 = 1'b0;
        enable = 1'b0;
        iin = level(0);
        fork
            main_phi1();
            main_phi2();
            main_enable();
            levels(MAIN_PERIODS);
        join
        #500;
    endtask

    task automatic power_up_phi1();
        at(2500.0);
        phi1 = 1'b0;
        for (int period = 1; period < POWER_UP_PERIODS; period++) begin
            at(period * PERIOD + 100.0);
            phi1 = 1'b1;
            at(period * PERIOD + 2500.0);
            phi1 = 1'b0;
        end
    endtask

    task automatic power_up_phi2();
        for (int period = 0; period < POWER_UP_PERIODS; period++) begin
            at(period * PERIOD + 2600.0);
            phi2 = 1'b1;
            at(period * PERIOD + 5000.0);
            phi2 = 1'b0;
        end
    endtask

    // powered up inside Phi1; a low enable is raised in mid-Phi1
    task automatic run_power_up(input logic enabled);
        phi2 = 1'b0;
        enable = enabled;
        phi1 = 1'b1;
        iin = level(0);
        fork
            power_up_phi1();
            power_up_phi2();
            if (!enabled) begin
                at(1000.0);
                enable = 1'b1;
            end
            levels(POWER_UP_PERIODS);
        join
        #500;
    endtask

    // Validity rule: a read is valid when its sample had enable high from before phi1 rose
    // until phi2 rose, phi1 rose with phi2 low, and it is not the first read after power-up.
    // A skipped sample, or none, leaves the previous read's value.

    logic       phi1_was;
    logic       phi2_was;
    logic       enable_was;
    real        phi2_rose_at = -1.0;
    sample_kind pending = NONE;
    real        pending_level;
    sample_kind read_kind = NONE;
    real        read_level;

    always @(phi1 or phi2 or enable) begin
        if (phi1_was !== 1'b1 && phi1 === 1'b1) begin
            if (enable === 1'b1 && phi2 === 1'b0) begin
                pending = WHOLE;
                pending_level = iin;
            end else if (pending == WHOLE || pending == CUT) begin
                pending = CUT;
            end else begin
                pending = SKIP;
            end
        end

        if (enable_was === 1'b1 && enable === 1'b0 && pending == WHOLE)
            pending = CUT;

        if (phi2_was !== 1'b1 && phi2 === 1'b1) begin
            phi2_rose_at = $realtime;
            read_kind = pending;
            read_level = pending_level;
            pending = NONE;
        end

        phi1_was = phi1;
        phi2_was = phi2;
        enable_was = enable;
    end

    // Reads

    int  reads = 0;
    int  valid_reads = 0;
    int  held_reads = 0;
    int  cut_reads = 0;
    real reference;
    bit  have_reference = 0;
    real wanted;

    task automatic take_read();
        reads++;
        if (vout != vout) fail("read_number", "vout is NaN");
        if (reads == 1) begin
            reference = vout;
            have_reference = vout == vout;
            return;
        end

        case (read_kind)
            WHOLE: begin
                valid_reads++;
                wanted = VREF + GAIN * read_level;
                if (!near(vout, wanted))
                    fail("read_valid", $sformatf("vout %.5f V, wanted %.5f V for %.2f uA",
                        vout, wanted, read_level * 1e6));
                reference = vout;
                have_reference = 1;
            end
            CUT: begin
                cut_reads++;
                reference = vout;
                have_reference = vout == vout;
            end
            default: begin
                held_reads++;
                if (have_reference && !near(vout, reference))
                    fail("read_held", $sformatf(
                        "vout %.5f V after a skipped sample, %.5f V in the read before",
                        vout, reference));
            end
        endcase
    endtask

    // a read 2 us into Phi2, if phi2 has stayed high and phi1 low
    always @(posedge phi2) begin
        #READ_DELAY;
        if (phi2 === 1'b1 && phi1 === 1'b0 && $realtime - phi2_rose_at == READ_DELAY)
            take_read();
    end

    // Run

    initial begin
        case (PLAN)
            0: run_main();
            1: run_power_up(1'b1);
            default: run_power_up(1'b0);
        endcase

        $display("%s: %0d reads, %0d valid, %0d held, %0d cut", NAME, reads, valid_reads,
            held_reads, cut_reads);
        if (valid_reads == 0)
            fail("coverage", "no read was valid");
        if (PLAN == 0 && (held_reads == 0 || cut_reads == 0))
            fail("coverage", "the main run lacks a held or a cut read");
        total = failures + checks.count();
        done = 1;
    end

endmodule

// The sequencer alone, driven through both modes. PLAN 0 powers up between the phases with
// enable low and runs the phase, enable, cal, interleave and trim cases. PLAN 1 and 2 power up
// inside Phi1 and Phi2. INTERLEAVE is the mode at power-up, and PLAN 0 toggles it from there.
module sequence_case #(
    parameter NAME = "single",
    parameter int PLAN = 0,
    parameter bit INTERLEAVE = 0,
    parameter bit ENABLED = 0
);

    localparam real PERIOD = 5000.0;
    localparam int MAIN_PERIODS = 42;
    localparam int POWER_UP_PERIODS = 5;

    logic       phi1;
    logic       phi2;
    logic       enable;
    logic       interleave;
    logic       cal;
    logic [6:0] trim_a;
    logic [6:0] trim_b;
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
        .phi1(phi1), .phi2(phi2), .enable(enable), .interleave(interleave), .cal(cal),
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

    sequencer_checks #(.NAME(NAME)) checks (
        .phi1(phi1), .phi2(phi2), .enable(enable), .interleave(interleave), .cal(cal),
        .trim_a(trim_a), .trim_b(trim_b),
        .sample_a(sample_a), .sample_n_a(sample_n_a), .write_a(write_a), .write_n_a(write_n_a),
        .sample_b(sample_b), .sample_n_b(sample_n_b), .write_b(write_b), .write_n_b(write_n_b),
        .in_a(in_a), .in_b(in_b), .pd(pd), .code_a(code_a), .code_b(code_b)
    );

    int total = 0;
    bit done = 0;

    task automatic at(input real time_ns);
        #(time_ns - $realtime);
    endtask

    // Phases of the main run

    // Periods 12 and 25 are lone phases of phi2.
    task automatic main_phi1();
        for (int period = 0; period < MAIN_PERIODS; period++) begin
            if (period == 12 || period == 25) continue;
            at(period * PERIOD + 100.0);
            phi1 = 1'b1;
            at(period * PERIOD + 2500.0);
            phi1 = 1'b0;
        end
    endtask

    // In periods 8, 36 and 40, phi2 rises while phi1 is still high and stays high until
    // 0.2 us after the next phi1 rises. Periods 10 and 29 are lone phases of phi1.
    task automatic main_phi2();
        bit overlap;
        for (int period = 0; period < MAIN_PERIODS; period++) begin
            if (period == 10 || period == 29) continue;
            overlap = period == 8 || period == 36 || period == 40;
            at(period * PERIOD + (overlap ? 2400.0 : 2600.0));
            phi2 = 1'b1;
            at(period * PERIOD + (overlap ? 5300.0 : 5000.0));
            phi2 = 1'b0;
        end
    endtask

    task automatic main_enable();
        // low since power-up, raised before phi1 of period 4
        at(4 * PERIOD + 50.0);
        enable = 1'b1;

        // dropped in mid-Phi2, raised in mid-Phi1
        at(32 * PERIOD + 3500.0);
        enable = 1'b0;
        at(33 * PERIOD + 1000.0);
        enable = 1'b1;

        // dropped in mid-Phi1, raised in mid-Phi2
        at(35 * PERIOD + 1000.0);
        enable = 1'b0;
        at(35 * PERIOD + 3500.0);
        enable = 1'b1;

        // dropped and raised within one Phi1, then within one Phi2
        at(37 * PERIOD + 600.0);
        enable = 1'b0;
        at(37 * PERIOD + 1400.0);
        enable = 1'b1;
        at(38 * PERIOD + 3200.0);
        enable = 1'b0;
        at(38 * PERIOD + 3800.0);
        enable = 1'b1;
    endtask

    // The first two changes fall while enable is low, so both codes must follow at once.
    // Later changes fall in each copier's read and write in turn.
    task automatic main_trims();
        at(1 * PERIOD + 1000.0);
        trim_a = 7'd17;
        trim_b = 7'd101;
        at(2 * PERIOD + 3500.0);
        trim_a = 7'd90;
        trim_b = 7'd33;

        // A's read: code_a holds until phi1 of period 6
        at(5 * PERIOD + 3500.0);
        trim_a = 7'd5;

        // B's write in the interleaved mode
        at(5 * PERIOD + 3600.0);
        trim_b = 7'd122;

        // B's read in the interleaved mode: code_b holds until phi2 of period 6
        at(6 * PERIOD + 1000.0);
        trim_b = 7'd64;

        // A's write
        at(6 * PERIOD + 1500.0);
        trim_a = 7'd63;

        // in cal, in each read
        at(14 * PERIOD + 3000.0);
        trim_a = 7'd70;
        at(15 * PERIOD + 1200.0);
        trim_b = 7'd58;

        // just after each copier's write ends
        at(27 * PERIOD + 2601.0);
        trim_a = 7'd1;
        at(28 * PERIOD + 101.0);
        trim_b = 7'd126;

        // each read again, in the other mode
        at(36 * PERIOD + 1000.0);
        trim_b = 7'd12;
        at(36 * PERIOD + 3000.0);
        trim_a = 7'd115;
    endtask

    task automatic main_cal();
        // raised in mid-Phi1, dropped in mid-Phi2
        at(14 * PERIOD + 1000.0);
        cal = 1'b1;
        at(15 * PERIOD + 3500.0);
        cal = 1'b0;

        // raised in mid-Phi2, dropped in mid-Phi1
        at(17 * PERIOD + 3500.0);
        cal = 1'b1;
        at(18 * PERIOD + 1000.0);
        cal = 1'b0;

        // raised and dropped within one Phi1, then within one Phi2
        at(19 * PERIOD + 800.0);
        cal = 1'b1;
        at(19 * PERIOD + 1600.0);
        cal = 1'b0;
        at(19 * PERIOD + 3100.0);
        cal = 1'b1;
        at(19 * PERIOD + 4200.0);
        cal = 1'b0;

        // held through the interleave changes of periods 24 to 26
        at(24 * PERIOD + 200.0);
        cal = 1'b1;
        at(26 * PERIOD + 4000.0);
        cal = 1'b0;

        // high across the overlap of the phases in period 40
        at(40 * PERIOD + 1800.0);
        cal = 1'b1;
        at(41 * PERIOD + 1800.0);
        cal = 1'b0;
    endtask

    // Each change flips the mode, so both directions are seen in each phase and in each gap
    // whichever mode the run starts in.
    task automatic main_interleave();
        at(20 * PERIOD + 1200.0);
        interleave = ~interleave;
        at(22 * PERIOD + 3700.0);
        interleave = ~interleave;
        at(24 * PERIOD + 3700.0);
        interleave = ~interleave;
        at(26 * PERIOD + 1200.0);
        interleave = ~interleave;
        at(28 * PERIOD + 2550.0);
        interleave = ~interleave;
        at(30 * PERIOD + 50.0);
        interleave = ~interleave;

        // in the enable cases the run is in the other mode for a while
        at(34 * PERIOD + 2550.0);
        interleave = ~interleave;
        at(39 * PERIOD + 50.0);
        interleave = ~interleave;
    endtask

    task automatic run_main();
        phi1 = 1'b0;
        phi2 = 1'b0;
        enable = 1'b0;
        interleave = INTERLEAVE;
        cal = 1'b0;
        trim_a = 7'd64;
        trim_b = 7'd64;
        fork
            main_phi1();
            main_phi2();
            main_enable();
            main_trims();
            main_cal();
            main_interleave();
        join
        #500;
    endtask

    // Power-up inside a phase. A low enable is raised in mid-phase, and the trims change in
    // the first read of each copier.

    task automatic power_up_phi1(input bit starts_high);
        if (starts_high) begin
            at(2500.0);
            phi1 = 1'b0;
        end
        for (int period = 1; period < POWER_UP_PERIODS; period++) begin
            at(period * PERIOD + 100.0);
            phi1 = 1'b1;
            at(period * PERIOD + 2500.0);
            phi1 = 1'b0;
        end
    endtask

    task automatic power_up_phi2(input bit starts_high);
        if (starts_high) begin
            at(2500.0);
            phi2 = 1'b0;
        end else begin
            at(2600.0);
            phi2 = 1'b1;
            at(5000.0);
            phi2 = 1'b0;
        end
        for (int period = 1; period < POWER_UP_PERIODS; period++) begin
            at(period * PERIOD + 2600.0);
            phi2 = 1'b1;
            at(period * PERIOD + 5000.0);
            phi2 = 1'b0;
        end
    endtask

    task automatic power_up_trims();
        at(1 * PERIOD + 1200.0);
        trim_b = 7'd9;
        at(1 * PERIOD + 3200.0);
        trim_a = 7'd77;
        at(2 * PERIOD + 1200.0);
        trim_b = 7'd40;
        at(2 * PERIOD + 3200.0);
        trim_a = 7'd100;
    endtask

    task automatic run_power_up(input bit in_phi1);
        phi1 = in_phi1;
        phi2 = !in_phi1;
        enable = ENABLED;
        interleave = INTERLEAVE;
        cal = 1'b0;
        trim_a = 7'd64;
        trim_b = 7'd64;
        fork
            power_up_phi1(in_phi1);
            power_up_phi2(!in_phi1);
            power_up_trims();
            if (!ENABLED) begin
                at(1000.0);
                enable = 1'b1;
            end
        join
        #500;
    endtask

    initial begin
        case (PLAN)
            0: run_main();
            1: run_power_up(1'b1);
            default: run_power_up(1'b0);
        endcase

        checks.report_coverage(PLAN == 0);
        total = checks.count();
        done = 1;
    end

endmodule

// Every rule on the sequencer's outputs: each copier's edge order and levels, the code
// registers, and the sensor pin at every event.
module sequencer_checks #(
    parameter NAME = "main"
) (
    input logic       phi1,
    input logic       phi2,
    input logic       enable,
    input logic       interleave,
    input logic       cal,
    input logic [6:0] trim_a,
    input logic [6:0] trim_b,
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
    input logic [6:0] code_b
);

    localparam real PERIOD = 5000.0;

    // The pin may sit on both copiers for at most this long while one select takes over
    // from the other. Cell models here have no delay, so this only catches a select left on.
    // In a transient of the synthesised cells with their loads, the longest overlap was 0.95 ns
    // at tt and 2.35 ns at ss, 1.6 V, 100 C.
    localparam real OVERLAP = 5.0;

    // B is held in write while interleave is low, so its checks are those of copier A with
    // the phases swapped and the held state excepted.
    copier_checks #(.NAME(NAME), .COPIER("a")) copier_a (
        .own(phi1), .other(phi2), .enable(enable), .held(1'b0),
        .sample(sample_a), .sample_n(sample_n_a), .write(write_a), .write_n(write_n_a),
        .trim(trim_a), .code(code_a)
    );

    copier_checks #(.NAME(NAME), .COPIER("b")) copier_b (
        .own(phi2), .other(phi1), .enable(enable), .held(~interleave),
        .sample(sample_b), .sample_n(sample_n_b), .write(write_b), .write_n(write_n_b),
        .trim(trim_b), .code(code_b)
    );

    int failures = 0;

    task automatic fail(input string check, input string detail);
        failures++;
        $display("FAIL %s %s at %.3f us (period %0d): %s", NAME, check, $realtime / 1000.0,
            int'($floor($realtime / PERIOD)), detail);
    endtask

    function automatic int count();
        return failures + copier_a.failures + copier_b.failures;
    endfunction

    // Pin at every event

    bit  both_was = 0;
    real both_since = 0.0;
    int  both_changes = 0;
    int  cal_events = 0;

    always @(phi1 or phi2 or enable or interleave or cal or write_b or in_a or in_b or pd) begin
        bit both;

        if (in_a === 1'b0 && in_b === 1'b0 && pd === 1'b0)
            fail("pin_floating", "in_a, in_b and pd are all low");

        both = in_a === 1'b1 && in_b === 1'b1;
        if (both && !both_was) begin
            both_since = $realtime;
            both_changes++;
        end
        if (!both && both_was && $realtime - both_since > OVERLAP)
            fail("pin_overlap", $sformatf("the pin was on both copiers for %.3f ns",
                $realtime - both_since));
        both_was = both;
    end

    always @(posedge cal) cal_events++;

    // Steering levels, half a nanosecond after each whole-nanosecond event

    bit failing[4];

    // Only a check that has just begun to fail is reported, and its detail is formatted only
    // then, because formatting at every event dominated the run time.
    function automatic bit newly_failing(input int index, input bit holds);
        newly_failing = !holds && !failing[index];
        failing[index] = !holds;
    endfunction

    task automatic steering_checks();
        logic wanted_b;
        logic wanted_a;

        wanted_b = write_b & interleave & ~cal;
        wanted_a = ~cal & ~wanted_b;
        // unknown only before write_b is, with cal low
        if (!$isunknown(wanted_b)) begin
            if (newly_failing(0, in_b === wanted_b))
                fail("in_b", $sformatf("in_b %b with write_b %b, interleave %b, cal %b",
                    in_b, write_b, interleave, cal));
            if (newly_failing(1, in_a === wanted_a))
                fail("in_a", $sformatf("in_a %b with in_b %b, cal %b", in_a, wanted_b, cal));
            if (newly_failing(2, pd === cal))
                fail("pd", $sformatf("pd %b with cal %b", pd, cal));
        end
        if (newly_failing(3, !(both_was && $realtime - both_since > OVERLAP)))
            fail("pin_overlap", "the pin stays on both copiers");
    endtask

    // Every event falls on a whole nanosecond, so half a nanosecond after each one the
    // outputs have settled.
    initial begin
        forever begin
            @(phi1 or phi2 or enable or interleave or cal or write_b or in_a or in_b or pd);
            #0.5;
            steering_checks();
        end
    end

    bit interleaved = 0;

    always @(posedge interleave) interleaved = 1;

    // B writes only in the interleaved mode
    task automatic report_coverage(input bit whole_run);
        $display("%s: whole samples %0d on A and %0d on B, %0d held trim changes, %0d overlaps",
            NAME, copier_a.whole_samples, copier_b.whole_samples,
            copier_a.code_holds + copier_b.code_holds, both_changes);
        copier_a.report_coverage(1'b1, whole_run);
        copier_b.report_coverage(interleaved, whole_run);
        if (whole_run && cal_events == 0)
            fail("coverage", "cal never rose");
    endtask

endmodule

// One copier. own is the phase in which it writes and other the one in which it reads. held
// is high while the copier must sit in write with its sampling switch closed.
module copier_checks #(
    parameter NAME = "main",
    parameter COPIER = "a"
) (
    input logic       own,
    input logic       other,
    input logic       enable,
    input logic       held,
    input logic       sample,
    input logic       sample_n,
    input logic       write,
    input logic       write_n,
    input logic [6:0] trim,
    input logic [6:0] code
);

    localparam real PERIOD = 5000.0;

    // level checks, each reported once per interval in which it fails
    localparam int SAMPLE_KNOWN = 0;
    localparam int SAMPLE_N_KNOWN = 1;
    localparam int WRITE_KNOWN = 2;
    localparam int WRITE_N_KNOWN = 3;
    localparam int SAMPLE_GATE = 4;
    localparam int SAMPLE_N_INVERSE = 5;
    localparam int WRITE_N_INVERSE = 6;
    localparam int HELD = 7;
    localparam int CODE_KNOWN = 8;
    localparam int CODE_FOLLOWS = 9;
    localparam int LEVEL_CHECKS = 10;

    int failures = 0;

    task automatic fail(input string check, input string detail);
        failures++;
        $display("FAIL %s %s_%s at %.3f us (period %0d): %s", NAME, check, COPIER,
            $realtime / 1000.0, int'($floor($realtime / PERIOD)), detail);
    endtask

    // Enable low, the read phase high or the held state sets every latch of the copier, so no
    // output may be unknown after it. The code register is known once it has been open.
    bit cleared = 0;
    bit loaded = 0;
    bit failing[LEVEL_CHECKS];

    always @(enable or other or held) begin
        if (enable === 1'b0 || other === 1'b1 || held === 1'b1) cleared = 1;
    end

    function automatic bit newly_failing(input int index, input bit holds);
        newly_failing = !holds && !failing[index];
        failing[index] = !holds;
    endfunction

    task automatic settled_checks();
        bit gate;
        bit transparent;
        bit code_known;

        if (newly_failing(SAMPLE_KNOWN, !$isunknown(sample)))
            fail("known", "sample is unknown");
        if (newly_failing(SAMPLE_N_KNOWN, !$isunknown(sample_n)))
            fail("known", "sample_n is unknown");
        if (newly_failing(WRITE_KNOWN, !$isunknown(write)))
            fail("known", "write is unknown");
        if (newly_failing(WRITE_N_KNOWN, !$isunknown(write_n)))
            fail("known", "write_n is unknown");

        if (held === 1'b1) begin
            if (newly_failing(HELD, sample === 1'b1 && write === 1'b1))
                fail("held", $sformatf("sample %b and write %b in the held state", sample, write));
        end else begin
            failing[HELD] = 0;
            gate = own === 1'b1 && write === 1'b1 && enable === 1'b1 && other === 1'b0;
            if (newly_failing(SAMPLE_GATE, sample === gate))
                fail("sample_gate", $sformatf(
                    "sample %b with its phase %b, write %b, enable %b, the other phase %b",
                    sample, own, write, enable, other));
        end
        if (newly_failing(SAMPLE_N_INVERSE, sample_n === ~sample))
            fail("sample_n", $sformatf("sample_n %b with sample %b", sample_n, sample));
        if (newly_failing(WRITE_N_INVERSE, write_n === ~write))
            fail("write_n", $sformatf("write_n %b with write %b", write_n, write));

        transparent = enable === 1'b0 || write === 1'b1;
        if (transparent) loaded = 1;
        if (loaded) begin
            code_known = 1;
            for (int bit_index = 0; bit_index < 7; bit_index++)
                if ($isunknown(code[bit_index])) code_known = 0;
            if (newly_failing(CODE_KNOWN, code_known))
                fail("code_known", $sformatf("code %b", code));
        end
        if (transparent) begin
            if (newly_failing(CODE_FOLLOWS, code === trim))
                fail("code_follows", $sformatf("code %0d with trim %0d, enable %b, write %b",
                    code, trim, enable, write));
        end else begin
            failing[CODE_FOLLOWS] = 0;
        end
    endtask

    initial begin
        forever begin
            @(own or other or enable or held or sample or sample_n or write or write_n or trim
                or code);
            #0.5;
            if (cleared) settled_checks();
        end
    end

    // Edge checks

    logic own_was;
    logic sample_was;
    logic write_was;
    real  own_rose_at = -1.0;
    bit   whole_start = 0;
    bit   write_fell_in_own = 0;
    int   sample_rises_in_own = 0;
    int   whole_samples = 0;
    int   code_holds = 0;

    // One process sees every edge and handles the phases before the outputs, so a sample
    // rising on a phase edge is always counted in that phase. A wake-up on one signal also
    // handles any other that has changed in the same time step.
    always @(own or other or enable or held or sample or write) begin
        if (own_was !== 1'b1 && own === 1'b1) begin
            own_rose_at = $realtime;
            whole_start = enable === 1'b1 && other === 1'b0 && held === 1'b0;
            write_fell_in_own = 0;
            sample_rises_in_own = 0;
        end

        if (cleared && sample_was === 1'b0 && sample === 1'b1) begin
            if (write !== 1'b1)
                fail("sample_write", $sformatf("sample rose while write was %b", write));
            if (held !== 1'b1) begin
                if (own === 1'b1 && sample_rises_in_own > 0)
                    fail("sample_restart", "sample rose twice within one write phase");
                sample_rises_in_own++;
            end
        end

        // Out of the held state, write is set only at a rising write phase with enable
        // high and the other phase low, once in that phase, and cleared only by the read
        // phase or enable low, after sample has fallen.
        if (cleared && write_was === 1'b0 && write === 1'b1 && held !== 1'b1) begin
            if (own !== 1'b1)
                fail("write_rise", "write rose while its phase was low");
            else if ($realtime != own_rose_at || !whole_start)
                fail("write_rise",
                    "write rose other than at its phase rising with enable high, the other low");
            if (own === 1'b1 && write_fell_in_own)
                fail("write_again", "write rose again within the phase in which it fell");
        end

        if (cleared && write_was === 1'b1 && write === 1'b0) begin
            if (held === 1'b1)
                fail("write_fall", "write fell in the held state");
            else if (other !== 1'b1 && enable !== 1'b0)
                fail("write_fall", $sformatf("write fell with the other phase %b and enable %b",
                    other, enable));
            if (sample !== 1'b0)
                fail("write_order", $sformatf("write fell while sample was %b", sample));
            if (own === 1'b1) write_fell_in_own = 1;
        end

        own_was = own;
        sample_was = sample;
        write_was = write;
    end

    always @(posedge own) begin
        if (cleared && enable === 1'b1 && other === 1'b0 && held === 1'b0) begin
            #0.5;
            if (sample !== 1'b1 || write !== 1'b1)
                fail("sample_start", $sformatf(
                    "its phase rose with enable high and the other low, but sample %b and write %b",
                    sample, write));
            else
                whole_samples++;
        end
    end

    // A held code changes only while the register is open.
    always @(code) begin
        if (loaded && enable === 1'b1 && write === 1'b0) begin
            fail("code_hold", $sformatf("code became %0d in a read, trim %0d", code, trim));
        end
    end

    // the trims move in reads, and the code must not
    logic [6:0] trim_was;

    always @(trim) begin
        if (loaded && enable === 1'b1 && write === 1'b0 && trim !== trim_was) code_holds++;
        trim_was = trim;
    end

    task automatic report_coverage(input bit writes, input bit whole_run);
        if (writes && whole_samples == 0)
            fail("coverage", "no whole sample was started");
        if (whole_run && code_holds == 0)
            fail("coverage", "no trim changed while the code was held");
    endtask

endmodule
