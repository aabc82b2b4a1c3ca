`timescale 1ns / 1ps

module sar_logic_tb;

    localparam integer HALF = 454_545;
    localparam integer SETTLE = 1_000;
    localparam integer COMPARE = 2_000;
    localparam real WINDOW = 100.0;
    localparam logic [9:0] START = 10'b00000_10000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       comp = 1'b0;
    logic       sample;
    logic       drive;
    logic       compen;
    logic [9:0] dac;
    logic [9:0] code;
    logic       valid;

    sar_logic dut (.*);

    always #HALF clk = ~clk;

    integer passed = 0;
    integer failed = 0;
    integer unknowns = 0;

    task automatic check(input logic condition, input string message);
        if (condition === 1'b1)
            passed = passed + 1;
        else begin
            failed = failed + 1;
            $display("FAIL %t: %s", $time, message);
        end
    endtask

    // analog model in LSB of charge
    // The charge removed by the DAC is its vector less the 16 LSB that the start
    // vector already removes while sampling.
    real charge_in = 0.0;
    real charge_held = 0.0;

    always @(negedge sample) charge_held = charge_in;

    always @(negedge clk) begin
        if (compen === 1'b1)
            #COMPARE comp = (charge_held > $itor(dac) - 16.0);
    end

    always @(negedge rst_n) comp = 1'b0;

    function automatic integer expected_code(input real charge);
        integer result;
        result = $rtoi($ceil(charge + 16.0)) - 1;
        if (result < 0) result = 0;
        if (result > 1023) result = 1023;
        return result;
    endfunction

    // reference sequence
    integer     cycle = 0;
    logic       fell = 1'b0;
    logic [9:0] ref_dac = START;
    logic [9:0] ref_code = '0;
    logic       ref_valid = 1'b0;
    integer     conversions = 0;
    integer     last_code = -1;
    realtime    rise_time = -1.0e12;
    realtime    fall_time = -1.0e12;

    always @(negedge rst_n) begin
        cycle = 0;
        fell = 1'b0;
        ref_dac = START;
        ref_code = '0;
        ref_valid = 1'b0;
    end

    always @(negedge clk) begin
        fall_time = $realtime;
        if (rst_n === 1'b1 && cycle == 0)
            fell = 1'b1;
    end

    always @(posedge clk) begin
        rise_time = $realtime;
        if (rst_n === 1'b1) begin
            if (cycle == 0) begin
                if (fell) begin
                    cycle = 1;
                    fell = 1'b0;
                    ref_dac = 10'b10000_00000;
                    ref_valid = 1'b0;
                end
            end else begin
                ref_dac[10 - cycle] = comp;
                if (cycle == 10) begin
                    ref_code = ref_dac;
                    ref_valid = 1'b1;
                    ref_dac = START;
                    conversions = conversions + 1;
                    last_code = ref_code;
                    cycle = 0;
                end else begin
                    ref_dac[9 - cycle] = 1'b1;
                    cycle = cycle + 1;
                end
            end
        end
    end

    // levels after each edge
    always @(posedge clk) begin
        #SETTLE;
        if (rst_n === 1'b1) begin
            check(sample === (cycle == 0), $sformatf("sample %b in cycle %0d high", sample, cycle));
            check(compen === (cycle != 0), $sformatf("compen %b in cycle %0d", compen, cycle));
            check(drive === (cycle != 0), $sformatf("drive %b in cycle %0d", drive, cycle));
            check(dac === ref_dac, $sformatf("dac %b, expected %b in cycle %0d", dac, ref_dac, cycle));
            check(code === ref_code, $sformatf("code %0d, expected %0d", code, ref_code));
            check(valid === ref_valid, $sformatf("valid %b in cycle %0d", valid, cycle));
        end
    end

    always @(negedge clk) begin
        #SETTLE;
        if (rst_n === 1'b1 && fell) begin
            check(sample === 1'b0, "sample still on after the cycle 0 falling edge");
            check(compen === 1'b0, "compen on in the low phase of cycle 0");
        end
    end

    // edge rules
    // A change up to WINDOW after an edge belongs to that edge, so the bench also
    // runs on a netlist with cell delays. Each change is its own event, so a pulse
    // shows as a rise and a fall.
    always @(sample) begin
        if (rst_n === 1'b1 && sample !== 1'bx) begin
            if ($realtime - rise_time < WINDOW)
                check(sample === 1'b1 && cycle == 0,
                      $sformatf("sample went %b at the cycle %0d rising edge", sample, cycle));
            else
                check($realtime - fall_time < WINDOW && sample === 1'b0,
                      $sformatf("sample went %b away from a falling edge", sample));
        end
    end

    always @(drive or compen) begin
        if (rst_n === 1'b1)
            check(clk === 1'b1, $sformatf("drive %b compen %b changed with the clock low", drive, compen));
    end

    always @(posedge compen) begin
        if (rst_n === 1'b1)
            check(cycle != 0, "compen rose in cycle 0");
    end

    // unknown outputs
    // Reduction xor stands in for $isunknown, which Icarus 13 gets wrong on a concatenation.
    logic reset_seen = 1'b0;

    always @(posedge rst_n) reset_seen = 1'b1;

    always @(sample or drive or compen or dac or code or valid or posedge clk or negedge clk) begin
        if (reset_seen && (^{sample, drive, compen, dac, code, valid}) === 1'bx) begin
            unknowns = unknowns + 1;
            check(1'b0, $sformatf("unknown output %b %b %b %b %b %b after reset", sample, drive, compen, dac, code, valid));
        end
    end

    task automatic expect_reset_state;
        check(sample === 1'b1 && drive === 1'b0 && compen === 1'b0,
              $sformatf("control %b%b%b under reset", sample, drive, compen));
        check(dac === START, $sformatf("dac %b under reset", dac));
        check(code === 10'd0 && valid === 1'b0, "code or valid not cleared by reset");
    endtask

    task automatic convert(input real charge);
        integer done;
        charge_in = charge;
        done = conversions;
        wait (conversions == done + 1);
        #SETTLE;
        check(code === expected_code(charge_held) && charge_held == charge,
              $sformatf("charge %.2f gave code %0d, expected %0d", charge, code, expected_code(charge)));
    endtask

    real charges[0:9] = '{143.5, 716.25, -20.0, 1010.0, 0.5, -15.5, 511.9, 100.0, 495.0, 1007.0};

    initial begin
        $timeformat(-6, 3, " us", 14);
        rst_n = 1'b0;
        #(HALF / 3);
        expect_reset_state();
        #(HALF / 3);
        rst_n = 1'b1;

        // released before the first rising edge
        for (int i = 0; i < 5; i++)
            convert(charges[i]);

        // reset in the low phase of cycle 5, released while the clock is low
        charge_in = 300.0;
        wait (cycle == 5);
        @(negedge clk);
        #(HALF / 2);
        rst_n = 1'b0;
        #SETTLE;
        expect_reset_state();
        #(HALF / 4);
        rst_n = 1'b1;

        for (int i = 5; i < 8; i++)
            convert(charges[i]);

        // reset in the high phase of cycle 3, released while the clock is high
        wait (cycle == 3);
        #(HALF / 3);
        rst_n = 1'b0;
        #SETTLE;
        expect_reset_state();
        #(HALF / 3);
        rst_n = 1'b1;

        for (int i = 8; i < 10; i++)
            convert(charges[i]);

        check(conversions == 10, $sformatf("%0d conversions finished, expected 10", conversions));

        $display("failures = %0d", failed);
        $display("reset_unknowns = %0d", unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "logic bench failed");
        $finish;
    end

    initial begin
        #(20 * 11 * 2 * HALF);
        $fatal(1, "time limit reached");
    end

endmodule
