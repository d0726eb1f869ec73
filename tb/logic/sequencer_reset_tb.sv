// Sequencer reset test
`timescale 1ns/1ps

module sequencer_reset_tb #(
    parameter int COLUMNS = 1
);

    localparam real PERIOD_NS = 250.0;
    localparam int ROW_CLOCKS = 424;
    localparam int REFERENCE_WAIT = 160;
    localparam int REFERENCE_CLOCKS = 417;
    localparam int SLOT_CLOCKS = 4;
    localparam int FRAME_SLOTS = 18;
    localparam int MAX_MESSAGES = 30;

    // Cross pass
    localparam logic CROSS_PASS = COLUMNS > 1;
    localparam int CROSS_WAIT = 160;
    localparam int PASS_CLOCKS = COLUMNS * ROW_CLOCKS + CROSS_WAIT;
    localparam logic [COLUMNS-1:0] SLICE_2 = COLUMNS'(4);

    // Clocks from reset release to the first clock of row 0, the reference phase and cal_done
    localparam int START_CLOCKS = 3;
    localparam int REFERENCE_START = START_CLOCKS + 16 * ROW_CLOCKS;
    localparam int CAL_CLOCKS = REFERENCE_START + REFERENCE_CLOCKS;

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
    localparam logic [OUTPUT_BITS-1:0] RESET_STATE = {16'h0000, 16'hffff, 16'h0000, 16'hffff,
                                                      ALL_LINES, ~ALL_LINES, 1'b1, 1'b0,
                                                      ALL_LINES, ~ALL_LINES, 2'b00, 2'b11,
                                                      1'b0, 1'b0, 5'd0, ~ALL_LINES, ALL_LINES,
                                                      1'b0, 1'b1, 1'b0, 4'd0};

    int failures = 0;
    int unknowns = 0;
    int edges = 0;
    int releases = 0;
    int restarts = 0;
    int release_clocks = 0;
    int phases_checked = 0;
    int cross_clocks = 0;
    logic restart_pending = 1'b0;
    logic clock_running = 1'b0;

    function automatic void fail(string message);
        failures++;
        if (failures <= MAX_MESSAGES)
            $display("FAIL edge %0d: %s", edges, message);
    endfunction

    // Name the slice and cross lines that are off their reset values
    function automatic void check_slice_lines(string when);
        if (hi !== ALL_LINES || hi_b !== '0 || park !== ALL_LINES || park_b !== '0)
            fail($sformatf("%s: hi %b, hi_b %b, park %b, park_b %b", when, hi, hi_b, park,
                           park_b));
        if (xsel !== '0 || xsel_b !== ALL_LINES || xref_sel !== 1'b0 || xref_sel_b !== 1'b1)
            fail($sformatf("%s: xsel %b, xsel_b %b, xref_sel %b, xref_sel_b %b", when, xsel,
                           xsel_b, xref_sel, xref_sel_b));
        if (cross_done !== 1'b0 || column !== 4'd0)
            fail($sformatf("%s: cross_done %b, column %0d", when, cross_done, column));
    endfunction

    // Drive the inputs before the clock starts, reset asserted
    initial begin
        rst_n = 1'b0;
        read = 1'b0;
        cross_request = 1'b0;
        #(PERIOD_NS);
        clock_running = 1'b1;
    end

    always begin
        wait (clock_running);
        #(PERIOD_NS / 2) clk = ~clk;
    end

    // Check one clock of the reference phase, or cal_done just after it
    // After the wait on the 100 nA row, each slot's first clock strobes the row of the slot
    // before, still selected, and one clock after the last slot strobes its row.
    function automatic void check_reference(int tick);
        int slot = (tick - REFERENCE_WAIT) / SLOT_CLOCKS;
        int slot_clock = (tick - REFERENCE_WAIT) % SLOT_CLOCKS;
        int select_row = 16;
        logic strobe_expected = 1'b0;
        if (tick == REFERENCE_CLOCKS) begin
            phases_checked++;
            if (cal_done !== 1'b1 || ref_sel !== 2'b00 || strobe !== 1'b0)
                fail($sformatf("cal_done %b, ref_sel %b, strobe %b after the reference phase",
                               cal_done, ref_sel, strobe));
            return;
        end
        if (tick >= REFERENCE_WAIT) begin
            select_row = 16 + slot % 2;
            if (slot_clock == 0 && slot > 0) begin
                select_row = 16 + (slot - 1) % 2;
                strobe_expected = 1'b1;
            end
        end
        if (sel !== 16'd0 || cal !== 16'd0 || ref_sel !== 2'(1 << (select_row - 16)) ||
            strobe !== strobe_expected || cal_done !== 1'b0 ||
            (strobe_expected && row !== 5'(select_row)))
            fail($sformatf({"reference clock %0d: sel %h, cal %h, ref_sel %b, strobe %b, ",
                            "row %0d, cal_done %b, expected row %0d and strobe %b"},
                           tick, sel, cal, ref_sel, strobe, row, cal_done, select_row,
                           strobe_expected));
    endfunction

    // Check every output shortly after each clock edge
    always @(clk) begin
        edges++;
        #1;
        if (clk === 1'b1 && rst_n === 1'b1) begin
            release_clocks++;
            if (release_clocks >= REFERENCE_START && release_clocks <= CAL_CLOCKS)
                check_reference(release_clocks - REFERENCE_START);
        end
        for (int i = 0; i < OUTPUT_BITS; i++)
            if ($isunknown(outputs_all[i]))
                unknowns++;
        if ($isunknown(outputs_all))
            fail($sformatf("unknown output: %b", outputs_all));
        if (rst_n === 1'b0) begin
            if (outputs_all !== RESET_STATE)
                fail($sformatf("outputs in reset %b, expected %b", outputs_all, RESET_STATE));
            check_slice_lines("in reset");
        end

        // Count the clocks with a cross line up since the last release
        if (rst_n === 1'b1 && (xsel !== '0 || xref_sel !== 1'b0 || cross_done !== 1'b0))
            cross_clocks++;

        // Check the reset state after release until row 0 starts
        if (rst_n === 1'b1 && restart_pending) begin
            if (cal != 16'd0) begin
                restart_pending = 1'b0;
                restarts++;
                if (cal !== 16'h0001 || sel !== 16'h0001 || ref_sel !== 2'b00 || hi !== ALL_LINES)
                    fail($sformatf("calibration restarts with cal %h, sel %h, ref_sel %b, hi %b",
                                   cal, sel, ref_sel, hi));
            end else begin
                if (outputs_all !== RESET_STATE)
                    fail($sformatf("outputs %b before row 0, expected the reset state",
                                   outputs_all));
                check_slice_lines("before row 0");
            end
        end
    end

    // Check that reset acts at once, off the clock edges as well
    always @(negedge rst_n) begin
        if (restart_pending)
            fail("reset asserted again before calibration restarted from row 0");
        #1;
        if (outputs_all !== RESET_STATE)
            fail($sformatf("outputs %b just after reset, expected %b", outputs_all,
                           RESET_STATE));
        check_slice_lines("just after reset");
    end

    always @(posedge rst_n) begin
        releases++;
        release_clocks = 0;
        cross_clocks = 0;
        restart_pending = 1'b1;
    end

    // Sequence
    initial begin
        wait (clock_running);
        $display("sequencer_reset_tb with COLUMNS = %0d", COLUMNS);
        $display("clock started with reset asserted");
        repeat (20) @(posedge clk);

        $display("reset released, calibration with read toggling");
        #3 rst_n = 1'b1;
        repeat (3000) @(posedge clk);
        #10 read = 1'b1;
        repeat (500) @(posedge clk);
        #10 read = 1'b0;
        repeat (CAL_CLOCKS - 3400) @(posedge clk);
        if (cal_done !== 1'b1)
            fail("cal_done low after calibration");

        $display("readout started and stopped");
        #10 read = 1'b1;
        repeat (150) @(posedge clk);
        #10 read = 1'b0;
        repeat (7) @(posedge clk);
        #10 read = 1'b1;
        repeat (33) @(posedge clk);

        $display("reset asserted and released off the clock edges");
        #37 rst_n = 1'b0;
        repeat (5) @(posedge clk);
        #(PERIOD_NS / 2 + 0.3) rst_n = 1'b1;
        repeat (1000) @(posedge clk);
        #61 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        repeat (50) @(posedge clk);
        #0.5 rst_n = 1'b0;
        repeat (10) @(posedge clk);
        #5 read = 1'b0;
        #5 rst_n = 1'b1;

        $display("reset asserted in a 1 nA slot of the reference phase");
        repeat (REFERENCE_START + REFERENCE_WAIT + 5 * SLOT_CLOCKS + 2) @(posedge clk);
        #40;
        if (ref_sel !== 2'b10 || strobe !== 1'b0 || cal_done !== 1'b0)
            fail($sformatf("1 nA reference slot expected, ref_sel %b, strobe %b, cal_done %b",
                           ref_sel, strobe, cal_done));
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #70 rst_n = 1'b1;
        repeat (CAL_CLOCKS + 20) @(posedge clk);

        $display("reset asserted in the middle of the 100 nA reference slot");
        #10 read = 1'b1;
        repeat (1 + SLOT_CLOCKS * (FRAME_SLOTS + 16) + 1) @(posedge clk);
        #90;
        if (ref_sel !== 2'b01 || sel !== 16'd0 || cal_done !== 1'b1)
            fail($sformatf("100 nA reference slot expected, ref_sel %b, sel %h, cal_done %b",
                           ref_sel, sel, cal_done));
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #20 read = 1'b0;
        #30 rst_n = 1'b1;
        repeat (ROW_CLOCKS) @(posedge clk);

        $display("reset asserted in slice 2's turn of a cross pass");
        repeat (CAL_CLOCKS - ROW_CLOCKS + 20) @(posedge clk);
        #10 cross_request = 1'b1;
        @(posedge clk);
        #10 cross_request = 1'b0;
        repeat (2 * ROW_CLOCKS + 150) @(posedge clk);
        #40;
        if (CROSS_PASS && (xsel !== SLICE_2 || xref_sel !== 1'b1 || park !== ~SLICE_2 ||
                           cross_done !== 1'b0 || cal_done !== 1'b1))
            fail($sformatf("slice 2 turn expected, xsel %b, xref_sel %b, park %b, cross_done %b",
                           xsel, xref_sel, park, cross_done));
        if (!CROSS_PASS && (cross_clocks != 0 || cal_done !== 1'b1 || sel !== 16'd0))
            fail($sformatf("one column idle expected, %0d clocks with a cross line up",
                           cross_clocks));
        #(PERIOD_NS / 3) rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #55 rst_n = 1'b1;
        repeat (CAL_CLOCKS + PASS_CLOCKS + 20) @(posedge clk);
        if (cross_clocks != 0 || cal_done !== 1'b1)
            fail($sformatf("%0d clocks with a cross line up after the reset in the pass",
                           cross_clocks));

        if (restart_pending || restarts != releases)
            fail($sformatf("calibration restarted %0d times after %0d releases", restarts,
                           releases));
        if (phases_checked != 4)
            fail($sformatf("%0d whole reference phases checked, expected 4", phases_checked));
        if (edges < 2 * 8000)
            fail($sformatf("only %0d clock edges checked", edges));
        $display("%s COLUMNS=%0d finished with %0d failures and %0d unknown outputs",
                 "sequencer_reset_tb", COLUMNS, failures, unknowns);
        $finish;
    end

endmodule
