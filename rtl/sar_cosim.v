`timescale 1ns / 1ps

module sar_cosim (
    input  wire [8:0]  inputs,
    output wire [31:0] outputs
);

    wire       sample;
    wire       drive;
    wire       compen;
    wire [9:0] dac;
    wire [1:0] core_fsr;
    wire [3:0] core_trim;
    wire [9:0] code;
    wire [1:0] range;
    wire       valid;

    sar_logic logic_core (
        .clk       (inputs[8]),
        .rst_n     (inputs[7]),
        .comp      (inputs[6]),
        .fsr       (inputs[5:4]),
        .trim      (inputs[3:0]),
        .sample    (sample),
        .drive     (drive),
        .compen    (compen),
        .dac       (dac),
        .core_fsr  (core_fsr),
        .core_trim (core_trim),
        .code      (code),
        .range     (range),
        .valid     (valid)
    );

    assign outputs = {sample, drive, compen, dac, core_fsr, core_trim, code, range, valid};

endmodule
