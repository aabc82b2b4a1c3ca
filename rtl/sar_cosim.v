`timescale 1ns / 1ps

module sar_cosim (
    input  wire [2:0]  inputs,
    output wire [23:0] outputs
);

    wire       sample;
    wire       drive;
    wire       compen;
    wire [9:0] dac;
    wire [9:0] code;
    wire       valid;

    sar_logic logic_core (
        .clk    (inputs[2]),
        .rst_n  (inputs[1]),
        .comp   (inputs[0]),
        .sample (sample),
        .drive  (drive),
        .compen (compen),
        .dac    (dac),
        .code   (code),
        .valid  (valid)
    );

    assign outputs = {sample, drive, compen, dac, code, valid};

endmodule
