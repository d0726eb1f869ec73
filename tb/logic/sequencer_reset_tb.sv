// Sequencer reset test
`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real PERIOD_NS = 250.0;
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
    localparam logic [75:0] RESET_STATE = {16'h0000, 16'hffff, 16'h0000, 16'hffff,
                                           1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0,
                                           1'b0, 1'b0, 4'd0};

    int failures = 0;
    int unknowns = 0;
    int edges = 0;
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

    // Check every output shortly after each clock edge
    always @(clk) begin
        edges++;
        #1;
        for (int i = 0; i < 76; i++)
            if ($isunknown(outputs_all[i]))
                unknowns++;
        if ($isunknown(outputs_all))
            fail($sformatf("unknown output: %b", outputs_all));
        if (rst_n === 1'b0 && outputs_all !== RESET_STATE)
            fail($sformatf("outputs in reset %b, expected %b", outputs_all, RESET_STATE));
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
        repeat (3400) @(posedge clk);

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
        repeat (100) @(posedge clk);

        if (edges < 2 * 8000)
            fail($sformatf("only %0d clock edges checked", edges));
        $display("sequencer_reset_tb finished with %0d failures and %0d unknown outputs",
                 failures, unknowns);
        $finish;
    end

endmodule
