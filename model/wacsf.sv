// Real-number model of the wacsf track-and-hold, with one set of parameters for each mode.
// In track the differential output follows a cubic of the input through one pole whose
// time constant moves with the level. The falling edge of CLK samples it and adds the
// pedestal (a polynomial in the tracked value) and a noise draw, and in hold the output
// drifts and takes the feed-through.
// IBIAS has no port, because every parameter is taken with the benches' 1 uA.
`timescale 1ns / 1ps

module wacsf #(
    // scan mode: differential output in V, input in V, time in s
    parameter real SCAN_OFFSET = 0.0,
    parameter real SCAN_GAIN = 1.0,
    parameter real SCAN_SECOND = 0.0,
    parameter real SCAN_THIRD = 0.0,
    parameter real SCAN_PEDESTAL = 0.0,
    parameter real SCAN_PEDESTAL_GAIN = 0.0,
    parameter real SCAN_PEDESTAL_SECOND = 0.0,
    parameter real SCAN_PEDESTAL_THIRD = 0.0,
    parameter real SCAN_PEDESTAL_FIFTH = 0.0,
    parameter real SCAN_FEEDTHROUGH = 0.0,
    parameter real SCAN_DROOP = 0.0,
    parameter real SCAN_TAU = 10e-9,
    parameter real SCAN_TAU_FIRST = 0.0,
    parameter real SCAN_TAU_SECOND = 0.0,
    parameter real SCAN_TAU_FOURTH = 0.0,
    parameter real SCAN_TAU_SIXTH = 0.0,
    parameter real SCAN_NOISE = 0.0,
    parameter real SCAN_COMMON = 1.0,

    // low-power mode
    parameter real LOW_OFFSET = 0.0,
    parameter real LOW_GAIN = 1.0,
    parameter real LOW_SECOND = 0.0,
    parameter real LOW_THIRD = 0.0,
    parameter real LOW_PEDESTAL = 0.0,
    parameter real LOW_PEDESTAL_GAIN = 0.0,
    parameter real LOW_PEDESTAL_SECOND = 0.0,
    parameter real LOW_PEDESTAL_THIRD = 0.0,
    parameter real LOW_PEDESTAL_FIFTH = 0.0,
    parameter real LOW_FEEDTHROUGH = 0.0,
    parameter real LOW_DROOP = 0.0,
    parameter real LOW_TAU = 10e-9,
    parameter real LOW_TAU_FIRST = 0.0,
    parameter real LOW_TAU_SECOND = 0.0,
    parameter real LOW_TAU_FOURTH = 0.0,
    parameter real LOW_TAU_SIXTH = 0.0,
    parameter real LOW_NOISE = 0.0,
    parameter real LOW_COMMON = 1.0,

    // NOISE is an estimate from .noise and kT/C, rms at the output
    parameter real STEP = 1e-9,
    parameter integer SEED = 1
) (
    input  real  INP,
    input  real  INN,
    input  logic CLK,
    input  logic MODE,
    output real  OUTP,
    output real  OUTN
);

    // parameters of the present mode
    logic scan;
    assign scan = (MODE === 1'b1);
    real offset;
    assign offset = scan ? SCAN_OFFSET : LOW_OFFSET;
    real gain;
    assign gain = scan ? SCAN_GAIN : LOW_GAIN;
    real second;
    assign second = scan ? SCAN_SECOND : LOW_SECOND;
    real third;
    assign third = scan ? SCAN_THIRD : LOW_THIRD;
    real pedestal;
    assign pedestal = scan ? SCAN_PEDESTAL : LOW_PEDESTAL;
    real pedestal_gain;
    assign pedestal_gain = scan ? SCAN_PEDESTAL_GAIN : LOW_PEDESTAL_GAIN;
    real pedestal_second;
    assign pedestal_second = scan ? SCAN_PEDESTAL_SECOND : LOW_PEDESTAL_SECOND;
    real pedestal_third;
    assign pedestal_third = scan ? SCAN_PEDESTAL_THIRD : LOW_PEDESTAL_THIRD;
    real pedestal_fifth;
    assign pedestal_fifth = scan ? SCAN_PEDESTAL_FIFTH : LOW_PEDESTAL_FIFTH;
    real feedthrough;
    assign feedthrough = scan ? SCAN_FEEDTHROUGH : LOW_FEEDTHROUGH;
    real droop;
    assign droop = scan ? SCAN_DROOP : LOW_DROOP;
    real tau;
    assign tau = scan ? SCAN_TAU : LOW_TAU;
    real tau_first;
    assign tau_first = scan ? SCAN_TAU_FIRST : LOW_TAU_FIRST;
    real tau_second;
    assign tau_second = scan ? SCAN_TAU_SECOND : LOW_TAU_SECOND;
    real tau_fourth;
    assign tau_fourth = scan ? SCAN_TAU_FOURTH : LOW_TAU_FOURTH;
    real tau_sixth;
    assign tau_sixth = scan ? SCAN_TAU_SIXTH : LOW_TAU_SIXTH;
    real noise;
    assign noise = scan ? SCAN_NOISE : LOW_NOISE;
    real common;
    assign common = scan ? SCAN_COMMON : LOW_COMMON;

    real tracked = 0.0;
    real held = 0.0;
    real input_at_edge = 0.0;
    real edge_time = 0.0;
    real output_difference = 0.0;
    logic holding = 1'b0;
    int unsigned state = (SEED == 0) ? 32'd1 : SEED;

    function automatic real transfer(input real x);
        return offset + gain * x + second * x * x + third * x * x * x;
    endfunction

    // Seeded draws that repeat in any simulator: xorshift32, then Box-Muller
    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return (real'(state) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(6.283185307179586 * uniform());
    endfunction

    // The fifth-order term is what held samples of a moving input show near full scale.
    function automatic real pedestal_step(input real v);
        return pedestal + pedestal_gain * v + pedestal_second * v * v + pedestal_third * v * v * v
            + pedestal_fifth * v * v * v * v * v;
    endfunction

    // The time constant bends near both ends of the range, hence the fourth and sixth powers.
    function automatic real time_constant(input real x);
        real square;
        square = x * x;
        return tau + tau_first * x + tau_second * square + tau_fourth * square * square
            + tau_sixth * square * square * square;
    endfunction

    // one pole in track, droop and feed-through in hold
    always #(STEP * 1.0e9) begin
        if (!holding) begin
            tracked = tracked + (transfer(INP - INN) - tracked)
                * (1.0 - $exp(-STEP / time_constant(INP - INN)));
            output_difference = tracked;
        end else begin
            output_difference = held + droop * ($realtime * 1.0e-9 - edge_time)
                + feedthrough * ((INP - INN) - input_at_edge);
        end
    end

    // sampling edge
    always @(negedge CLK) begin
        held = tracked + pedestal_step(tracked) + noise * gaussian();
        input_at_edge = INP - INN;
        edge_time = $realtime * 1.0e-9;
        holding = 1'b1;
        output_difference = held;
    end

    always @(posedge CLK) holding = 1'b0;

    assign OUTP = common + 0.5 * output_difference;
    assign OUTN = common - 0.5 * output_difference;

endmodule
