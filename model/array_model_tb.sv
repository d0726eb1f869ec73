// Array model testbench
`timescale 1ns/1ps

module array_model_tb #(
    parameter int COLUMNS = 4,
    parameter int DRAWS = 200,
    parameter int STRIPE_FRAMES = 256
);

    localparam real PERIOD_NS = 250.0;
    localparam int ROWS = 16;
    localparam int FRAME_SLOTS = 18;
    localparam int HIGH_REFERENCE = 16;
    localparam int LOW_REFERENCE = 17;
    localparam int XREF_ROW = 18;
    localparam int FRAME_LIMIT_CLOCKS = 100;
    localparam int SCENE_FRAME = -1;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        read = 1'b0;
    logic        cross_request = 1'b0;
    logic [15:0] sel, sel_b, cal, cal_b;
    logic [COLUMNS-1:0] hi, hi_b, park, park_b, xsel, xsel_b;
    logic        sh, sh_b;
    logic [1:0]  ref_sel, ref_sel_b;
    logic        strobe, cal_done;
    logic [4:0]  row;
    logic        xref_sel, xref_sel_b, cross_done;
    logic [3:0]  column;

    real light = 0.0;
    real xref_level;
    int  xref_errors;

    sequencer #(.CAL_ROWS(ROWS), .COLUMNS(COLUMNS)) sequencer (.*);

    xref_model #(.COLUMNS(COLUMNS)) xref (
        .clk, .xsel, .park, .hi, .level(xref_level), .errors(xref_errors)
    );

    // Current point of the slice on xref
    logic xref_high;
    assign xref_high = |(hi & xsel);

    // Each slice copies its hold here on the falling clock of a strobe, because a loop cannot index
    // the generate blocks. The loggers wait on that clock until every slice has copied.
    real slice_out[COLUMNS];
    real slice_hold_ns[COLUMNS];
    bit  slice_noisy[COLUMNS];
    real slice_draws[COLUMNS][DRAWS];
    int  slice_errors[COLUMNS];
    int  slices_loaded = 0;
    int  slices_copied = 0;

    for (genvar k = 0; k < COLUMNS; k++) begin : slices
        real  col, held, out;
        int   errors;
        logic xref_select;

        assign xref_select = k == 0 ? xref_sel : 1'b0;

        column_model #(.DRAWS(DRAWS), .SLICE(k), .XREF(k == 0)) model (
            .sel, .cal, .hi(hi[k]), .park(park[k]), .ref_sel, .sh, .light,
            .xref_sel(xref_select), .xref_high, .xref_level,
            .col, .held, .out, .errors
        );

        initial begin
            wait (model.loaded);
            slices_loaded++;
        end

        always @(errors)
            slice_errors[k] = errors;

        always @(negedge clk) begin
            if (strobe === 1'b1) begin
                slice_out[k] = out;
                slice_hold_ns[k] = model.hold_ns;
                slice_noisy[k] = model.noisy;
                for (int d = 0; d < DRAWS; d++)
                    slice_draws[k][d] = model.draws[d];
                slices_copied++;
            end
        end
    end

    // Count each strobe's copies afresh
    always @(posedge clk)
        slices_copied = 0;

    always #(PERIOD_NS / 2) clk = ~clk;

    string folder = ".";
    real   cal_limit_ns = 3.0e6;
    real   cross_limit_ns = 8.0e6;
    int    errors = 0;
    int    strobe_file, calibration_file, readout_file;
    real   reset_release_ns;
    real   cal_done_ns = -1.0;
    real   cross_request_ns = -1.0;
    real   cross_done_ns = -1.0;

    function automatic void fail(string message);
        errors++;
        $display("ERROR %.1f ns: %s", $realtime, message);
    endfunction

    // A row strobe must come with exactly its own row on the column and each slice's reference row fed
    function automatic void check_strobe();
        logic [FRAME_SLOTS-1:0] selection;
        selection = {ref_sel, sel};
        if (xref_sel !== 1'b0)
            fail($sformatf("strobe of row %0d with xref_sel %b", row, xref_sel));
        if (selection == '0)
            fail($sformatf("strobe of row %0d with no row selected", row));
        else if ($countones(selection) > 1)
            fail($sformatf("strobe with rows %b selected", selection));
        else if (row >= FRAME_SLOTS || selection != 18'd1 << row)
            fail($sformatf("strobe of row %0d with row %b selected", row, selection));
        for (int k = 0; k < COLUMNS; k++) begin
            if (row == HIGH_REFERENCE && !(hi[k] === 1'b1 && park[k] === 1'b1 && cal === '0))
                fail($sformatf("strobe of row %0d unfed in slice %0d, hi %b, park %b, cal %b",
                               row, k, hi[k], park[k], cal));
            if (row == LOW_REFERENCE && hi[k] !== 1'b1)
                fail($sformatf("strobe of row %0d unfed in slice %0d, hi %b", row, k, hi[k]));
        end
    endfunction

    // A pass strobe must hold xref alone, with the named slice's generator on xbus
    function automatic void check_pass();
        if ({ref_sel, sel} !== '0)
            fail($sformatf("pass strobe with rows %b selected", {ref_sel, sel}));
        if (row != XREF_ROW)
            fail($sformatf("pass strobe of row %0d", row));
        if (column >= COLUMNS) begin
            fail($sformatf("pass strobe of slice %0d in %0d slices", column, COLUMNS));
        end else begin
            if (xsel !== COLUMNS'(1) << column)
                fail($sformatf("pass strobe of slice %0d with xsel %b", column, xsel));
            if (park[column] !== 1'b0)
                fail($sformatf("pass strobe of slice %0d with its park high", column));
        end
        if (cal !== '0)
            fail($sformatf("pass strobe with cal %b", cal));
    endfunction

    // Name a slice's strobe by its row's current
    function automatic string point_name(int slice);
        if (row == HIGH_REFERENCE)
            return "high";
        if (row == LOW_REFERENCE)
            return "low";
        return hi[slice] ? "high" : "low";
    endfunction

    function automatic void write_draws(int slice);
        if (!slice_noisy[slice])
            fail($sformatf("strobe of row %0d without noise draws in slice %0d", row, slice));
        for (int d = 0; d < DRAWS; d++)
            $fwrite(strobe_file, " %.10e", slice_draws[slice][d]);
        $fwrite(strobe_file, "\n");
    endfunction

    // strobes.txt, a line a strobe and slice: cal SLICE HOLD_NS ROW POINT OUT DRAWS, pass SLICE HOLD_NS 18
    // POINT OUT DRAWS (slice 0's read of xref, SLICE the one measured) and frame F SLICE HOLD_NS ROW POINT OUT DRAWS
    always @(negedge clk) begin
        if (strobe === 1'b1 && cal_done === 1'b0) begin
            wait (slices_copied == COLUMNS);
            check_strobe();
            for (int k = 0; k < COLUMNS; k++) begin
                $fwrite(strobe_file, "cal %0d %.3f %0d %s %.10e", k, slice_hold_ns[k], row, point_name(k), slice_out[k]);
                write_draws(k);
            end
        end else if (strobe === 1'b1 && xref_sel === 1'b1) begin
            wait (slices_copied == COLUMNS);
            check_pass();
            $fwrite(strobe_file, "pass %0d %.3f %0d %s %.10e", column, slice_hold_ns[0], row,
                    column < COLUMNS && hi[column] === 1'b1 ? "high" : "low", slice_out[0]);
            write_draws(0);
        end
    end

    always @(posedge cal_done)
        if (cal_done_ns < 0.0)
            cal_done_ns = $realtime;

    always @(posedge cross_done)
        if (cross_done_ns < 0.0 && cross_request_ns >= 0.0)
            cross_done_ns = $realtime;

    // Read frames back to back at the present light: a scene frame to readout.txt, stripe frames'
    // reference rows to strobes.txt
    task automatic read_frames(int first_frame, int frames);
        int logged = 0;
        int clocks = 0;
        int frame;
        @(negedge clk);
        read = 1'b1;
        while (logged < frames * FRAME_SLOTS && clocks < frames * FRAME_LIMIT_CLOCKS) begin
            @(negedge clk);
            clocks++;
            if (strobe === 1'b1) begin
                wait (slices_copied == COLUMNS);
                check_strobe();
                if (row != logged % FRAME_SLOTS)
                    fail($sformatf("slot %0d of the frame strobed row %0d", logged % FRAME_SLOTS, row));
                frame = first_frame + logged / FRAME_SLOTS;
                for (int k = 0; k < COLUMNS; k++) begin
                    if (first_frame == SCENE_FRAME) begin
                        $fwrite(readout_file, "%.10e %0d %0d %.10e\n", light, row, k, slice_out[k]);
                    end else if (row >= ROWS) begin
                        $fwrite(strobe_file, "frame %0d %0d %.3f %0d %s %.10e", frame, k, slice_hold_ns[k], row,
                                point_name(k), slice_out[k]);
                        write_draws(k);
                    end
                end
                logged++;
            end
        end
        read = 1'b0;
        if (logged < frames * FRAME_SLOTS)
            fail($sformatf("%0d frames logged %0d rows in %0d clocks", frames, logged, clocks));
    endtask

    // Read each scene once settled, then the stripe frames at the first scene
    task automatic read_scenes();
        for (int k = 0; k < slices[0].model.scenes.size(); k++) begin
            @(negedge clk);
            light = slices[0].model.scenes[k];
            #(slices[0].model.settle * 1.0e9);
            read_frames(SCENE_FRAME, 1);
        end
        $display("array model: %0d scenes read", slices[0].model.scenes.size());

        if (slices[0].model.scenes.size() > 0) begin
            @(negedge clk);
            light = slices[0].model.scenes[0];
            #(slices[0].model.settle * 1.0e9);
        end
        read_frames(0, STRIPE_FRAMES);
        $display("array model: %0d stripe frames read", STRIPE_FRAMES);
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
        void'($value$plusargs("cross_limit_ns=%f", cross_limit_ns));
        strobe_file = open_output("strobes.txt");
        calibration_file = open_output("calibration.txt");
        readout_file = open_output("readout.txt");
        wait (slices_loaded == COLUMNS && xref.loaded);
        $display("array model: %0d slices loaded", COLUMNS);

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
            $display("array model: calibrated at %.3f ns", cal_done_ns);

            // Request one cross pass
            @(negedge clk);
            cross_request = 1'b1;
            cross_request_ns = $realtime;
            @(negedge clk);
            cross_request = 1'b0;
            $fwrite(calibration_file, "cross_request_ns %.3f\n", cross_request_ns);
            while (cross_done_ns < 0.0 && $realtime - cross_request_ns <= cross_limit_ns)
                @(posedge clk);
            if (cross_done_ns < 0.0 || cross_done_ns - cross_request_ns > cross_limit_ns) begin
                fail($sformatf("cross_done not within %.0f ns of the request", cross_limit_ns));
            end else begin
                $fwrite(calibration_file, "cross_done_ns %.3f\n", cross_done_ns);
                $display("array model: cross pass done at %.3f ns", cross_done_ns);
                read_scenes();
            end
        end

        $fclose(strobe_file);
        $fclose(calibration_file);
        $fclose(readout_file);
        errors += xref_errors;
        for (int k = 0; k < COLUMNS; k++)
            errors += slice_errors[k];
        $display("array model finished with %0d errors", errors);
        if (errors > 0)
            $fatal(1, "array model run failed");
        $finish;
    end

endmodule
