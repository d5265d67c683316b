// wacsf model testbench: a coherent sine record, held samples written to a file
`timescale 1ns / 1ps

module wacsf_tb #(
    parameter integer SCAN = 1,
    parameter real PERIOD = 1e-6,
    parameter integer SAMPLES = 64,
    parameter integer BIN = 29,
    parameter integer SETTLE = 3,
    parameter real AMPLITUDE = 0.4,
    parameter real INPUT_COMMON = 0.45,
    parameter real STEP = 1e-9,
    parameter integer SEED = 1
);

    real inp, inn, outp, outn;
    logic clk = 1'b0;
    logic mode = SCAN[0];
    string path;
    integer file;
    real frequency;
    real pi = 3.141592653589793;

    wacsf #(
`include "wacsf_parameters.svh"
        , .STEP(STEP), .SEED(SEED)
    ) dut (
        .INP(inp), .INN(inn), .CLK(clk), .MODE(mode), .OUTP(outp), .OUTN(outn)
    );

    // CLK high is track, the falling edge at each whole period samples
    always begin
        #(PERIOD * 0.5e9) clk = 1'b1;
        #(PERIOD * 0.5e9) clk = 1'b0;
    end

    always #(STEP * 1.0e9) begin
        inp = INPUT_COMMON + 0.5 * AMPLITUDE * $sin(2.0 * pi * frequency * $realtime * 1.0e-9);
        inn = 2.0 * INPUT_COMMON - inp;
    end

    // samples read 10 ns before the end of each hold, as the benches read them
    initial begin
        if (!$value$plusargs("out=%s", path)) begin
            $display("wacsf_tb: no +out=FILE");
            $fatal(1);
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("wacsf_tb: can't write %s", path);
            $fatal(1);
        end
        frequency = BIN / (SAMPLES * PERIOD);
        inp = INPUT_COMMON;
        inn = INPUT_COMMON;
        for (integer k = SETTLE; k < SETTLE + SAMPLES; k++) begin
            #((k + 0.5) * PERIOD * 1.0e9 - 10.0 - $realtime);
            $fdisplay(file, "%.9e %.12e", $realtime * 1.0e-9, outp - outn);
        end
        $fclose(file);
        $finish;
    end

endmodule
