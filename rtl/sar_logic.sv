`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic [1:0] fsr,
    input  logic [3:0] trim,
    input  logic       cds,
    output logic       sample,
    output logic       drive,
    output logic       compen,
    output logic [9:0] dac,
    output logic [1:0] core_fsr,
    output logic [3:0] core_trim,
    output logic [9:0] code,
    output logic [1:0] range,
    output logic       pol,
    output logic       valid
);

    // Every register resets to zero, and the start vector and the trim's middle code
    // are applied by output inversions, so the all-zero state that Verilator starts from
    // is the reset state even when rst_n never falls in the co-simulation.
    localparam logic [9:0] START = 10'b00000_10000;
    localparam logic [3:0] TRIM_MIDDLE = 4'b1000;

    logic [9:0] trial;
    logic [9:0] plates;
    logic       sample_end;
    logic       sample_done;
    logic [9:0] decided;
    logic [3:0] trim_shift;
    logic       starting;
    logic       cds_held;
    logic       polarity;
    logic       polarity_next;
    logic [9:0] flip;
    logic [9:0] removed;

    assign dac = plates ^ START;
    assign core_trim = trim_shift ^ TRIM_MIDDLE;

    // A pol = 1 conversion inverts the plates and the drive, so its DAC adds the charge that a
    // pol = 0 conversion removes. The steps below run in pol = 0 terms on removed.
    assign flip = {10{polarity}};
    assign removed = dac ^ flip;

    // trial is one-hot on the bit under test and zero in cycle 0
    assign decided = (comp ^ polarity) ? removed : removed & ~trial;

    // CDS opens with a pol = 0 conversion and alternates after it
    assign polarity_next = cds && cds_held && !polarity;

    // The mode is taken on the rising edge that starts a sample: the one that ends a
    // conversion, or the first one after rst_n is released while the clock is low.
    assign starting = trial[0] || (trial == '0 && !sample_done);

    // mode registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            core_fsr   <= '0;
            trim_shift <= '0;
            cds_held   <= 1'b0;
            polarity   <= 1'b0;
        end else if (starting) begin
            core_fsr   <= (fsr == 2'b11) ? 2'b00 : fsr;
            trim_shift <= trim ^ TRIM_MIDDLE;
            cds_held   <= cds;
            polarity   <= polarity_next;
        end
    end

    // conversion steps
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trial      <= '0;
            plates     <= '0;
            sample_end <= 1'b0;
            drive      <= 1'b0;
            compen     <= 1'b0;
            code       <= '0;
            range      <= '0;
            pol        <= 1'b0;
            valid      <= 1'b0;
        end else if (trial == '0) begin
            // Stay in cycle 0 until its falling edge has ended the sample. This only
            // happens when rst_n is released while the clock is low.
            if (sample_done) begin
                trial      <= 10'b10000_00000;
                plates     <= 10'b10000_00000 ^ START ^ flip;
                sample_end <= 1'b1;
                drive      <= !polarity;
                compen     <= 1'b1;
                valid      <= 1'b0;
            end
        end else if (trial[0]) begin
            // the next sample takes the drive level that its polarity converts from, so in
            // CDS the drive swaps once a conversion and never back
            trial      <= '0;
            plates     <= {10{polarity_next}};
            sample_end <= 1'b0;
            drive      <= polarity_next;
            compen     <= 1'b0;
            code       <= decided;
            range      <= core_fsr;
            pol        <= polarity;
            valid      <= 1'b1;
        end else begin
            trial  <= trial >> 1;
            plates <= (decided | (trial >> 1)) ^ START ^ flip;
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
