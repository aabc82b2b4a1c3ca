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

    localparam logic [9:0] START = 10'b00000_10000;

    logic [9:0] trial;
    logic       sample_rise;
    logic       sample_fall;
    logic [9:0] decided;

    // trial is one-hot on the bit under test and zero in cycle 0
    assign decided = comp ? dac : dac & ~trial;

    // conversion steps
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trial       <= '0;
            sample_rise <= 1'b1;
            drive       <= 1'b0;
            compen      <= 1'b0;
            dac         <= START;
            code        <= '0;
            valid       <= 1'b0;
        end else if (trial == '0) begin
            // Stay in cycle 0 until its falling edge has ended the sample. This only
            // happens when rst_n is released while the clock is low.
            if (!sample_fall) begin
                trial       <= 10'b10000_00000;
                sample_rise <= 1'b0;
                drive       <= 1'b1;
                compen      <= 1'b1;
                dac         <= 10'b10000_00000;
                valid       <= 1'b0;
            end
        end else if (trial[0]) begin
            trial       <= '0;
            sample_rise <= 1'b1;
            drive       <= 1'b0;
            compen      <= 1'b0;
            dac         <= START;
            code        <= decided;
            valid       <= 1'b1;
        end else begin
            trial <= trial >> 1;
            dac   <= decided | (trial >> 1);
        end
    end

    // sample release on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            sample_fall <= 1'b1;
        else
            sample_fall <= trial[0];
    end

    // Only one of the two terms moves at any edge, so sample cannot glitch.
    assign sample = sample_rise & sample_fall;

endmodule
