`timescale 1ns / 1ps

module sar_cosim (
    input  wire [9:0]  inputs,
    output wire [18:0] to_core,
    output wire [13:0] readout
);

    wire       sample;
    wire       drive;
    wire       compen;
    wire [9:0] dac;
    wire [1:0] core_fsr;
    wire [3:0] core_trim;
    wire [9:0] code;
    wire [1:0] range;
    wire       pol;
    wire       valid;

    sar_logic logic_core (
        .clk       (inputs[9]),
        .rst_n     (inputs[8]),
        .comp      (inputs[7]),
        .fsr       (inputs[6:5]),
        .trim      (inputs[4:1]),
        .cds       (inputs[0]),
        .sample    (sample),
        .drive     (drive),
        .compen    (compen),
        .dac       (dac),
        .core_fsr  (core_fsr),
        .core_trim (core_trim),
        .code      (code),
        .range     (range),
        .pol       (pol),
        .valid     (valid)
    );

    // vlnggen's shim reads each bit with a 32-bit shift, so no vector may be wider than 32
    // bits, and it lists the outputs by width, readout first
    assign to_core = {sample, drive, compen, dac, core_fsr, core_trim};
    assign readout = {code, range, pol, valid};

endmodule
