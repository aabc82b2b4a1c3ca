`timescale 1ns / 1ps

module sar_logic_tb;

    localparam integer HALF = 454_545;
    localparam integer SETTLE = 1_000;
    localparam integer COMPARE = 2_000;
    localparam real WINDOW = 100.0;
    localparam logic [9:0] START = 10'b00000_10000;
    localparam logic [3:0] TRIM_MIDDLE = 4'b1000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       comp = 1'b0;
    logic [1:0] fsr = 2'b00;
    logic [3:0] trim = TRIM_MIDDLE;
    logic       sample;
    logic       drive;
    logic       compen;
    logic [9:0] dac;
    logic [1:0] core_fsr;
    logic [3:0] core_trim;
    logic [9:0] code;
    logic [1:0] range;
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

    // mode pins
    // The host may write them at any time, so they take a new value once in every phase,
    // at a random time at least 2 us clear of both edges. +base_mode holds them at
    // fsr = 00 and trim = 1000 instead, for the power run.
    bit     base_mode;
    integer seed = 11;

    initial base_mode = $test$plusargs("base_mode");

    always @(clk) begin
        if (!base_mode) begin
            #(2 * SETTLE + $unsigned($random(seed)) % (HALF - 4 * SETTLE));
            {fsr, trim} = $random(seed);
        end
    end

    // reference sequence
    // start_edge marks the rising edge that starts a sample until the next rising edge.
    integer     cycle = 0;
    logic       fell = 1'b0;
    logic [9:0] ref_dac = START;
    logic [9:0] ref_code = '0;
    logic       ref_valid = 1'b0;
    logic [1:0] ref_fsr = 2'b00;
    logic [3:0] ref_trim = TRIM_MIDDLE;
    logic [1:0] ref_range = 2'b00;
    logic       start_edge = 1'b0;
    integer     starts[0:3] = '{0, 0, 0, 0};
    integer     trims_below = 0;
    integer     trims_above = 0;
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
        ref_fsr = 2'b00;
        ref_trim = TRIM_MIDDLE;
        ref_range = 2'b00;
        start_edge = 1'b0;
    end

    always @(negedge clk) begin
        fall_time = $realtime;
        if (rst_n === 1'b1 && cycle == 0)
            fell = 1'b1;
    end

    always @(posedge clk) begin
        rise_time = $realtime;
        start_edge = 1'b0;
        if (rst_n === 1'b1) begin
            if (cycle == 0) begin
                if (fell) begin
                    cycle = 1;
                    fell = 1'b0;
                    ref_dac = 10'b10000_00000;
                    ref_valid = 1'b0;
                end else
                    start_edge = 1'b1;
            end else begin
                ref_dac[10 - cycle] = comp;
                if (cycle == 10) begin
                    ref_code = ref_dac;
                    ref_range = ref_fsr;
                    ref_valid = 1'b1;
                    ref_dac = START;
                    conversions = conversions + 1;
                    last_code = ref_code;
                    cycle = 0;
                    start_edge = 1'b1;
                end else begin
                    ref_dac[9 - cycle] = 1'b1;
                    cycle = cycle + 1;
                end
            end

            if (start_edge) begin
                ref_fsr = (fsr == 2'b11) ? 2'b00 : fsr;
                ref_trim = trim;
                starts[fsr] = starts[fsr] + 1;
                if (trim < TRIM_MIDDLE) trims_below = trims_below + 1;
                if (trim > TRIM_MIDDLE) trims_above = trims_above + 1;
            end
        end
    end

    // core_fsr of the conversion in progress, as the macro saw it when the sample ended
    logic [1:0] converted_fsr = 2'b00;

    always @(negedge rst_n) converted_fsr = 2'b00;

    // levels after each edge
    always @(posedge clk) begin
        #SETTLE;
        if (rst_n === 1'b1) begin
            check(sample === (cycle == 0), $sformatf("sample %b in cycle %0d high", sample, cycle));
            check(compen === (cycle != 0), $sformatf("compen %b in cycle %0d", compen, cycle));
            check(drive === (cycle != 0), $sformatf("drive %b in cycle %0d", drive, cycle));
            check(dac === ref_dac, $sformatf("dac %b, expected %b in cycle %0d", dac, ref_dac, cycle));
            check(code === ref_code, $sformatf("code %0d, expected %0d", code, ref_code));
            check(range === ref_range, $sformatf("range %b, expected %b", range, ref_range));
            check(valid === ref_valid, $sformatf("valid %b in cycle %0d", valid, cycle));
            check_mode();
            if (cycle == 0 && ref_valid)
                check(range === converted_fsr,
                      $sformatf("code %0d left with range %b, converted under core_fsr %b", code, range, converted_fsr));
        end
    end

    always @(negedge clk) begin
        #SETTLE;
        if (rst_n === 1'b1) begin
            check_mode();
            if (fell) begin
                check(sample === 1'b0, "sample still on after the cycle 0 falling edge");
                check(compen === 1'b0, "compen on in the low phase of cycle 0");
                converted_fsr = core_fsr;
            end
        end
    end

    task automatic check_mode;
        check(core_fsr === ref_fsr && core_trim === ref_trim,
              $sformatf("core_fsr %b core_trim %b, expected %b %b in cycle %0d",
                        core_fsr, core_trim, ref_fsr, ref_trim, cycle));
    endtask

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

    always @(core_fsr or core_trim) begin
        if (rst_n === 1'b1)
            check(start_edge && $realtime - rise_time < WINDOW,
                  $sformatf("core_fsr %b core_trim %b changed away from a rising edge that starts a sample",
                            core_fsr, core_trim));
    end

    // unknown outputs
    // Reduction xor stands in for $isunknown, which Icarus 13 gets wrong on a concatenation.
    logic reset_seen = 1'b0;

    always @(posedge rst_n) reset_seen = 1'b1;

    always @(sample or drive or compen or dac or core_fsr or core_trim or code or range or valid
             or posedge clk or negedge clk) begin
        if (reset_seen && (^{sample, drive, compen, dac, core_fsr, core_trim, code, range, valid}) === 1'bx) begin
            unknowns = unknowns + 1;
            check(1'b0, $sformatf("unknown output %b %b %b %b %b %b %b %b %b after reset",
                                  sample, drive, compen, dac, core_fsr, core_trim, code, range, valid));
        end
    end

    task automatic expect_reset_state;
        check(sample === 1'b1 && drive === 1'b0 && compen === 1'b0,
              $sformatf("control %b%b%b under reset", sample, drive, compen));
        check(dac === START, $sformatf("dac %b under reset", dac));
        check(code === 10'd0 && range === 2'b00 && valid === 1'b0, "code, range or valid not cleared by reset");
        check(core_fsr === 2'b00 && core_trim === TRIM_MIDDLE,
              $sformatf("core_fsr %b core_trim %b under reset", core_fsr, core_trim));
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

        // every fsr code, and trims either side of the middle, must have been taken
        if (base_mode)
            $display("mode pins held at fsr = 00 and trim = 1000");
        else begin
            $display("fsr taken at a sample start: 00 %0d, 01 %0d, 10 %0d, 11 %0d times; trim %0d times below 1000, %0d above",
                     starts[0], starts[1], starts[2], starts[3], trims_below, trims_above);
            for (int value = 0; value < 4; value++)
                check(starts[value] > 0, $sformatf("fsr %b never taken at the start of a sample", value[1:0]));
            check(trims_below > 0 && trims_above > 0,
                  $sformatf("trim taken %0d times below 1000 and %0d times above", trims_below, trims_above));
        end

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
