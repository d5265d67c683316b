// wacsf real-number model, one set of parameters for each mode.
// In track the differential output follows a cubic of the input through one pole. The
// falling edge of CLK samples it, adds the differential pedestal and a noise draw, and
// in hold the output drifts at the droop rate and takes the input's change through the
// feed-through. IBIAS has no port: every parameter is taken with the benches' 1 uA.
`timescale 1ns / 1ps

module wacsf #(
    // scan mode: differential output in V, input in V, time in s
    parameter real SCAN_OFFSET = 0.0,
    parameter real SCAN_GAIN = 1.0,
    parameter real SCAN_SECOND = 0.0,
    parameter real SCAN_THIRD = 0.0,
    parameter real SCAN_PEDESTAL = 0.0,
    parameter real SCAN_PEDESTAL_GAIN = 0.0,
    parameter real SCAN_FEEDTHROUGH = 0.0,
    parameter real SCAN_DROOP = 0.0,
    parameter real SCAN_TAU = 10e-9,
    parameter real SCAN_NOISE = 0.0,
    parameter real SCAN_COMMON = 1.0,

    // low-power mode
    parameter real LOW_OFFSET = 0.0,
    parameter real LOW_GAIN = 1.0,
    parameter real LOW_SECOND = 0.0,
    parameter real LOW_THIRD = 0.0,
    parameter real LOW_PEDESTAL = 0.0,
    parameter real LOW_PEDESTAL_GAIN = 0.0,
    parameter real LOW_FEEDTHROUGH = 0.0,
    parameter real LOW_DROOP = 0.0,
    parameter real LOW_TAU = 10e-9,
    parameter real LOW_NOISE = 0.0,
    parameter real LOW_COMMON = 1.0,

    // NOISE is an estimate from .noise and kT/C, rms at the output
    parameter real STEP = 1e-9,
    parameter integer SEED = 1
) (
    input  wire real  INP,
    input  wire real  INN,
    input  wire logic CLK,
    input  wire logic MODE,
    output wire real  OUTP,
    output wire real  OUTN
);

    // parameters of the present mode
    wire scan = (MODE === 1'b1);
    wire real offset = scan ? SCAN_OFFSET : LOW_OFFSET;
    wire real gain = scan ? SCAN_GAIN : LOW_GAIN;
    wire real second = scan ? SCAN_SECOND : LOW_SECOND;
    wire real third = scan ? SCAN_THIRD : LOW_THIRD;
    wire real pedestal = scan ? SCAN_PEDESTAL : LOW_PEDESTAL;
    wire real pedestal_gain = scan ? SCAN_PEDESTAL_GAIN : LOW_PEDESTAL_GAIN;
    wire real feedthrough = scan ? SCAN_FEEDTHROUGH : LOW_FEEDTHROUGH;
    wire real droop = scan ? SCAN_DROOP : LOW_DROOP;
    wire real tau = scan ? SCAN_TAU : LOW_TAU;
    wire real noise = scan ? SCAN_NOISE : LOW_NOISE;
    wire real common = scan ? SCAN_COMMON : LOW_COMMON;

    real tracked = 0.0;
    real held = 0.0;
    real input_at_edge = 0.0;
    real edge_time = 0.0;
    real output_difference = 0.0;
    logic holding = 1'b0;
    integer seed = SEED;

    function automatic real transfer(input real x);
        return offset + gain * x + second * x * x + third * x * x * x;
    endfunction

    // Gaussian draw in units of one sigma, from the integer $dist_normal
    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // one pole in track, droop and feed-through in hold
    always #(STEP * 1.0e9) begin
        if (!holding) begin
            tracked = tracked + (transfer(INP - INN) - tracked) * (1.0 - $exp(-STEP / tau));
            output_difference = tracked;
        end else begin
            output_difference = held + droop * ($realtime * 1.0e-9 - edge_time)
                + feedthrough * ((INP - INN) - input_at_edge);
        end
    end

    // sampling edge
    always @(negedge CLK) begin
        held = tracked + pedestal + pedestal_gain * tracked + noise * gaussian();
        input_at_edge = INP - INN;
        edge_time = $realtime * 1.0e-9;
        holding = 1'b1;
        output_difference = held;
    end

    always @(posedge CLK) holding = 1'b0;

    assign OUTP = common + 0.5 * output_difference;
    assign OUTN = common - 0.5 * output_difference;

endmodule
