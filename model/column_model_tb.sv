// Column model testbench
`timescale 1ns/1ps

module column_model_tb;

    parameter int DRAWS = 200;

    localparam real PERIOD_NS = 250.0;
    localparam int ROWS = 16;
    localparam int FRAME_SLOTS = 18;
    localparam int HIGH_REFERENCE = 16;
    localparam int LOW_REFERENCE = 17;
    localparam int FRAME_LIMIT_CLOCKS = 100;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        read = 1'b0;
    logic [15:0] sel, sel_b, cal, cal_b;
    logic        hi, hi_b, sh, sh_b, park, park_b;
    logic [1:0]  ref_sel, ref_sel_b;
    logic        strobe, cal_done;
    logic [4:0]  row;

    // one column has no cross pass
    logic        cross_request = 1'b0;
    logic        xsel, xsel_b, xref_sel, xref_sel_b, cross_done;
    logic [3:0]  column;

    real light = 0.0;
    real col, held, out;
    int  model_errors;

    sequencer #(.CAL_ROWS(ROWS)) sequencer (.*);

    column_model #(.DRAWS(DRAWS)) model (
        .sel, .cal, .hi, .park, .ref_sel, .sh, .light, .col, .held, .out, .errors(model_errors)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    string folder = ".";
    real   cal_limit_ns = 3.0e6;
    int    errors = 0;
    int    strobe_file, calibration_file, readout_file;
    real   reset_release_ns;
    real   cal_done_ns = -1.0;

    function automatic void fail(string message);
        errors++;
        $display("ERROR %.1f ns: %s", $realtime, message);
    endfunction

    // A strobe must come with exactly its own row on the column, and a reference row fed
    function automatic void check_strobe();
        logic [FRAME_SLOTS-1:0] selection;
        selection = {ref_sel, sel};
        if (selection == '0)
            fail($sformatf("strobe of row %0d with no row selected", row));
        else if ($countones(selection) > 1)
            fail($sformatf("strobe with rows %b selected", selection));
        else if (row >= FRAME_SLOTS || selection != 18'd1 << row)
            fail($sformatf("strobe of row %0d with row %b selected", row, selection));
        if (row == HIGH_REFERENCE && !(hi === 1'b1 && park === 1'b1 && cal === '0))
            fail($sformatf("strobe of row %0d unfed, hi %b, park %b, cal %b", row, hi, park, cal));
        if (row == LOW_REFERENCE && hi !== 1'b1)
            fail($sformatf("strobe of row %0d unfed, hi %b", row, hi));
    endfunction

    // Name a strobe by its row's current
    function automatic string point_name();
        if (row == HIGH_REFERENCE)
            return "high";
        if (row == LOW_REFERENCE)
            return "low";
        return hi ? "high" : "low";
    endfunction

    // Log calibration and reference strobes with their noise draws
    always @(negedge clk) begin
        if (strobe === 1'b1 && cal_done === 1'b0) begin
            check_strobe();
            $fwrite(strobe_file, "%.3f %0d %s %.10e", model.hold_ns, row, point_name(), out);
            if (!model.noisy)
                fail($sformatf("strobe of row %0d without noise draws", row));
            for (int d = 0; d < DRAWS; d++)
                $fwrite(strobe_file, " %.10e", model.draws[d]);
            $fwrite(strobe_file, "\n");
        end
    end

    always @(posedge cal_done)
        if (cal_done_ns < 0.0)
            cal_done_ns = $realtime;

    // Read one whole frame at the present light
    task automatic read_frame();
        int logged = 0;
        int clocks = 0;
        @(negedge clk);
        read = 1'b1;
        while (logged < FRAME_SLOTS && clocks < FRAME_LIMIT_CLOCKS) begin
            @(negedge clk);
            clocks++;
            if (strobe === 1'b1) begin
                check_strobe();
                if (row != logged)
                    fail($sformatf("slot %0d of the frame strobed row %0d", logged, row));
                $fwrite(readout_file, "%.10e %0d %.10e\n", light, row, out);
                logged++;
            end
        end
        read = 1'b0;
        if (logged < FRAME_SLOTS)
            fail($sformatf("frame logged %0d rows in %0d clocks", logged, clocks));
    endtask

    function automatic int open_output(string name);
        int file;
        file = $fopen({folder, "/", name}, "w");
        if (file == 0)
            $fatal(1, "cannot write %s/%s", folder, name);
        return file;
    endfunction

    initial begin
        void'($value$plusargs("out=%s", folder));
        void'($value$plusargs("cal_limit_ns=%f", cal_limit_ns));
        strobe_file = open_output("strobes.txt");
        calibration_file = open_output("calibration.txt");
        readout_file = open_output("readout.txt");
        wait (model.loaded);

        // Release reset between clock edges
        repeat (4) @(posedge clk);
        #(PERIOD_NS / 4);
        rst_n = 1'b1;
        reset_release_ns = $realtime;
        $fwrite(calibration_file, "reset_release_ns %.3f\n", reset_release_ns);

        // Calibrate in the dark
        while (cal_done_ns < 0.0 && $realtime - reset_release_ns <= cal_limit_ns)
            @(posedge clk);
        if (cal_done_ns < 0.0 || cal_done_ns - reset_release_ns > cal_limit_ns) begin
            fail($sformatf("cal_done not within %.0f ns of reset release", cal_limit_ns));
        end else begin
            $fwrite(calibration_file, "cal_done_ns %.3f\n", cal_done_ns);

            // Read each scene once settled
            for (int k = 0; k < model.scenes.size(); k++) begin
                @(negedge clk);
                light = model.scenes[k];
                #(model.settle * 1.0e9);
                read_frame();
            end
        end

        $fclose(strobe_file);
        $fclose(calibration_file);
        $fclose(readout_file);
        errors += model_errors;
        $display("model finished with %0d errors", errors);
        if (errors > 0)
            $fatal(1, "column model run failed");
        $finish;
    end

endmodule
