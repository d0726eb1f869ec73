// Sequencer reset test
`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real PERIOD_NS = 250.0;
    localparam int ROW_CLOCKS = 424;
    localparam int REFERENCE_WAIT = 160;
    localparam int REFERENCE_CLOCKS = 417;
    localparam int SLOT_CLOCKS = 4;
    localparam int FRAME_SLOTS = 18;
    localparam int MAX_MESSAGES = 30;

    // Clocks from reset release to the first clock of row 0, the reference phase and cal_done
    localparam int START_CLOCKS = 3;
    localparam int REFERENCE_START = START_CLOCKS + 16 * ROW_CLOCKS;
    localparam int CAL_CLOCKS = REFERENCE_START + REFERENCE_CLOCKS;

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
    localparam logic [80:0] RESET_STATE = {16'h0000, 16'hffff, 16'h0000, 16'hffff,
                                           1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0,
                                           2'b00, 2'b11, 1'b0, 1'b0, 5'd0};

    int failures = 0;
    int unknowns = 0;
    int edges = 0;
    int releases = 0;
    int restarts = 0;
    int release_clocks = 0;
    int phases_checked = 0;
    logic restart_pending = 1'b0;
    logic clock_running = 1'b0;

    function automatic void fail(string message);
        failures++;
        if (failures <= MAX_MESSAGES)
            $display("FAIL edge %0d: %s", edges, message);
    endfunction

    // Drive the inputs before the clock starts, reset asserted
    initial begin
        rst_n = 1'b0;
        read = 1'b0;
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
        for (int i = 0; i < 81; i++)
            if ($isunknown(outputs_all[i]))
                unknowns++;
        if ($isunknown(outputs_all))
            fail($sformatf("unknown output: %b", outputs_all));
        if (rst_n === 1'b0 && outputs_all !== RESET_STATE)
            fail($sformatf("outputs in reset %b, expected %b", outputs_all, RESET_STATE));

        // Check the reset state after release until row 0 starts
        if (rst_n === 1'b1 && restart_pending) begin
            if (cal != 16'd0) begin
                restart_pending = 1'b0;
                restarts++;
                if (cal !== 16'h0001 || sel !== 16'h0001 || ref_sel !== 2'b00 || hi !== 1'b1)
                    fail($sformatf("calibration restarts with cal %h, sel %h, ref_sel %b, hi %b",
                                   cal, sel, ref_sel, hi));
            end else if (outputs_all !== RESET_STATE) begin
                fail($sformatf("outputs %b before row 0, expected the reset state",
                               outputs_all));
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
    end

    always @(posedge rst_n) begin
        releases++;
        release_clocks = 0;
        restart_pending = 1'b1;
    end

    // Sequence
    initial begin
        wait (clock_running);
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

        if (restart_pending || restarts != releases)
            fail($sformatf("calibration restarted %0d times after %0d releases", restarts,
                           releases));
        if (phases_checked != 2)
            fail($sformatf("%0d whole reference phases checked, expected 2", phases_checked));
        if (edges < 2 * 8000)
            fail($sformatf("only %0d clock edges checked", edges));
        $display("sequencer_reset_tb finished with %0d failures and %0d unknown outputs",
                 failures, unknowns);
        $finish;
    end

endmodule
