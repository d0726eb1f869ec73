// Sequencer self-checking testbench
`timescale 1ns/1ps

module sequencer_tb #(
    parameter int COLUMNS = 1
);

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
    localparam int MAX_CLOCKS = 110000;
    localparam int MAX_MESSAGES = 30;

    // Cross pass
    localparam logic CROSS_PASS = COLUMNS > 1;
    localparam int XREF_ROW = 18;
    localparam int TURN_CLOCKS = ROW_CLOCKS;
    localparam int HI_POINT_CLOCKS = 32 + 2 * POINT_STROBES;
    localparam int CROSS_WAIT = 160;
    localparam int PASS_CLOCKS = COLUMNS * TURN_CLOCKS + CROSS_WAIT;
    localparam int FRAME_CLOCKS = FRAME_SLOTS * SLOT_CLOCKS;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        read;
    logic        cross_request;
    logic [15:0] sel, sel_b, cal, cal_b;
    logic [COLUMNS-1:0] hi, hi_b, park, park_b, xsel, xsel_b;
    logic        sh, sh_b;
    logic [1:0]  ref_sel, ref_sel_b;
    logic        strobe, cal_done;
    logic [4:0]  row;
    logic        xref_sel, xref_sel_b, cross_done;
    logic [3:0]  column;

    sequencer #(.COLUMNS(COLUMNS)) dut (.*);

    // Icarus misreads $isunknown on some concatenations, so test one vector.
    localparam int OUTPUT_BITS = 84 + 6 * COLUMNS;
    localparam logic [COLUMNS-1:0] ALL_LINES = '1;
    wire [OUTPUT_BITS-1:0] outputs_all = {sel, sel_b, cal, cal_b, hi, hi_b, sh, sh_b, park, park_b,
                                          ref_sel, ref_sel_b, strobe, cal_done, row,
                                          xsel, xsel_b, xref_sel, xref_sel_b, cross_done, column};
    localparam logic [OUTPUT_BITS-1:0] RESET_OUTPUTS = {16'h0000, 16'hffff, 16'h0000, 16'hffff,
                                                        ALL_LINES, ~ALL_LINES, 1'b1, 1'b0,
                                                        ALL_LINES, ~ALL_LINES, 2'b00, 2'b11,
                                                        1'b0, 1'b0, 5'd0, ~ALL_LINES, ALL_LINES,
                                                        1'b0, 1'b1, 1'b0, 4'd0};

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

    logic cross_done_expected = 1'b0;

    function automatic logic [17:0] one_hot(int index);
        return 18'd1 << index;
    endfunction

    function automatic logic [COLUMNS-1:0] slice_line(int slice);
        return COLUMNS'(1) << slice;
    endfunction

    task automatic expect_outputs(string phase, logic [17:0] select_expected,
                                  logic [15:0] cal_expected, logic [COLUMNS-1:0] hi_expected,
                                  logic [COLUMNS-1:0] xsel_expected, logic strobe_expected,
                                  logic done_expected, int row_expected, int column_expected);
        logic [COLUMNS-1:0] park_expected;
        park_expected = cal_expected == 16'd0 ? ~xsel_expected : '0;
        @(negedge clk);
        if (sel !== select_expected[15:0])
            fail($sformatf("%s: sel %h, expected %h", phase, sel, select_expected[15:0]));
        if (ref_sel !== select_expected[17:16])
            fail($sformatf("%s: ref_sel %b, expected %b", phase, ref_sel,
                           select_expected[17:16]));
        if (cal !== cal_expected)
            fail($sformatf("%s: cal %h, expected %h", phase, cal, cal_expected));
        if (park !== park_expected)
            fail($sformatf("%s: park %b with cal %h, expected %b", phase, park, cal_expected,
                           park_expected));
        if (hi !== hi_expected)
            fail($sformatf("%s: hi %b, expected %b", phase, hi, hi_expected));
        if (xsel !== xsel_expected)
            fail($sformatf("%s: xsel %b, expected %b", phase, xsel, xsel_expected));
        if (xref_sel !== (xsel_expected != '0))
            fail($sformatf("%s: xref_sel %b, expected %b", phase, xref_sel,
                           xsel_expected != '0));
        if (sh !== !strobe_expected)
            fail($sformatf("%s: sh %b, expected %b", phase, sh, !strobe_expected));
        if (strobe !== strobe_expected)
            fail($sformatf("%s: strobe %b, expected %b", phase, strobe, strobe_expected));
        if (cal_done !== done_expected)
            fail($sformatf("%s: cal_done %b, expected %b", phase, cal_done, done_expected));
        if (cross_done !== cross_done_expected)
            fail($sformatf("%s: cross_done %b, expected %b", phase, cross_done,
                           cross_done_expected));
        if (strobe_expected && row !== 5'(row_expected))
            fail($sformatf("%s: strobe row %0d, expected %0d", phase, row, row_expected));
        if (strobe_expected && column !== 4'(column_expected))
            fail($sformatf("%s: strobe column %0d, expected %0d", phase, column,
                           column_expected));
    endtask

    task automatic expect_reset();
        expect_outputs("reset", '0, '0, ALL_LINES, '0, 1'b0, 1'b0, 0, 0);
        if (outputs_all !== RESET_OUTPUTS)
            fail($sformatf("reset: outputs %b, expected %b", outputs_all, RESET_OUTPUTS));
    endtask

    task automatic expect_calibration(int row_index, logic high_current, logic strobe_expected);
        expect_outputs($sformatf("row %0d %s", row_index, high_current ? "100 nA" : "1 nA"),
                       one_hot(row_index), 16'(one_hot(row_index)),
                       high_current ? ALL_LINES : '0, '0, strobe_expected, 1'b0, row_index, 0);
    endtask

    task automatic expect_reference(int row_index, logic strobe_expected);
        expect_outputs($sformatf("reference row %0d", row_index), one_hot(row_index), '0,
                       ALL_LINES, '0, strobe_expected, 1'b0, row_index, 0);
    endtask

    task automatic expect_idle();
        expect_outputs("idle", '0, '0, ALL_LINES, '0, 1'b0, 1'b1, 0, 0);
    endtask

    task automatic expect_scan(int row_index, logic [17:0] select_expected,
                               logic strobe_expected);
        expect_outputs($sformatf("readout row %0d", row_index), select_expected, '0,
                       ALL_LINES, '0, strobe_expected, 1'b1,
                       (row_index + FRAME_SLOTS - 1) % FRAME_SLOTS, 0);
    endtask

    // The turn's slice alone steers its generator; the others stay on 100 nA and parked
    task automatic expect_turn(int slice, logic high_current, logic strobe_expected);
        expect_outputs($sformatf("slice %0d turn %s", slice, high_current ? "100 nA" : "1 nA"),
                       '0, '0, high_current ? ALL_LINES : ~slice_line(slice), slice_line(slice),
                       strobe_expected, 1'b1, XREF_ROW, slice);
    endtask

    task automatic expect_cross_wait();
        expect_outputs("cross wait", '0, '0, ALL_LINES, '0, 1'b0, 1'b1, 0, 0);
    endtask

    // A calibration row and a cross turn share the timing of their two points
    task automatic expect_point_clock(logic cross_turn, int index, logic high_current,
                                      logic strobe_expected);
        if (cross_turn)
            expect_turn(index, high_current, strobe_expected);
        else
            expect_calibration(index, high_current, strobe_expected);
    endtask

    // 100 nA settle and strobes, then 1 nA settle and strobes
    task automatic point_pair(logic cross_turn, int index);
        repeat (32) expect_point_clock(cross_turn, index, 1'b1, 1'b0);
        repeat (32) begin
            expect_point_clock(cross_turn, index, 1'b1, 1'b0);
            expect_point_clock(cross_turn, index, 1'b1, 1'b1);
        end
        repeat (200) expect_point_clock(cross_turn, index, 1'b0, 1'b0);
        repeat (32) begin
            repeat (3) expect_point_clock(cross_turn, index, 1'b0, 1'b0);
            expect_point_clock(cross_turn, index, 1'b0, 1'b1);
        end
    endtask

    task automatic calibrate_rows(int rows);
        for (int r = 0; r < rows; r++)
            point_pair(1'b0, r);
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

    // Readout slots, counted from row 0 of the first frame, which has no strobe
    // The strobe clock holds the row before, still selected; the row of the slot follows.
    task automatic scan_from(int first, int slots);
        for (int k = first; k < first + slots; k++) begin
            expect_scan(k % FRAME_SLOTS,
                        k == 0 ? 18'd0 : one_hot((k + FRAME_SLOTS - 1) % FRAME_SLOTS), k != 0);
            repeat (3) expect_scan(k % FRAME_SLOTS, one_hot(k % FRAME_SLOTS), 1'b0);
        end
    endtask

    task automatic scan(int slots);
        scan_from(0, slots);
    endtask

    // Strobe the last slot of a frame, the first clock that the next frame would take
    task automatic end_frame();
        expect_scan(0, one_hot(FRAME_SLOTS - 1), 1'b1);
    endtask

    // Each slice's turn in order, then the wait before cross_done
    task automatic cross_pass();
        for (int k = 0; k < COLUMNS; k++)
            point_pair(1'b1, k);
        repeat (CROSS_WAIT) expect_cross_wait();
        cross_done_expected = 1'b1;
    endtask

    // One column has no pass and stays idle for as long as a pass would take
    task automatic cross_pass_or_idle();
        if (CROSS_PASS)
            cross_pass();
        else
            repeat (TURN_CLOCKS + CROSS_WAIT) expect_idle();
    endtask

    // Change cross_request just after a falling edge, clear of the model's checks
    task automatic drive_cross(logic level);
        #1;
        cross_request = level;
        if (level && CROSS_PASS)
            cross_done_expected = 1'b0;
    endtask

    task automatic pulse_cross_after(int clock_count);
        repeat (clock_count) @(negedge clk);
        drive_cross(1'b1);
        @(negedge clk);
        drive_cross(1'b0);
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
        cross_done_expected = 1'b0;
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

    task automatic cross_pass_for(int clock_count);
        fork
            cross_pass_or_idle();
            repeat (clock_count) @(negedge clk);
        join_any
        disable fork;
    endtask

    // Scoreboard
    //
    // These checks watch the outputs, and cross_request for the requests,
    // with their own bookkeeping, and apply whatever the sequence is.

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

    // Cross pass bookkeeping
    logic cross_previous = 1'b0;
    logic request_edge = 1'b0;
    logic request_pending = 1'b0;
    int request_clock = 0;
    int pass_due = -1;
    logic in_pass = 1'b0;
    int passes = 0;
    int pass_turns = 0;
    int pass_end = -1;
    int turn_slice = -1;
    int turn_start = 0;
    logic turn_high = 1'b0;
    int turn_point_start = 0;
    int turn_strobes = 0;
    int turn_last_strobe = 0;
    int slice_now;
    int wait_from;
    logic in_turn;
    logic quiet_now;
    logic quiet_previous = 1'b0;
    logic frame_end_previous = 1'b0;
    logic cross_done_previous = 1'b0;

    function automatic int index_of(logic [17:0] vector);
        for (int i = 0; i < FRAME_SLOTS; i++)
            if (vector[i])
                return i;
        return -1;
    endfunction

    function automatic int slice_of(logic [COLUMNS-1:0] lines);
        for (int i = 0; i < COLUMNS; i++)
            if (lines[i])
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

    function automatic string turn_name(int slice, logic high);
        return $sformatf("slice %0d turn at %s", slice, high ? "100 nA" : "1 nA");
    endfunction

    // Check the 1 nA point and the length of the turn that ends
    function automatic void close_turn();
        if (turn_high)
            fail($sformatf("slice %0d turn ended without its 1 nA point", turn_slice));
        else if (turn_strobes != POINT_STROBES)
            fail($sformatf("%s: %0d strobes, expected %0d", turn_name(turn_slice, 1'b0),
                           turn_strobes, POINT_STROBES));
        if (clocks - turn_start != TURN_CLOCKS)
            fail($sformatf("slice %0d turn lasted %0d clocks, expected %0d", turn_slice,
                           clocks - turn_start, TURN_CLOCKS));
    endfunction

    function automatic void open_turn(int slice);
        if (slice != pass_turns)
            fail($sformatf("slice %0d takes turn %0d of the pass", slice, pass_turns));
        if (hi[slice] !== 1'b1)
            fail($sformatf("slice %0d turn starts with hi low", slice));
        pass_turns++;
        turn_slice = slice;
        turn_start = clocks;
        turn_high = 1'b1;
        turn_point_start = clocks;
        turn_strobes = 0;
    endfunction

    always @(negedge clk) begin
        if (rst_n === 1'b0) begin
            point_index = 0;
            point_row = -1;
            in_reference = 1'b0;
            done_seen = 1'b0;
            scan_started = 1'b0;
            request_pending = 1'b0;
            pass_due = -1;
            in_pass = 1'b0;
            turn_slice = -1;
            quiet_previous = 1'b0;
            frame_end_previous = 1'b0;
            cross_done_previous = 1'b0;
        end else begin
            row_now = cal != 16'd0 ? index_of(18'(cal)) : -1;
            in_turn = xsel != '0;
            quiet_now = cal_done && select_all == 18'd0 && !strobe && !in_turn;

            // Check the output pairs and codes
            if ($isunknown(outputs_all)) begin
                unknowns++;
                fail($sformatf("unknown output: %b", outputs_all));
            end
            if (sel_b !== ~sel || cal_b !== ~cal || hi_b !== ~hi || sh_b !== !sh ||
                park_b !== ~park || ref_sel_b !== ~ref_sel || xsel_b !== ~xsel ||
                xref_sel_b !== !xref_sel)
                fail("complement output is not the exact inverse");
            if (park !== (cal != 16'd0 ? '0 : ~xsel))
                fail($sformatf("park %b with cal %h and xsel %b", park, cal, xsel));
            if (sh !== !strobe)
                fail($sformatf("sh %b with strobe %b", sh, strobe));
            if ($countones(select_all) > 1 || $countones(cal) > 1)
                fail($sformatf("sel %h, ref_sel %b or cal %h is not one-hot", sel, ref_sel, cal));
            if (cal != 16'd0 && sel !== cal)
                fail($sformatf("sel %h differs from cal %h during calibration", sel, cal));

            // Drive every slice's hi together outside the turns
            if (!in_turn && hi !== '0 && hi !== ALL_LINES)
                fail($sformatf("hi %b differs between slices outside a cross turn", hi));

            // Keep the reference rows on their generator currents
            if (ref_sel != 2'b00 && (cal != 16'd0 || hi !== ALL_LINES || park !== ALL_LINES))
                fail($sformatf("ref_sel %b with cal %h, hi %b, park %b", ref_sel, cal, hi, park));

            // Hold the cross lines low with one column
            if (!CROSS_PASS && (xsel !== '0 || xref_sel !== 1'b0 || cross_done !== 1'b0 ||
                                column !== 4'd0))
                fail($sformatf("one column with xsel %b, xref_sel %b, cross_done %b, column %0d",
                               xsel, xref_sel, cross_done, column));

            // Follow the calibration points
            if (cal != 16'd0 && cal_done)
                fail("cal asserted after cal_done");
            if ((point_row >= 0 || in_reference) && !cal_done && select_all == 18'd0)
                fail("no row selected during calibration");
            if (row_now >= 0 && (row_now != point_row || hi[0] != point_high)) begin
                close_point();
                open_point(row_now, hi[0]);
            end
            if (row_now >= 0 && strobe) begin
                spacing = clocks - last_strobe;
                wait_clocks = clocks - point_start;
                if (point_strobes == 0) begin
                    if (wait_clocks != (hi[0] ? 32 + 1 : 200 + 3))
                        fail($sformatf("%s: first strobe %0d clocks after the start",
                                       point_name(row_now, hi[0]), wait_clocks));
                end else if (spacing != (hi[0] ? 2 : 4)) begin
                    fail($sformatf("%s: strobe spacing %0d clocks", point_name(row_now, hi[0]),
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

            // Keep cal_done high until the next reset
            if (done_seen && !cal_done)
                fail("cal_done fell without a reset");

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

                // A request held through calibration runs after one idle clock
                if (request_pending)
                    pass_due = clocks + 1;
            end

            // Take each request; a running pass serves it, so only the others lower cross_done
            if (request_edge && !in_pass) begin
                if (!request_pending) begin
                    request_pending = 1'b1;
                    request_clock = clocks;
                end
                if (cross_done !== 1'b0)
                    fail("cross_done high the clock after a request");

                // The sequencer stayed idle, so the pass starts on the next clock
                if (quiet_previous && quiet_now)
                    pass_due = clocks + 1;
            end
            if (!cross_done && cross_done_previous && !request_edge)
                fail("cross_done fell without a request");

            // A pending request runs right after the strobe of the frame's last slot
            if (request_pending && cal_done && strobe && !in_turn && row == 5'(FRAME_SLOTS - 1))
                pass_due = clocks + 1;

            // Start the pass after an idle clock or a finished frame
            if (in_turn && !in_pass) begin
                in_pass = 1'b1;
                passes++;
                pass_turns = 0;
                turn_slice = -1;
                $display("cross pass %0d starts at clock %0d", passes, clocks);
                if (!request_pending)
                    fail("cross pass without a request");
                if (pass_due >= 0 && pass_due != clocks)
                    fail($sformatf("cross pass starts at clock %0d, due at clock %0d", clocks,
                                   pass_due));
                if (!quiet_previous && !frame_end_previous)
                    fail("cross pass cuts into calibration or a frame");
                request_pending = 1'b0;
                pass_due = -1;
            end
            if (pass_due >= 0 && clocks >= pass_due) begin
                fail($sformatf("cross pass due at clock %0d did not start", pass_due));
                pass_due = -1;
            end

            // Bound the wait of a request taken with the frames running
            wait_from = request_clock > done_clock ? request_clock : done_clock;
            if (request_pending && cal_done && clocks - wait_from == FRAME_CLOCKS + 3)
                fail($sformatf("cross request from clock %0d still waits", request_clock));

            // Follow the cross turns
            if ($countones(xsel) > 1)
                fail($sformatf("xsel %b is not one-hot", xsel));
            if (in_turn) begin
                slice_now = slice_of(xsel);
                if (slice_now != turn_slice) begin
                    if (turn_slice >= 0)
                        close_turn();
                    open_turn(slice_now);
                end
                if (select_all != 18'd0 || cal != 16'd0 || !cal_done)
                    fail($sformatf("slice %0d turn with sel %h, ref_sel %b, cal %h, cal_done %b",
                                   turn_slice, sel, ref_sel, cal, cal_done));
                if ((hi | xsel) !== ALL_LINES)
                    fail($sformatf("hi %b lets another slice leave 100 nA in slice %0d's turn",
                                   hi, turn_slice));
                if (hi[turn_slice] != turn_high) begin
                    if (!turn_high) begin
                        fail($sformatf("slice %0d back at 100 nA within its turn", turn_slice));
                    end else begin
                        if (turn_strobes != POINT_STROBES)
                            fail($sformatf("%s: %0d strobes, expected %0d",
                                           turn_name(turn_slice, 1'b1), turn_strobes,
                                           POINT_STROBES));
                        if (clocks - turn_start != HI_POINT_CLOCKS)
                            fail($sformatf("%s lasted %0d clocks, expected %0d",
                                           turn_name(turn_slice, 1'b1), clocks - turn_start,
                                           HI_POINT_CLOCKS));
                        turn_high = 1'b0;
                        turn_point_start = clocks;
                        turn_strobes = 0;
                    end
                end
                if (strobe) begin
                    spacing = clocks - turn_last_strobe;
                    wait_clocks = clocks - turn_point_start;
                    if (turn_strobes == 0) begin
                        if (wait_clocks != (turn_high ? 32 + 1 : 200 + 3))
                            fail($sformatf("%s: first strobe %0d clocks after the start",
                                           turn_name(turn_slice, turn_high), wait_clocks));
                    end else if (spacing != (turn_high ? 2 : 4)) begin
                        fail($sformatf("%s: strobe spacing %0d clocks",
                                       turn_name(turn_slice, turn_high), spacing));
                    end
                    if (row !== 5'(XREF_ROW) || column !== 4'(turn_slice))
                        fail($sformatf("%s: strobe row %0d and column %0d, expected %0d and %0d",
                                       turn_name(turn_slice, turn_high), row, column, XREF_ROW,
                                       turn_slice));
                    turn_strobes++;
                    turn_last_strobe = clocks;
                end
            end else if (turn_slice >= 0) begin
                close_turn();
                if (pass_turns != COLUMNS || turn_slice != COLUMNS - 1)
                    fail($sformatf("cross pass ended after %0d turns, expected %0d", pass_turns,
                                   COLUMNS));
                turn_slice = -1;
                pass_end = clocks;
            end
            if (xref_sel !== in_turn)
                fail($sformatf("xref_sel %b with xsel %b", xref_sel, xsel));
            if (strobe && !in_turn && column !== 4'd0)
                fail($sformatf("strobe of row %0d with column %0d outside a cross turn", row,
                               column));

            // End the pass at cross_done, after the wait with nothing selected
            if (in_pass && !in_turn && !cross_done &&
                (!quiet_now || hi !== ALL_LINES || park !== ALL_LINES))
                fail($sformatf("cross wait with sel %h, ref_sel %b, strobe %b, hi %b, park %b",
                               sel, ref_sel, strobe, hi, park));
            if (cross_done && !cross_done_previous) begin
                if (!in_pass || in_turn)
                    fail("cross_done rose outside the end of a pass");
                else if (clocks - pass_end != CROSS_WAIT)
                    fail($sformatf("cross_done %0d clocks after the last turn, expected %0d",
                                   clocks - pass_end, CROSS_WAIT));
                if (!quiet_now)
                    fail("frames resume with a row selected on the clock of cross_done");
                in_pass = 1'b0;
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
            if (cal_done && strobe && !in_turn) begin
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
            quiet_previous = quiet_now;
            frame_end_previous = cal_done && strobe && !in_turn && row == 5'(FRAME_SLOTS - 1);
            cross_done_previous = cross_done;
        end
    end

    always @(posedge rst_n) release_clock = clocks;

    // Sample cross_request as the sequencer does, a rising edge for each request
    always @(posedge clk) begin
        request_edge <= rst_n === 1'b1 && CROSS_PASS && cross_request && !cross_previous;
        cross_previous <= rst_n === 1'b1 && cross_request;
    end

    // Watchdog
    always @(posedge clk)
        if (clocks > MAX_CLOCKS) begin
            fail("watchdog: the sequence did not finish");
            $display("sequencer_tb COLUMNS=%0d finished with %0d failures and %0d unknown outputs",
                     COLUMNS, failures, unknowns);
            $finish;
        end

    // Sequence
    initial begin
        rst_n = 1'b0;
        read = 1'b0;
        cross_request = 1'b0;
        $display("sequencer_tb with COLUMNS = %0d", COLUMNS);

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

        $display("cross request during calibration of row 5, held until cal_done");
        assert_reset();
        release_reset();
        fork
            calibrate(16);
            pulse_cross_after(5 * ROW_CLOCKS + 40);
        join
        expect_idle();
        cross_pass_or_idle();
        repeat (20) expect_idle();

        $display("cross request in idle, and another in slice 2's turn");
        drive_cross(1'b1);
        expect_idle();
        drive_cross(1'b0);
        fork
            cross_pass_or_idle();
            pulse_cross_after(2 * TURN_CLOCKS + 100);
        join
        repeat (PASS_CLOCKS + 20) expect_idle();

        $display("cross request in idle, and another in the wait after the last turn");
        drive_cross(1'b1);
        expect_idle();
        drive_cross(1'b0);
        fork
            cross_pass_or_idle();
            pulse_cross_after((CROSS_PASS ? PASS_CLOCKS : TURN_CLOCKS + CROSS_WAIT) - 60);
        join
        repeat (PASS_CLOCKS + 20) expect_idle();

        $display("cross request in slot 7 of a frame, read dropped during the pass");
        read = 1'b1;
        fork
            begin
                if (CROSS_PASS) begin
                    scan(2 * FRAME_SLOTS);
                    end_frame();
                    fork
                        cross_pass();
                        begin
                            repeat (TURN_CLOCKS + 50) @(negedge clk);
                            read = 1'b0;
                            repeat (TURN_CLOCKS) @(negedge clk);
                            read = 1'b1;
                        end
                    join
                    $display("frames resume from row 0");
                    scan(2 * FRAME_SLOTS + 5);
                end else begin
                    scan(5 * FRAME_SLOTS + 6);
                end
            end
            pulse_cross_after(SLOT_CLOCKS * (FRAME_SLOTS + 7) + 2);
        join
        read = 1'b0;
        repeat (8) expect_idle();

        $display("cross request on the clock that strobes the last slot");
        read = 1'b1;
        fork
            begin
                if (CROSS_PASS) begin
                    scan(FRAME_SLOTS);
                    end_frame();
                    cross_pass();
                    scan(FRAME_SLOTS + 3);
                end else begin
                    scan(3 * FRAME_SLOTS);
                end
            end
            pulse_cross_after(SLOT_CLOCKS * FRAME_SLOTS);
        join
        read = 1'b0;
        repeat (4) expect_idle();

        $display("cross request one clock after the last slot's strobe, which waits a frame");
        read = 1'b1;
        fork
            begin
                if (CROSS_PASS) begin
                    scan(2 * FRAME_SLOTS);
                    end_frame();
                    cross_pass();
                    scan(FRAME_SLOTS);
                end else begin
                    scan(3 * FRAME_SLOTS);
                end
            end
            pulse_cross_after(SLOT_CLOCKS * FRAME_SLOTS + 1);
        join
        read = 1'b0;
        repeat (4) expect_idle();

        $display("cross request on the clock that read rises");
        read = 1'b1;
        drive_cross(1'b1);
        if (CROSS_PASS) begin
            expect_idle();
            drive_cross(1'b0);
            cross_pass();
            scan(FRAME_SLOTS + 2);
        end else begin
            expect_scan(0, '0, 1'b0);
            drive_cross(1'b0);
            repeat (3) expect_scan(0, one_hot(0), 1'b0);
            scan_from(1, FRAME_SLOTS + 1);
        end
        read = 1'b0;
        repeat (4) expect_idle();

        $display("cross_request held high through a pass and beyond");
        drive_cross(1'b1);
        expect_idle();
        cross_pass_or_idle();
        repeat (PASS_CLOCKS) expect_idle();
        drive_cross(1'b0);
        repeat (PASS_CLOCKS) expect_idle();
        read = 1'b1;
        scan(FRAME_SLOTS + 1);
        read = 1'b0;
        expect_idle();

        $display("reset during slice 2's turn");
        drive_cross(1'b1);
        expect_idle();
        drive_cross(1'b0);
        cross_pass_for(2 * TURN_CLOCKS + 150);
        assert_reset();
        release_reset();
        calibrate(16);
        repeat (PASS_CLOCKS + 20) expect_idle();

        $display("reset with a cross request held from calibration of row 3");
        assert_reset();
        release_reset();
        fork
            calibrate_for(6 * ROW_CLOCKS);
            pulse_cross_after(3 * ROW_CLOCKS);
        join
        assert_reset();
        release_reset();
        calibrate(16);
        repeat (PASS_CLOCKS + 20) expect_idle();

        if (CROSS_PASS && passes != 9)
            fail($sformatf("%0d cross passes, expected 9", passes));
        if (!CROSS_PASS && passes != 0)
            fail($sformatf("%0d cross passes with one column", passes));
        $display("sequencer_tb COLUMNS=%0d finished with %0d failures and %0d unknown outputs",
                 COLUMNS, failures, unknowns);
        $finish;
    end

endmodule
