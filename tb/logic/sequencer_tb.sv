// Sequencer self-checking testbench
`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD_NS = 250.0;
    localparam int CAL_LIMIT_CLOCKS = 8000;
    localparam int ROW_CLOCKS = 424;
    localparam int POINT_STROBES = 32;
    localparam int MAX_CLOCKS = 60000;
    localparam int MAX_MESSAGES = 30;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        read;
    logic [15:0] sel, sel_b, cal, cal_b;
    logic        hi, hi_b, sh, sh_b, park, park_b;
    logic        strobe, cal_done;
    logic [3:0]  row;

    sequencer dut (.*);

    // Icarus misreads $isunknown on some concatenations, so test one vector.
    wire [75:0] outputs_all = {sel, sel_b, cal, cal_b, hi, hi_b, sh, sh_b, park, park_b,
                               strobe, cal_done, row};

    always #(PERIOD_NS / 2) clk = ~clk;

    int failures = 0;
    int unknowns = 0;
    int clocks = 0;

    always @(posedge clk) clocks++;

    function automatic void fail(string message);
        failures++;
        if (failures <= MAX_MESSAGES)
            $display("FAIL clock %0d: %s", clocks, message);
        else if (failures == MAX_MESSAGES + 1)
            $display("FAIL further messages suppressed");
    endfunction

    // Reference model
    //
    // Each task waits for the middle of the next clock and compares every
    // output with the value that the sequence rules give for that clock.

    function automatic logic [15:0] one_hot(int index);
        return 16'd1 << index;
    endfunction

    task automatic expect_outputs(string phase, logic [15:0] sel_expected,
                                  logic [15:0] cal_expected, logic hi_expected,
                                  logic check_hi, logic strobe_expected,
                                  logic done_expected, int row_expected);
        @(negedge clk);
        if (sel !== sel_expected)
            fail($sformatf("%s: sel %h, expected %h", phase, sel, sel_expected));
        if (cal !== cal_expected)
            fail($sformatf("%s: cal %h, expected %h", phase, cal, cal_expected));
        if (park !== (cal_expected == 16'd0))
            fail($sformatf("%s: park %b with cal %h", phase, park, cal_expected));
        if (check_hi && hi !== hi_expected)
            fail($sformatf("%s: hi %b, expected %b", phase, hi, hi_expected));
        if (sh !== !strobe_expected)
            fail($sformatf("%s: sh %b, expected %b", phase, sh, !strobe_expected));
        if (strobe !== strobe_expected)
            fail($sformatf("%s: strobe %b, expected %b", phase, strobe, strobe_expected));
        if (cal_done !== done_expected)
            fail($sformatf("%s: cal_done %b, expected %b", phase, cal_done, done_expected));
        if (strobe_expected && row !== 4'(row_expected))
            fail($sformatf("%s: strobe row %0d, expected %0d", phase, row, row_expected));
    endtask

    task automatic expect_reset();
        expect_outputs("reset", '0, '0, 1'b1, 1'b1, 1'b0, 1'b0, 0);
        if (hi_b !== 1'b0 || sh_b !== 1'b0 || park_b !== 1'b0 || sel_b !== '1 || cal_b !== '1)
            fail("reset: complement outputs not at their reset values");
    endtask

    task automatic expect_calibration(int row_index, logic high_current, logic strobe_expected);
        expect_outputs($sformatf("row %0d %s", row_index, high_current ? "100 nA" : "1 nA"),
                       one_hot(row_index), one_hot(row_index), high_current, 1'b1,
                       strobe_expected, 1'b0, row_index);
    endtask

    task automatic expect_idle();
        expect_outputs("idle", '0, '0, 1'b1, 1'b0, 1'b0, 1'b1, 0);
    endtask

    task automatic expect_scan(int row_index, logic [15:0] sel_expected, logic strobe_expected);
        expect_outputs($sformatf("readout row %0d", row_index), sel_expected, '0,
                       1'b1, 1'b0, strobe_expected, 1'b1, (row_index + 15) % 16);
    endtask

    // 100 nA settle and strobes, then 1 nA settle and strobes, row by row
    task automatic calibrate(int rows);
        for (int r = 0; r < rows; r++) begin
            repeat (32) expect_calibration(r, 1'b1, 1'b0);
            repeat (32) begin
                expect_calibration(r, 1'b1, 1'b0);
                expect_calibration(r, 1'b1, 1'b1);
            end
            repeat (200) expect_calibration(r, 1'b0, 1'b0);
            repeat (32) begin
                repeat (3) expect_calibration(r, 1'b0, 1'b0);
                expect_calibration(r, 1'b0, 1'b1);
            end
        end
    endtask

    // Readout slots from row 0, the first without a strobe
    // The strobe clock holds the row before, still selected; the row of the slot follows.
    task automatic scan(int slots);
        for (int k = 0; k < slots; k++) begin
            expect_scan(k % 16, k == 0 ? 16'd0 : one_hot((k + 15) % 16), k != 0);
            repeat (3) expect_scan(k % 16, one_hot(k % 16), 1'b0);
        end
    endtask

    // Release reset mid-clock; the synchroniser holds the outputs for two more clocks
    task automatic release_reset();
        rst_n = 1'b1;
        repeat (2) expect_reset();
    endtask

    // Assert reset off the clock edges and check that it acts at once
    task automatic assert_reset();
        #(PERIOD_NS / 8);
        rst_n = 1'b0;
        #1;
        if (sel !== '0 || cal !== '0 || park !== 1'b1 || hi !== 1'b1 || sh !== 1'b1 ||
            strobe !== 1'b0 || cal_done !== 1'b0 || sel_b !== '1 || cal_b !== '1 ||
            park_b !== 1'b0 || hi_b !== 1'b0 || sh_b !== 1'b0)
            fail("reset asserted: outputs did not return to the reset state");
        repeat (4) expect_reset();
    endtask

    // Run the model for a number of clocks, then stop it wherever it is
    task automatic calibrate_for(int clock_count);
        fork
            calibrate(16);
            repeat (clock_count) @(negedge clk);
        join_any
        disable fork;
    endtask

    task automatic scan_for(int clock_count);
        fork
            scan(1000);
            repeat (clock_count) @(negedge clk);
        join_any
        disable fork;
    endtask

    // Scoreboard
    //
    // These checks watch the outputs alone, with their own bookkeeping, and
    // apply whatever the sequence is.

    int point_index = 0;
    int point_row = -1;
    logic point_high = 1'b0;
    int point_start = 0;
    int point_strobes = 0;
    int last_strobe = 0;
    int row_start = 0;
    int release_clock = 0;
    int done_clock = -1;
    logic done_seen = 1'b0;
    int sel_rise [16];
    int scan_next_row = 0;
    int scan_last_strobe = -1;
    logic scan_started = 1'b0;
    logic [15:0] sel_previous = '0;
    int row_now;
    int spacing;
    int wait_clocks;

    function automatic int index_of(logic [15:0] vector);
        for (int i = 0; i < 16; i++)
            if (vector[i])
                return i;
        return -1;
    endfunction

    function automatic void close_point();
        if (point_row < 0)
            return;
        if (point_strobes != POINT_STROBES)
            fail($sformatf("row %0d at %s: %0d strobes, expected %0d", point_row,
                           point_high ? "100 nA" : "1 nA", point_strobes, POINT_STROBES));
    endfunction

    function automatic void open_point(int row_index, logic high_current);
        int row_expected = point_index / 2;
        logic high_expected = point_index % 2 == 0;
        if (row_index != row_expected || high_current != high_expected)
            fail($sformatf("point %0d is row %0d at %s, expected row %0d at %s", point_index,
                           row_index, high_current ? "100 nA" : "1 nA", row_expected,
                           high_expected ? "100 nA" : "1 nA"));
        if (high_current) begin
            if (point_index > 0 && clocks - row_start != ROW_CLOCKS)
                fail($sformatf("row %0d lasted %0d clocks, expected %0d", point_row,
                               clocks - row_start, ROW_CLOCKS));
            row_start = clocks;
        end
        point_index++;
        point_row = row_index;
        point_high = high_current;
        point_start = clocks;
        point_strobes = 0;
    endfunction

    always @(negedge clk) begin
        if (rst_n === 1'b0) begin
            point_index = 0;
            point_row = -1;
            done_seen = 1'b0;
            scan_started = 1'b0;
        end else begin
            row_now = index_of(cal);

            // Check the output pairs and codes
            if ($isunknown(outputs_all)) begin
                unknowns++;
                fail($sformatf("unknown output: %b", outputs_all));
            end
            if (sel_b !== ~sel || cal_b !== ~cal || hi_b !== !hi || sh_b !== !sh ||
                park_b !== !park)
                fail("complement output is not the exact inverse");
            if (park !== (cal == 16'd0))
                fail($sformatf("park %b with cal %h", park, cal));
            if (sh !== !strobe)
                fail($sformatf("sh %b with strobe %b", sh, strobe));
            if ($countones(sel) > 1 || $countones(cal) > 1)
                fail($sformatf("sel %h or cal %h is not one-hot", sel, cal));
            if (cal != 16'd0 && sel !== cal)
                fail($sformatf("sel %h differs from cal %h during calibration", sel, cal));

            // Follow the calibration points
            if (row_now >= 0 && cal_done)
                fail("cal asserted after cal_done");
            if (row_now >= 0 && (row_now != point_row || hi != point_high)) begin
                close_point();
                open_point(row_now, hi);
            end
            if (row_now >= 0 && strobe) begin
                spacing = clocks - last_strobe;
                wait_clocks = clocks - point_start;
                if (point_strobes == 0) begin
                    if (point_high && wait_clocks != 32 + 1)
                        fail($sformatf("row %0d: 100 nA wait %0d clocks, expected 32",
                                       row_now, wait_clocks - 1));
                    if (!point_high && wait_clocks != 200 + 3)
                        fail($sformatf("row %0d: 1 nA wait %0d clocks, expected 200",
                                       row_now, wait_clocks - 3));
                end else if (spacing != (point_high ? 2 : 4)) begin
                    fail($sformatf("row %0d: strobe spacing %0d clocks at %s", row_now,
                                   spacing, point_high ? "100 nA" : "1 nA"));
                end
                if (row !== 4'(row_now))
                    fail($sformatf("strobe row %0d during calibration of row %0d", row, row_now));
                point_strobes++;
                last_strobe = clocks;
            end

            // Close the last point at cal_done
            if (cal_done && !done_seen) begin
                done_seen = 1'b1;
                done_clock = clocks;
                close_point();
                point_row = -1;
                if (clocks - row_start != ROW_CLOCKS)
                    fail($sformatf("row 15 lasted %0d clocks", clocks - row_start));
                if (point_index != 32)
                    fail($sformatf("cal_done after %0d points, expected 32", point_index));
                if (clocks - release_clock > CAL_LIMIT_CLOCKS)
                    fail($sformatf("cal_done %0d clocks after reset release, limit %0d",
                                   clocks - release_clock, CAL_LIMIT_CLOCKS));
                $display("calibration done %0d clocks (%0.1f us) after reset release",
                         clocks - release_clock, (clocks - release_clock) * PERIOD_NS / 1000.0);
            end

            // Follow the readout
            for (int i = 0; i < 16; i++)
                if (sel[i] && !sel_previous[i])
                    sel_rise[i] = clocks;
            if (cal_done && sel == 16'd0)
                scan_started = 1'b0;
            if (cal_done && sel != 16'd0 && !scan_started) begin
                scan_started = 1'b1;
                scan_next_row = 0;
                scan_last_strobe = -1;
                if (index_of(sel) != 0)
                    fail($sformatf("readout starts at row %0d", index_of(sel)));
            end
            if (cal_done && strobe) begin
                if (row !== 4'(scan_next_row))
                    fail($sformatf("readout strobe for row %0d, expected row %0d", row,
                                   scan_next_row));
                if (clocks - sel_rise[row] != 3)
                    fail($sformatf("readout strobe %0d clocks after row %0d was selected",
                                   clocks - sel_rise[row], row));
                if (scan_last_strobe >= 0 && clocks - scan_last_strobe != 4)
                    fail($sformatf("readout strobes %0d clocks apart", clocks - scan_last_strobe));
                scan_next_row = (scan_next_row + 1) % 16;
                scan_last_strobe = clocks;
            end
            sel_previous = sel;
        end
    end

    always @(posedge rst_n) release_clock = clocks;

    // Watchdog
    always @(posedge clk)
        if (clocks > MAX_CLOCKS) begin
            fail("watchdog: the sequence did not finish");
            $display("sequencer_tb finished with %0d failures and %0d unknown outputs",
                     failures, unknowns);
            $finish;
        end

    // Sequence
    initial begin
        rst_n = 1'b0;
        read = 1'b0;

        $display("reset held");
        repeat (5) expect_reset();

        $display("calibration, read toggled during rows 2 and 3");
        release_reset();
        fork
            calibrate(16);
            begin
                repeat (2 * ROW_CLOCKS + 17) @(negedge clk);
                read = 1'b1;
                repeat (ROW_CLOCKS + 101) @(negedge clk);
                read = 1'b0;
            end
        join
        repeat (20) expect_idle();
        if (done_clock < 0)
            fail("cal_done never rose");

        $display("readout, 40 slots");
        read = 1'b1;
        scan(40);
        read = 1'b0;
        repeat (8) expect_idle();

        $display("readout stopped in the middle of a slot and restarted");
        read = 1'b1;
        scan_for(4 * 5 + 2);
        read = 1'b0;
        repeat (3) expect_idle();
        read = 1'b1;
        scan(20);
        read = 1'b0;
        expect_idle();

        $display("reset during calibration of row 9");
        rst_n = 1'b0;
        repeat (3) expect_reset();
        release_reset();
        calibrate_for(9 * ROW_CLOCKS + 250);
        assert_reset();

        $display("calibration after reset, starting from row 0");
        release_reset();
        calibrate(16);
        repeat (4) expect_idle();

        $display("reset during readout");
        read = 1'b1;
        scan_for(4 * 23 + 1);
        assert_reset();
        read = 1'b0;
        release_reset();
        calibrate_for(2 * ROW_CLOCKS + 10);

        $display("sequencer_tb finished with %0d failures and %0d unknown outputs",
                 failures, unknowns);
        $finish;
    end

endmodule
