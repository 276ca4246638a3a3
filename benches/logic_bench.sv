// Sequencer RTL inside the channel model, held to the bench's own reading of the validity rule
`timescale 1ns / 1ps

module logic_bench;

    logic_case #(.NAME("main"), .PLAN(0)) main ();
    logic_case #(.NAME("phi1_enabled"), .PLAN(1)) phi1_enabled ();
    logic_case #(.NAME("phi1_disabled"), .PLAN(2)) phi1_disabled ();

    initial begin
        wait (main.done && phi1_enabled.done && phi1_disabled.done);
        $display("failures = %0d", main.failures + phi1_enabled.failures + phi1_disabled.failures);
        $finish;
    end

endmodule

// PLAN 0 powers up between the phases with enable low and runs every phase and enable case.
// PLAN 1 and 2 power up inside Phi1, with enable high and low.
module logic_case #(
    parameter string NAME = "main",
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

    // level checks, each reported once per interval in which it fails
    localparam int SAMPLE_KNOWN = 0;
    localparam int SAMPLE_N_KNOWN = 1;
    localparam int WRITE_KNOWN = 2;
    localparam int WRITE_N_KNOWN = 3;
    localparam int SAMPLE_GATE = 4;
    localparam int SAMPLE_N_INVERSE = 5;
    localparam int WRITE_N_INVERSE = 6;
    localparam int LEVEL_CHECKS = 7;

    real  iin;
    real  vout;
    logic phi1;
    logic phi2;
    logic enable;

    chancopier channel (
        .vdd(1.8), .vss(0.0), .iin(iin), .iref(20e-6), .vref(VREF),
        .phi1(phi1), .phi2(phi2), .enable(enable), .vout(vout)
    );

    int failures = 0;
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

    // Level checks

    // enable low or phi2 high resets the latches, so no output may be unknown after it
    bit cleared = 0;
    bit failing[LEVEL_CHECKS];

    always @(enable or phi2) begin
        if (enable === 1'b0 || phi2 === 1'b1) cleared = 1;
    end

    task automatic level_check(input int index, input bit holds, input string check,
            input string detail);
        if (!holds && !failing[index]) fail(check, detail);
        failing[index] = !holds;
    endtask

    task automatic settled_checks();
        logic sample;
        logic sample_n;
        logic write;
        logic write_n;
        bit gate;
        sample = channel.sequencer.sample;
        sample_n = channel.sequencer.sample_n;
        write = channel.sequencer.write;
        write_n = channel.sequencer.write_n;

        level_check(SAMPLE_KNOWN, !$isunknown(sample), "known", "sample is unknown");
        level_check(SAMPLE_N_KNOWN, !$isunknown(sample_n), "known", "sample_n is unknown");
        level_check(WRITE_KNOWN, !$isunknown(write), "known", "write is unknown");
        level_check(WRITE_N_KNOWN, !$isunknown(write_n), "known", "write_n is unknown");

        gate = phi1 === 1'b1 && write === 1'b1 && enable === 1'b1 && phi2 === 1'b0;
        level_check(SAMPLE_GATE, sample === gate, "sample_gate",
            $sformatf("sample %b with phi1 %b, write %b, enable %b, phi2 %b",
                sample, phi1, write, enable, phi2));
        level_check(SAMPLE_N_INVERSE, sample_n === ~sample, "sample_n",
            $sformatf("sample_n %b with sample %b", sample_n, sample));
        level_check(WRITE_N_INVERSE, write_n === ~write, "write_n",
            $sformatf("write_n %b with write %b", write_n, write));
    endtask

    // Every event falls on a whole nanosecond, so half a nanosecond after each one the
    // outputs have settled.
    initial begin
        #0.5;
        forever begin
            if (cleared) settled_checks();
            #1;
        end
    end

    // Edge checks

    logic phi1_was;
    logic phi2_was;
    logic enable_was;
    logic sample_was;
    logic write_was;
    real  phi1_rose_at = -1.0;
    real  phi2_rose_at = -1.0;
    bit   whole_start = 0;
    bit   write_fell_in_phi1 = 0;
    int   sample_rises_in_phi1 = 0;

    // Validity rule: a read is valid when its sample had enable high from before phi1 rose
    // until phi2 rose, phi1 rose with phi2 low, and it is not the first read after power-up.
    // A skipped sample, or none, leaves the previous read's value.
    sample_kind pending = NONE;
    real        pending_level;
    sample_kind read_kind = NONE;
    real        read_level;

    // One process sees every edge and handles the phases before the outputs, so a sample
    // rising on a phi1 edge is always counted in that Phi1. A wake-up on one signal also
    // handles any other that has changed in the same time step.
    always @(phi1 or phi2 or enable or channel.sequencer.sample or channel.sequencer.write) begin
        if (phi1_was !== 1'b1 && phi1 === 1'b1) begin
            phi1_rose_at = $realtime;
            whole_start = enable === 1'b1 && phi2 === 1'b0;
            write_fell_in_phi1 = 0;
            sample_rises_in_phi1 = 0;
            if (whole_start) begin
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

        if (cleared && sample_was === 1'b0 && channel.sequencer.sample === 1'b1) begin
            if (phi1 === 1'b1 && sample_rises_in_phi1 > 0)
                fail("sample_restart", "sample rose twice within one Phi1");
            sample_rises_in_phi1++;
        end

        // write is set only at a phi1 rising with enable high and phi2 low, once in a
        // Phi1, and cleared only by phi2 or enable low, after sample has fallen
        if (cleared && write_was === 1'b0 && channel.sequencer.write === 1'b1) begin
            if (phi1 !== 1'b1)
                fail("write_rise", "write rose while phi1 was low");
            else if ($realtime != phi1_rose_at || !whole_start)
                fail("write_rise",
                    "write rose other than at a phi1 rising with enable high and phi2 low");
            if (phi1 === 1'b1 && write_fell_in_phi1)
                fail("write_again", "write rose again within the Phi1 in which it fell");
        end

        if (cleared && write_was === 1'b1 && channel.sequencer.write === 1'b0) begin
            if (phi2 !== 1'b1 && enable !== 1'b0)
                fail("write_fall", $sformatf("write fell with phi2 %b and enable %b", phi2, enable));
            if (channel.sequencer.sample !== 1'b0)
                fail("write_order", $sformatf("write fell while sample was %b",
                    channel.sequencer.sample));
            if (phi1 === 1'b1) write_fell_in_phi1 = 1;
        end

        phi1_was = phi1;
        phi2_was = phi2;
        enable_was = enable;
        sample_was = channel.sequencer.sample;
        write_was = channel.sequencer.write;
    end

    always @(posedge phi1) begin
        if (cleared && enable === 1'b1 && phi2 === 1'b0) begin
            #0.5;
            if (channel.sequencer.sample !== 1'b1 || channel.sequencer.write !== 1'b1)
                fail("sample_start", $sformatf(
                    "phi1 rose with enable high and phi2 low, but sample %b and write %b",
                    channel.sequencer.sample, channel.sequencer.write));
        end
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
        done = 1;
    end

endmodule
