// Reference pixel model
`timescale 1ns/1ps

module xref_model #(
    parameter int COLUMNS = 4
) (
    input  logic               clk,
    input  logic [COLUMNS-1:0] xsel,
    input  logic [COLUMNS-1:0] park,
    input  logic [COLUMNS-1:0] hi,
    output real                level,
    output int                 errors
);

    localparam int HIGH = 0;
    localparam int LOW = 1;

    // Parameter file
    real a, b, leak, charge;
    real generator[COLUMNS][2];
    bit  loaded = 1'b0;

    // Node state
    real current, target, updated;
    logic [COLUMNS-1:0] feeding;

    // Parameter file reading

    parameter_words::word_reader reader;
    bit    seen_xref;
    bit    seen_cross[COLUMNS];

    function automatic int slice_number(int index);
        int slice;
        slice = reader.index_word(index, "slice");
        if (slice >= COLUMNS)
            reader.refuse($sformatf("slice %0d is outside 0 to %0d", slice, COLUMNS - 1));
        return slice;
    endfunction

    function automatic void read_line();
        int slice;
        if (reader.is_line("xref", 4)) begin
            reader.refuse_second(seen_xref, "xref line");
            a = reader.number(1);
            b = reader.number(2);
            leak = reader.positive(3);
            charge = reader.positive(4);
            seen_xref = 1'b1;
        end else if (reader.is_line("cross", 3)) begin
            slice = slice_number(1);
            reader.refuse_second(seen_cross[slice], $sformatf("cross line for slice %0d", slice));
            generator[slice][HIGH] = reader.not_negative(2);
            generator[slice][LOW] = reader.not_negative(3);
            seen_cross[slice] = 1'b1;
        end else begin
            reader.refuse_keyword();
        end
    endfunction

    function automatic void check_complete();
        if (!seen_xref)
            reader.missing("xref line");
        for (int slice = 0; slice < COLUMNS; slice++)
            if (!seen_cross[slice])
                reader.missing($sformatf("cross line for slice %0d", slice));
    endfunction

    // Node

    function automatic real now();
        return $realtime * 1.0e-9;
    endfunction

    // Leakage and every slice whose generator xbus carries, at its steered current
    function automatic real target_now();
        real sum;
        sum = leak;
        for (int slice = 0; slice < COLUMNS; slice++)
            if (xsel[slice] === 1'b1 && park[slice] === 1'b0)
                sum += generator[slice][hi[slice] === 1'b1 ? HIGH : LOW];
        return sum;
    endfunction

    // The node equation relaxes 1/x exponentially toward 1/target, as in a pixel of the column.
    function automatic void advance();
        real elapsed;
        elapsed = now() - updated;
        current = 1.0 / (1.0 / target + (1.0 / current - 1.0 / target) * $exp(-elapsed * target / charge));
        updated = now();
        level = a + b * $ln(current);
    endfunction

    // Read the file, then start settled at the leakage
    initial begin
        errors = 0;
        reader = new("xref", "reference pixel file");
        while (reader.next_line())
            read_line();
        check_complete();
        target = leak;
        current = leak;
        updated = 0.0;
        level = a + b * $ln(current);
        loaded = 1'b1;
    end

    // Follow the slices' generators
    always @(xsel or park or hi) begin
        if (loaded) begin
            advance();
            target = target_now();
        end
    end

    // Refresh the level on every rising clock edge, before the sequencer's outputs move.
    // A column that holds on that edge then reads the level of that instant, in whichever order
    // the two models wake. The lines are checked here too, since they pass through mixed states
    // while the sequencer's outputs update one by one.
    always @(posedge clk) begin
        if (loaded) begin
            advance();
            feeding = xsel & ~park;
            if ($countones(feeding) > 1) begin
                errors++;
                $error("slices %b feed xbus at once", feeding);
            end
        end
    end

endmodule
