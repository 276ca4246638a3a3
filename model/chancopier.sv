// Real-number model of the chancopier channel. The sequencer's own RTL drives a copier whose
// current into the cell lags the sensor by C_sensor / gm, whose gate follows that current while
// sample is high and droops while it is not, and whose read is the cubic transfer measured on
// the blocks. vout settles towards its target with the OTA's own time constant.
`timescale 1ns / 1ps

module chancopier #(
    // read transfer, vout = vref + a0 + a1 m + a2 m^2 + a3 m^3 with m = i / FULL_SCALE
    parameter real A0 = 0.0,
    parameter real A1 = 0.36,
    parameter real A2 = 0.0,
    parameter real A3 = 0.0,
    parameter real FULL_SCALE = 10e-6,

    // vout less vref during write, with the idle sink on the read path
    parameter real WRITE_LEVEL = -0.072,

    // time constants, each tau = T0 + T1 m + T2 m^2 in seconds
    parameter real LAG0 = 60e-9,
    parameter real LAG1 = 0.0,
    parameter real LAG2 = 0.0,
    parameter real GATE0 = 15e-9,
    parameter real GATE1 = 0.0,
    parameter real GATE2 = 0.0,
    parameter real SETTLE_TAU = 150e-9,

    // input-referred drift of the held current, A/s
    parameter real DROOP = 0.0,

    parameter real STEP = 10e-9
) (
    input  real  vdd,
    input  real  vss,
    input  real  iin,
    input  real  iref,
    input  real  vref,
    input  logic phi1,
    input  logic phi2,
    input  logic enable,
    output real  vout
);

    logic sample;
    logic sample_n;
    logic write;
    logic write_n;

    chancopier_sequencer sequencer (
        .phi1      (phi1),
        .phi2      (phi2),
        .enable    (enable),
        .interleave(1'b0),
        .cal       (1'b0),
        .trim_a0   (1'b0),
        .trim_a1   (1'b0),
        .trim_a2   (1'b0),
        .trim_a3   (1'b0),
        .trim_a4   (1'b0),
        .trim_a5   (1'b0),
        .trim_a6   (1'b1),
        .trim_b0   (1'b0),
        .trim_b1   (1'b0),
        .trim_b2   (1'b0),
        .trim_b3   (1'b0),
        .trim_b4   (1'b0),
        .trim_b5   (1'b0),
        .trim_b6   (1'b1),
        .sample_a  (sample),
        .sample_n_a(sample_n),
        .write_a   (write),
        .write_n_a (write_n),
        .sample_b  (),
        .sample_n_b(),
        .write_b   (),
        .write_n_b (),
        .in_a      (),
        .in_b      (),
        .pd        (),
        .code_a0   (),
        .code_a1   (),
        .code_a2   (),
        .code_a3   (),
        .code_a4   (),
        .code_a5   (),
        .code_a6   (),
        .code_b0   (),
        .code_b1   (),
        .code_b2   (),
        .code_b3   (),
        .code_b4   (),
        .code_b5   (),
        .code_b6   ()
    );

    // T_mem holds no current at power-up, so the held current reads as -I_B, and I_B is iref
    real i_cell;
    real i_held;
    real m;
    real target;
    real level;
    real lag;
    real gate;
    bit  powered = 0;

    // each first-order lag advances by 1 - exp(-STEP / tau) of its distance in a step
    localparam real SETTLE_SHARE = 1.0 - $exp(-STEP / SETTLE_TAU);

    always #(STEP * 1e9) begin
        if (!powered) begin
            i_held = -iref;
            i_cell = iin;
            level = vref;
            powered = 1;
        end

        // current into the cell, behind the sensor's slope by C_sensor / gm
        m = i_cell / FULL_SCALE;
        lag = LAG0 + LAG1 * m + LAG2 * m * m;
        i_cell = i_cell + (iin - i_cell) * (1.0 - $exp(-STEP / lag));

        // G follows it through S_s, and leaks while S_s is open
        if (sample === 1'b1) begin
            gate = GATE0 + GATE1 * m + GATE2 * m * m;
            i_held = i_held + (i_cell - i_held) * (1.0 - $exp(-STEP / gate));
        end else begin
            i_held = i_held + DROOP * STEP;
        end

        // An unknown control leaves the output unknown, which the reset test counts. Icarus
        // finds X in any concatenation given to $isunknown, so each net is tested alone.
        if ($isunknown(sample) || $isunknown(write)) begin
            vout = 0.0 / 0.0;
        end else begin
            m = i_held / FULL_SCALE;
            target = vref + (write ? WRITE_LEVEL : A0 + A1 * m + A2 * m * m + A3 * m * m * m);
            level = level + (target - level) * SETTLE_SHARE;
            vout = level < vss ? vss : (level > vdd ? vdd : level);
        end
    end

endmodule
