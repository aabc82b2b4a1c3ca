`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       sample,
    output logic       drive,
    output logic       compen,
    output logic [9:0] dac,
    output logic [9:0] code,
    output logic       valid
);

    // Every register resets to zero, and the start vector is applied by an output
    // inversion, so the all-zero state that Verilator starts from is the reset state
    // even when rst_n never falls in the co-simulation.
    localparam logic [9:0] START = 10'b00000_10000;

    logic [9:0] trial;
    logic [9:0] plates;
    logic       sample_end;
    logic       sample_done;
    logic [9:0] decided;

    assign dac = plates ^ START;

    // trial is one-hot on the bit under test and zero in cycle 0
    assign decided = comp ? dac : dac & ~trial;

    // conversion steps
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trial      <= '0;
            plates     <= '0;
            sample_end <= 1'b0;
            drive      <= 1'b0;
            compen     <= 1'b0;
            code       <= '0;
            valid      <= 1'b0;
        end else if (trial == '0) begin
            // Stay in cycle 0 until its falling edge has ended the sample. This only
            // happens when rst_n is released while the clock is low.
            if (sample_done) begin
                trial      <= 10'b10000_00000;
                plates     <= 10'b10000_00000 ^ START;
                sample_end <= 1'b1;
                drive      <= 1'b1;
                compen     <= 1'b1;
                valid      <= 1'b0;
            end
        end else if (trial[0]) begin
            trial      <= '0;
            plates     <= '0;
            sample_end <= 1'b0;
            drive      <= 1'b0;
            compen     <= 1'b0;
            code       <= decided;
            valid      <= 1'b1;
        end else begin
            trial  <= trial >> 1;
            plates <= (decided | (trial >> 1)) ^ START;
        end
    end

    // sample release on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            sample_done <= 1'b0;
        else
            sample_done <= !trial[0];
    end

    // Only one of the two terms moves at any edge, so sample cannot glitch.
    assign sample = !(sample_end || sample_done);

endmodule
