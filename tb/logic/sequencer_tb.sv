// Sequencer self-checking testbench
`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD_NS = 250.0;
    localparam int CAL_LIMIT_CLOCKS = 8000;
    localparam int ROW_CLOCKS = 424;
    localparam int REFERENCE_WAIT = 160;
    localparam int REFERENCE_PAIRS = 32;
    localparam int REFERENCE_CLOCKS = 417;
    localparam int SLOT_CLOCKS = 4;
    localparam int POINT_STROBES = 32;
    localparam int CAL_POINTS = 32;
    localparam int FRAME_SLOTS = 18;
    localparam int HI_REFERENCE_ROW = 16;
    localparam int LO_REFERENCE_ROW = 17;
    localparam int MAX_CLOCKS = 60000;
    localparam int MAX_MESSAGES = 30;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        read;
    logic [15:0] sel, sel_b, cal, cal_b;
    logic        hi, hi_b, sh, sh_b, park, park_b;
    logic [1:0]  ref_sel, ref_sel_b;
    logic        strobe, cal_done;
    logic [4:0]  row;

    sequencer dut (.*);

    // Icarus misreads $isunknown on some concatenations, so test one vector.
    wire [80:0] outputs_all = {sel, sel_b, cal, cal_b, hi, hi_b, sh, sh_b, park, park_b,
                               ref_sel, ref_sel_b, strobe, cal_done, row};
    localparam logic [80:0] RESET_OUTPUTS = {16'h0000, 16'hffff, 16'h0000, 16'hffff,
                                             1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0,
                                             2'b00, 2'b11, 1'b0, 1'b0, 5'd0};

    // Pixel rows in the low bits, reference rows 16 and 17 above them
    wire [17:0] select_all = {ref_sel, sel};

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

    function automatic logic [17:0] one_hot(int index);
        return 18'd1 << index;
    endfunction

    task automatic expect_outputs(string phase, logic [17:0] select_expected,
                                  logic [15:0] cal_expected, logic hi_expected,
                                  logic check_hi, logic strobe_expected,
                                  logic done_expected, int row_expected);
        @(negedge clk);
        if (sel !== select_expected[15:0])
            fail($sformatf("%s: sel %h, expected %h", phase, sel, select_expected[15:0]));
        if (ref_sel !== select_expected[17:16])
            fail($sformatf("%s: ref_sel %b, expected %b", phase, ref_sel,
                           select_expected[17:16]));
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
        if (strobe_expected && row !== 5'(row_expected))
            fail($sformatf("%s: strobe row %0d, expected %0d", phase, row, row_expected));
    endtask

    task automatic expect_reset();
        expect_outputs("reset", '0, '0, 1'b1, 1'b1, 1'b0, 1'b0, 0);
        if (outputs_all !== RESET_OUTPUTS)
            fail($sformatf("reset: outputs %b, expected %b", outputs_all, RESET_OUTPUTS));
    endtask

    task automatic expect_calibration(int row_index, logic high_current, logic strobe_expected);
        expect_outputs($sformatf("row %0d %s", row_index, high_current ? "100 nA" : "1 nA"),
                       one_hot(row_index), 16'(one_hot(row_index)), high_current, 1'b1,
                       strobe_expected, 1'b0, row_index);
    endtask

    task automatic expect_reference(int row_index, logic strobe_expected);
        expect_outputs($sformatf("reference row %0d", row_index), one_hot(row_index), '0,
                       1'b1, 1'b1, strobe_expected, 1'b0, row_index);
    endtask

    task automatic expect_idle();
        expect_outputs("idle", '0, '0, 1'b1, 1'b1, 1'b0, 1'b1, 0);
    endtask

    task automatic expect_scan(int row_index, logic [17:0] select_expected,
                               logic strobe_expected);
        expect_outputs($sformatf("readout row %0d", row_index), select_expected, '0,
                       1'b1, 1'b1, strobe_expected, 1'b1,
                       (row_index + FRAME_SLOTS - 1) % FRAME_SLOTS);
    endtask

    // 100 nA settle and strobes, then 1 nA settle and strobes, row by row
    task automatic calibrate_rows(int rows);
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

    function automatic int reference_slot_row(int slot);
        return slot % 2 == 0 ? HI_REFERENCE_ROW : LO_REFERENCE_ROW;
    endfunction

    // Wait on the 100 nA reference row, then pairs of slots timed as in readout
    // The first slot has no row before it to strobe, and one more clock strobes the last.
    task automatic calibrate_references();
        repeat (REFERENCE_WAIT) expect_reference(HI_REFERENCE_ROW, 1'b0);
        for (int k = 0; k < 2 * REFERENCE_PAIRS; k++) begin
            if (k == 0)
                expect_reference(HI_REFERENCE_ROW, 1'b0);
            else
                expect_reference(reference_slot_row(k - 1), 1'b1);
            repeat (SLOT_CLOCKS - 1) expect_reference(reference_slot_row(k), 1'b0);
        end
        expect_reference(reference_slot_row(2 * REFERENCE_PAIRS - 1), 1'b1);
    endtask

    task automatic calibrate(int rows);
        calibrate_rows(rows);
        calibrate_references();
    endtask

    // Readout slots from row 0, the first without a strobe
    // The strobe clock holds the row before, still selected; the row of the slot follows.
    task automatic scan(int slots);
        for (int k = 0; k < slots; k++) begin
            expect_scan(k % FRAME_SLOTS,
                        k == 0 ? 18'd0 : one_hot((k + FRAME_SLOTS - 1) % FRAME_SLOTS), k != 0);
            repeat (3) expect_scan(k % FRAME_SLOTS, one_hot(k % FRAME_SLOTS), 1'b0);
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
        if (outputs_all !== RESET_OUTPUTS)
            fail($sformatf("reset asserted: outputs %b did not return to the reset state",
                           outputs_all));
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
    logic in_reference = 1'b0;
    int reference_start = 0;
    int reference_next_row = 0;
    int reference_last_strobe = -1;
    int reference_row_strobe [2];
    int reference_strobes [2];
    int reference_index;
    int release_clock = 0;
    int done_clock = -1;
    logic done_seen = 1'b0;
    int sel_rise [FRAME_SLOTS];
    int scan_next_row = 0;
    int scan_next_select = 0;
    int scan_last_strobe = -1;
    logic scan_started = 1'b0;
    logic [17:0] select_previous = '0;
    int row_now;
    int spacing;
    int wait_clocks;

    function automatic int index_of(logic [17:0] vector);
        for (int i = 0; i < FRAME_SLOTS; i++)
            if (vector[i])
                return i;
        return -1;
    endfunction

    function automatic string point_name(int row_index, logic high);
        return $sformatf("row %0d at %s", row_index, high ? "100 nA" : "1 nA");
    endfunction

    function automatic void close_point();
        if (point_row < 0)
            return;
        if (point_strobes != POINT_STROBES)
            fail($sformatf("%s: %0d strobes, expected %0d", point_name(point_row, point_high),
                           point_strobes, POINT_STROBES));
    endfunction

    function automatic void open_point(int row_index, logic high_current);
        int row_expected = point_index / 2;
        logic high_expected = point_index % 2 == 0;
        if (row_index != row_expected || high_current != high_expected)
            fail($sformatf("point %0d is %s, expected %s", point_index,
                           point_name(row_index, high_current),
                           point_name(row_expected, high_expected)));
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
            in_reference = 1'b0;
            done_seen = 1'b0;
            scan_started = 1'b0;
        end else begin
            row_now = cal != 16'd0 ? index_of(18'(cal)) : -1;

            // Check the output pairs and codes
            if ($isunknown(outputs_all)) begin
                unknowns++;
                fail($sformatf("unknown output: %b", outputs_all));
            end
            if (sel_b !== ~sel || cal_b !== ~cal || hi_b !== !hi || sh_b !== !sh ||
                park_b !== !park || ref_sel_b !== ~ref_sel)
                fail("complement output is not the exact inverse");
            if (park !== (cal == 16'd0))
                fail($sformatf("park %b with cal %h", park, cal));
            if (sh !== !strobe)
                fail($sformatf("sh %b with strobe %b", sh, strobe));
            if ($countones(select_all) > 1 || $countones(cal) > 1)
                fail($sformatf("sel %h, ref_sel %b or cal %h is not one-hot", sel, ref_sel, cal));
            if (cal != 16'd0 && sel !== cal)
                fail($sformatf("sel %h differs from cal %h during calibration", sel, cal));

            // Keep the reference rows on their generator currents
            if (ref_sel != 2'b00 && (cal != 16'd0 || hi !== 1'b1 || park !== 1'b1))
                fail($sformatf("ref_sel %b with cal %h, hi %b, park %b", ref_sel, cal, hi, park));

            // Follow the calibration points
            if (cal != 16'd0 && cal_done)
                fail("cal asserted after cal_done");
            if ((point_row >= 0 || in_reference) && !cal_done && select_all == 18'd0)
                fail("no row selected during calibration");
            if (row_now >= 0 && (row_now != point_row || hi != point_high)) begin
                close_point();
                open_point(row_now, hi);
            end
            if (row_now >= 0 && strobe) begin
                spacing = clocks - last_strobe;
                wait_clocks = clocks - point_start;
                if (point_strobes == 0) begin
                    if (wait_clocks != (hi ? 32 + 1 : 200 + 3))
                        fail($sformatf("%s: first strobe %0d clocks after the start",
                                       point_name(row_now, hi), wait_clocks));
                end else if (spacing != (hi ? 2 : 4)) begin
                    fail($sformatf("%s: strobe spacing %0d clocks", point_name(row_now, hi),
                                   spacing));
                end
                if (row !== 5'(row_now))
                    fail($sformatf("strobe row %0d during calibration of row %0d", row, row_now));
                point_strobes++;
                last_strobe = clocks;
            end

            // Close the last point as the reference phase starts on the 100 nA row
            if (ref_sel != 2'b00 && !cal_done && !in_reference) begin
                in_reference = 1'b1;
                reference_start = clocks;
                reference_next_row = HI_REFERENCE_ROW;
                reference_last_strobe = -1;
                reference_row_strobe = '{-1, -1};
                reference_strobes = '{0, 0};
                close_point();
                if (clocks - row_start != ROW_CLOCKS)
                    fail($sformatf("row %0d lasted %0d clocks, expected %0d", point_row,
                                   clocks - row_start, ROW_CLOCKS));
                if (point_index != CAL_POINTS)
                    fail($sformatf("reference phase after %0d points, expected %0d",
                                   point_index, CAL_POINTS));
                point_row = -1;
                if (ref_sel !== 2'b01)
                    fail($sformatf("reference phase starts with ref_sel %b", ref_sel));
            end

            // Follow the reference slots, timed as in readout after the wait
            if (in_reference && !cal_done) begin
                for (int i = HI_REFERENCE_ROW; i <= LO_REFERENCE_ROW; i++)
                    if (select_all[i] && !select_previous[i] && clocks != reference_start) begin
                        if (i != reference_next_row || clocks - reference_last_strobe != 1)
                            fail($sformatf("reference row %0d selected %0d clocks after a strobe",
                                           i, clocks - reference_last_strobe));
                    end
                if (strobe) begin
                    reference_index = reference_next_row - HI_REFERENCE_ROW;
                    if (row !== 5'(reference_next_row))
                        fail($sformatf("reference strobe for row %0d, expected row %0d", row,
                                       reference_next_row));
                    if (!select_all[reference_next_row])
                        fail($sformatf("reference strobe for row %0d, which is not selected",
                                       reference_next_row));
                    if (reference_last_strobe < 0) begin
                        if (clocks - reference_start != REFERENCE_WAIT + SLOT_CLOCKS)
                            fail($sformatf("first reference strobe at clock %0d of the phase",
                                           clocks - reference_start));
                    end else begin
                        if (clocks - reference_last_strobe != SLOT_CLOCKS)
                            fail($sformatf("reference strobes %0d clocks apart",
                                           clocks - reference_last_strobe));
                        if (clocks - sel_rise[reference_next_row] != SLOT_CLOCKS - 1)
                            fail($sformatf("reference strobe %0d clocks after row %0d was selected",
                                           clocks - sel_rise[reference_next_row],
                                           reference_next_row));
                    end
                    if (reference_row_strobe[reference_index] >= 0 &&
                        clocks - reference_row_strobe[reference_index] != 2 * SLOT_CLOCKS)
                        fail($sformatf("reference row %0d strobed %0d clocks apart",
                                       reference_next_row,
                                       clocks - reference_row_strobe[reference_index]));
                    reference_strobes[reference_index]++;
                    reference_row_strobe[reference_index] = clocks;
                    reference_last_strobe = clocks;
                    reference_next_row = reference_next_row == HI_REFERENCE_ROW ?
                        LO_REFERENCE_ROW : HI_REFERENCE_ROW;
                end
            end

            // Close the reference phase at cal_done
            if (cal_done && !done_seen) begin
                done_seen = 1'b1;
                done_clock = clocks;
                if (!in_reference) begin
                    close_point();
                    point_row = -1;
                    fail("cal_done without a reference phase");
                end else begin
                    if (clocks - reference_start != REFERENCE_CLOCKS)
                        fail($sformatf("reference phase lasted %0d clocks, expected %0d",
                                       clocks - reference_start, REFERENCE_CLOCKS));
                    if (clocks - reference_last_strobe != 1)
                        fail($sformatf("cal_done %0d clocks after the last reference strobe",
                                       clocks - reference_last_strobe));
                    for (int i = 0; i < 2; i++)
                        if (reference_strobes[i] != REFERENCE_PAIRS)
                            fail($sformatf("reference row %0d: %0d strobes, expected %0d",
                                           HI_REFERENCE_ROW + i, reference_strobes[i],
                                           REFERENCE_PAIRS));
                end
                in_reference = 1'b0;
                if (clocks - release_clock > CAL_LIMIT_CLOCKS)
                    fail($sformatf("cal_done %0d clocks after reset release, limit %0d",
                                   clocks - release_clock, CAL_LIMIT_CLOCKS));
                $display("calibration done %0d clocks (%0.1f us) after reset release",
                         clocks - release_clock, (clocks - release_clock) * PERIOD_NS / 1000.0);
            end

            // Follow the readout
            for (int i = 0; i < FRAME_SLOTS; i++)
                if (select_all[i] && !select_previous[i]) begin
                    sel_rise[i] = clocks;
                    if (cal_done && scan_started) begin
                        if (i != scan_next_select)
                            fail($sformatf("readout selects row %0d, expected row %0d", i,
                                           scan_next_select));
                        scan_next_select = (i + 1) % FRAME_SLOTS;
                    end
                end
            if (cal_done && select_all == 18'd0)
                scan_started = 1'b0;
            if (cal_done && select_all != 18'd0 && !scan_started) begin
                scan_started = 1'b1;
                scan_next_row = 0;
                scan_next_select = 1;
                scan_last_strobe = -1;
                if (index_of(select_all) != 0)
                    fail($sformatf("readout starts at row %0d", index_of(select_all)));
            end
            if (cal_done && strobe) begin
                if (row !== 5'(scan_next_row))
                    fail($sformatf("readout strobe for row %0d, expected row %0d", row,
                                   scan_next_row));
                if (row < FRAME_SLOTS && !select_all[row])
                    fail($sformatf("readout strobe for row %0d, which is not selected", row));
                if (row < FRAME_SLOTS && clocks - sel_rise[row] != 3)
                    fail($sformatf("readout strobe %0d clocks after row %0d was selected",
                                   clocks - sel_rise[row], row));
                if (scan_last_strobe >= 0 && clocks - scan_last_strobe != 4)
                    fail($sformatf("readout strobes %0d clocks apart", clocks - scan_last_strobe));
                scan_next_row = (scan_next_row + 1) % FRAME_SLOTS;
                scan_last_strobe = clocks;
            end
            select_previous = select_all;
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

        $display("read held through the reference phase");
        rst_n = 1'b0;
        repeat (3) expect_reset();
        release_reset();
        fork
            calibrate(16);
            begin
                repeat (16 * ROW_CLOCKS + 30) @(negedge clk);
                read = 1'b1;
            end
        join
        expect_idle();
        scan(19);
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

        $display("reset during the reference phase");
        calibrate_for(16 * ROW_CLOCKS + REFERENCE_CLOCKS / 2);
        assert_reset();
        release_reset();

        $display("reset during the 1 nA reference slot");
        calibrate(16);
        expect_idle();
        read = 1'b1;
        scan_for(4 * LO_REFERENCE_ROW + 2);
        assert_reset();
        read = 1'b0;
        release_reset();
        calibrate_for(2 * ROW_CLOCKS + 10);

        $display("sequencer_tb finished with %0d failures and %0d unknown outputs",
                 failures, unknowns);
        $finish;
    end

endmodule
