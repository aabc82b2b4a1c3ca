`timescale 1ns / 1ps

module sar_logic_tb;

    localparam integer HALF = 454_545;
    localparam integer SETTLE = 1_000;
    localparam integer COMPARE = 2_000;
    localparam integer WRITE = 20_000;
    localparam real WINDOW = 100.0;
    localparam logic [9:0] START = 10'b00000_10000;
    localparam logic [9:0] MIRROR = 10'b11111_01111;
    localparam logic [3:0] TRIM_MIDDLE = 4'b1000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       comp = 1'b0;
    logic [1:0] fsr = 2'b00;
    logic [3:0] trim = TRIM_MIDDLE;
    logic       cds;
    logic       sample;
    logic       drive;
    logic       compen;
    logic [9:0] dac;
    logic [1:0] core_fsr;
    logic [3:0] core_trim;
    logic [9:0] code;
    logic [1:0] range;
    logic       pol;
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
    // X - Z moves with the drive and the DAC away from their levels when the sample ended.
    // A dac bit of 1 pulls its plate low, so the DAC takes charge away as its value rises.
    real charge_in = 0.0;
    real charge_held = 0.0;
    real drive_held = 0.0;
    real dac_held = 0.0;

    always @(negedge sample) begin
        charge_held = charge_in;
        drive_held = $itor(drive);
        dac_held = $itor(dac);
    end

    function automatic real difference();
        return charge_held * ($itor(drive) - drive_held) - ($itor(dac) - dac_held);
    endfunction

    always @(negedge clk) begin
        if (compen === 1'b1)
            #COMPARE comp = difference() > 0.0;
    end

    always @(negedge rst_n) comp = 1'b0;

    // Every charge below has a fraction. At a whole charge X - Z reaches exactly zero on one
    // trial, where the two polarities round apart.
    function automatic integer expected_code(input real charge);
        integer result;
        result = $rtoi($ceil(charge + 16.0)) - 1;
        if (result < 0) result = 0;
        if (result > 1023) result = 1023;
        return result;
    endfunction

    // mode pins
    // The host may write them at any time, so while they are scrambled each pin is written
    // once in every phase, at a random time at least 2 us clear of both edges, and toggles at
    // least once a cycle. +base_mode and +cds_mode hold them for the power runs instead.
    bit         base_mode;
    bit         cds_mode;
    bit         scrambled;
    logic [6:0] toggled = '0;
    integer     seed = 7;

    initial begin
        base_mode = $test$plusargs("base_mode");
        cds_mode = $test$plusargs("cds_mode");
        cds = cds_mode;
        scrambled = !(base_mode || cds_mode);
    end

    always @(clk) begin
        if (scrambled) begin
            #(2 * SETTLE + $unsigned($random(seed)) % (HALF - 4 * SETTLE));
            toggled = clk ? $random(seed) : ~toggled | $random(seed);
            if (scrambled)
                {fsr, trim, cds} = {fsr, trim, cds} ^ toggled;
        end
    end

    // reference sequence
    // start_edge marks the rising edge that starts a sample until the next rising edge.
    // ref_removed is the DAC in pol = 0 terms, where a bit of 1 takes charge away.
    integer     cycle = 0;
    logic       fell = 1'b0;
    logic [9:0] ref_removed = START;
    logic [9:0] ref_dac = START;
    logic [9:0] ref_code = '0;
    logic       ref_valid = 1'b0;
    logic [1:0] ref_fsr = 2'b00;
    logic [3:0] ref_trim = TRIM_MIDDLE;
    logic       ref_cds = 1'b0;
    logic       ref_pol = 1'b0;
    logic [1:0] ref_range = 2'b00;
    logic       ref_code_pol = 1'b0;
    logic       start_edge = 1'b0;
    integer     starts[0:3] = '{0, 0, 0, 0};
    integer     trims_below = 0;
    integer     trims_above = 0;
    integer     scrambled_codes[0:1] = '{0, 0};
    integer     leaves[0:1] = '{0, 0};
    integer     codes[0:1] = '{0, 0};
    integer     conversions = 0;
    realtime    rise_time = -1.0e12;
    realtime    fall_time = -1.0e12;

    // mode and drive of the conversion in progress as the macro saw them when the sample
    // ended, and those of the code last registered
    logic [1:0] converted_fsr = 2'b00;
    logic [3:0] converted_trim = TRIM_MIDDLE;
    logic       converted_drive = 1'b0;
    logic [3:0] code_trim = TRIM_MIDDLE;

    always @(negedge rst_n) begin
        cycle = 0;
        fell = 1'b0;
        ref_removed = START;
        ref_dac = START;
        ref_code = '0;
        ref_valid = 1'b0;
        ref_fsr = 2'b00;
        ref_trim = TRIM_MIDDLE;
        ref_cds = 1'b0;
        ref_pol = 1'b0;
        ref_range = 2'b00;
        ref_code_pol = 1'b0;
        start_edge = 1'b0;
        converted_fsr = 2'b00;
        converted_trim = TRIM_MIDDLE;
        converted_drive = 1'b0;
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
                    ref_removed = 10'b10000_00000;
                    ref_valid = 1'b0;
                end else
                    start_edge = 1'b1;
            end else begin
                // a pol = 1 trial adds charge, so it is kept when comp is low
                ref_removed[10 - cycle] = comp ^ ref_pol;
                if (cycle == 10) begin
                    ref_code = ref_removed;
                    ref_range = ref_fsr;
                    ref_code_pol = ref_pol;
                    ref_valid = 1'b1;
                    code_trim = converted_trim;
                    conversions = conversions + 1;
                    codes[ref_pol] = codes[ref_pol] + 1;
                    if (scrambled)
                        scrambled_codes[ref_pol] = scrambled_codes[ref_pol] + 1;
                    cycle = 0;
                    start_edge = 1'b1;
                end else begin
                    ref_removed[9 - cycle] = 1'b1;
                    cycle = cycle + 1;
                end
            end

            // CDS opens with a pol = 0 conversion and alternates while cds stays taken
            if (start_edge) begin
                if (scrambled) begin
                    starts[fsr] = starts[fsr] + 1;
                    if (trim < TRIM_MIDDLE) trims_below = trims_below + 1;
                    if (trim > TRIM_MIDDLE) trims_above = trims_above + 1;
                    if (ref_cds && !cds) leaves[ref_pol] = leaves[ref_pol] + 1;
                end
                ref_pol = cds && ref_cds && !ref_pol;
                ref_cds = cds;
                ref_fsr = (fsr == 2'b11) ? 2'b00 : fsr;
                ref_trim = trim;
            end

            if (cycle == 0)
                ref_dac = ref_pol ? MIRROR : START;
            else
                ref_dac = ref_removed ^ {10{ref_pol}};
        end
    end

    // levels after each edge
    always @(posedge clk) begin
        #SETTLE;
        if (rst_n === 1'b1) begin
            check(sample === (cycle == 0), $sformatf("sample %b in cycle %0d high", sample, cycle));
            check(compen === (cycle != 0), $sformatf("compen %b in cycle %0d", compen, cycle));
            check(drive === (ref_pol ^ (cycle != 0)),
                  $sformatf("drive %b in cycle %0d of a pol = %b conversion", drive, cycle, ref_pol));
            check(dac === ref_dac, $sformatf("dac %b, expected %b in cycle %0d", dac, ref_dac, cycle));
            check(code === ref_code, $sformatf("code %0d, expected %0d", code, ref_code));
            check(range === ref_range && pol === ref_code_pol,
                  $sformatf("range %b pol %b, expected %b %b", range, pol, ref_range, ref_code_pol));
            check(valid === ref_valid, $sformatf("valid %b in cycle %0d", valid, cycle));
            check_mode();
            if (cycle == 0 && ref_valid)
                check(range === converted_fsr && pol === converted_drive,
                      $sformatf("code %0d left with range %b pol %b, converted under core_fsr %b from a sample with the drive %b",
                                code, range, pol, converted_fsr, converted_drive));
        end
    end

    always @(negedge clk) begin
        #SETTLE;
        if (rst_n === 1'b1) begin
            check_mode();
            if (fell) begin
                check(sample === 1'b0, "sample still on after the cycle 0 falling edge");
                check(compen === 1'b0, "compen on in the low phase of cycle 0");
                check(drive === ref_pol && dac === (ref_pol ? MIRROR : START),
                      $sformatf("sample of a pol = %b conversion ended with the drive %b and dac %b", ref_pol, drive, dac));
                count_drive_changes();
                converted_fsr = core_fsr;
                converted_trim = core_trim;
                converted_drive = drive;
            end
        end
    end

    task automatic check_mode;
        check(core_fsr === ref_fsr && core_trim === ref_trim,
              $sformatf("core_fsr %b core_trim %b, expected %b %b in cycle %0d",
                        core_fsr, core_trim, ref_fsr, ref_trim, cycle));
    endtask

    // drive swaps
    // Every conversion swaps the drive at its cycle 1 rising edge. The edge that starts the
    // next sample swaps it back only when that sample has the same polarity, so in CDS the
    // drive changes exactly once a conversion. Changes are counted from one sample's end to
    // the next, where those of the edge that starts the sample have settled.
    integer drive_changes = 0;
    integer cds_swaps = 0;
    bit     counting = 1'b0;
    logic   counted_pol = 1'b0;

    always @(negedge rst_n) begin
        counting = 1'b0;
        drive_changes = 0;
    end

    always @(drive) begin
        if (rst_n === 1'b1 && drive !== 1'bx) begin
            drive_changes = drive_changes + 1;
            check($realtime - rise_time < WINDOW && (cycle == 1 || start_edge),
                  $sformatf("drive went %b in cycle %0d away from the cycle 1 edge and the edge that starts a sample",
                            drive, cycle));
        end
    end

    task automatic count_drive_changes;
        if (counting) begin
            check(drive_changes == ((counted_pol == ref_pol) ? 2 : 1),
                  $sformatf("drive changed %0d times from a pol = %b conversion to the end of the next sample, of pol = %b",
                            drive_changes, counted_pol, ref_pol));
            if (counted_pol != ref_pol)
                cds_swaps = cds_swaps + 1;
        end
        counting = 1'b1;
        counted_pol = ref_pol;
        drive_changes = 0;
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

    always @(sample or drive or compen or dac or core_fsr or core_trim or code or range or pol or valid
             or posedge clk or negedge clk) begin
        if (reset_seen && (^{sample, drive, compen, dac, core_fsr, core_trim, code, range, pol, valid}) === 1'bx) begin
            unknowns = unknowns + 1;
            check(1'b0, $sformatf("unknown output %b %b %b %b %b %b %b %b %b %b after reset",
                                  sample, drive, compen, dac, core_fsr, core_trim, code, range, pol, valid));
        end
    end

    task automatic expect_reset_state;
        check(sample === 1'b1 && drive === 1'b0 && compen === 1'b0,
              $sformatf("control %b%b%b under reset", sample, drive, compen));
        check(dac === START, $sformatf("dac %b under reset", dac));
        check(code === 10'd0 && range === 2'b00 && pol === 1'b0 && valid === 1'b0,
              "code, range, pol or valid not cleared by reset");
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

    // directed writes
    // The host writes 20 us after valid of conversion k, which first applies to conversion
    // k + 2, so code k + 1 still leaves in the old mode and tagged with it.
    task automatic write_pins(input logic [1:0] new_fsr, input logic [3:0] new_trim, input logic new_cds);
        #(WRITE - SETTLE);
        {fsr, trim, cds} = {new_fsr, new_trim, new_cds};
    endtask

    task automatic expect_mode(input real charge, input logic [1:0] expected_range, input logic [3:0] expected_trim,
                               input logic expected_pol, input string step);
        convert(charge);
        check(range === expected_range && code_trim === expected_trim && pol === expected_pol,
              $sformatf("%s: code with range %b trim %b pol %b, expected %b %b %b",
                        step, range, code_trim, pol, expected_range, expected_trim, expected_pol));
    endtask

    task automatic reset_in_high_phase;
        wait (cycle == 3);
        #(HALF / 3);
        rst_n = 1'b0;
        #SETTLE;
        expect_reset_state();
        #(HALF / 3);
        rst_n = 1'b1;
    endtask

    real charges[0:9] = '{143.5, 716.25, -20.5, 1010.5, 0.5, -15.5, 511.75, 100.25, 1006.75, 1007.25};
    real scrambled_charges[0:9] = '{37.25, 902.5, 255.75, 256.25, 612.125, -3.5, 999.5, 128.875, 383.5, 767.25};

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

        reset_in_high_phase();
        for (int i = 8; i < 10; i++)
            convert(charges[i]);

        check(conversions == 10, $sformatf("%0d conversions finished, expected 10", conversions));

        if (base_mode || cds_mode)
            $display("mode pins held at fsr = 00, trim = 1000 and cds = %b", cds);
        else begin
            for (int i = 0; i < 10; i++)
                convert(scrambled_charges[i]);

            // every fsr code, trims either side of the middle, both polarities and a
            // return to the base mode after each must have been taken
            $display("fsr taken at a sample start: 00 %0d, 01 %0d, 10 %0d, 11 %0d times; trim %0d times below 1000, %0d above",
                     starts[0], starts[1], starts[2], starts[3], trims_below, trims_above);
            $display("scrambled pins: %0d codes of pol = 0, %0d of pol = 1; CDS left %0d times after pol = 0, %0d after pol = 1",
                     scrambled_codes[0], scrambled_codes[1], leaves[0], leaves[1]);
            for (int value = 0; value < 4; value++)
                check(starts[value] > 0, $sformatf("fsr %b never taken at the start of a sample", value[1:0]));
            check(trims_below > 0 && trims_above > 0,
                  $sformatf("trim taken %0d times below 1000 and %0d times above", trims_below, trims_above));
            check(scrambled_codes[0] > 0 && scrambled_codes[1] > 0, "a polarity never converted with the pins scrambled");
            check(leaves[0] > 0 && leaves[1] > 0, "CDS never left after one of the polarities with the pins scrambled");

            // one write per step from the base mode: fsr, trim, cds on, cds off after a
            // pol = 0 code, fsr, trim and cds together, then cds off after a pol = 1 code
            scrambled = 1'b0;
            write_pins(2'b00, TRIM_MIDDLE, 1'b0);
            convert(420.5);
            expect_mode(64.75, 2'b00, TRIM_MIDDLE, 1'b0, "base mode held");

            write_pins(2'b01, TRIM_MIDDLE, 1'b0);
            expect_mode(300.25, 2'b00, TRIM_MIDDLE, 1'b0, "first code after the fsr write");
            expect_mode(700.5, 2'b01, TRIM_MIDDLE, 1'b0, "second code after the fsr write");

            write_pins(2'b01, 4'b0011, 1'b0);
            expect_mode(15.25, 2'b01, TRIM_MIDDLE, 1'b0, "first code after the trim write");
            expect_mode(850.75, 2'b01, 4'b0011, 1'b0, "second code after the trim write");

            write_pins(2'b01, 4'b0011, 1'b1);
            expect_mode(200.5, 2'b01, 4'b0011, 1'b0, "first code after cds was set");
            expect_mode(200.5, 2'b01, 4'b0011, 1'b0, "second code after cds was set");

            write_pins(2'b01, 4'b0011, 1'b0);
            expect_mode(600.25, 2'b01, 4'b0011, 1'b1, "first code after cds was cleared");
            expect_mode(600.25, 2'b01, 4'b0011, 1'b0, "second code after cds was cleared");

            write_pins(2'b10, 4'b1110, 1'b1);
            expect_mode(33.5, 2'b01, 4'b0011, 1'b0, "first code after fsr, trim and cds were written");
            expect_mode(977.75, 2'b10, 4'b1110, 1'b0, "second code after fsr, trim and cds were written");
            expect_mode(977.75, 2'b10, 4'b1110, 1'b1, "third code after fsr, trim and cds were written");
            expect_mode(511.5, 2'b10, 4'b1110, 1'b0, "CDS held");

            // reset in a pol = 1 conversion, released while the clock is high
            reset_in_high_phase();
            expect_mode(250.25, 2'b00, TRIM_MIDDLE, 1'b0, "first code after reset");
            expect_mode(250.25, 2'b10, 4'b1110, 1'b0, "second code after reset");
            expect_mode(-7.25, 2'b10, 4'b1110, 1'b1, "third code after reset");

            write_pins(2'b10, 4'b1110, 1'b0);
            expect_mode(1000.5, 2'b10, 4'b1110, 1'b0, "first code after cds was cleared");
            expect_mode(1000.5, 2'b10, 4'b1110, 1'b0, "second code after cds was cleared");
            expect_mode(128.25, 2'b10, 4'b1110, 1'b0, "base sequence after CDS");

            check(conversions == 40, $sformatf("%0d conversions finished, expected 40", conversions));
        end

        $display("polarity of the codes: 0 %0d times, 1 %0d times; drive swapped once a conversion in %0d CDS pairs",
                 codes[0], codes[1], cds_swaps);
        $display("failures = %0d", failed);
        $display("reset_unknowns = %0d", unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "logic bench failed");
        $finish;
    end

    initial begin
        #(60 * 11 * 2 * HALF);
        $fatal(1, "time limit reached");
    end

endmodule
