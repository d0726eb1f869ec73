// Pixel column model
`timescale 1ns/1ps

module column_model #(
    parameter int DRAWS = 200,
    // slice of an array, read from +params<SLICE>= and +seed<SLICE>=; -1 for one column
    parameter int SLICE = -1,
    // carries the reference pixel as row 18, which then needs both of its noise lines
    parameter bit XREF = 1'b0
) (
    input  logic [15:0] sel,
    input  logic [15:0] cal,
    input  logic        hi,
    input  logic        park,
    input  logic [1:0]  ref_sel,
    input  logic        sh,
    input  real         light,
    input  logic        xref_sel = 1'b0,
    input  logic        xref_high = 1'b0,
    input  real         xref_level = 0.0,
    output real         col,
    output real         held,
    output real         out,
    output int          errors
);

    localparam int ROWS = 16;
    localparam int ALL_ROWS = ROWS + 2;
    localparam int HIGH_REFERENCE = 16;
    localparam int LOW_REFERENCE = 17;
    localparam int XREF_ROW = 18;
    localparam int NOISE_ROWS = ALL_ROWS + 1;

    // Any slice of an array takes row 18's noise lines; one column goes on refusing them.
    localparam int LAST_NOISE_ROW = SLICE >= 0 || XREF ? XREF_ROW : ALL_ROWS - 1;

    localparam int KNOTS = 6;
    localparam int HIGH = 0;
    localparam int LOW = 1;
    localparam real FIRST_KNOT = 1.0e-11;
    localparam real LAST_KNOT = 1.0e-6;

    // Parameter file
    real offset, gain, settle;
    real scenes[$];
    real a[ALL_ROWS], b[ALL_ROWS], charge[ALL_ROWS];
    real leak[ROWS];
    real deviation[ROWS][KNOTS];
    real generator[ROWS][2];
    real reference_current[ALL_ROWS];
    real offset_sigma[NOISE_ROWS][2], pole_sigma[NOISE_ROWS][2], pole_tau[NOISE_ROWS][2], white_sigma[NOISE_ROWS][2];
    bit  loaded = 1'b0;

    // Pixel and reference row state
    real current[ALL_ROWS];
    real target[ALL_ROWS];
    real updated[ALL_ROWS];

    // Column and hold
    int  selected = -1;
    logic [ALL_ROWS-1:0] selection;
    bit  xref_on;
    real hold_ns;
    bit  noisy;
    real draws[DRAWS];

    // Correlated noise, one offset and one process per row, point and draw
    real wander[NOISE_ROWS][2][DRAWS];
    real pole[NOISE_ROWS][2][DRAWS];
    real last_hold[NOISE_ROWS][2];
    bit  pole_started[NOISE_ROWS][2];

    integer seed = 1;
    bit     spare_ready = 1'b0;
    real    spare;

    // Parameter file reading

    parameter_words::word_reader reader;
    bit    seen_readout, seen_settle;
    bit    seen_pixel[ROWS], seen_deviation[ROWS], seen_generator[ROWS];
    bit    seen_reference[ALL_ROWS], seen_noise[NOISE_ROWS][2];

    function automatic int row_number(int index, int last = ROWS - 1);
        int row;
        row = reader.index_word(index, "row");
        if (row > last)
            reader.refuse($sformatf("row %0d is outside 0 to %0d", row, last));
        return row;
    endfunction

    function automatic int reference_number(int index);
        int row;
        row = reader.index_word(index, "row");
        if (row != HIGH_REFERENCE && row != LOW_REFERENCE)
            reader.refuse($sformatf("row %0d is not a reference row (%0d or %0d)", row, HIGH_REFERENCE, LOW_REFERENCE));
        return row;
    endfunction

    // Each reference row is read at its own current alone
    function automatic int reference_point(int row);
        return row == HIGH_REFERENCE ? HIGH : LOW;
    endfunction

    function automatic string point_word(int point);
        return point == HIGH ? "high" : "low";
    endfunction

    function automatic void read_line();
        int    row, point;
        string point_name;
        if (reader.is_line("readout", 2)) begin
            reader.refuse_second(seen_readout, "readout line");
            seen_readout = 1'b1;
            offset = reader.number(1);
            gain = reader.number(2);
        end else if (reader.is_line("settle", 1)) begin
            reader.refuse_second(seen_settle, "settle line");
            seen_settle = 1'b1;
            settle = reader.not_negative(1);
        end else if (reader.is_line("scene", 1)) begin
            scenes.push_back(reader.not_negative(1));
        end else if (reader.is_line("pixel", 5)) begin
            row = row_number(1);
            reader.refuse_second(seen_pixel[row], $sformatf("pixel line for row %0d", row));
            seen_pixel[row] = 1'b1;
            a[row] = reader.number(2);
            b[row] = reader.number(3);
            leak[row] = reader.positive(4);
            charge[row] = reader.positive(5);
        end else if (reader.is_line("deviation", 1 + KNOTS)) begin
            row = row_number(1);
            reader.refuse_second(seen_deviation[row], $sformatf("deviation line for row %0d", row));
            seen_deviation[row] = 1'b1;
            for (int k = 0; k < KNOTS; k++)
                deviation[row][k] = reader.number(2 + k);
        end else if (reader.is_line("generator", 3)) begin
            row = row_number(1);
            reader.refuse_second(seen_generator[row], $sformatf("generator line for row %0d", row));
            seen_generator[row] = 1'b1;
            generator[row][HIGH] = reader.not_negative(2);
            generator[row][LOW] = reader.not_negative(3);
        end else if (reader.is_line("reference", 5)) begin
            row = reference_number(1);
            reader.refuse_second(seen_reference[row], $sformatf("reference line for row %0d", row));
            seen_reference[row] = 1'b1;
            a[row] = reader.number(2);
            b[row] = reader.number(3);
            reference_current[row] = reader.positive(4);
            charge[row] = reader.positive(5);
        end else if (reader.is_line("noise", 6)) begin
            row = row_number(1, LAST_NOISE_ROW);
            point_name = reader.word(2);
            if (point_name == "high")
                point = HIGH;
            else if (point_name == "low")
                point = LOW;
            else
                reader.refuse($sformatf("'%s' is not a point (high or low)", point_name));
            if (row >= ROWS && row < XREF_ROW && point != reference_point(row))
                reader.refuse($sformatf("reference row %0d is read at %s only", row, point_word(reference_point(row))));
            reader.refuse_second(seen_noise[row][point], $sformatf("%s noise line for row %0d", point_name, row));
            seen_noise[row][point] = 1'b1;
            offset_sigma[row][point] = reader.not_negative(3);
            pole_sigma[row][point] = reader.not_negative(4);
            pole_tau[row][point] = reader.positive(5);
            white_sigma[row][point] = reader.not_negative(6);
        end else begin
            reader.refuse_keyword();
        end
    endfunction

    function automatic void check_complete();
        if (!seen_readout)
            reader.missing("readout line");
        if (!seen_settle)
            reader.missing("settle line");
        for (int row = 0; row < ROWS; row++) begin
            if (!seen_pixel[row])
                reader.missing($sformatf("pixel line for row %0d", row));
            if (!seen_deviation[row])
                reader.missing($sformatf("deviation line for row %0d", row));
            if (!seen_generator[row])
                reader.missing($sformatf("generator line for row %0d", row));
            if (!seen_noise[row][HIGH])
                reader.missing($sformatf("high noise line for row %0d", row));
            if (!seen_noise[row][LOW])
                reader.missing($sformatf("low noise line for row %0d", row));
        end
        for (int row = ROWS; row < ALL_ROWS; row++) begin
            if (!seen_reference[row])
                reader.missing($sformatf("reference line for row %0d", row));
            if (!seen_noise[row][reference_point(row)])
                reader.missing($sformatf("%s noise line for row %0d", point_word(reference_point(row)), row));
        end
        if (XREF && !seen_noise[XREF_ROW][HIGH])
            reader.missing($sformatf("high noise line for row %0d", XREF_ROW));
        if (XREF && !seen_noise[XREF_ROW][LOW])
            reader.missing($sformatf("low noise line for row %0d", XREF_ROW));
    endfunction

    // Name a plusarg of this slice
    function automatic string argument(string name);
        if (SLICE < 0)
            return name;
        return $sformatf("%s%0d", name, SLICE);
    endfunction

    task automatic load();
        reader = new(argument("params"), "parameter file");
        while (reader.next_line())
            read_line();
        check_complete();
    endtask

    // Pixel law

    function automatic real now();
        return $realtime * 1.0e-9;
    endfunction

    // Cubic Hermite in ln(I) with Catmull-Rom tangents, held at the end knots
    function automatic real deviation_at(int row, real photo);
        real spacing, position, t;
        real tangent[KNOTS];
        int  k;
        if (photo <= FIRST_KNOT)
            return deviation[row][0];
        if (photo >= LAST_KNOT)
            return deviation[row][KNOTS - 1];

        spacing = $ln(10.0);
        tangent[0] = (deviation[row][1] - deviation[row][0]) / spacing;
        tangent[KNOTS - 1] = (deviation[row][KNOTS - 1] - deviation[row][KNOTS - 2]) / spacing;
        for (int j = 1; j < KNOTS - 1; j++)
            tangent[j] = (deviation[row][j + 1] - deviation[row][j - 1]) / (2.0 * spacing);

        position = ($ln(photo) - $ln(FIRST_KNOT)) / spacing;
        k = int'($floor(position));
        if (k > KNOTS - 2)
            k = KNOTS - 2;
        t = position - k;
        return (2.0 * t**3 - 3.0 * t**2 + 1.0) * deviation[row][k]
             + (t**3 - 2.0 * t**2 + t) * spacing * tangent[k]
             + (-2.0 * t**3 + 3.0 * t**2) * deviation[row][k + 1]
             + (t**3 - t**2) * spacing * tangent[k + 1];
    endfunction

    // Reference rows carry the two-point law alone, with neither deviation nor leakage
    function automatic real level(int row, real load_current);
        if (row >= ROWS)
            return a[row] + b[row] * $ln(load_current);
        return a[row] + b[row] * $ln(load_current) + deviation_at(row, load_current - leak[row]);
    endfunction

    // The 100 nA reference row hangs on calline, which feeds it only while parked at the high point.
    function automatic real target_of(int row);
        real calibration;
        if (row == HIGH_REFERENCE)
            return hi === 1'b1 && park === 1'b1 && cal === '0 ? reference_current[row] : 0.0;
        if (row == LOW_REFERENCE)
            return hi === 1'b1 ? reference_current[row] : 0.0;
        calibration = cal[row] === 1'b1 ? generator[row][hi === 1'b1 ? HIGH : LOW] : 0.0;
        return light + leak[row] + calibration;
    endfunction

    // The node equation C dV/dt = x - X with V logarithmic in x relaxes 1/x exponentially.
    // A starved reference row has no dark current, so 1/x grows linearly instead and the level
    // moves by b ln(1 + t / tau0), with tau0 the charge over the current it starved from.
    function automatic real current_now(int row);
        real elapsed, inverse;
        elapsed = now() - updated[row];
        if (target[row] == 0.0)
            inverse = 1.0 / current[row] + elapsed / charge[row];
        else
            inverse = 1.0 / target[row]
                    + (1.0 / current[row] - 1.0 / target[row]) * $exp(-elapsed * target[row] / charge[row]);
        return 1.0 / inverse;
    endfunction

    function automatic void advance(int row);
        current[row] = current_now(row);
        updated[row] = now();
    endfunction

    function automatic real pixel_level(int row);
        advance(row);
        return level(row, current[row]);
    endfunction

    function automatic real column_now();
        if (selected == XREF_ROW)
            col = xref_level;
        else if (selected >= 0)
            col = pixel_level(selected);
        return col;
    endfunction

    // Gaussian draws by Box-Muller on the seeded generator

    function automatic real uniform();
        return ($itor($random(seed)) + 2147483648.5) / 4294967296.0;
    endfunction

    function automatic real normal();
        real radius, angle;
        if (spare_ready) begin
            spare_ready = 1'b0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * 3.14159265358979323846 * uniform();
        spare = radius * $sin(angle);
        spare_ready = 1'b1;
        return radius * $cos(angle);
    endfunction

    // Step the correlated noise of every draw
    // The offset stands for noise too slow to change within a point's strobes (flicker above the
    // band's 1 kHz edge), so it is drawn at the point's first hold and kept.
    function automatic void draw_noise(int row, int point);
        real correlation, innovation;
        bit  first;
        first = !pole_started[row][point];
        if (first)
            correlation = 0.0;
        else
            correlation = $exp(-(now() - last_hold[row][point]) / pole_tau[row][point]);
        innovation = $sqrt(1.0 - correlation**2) * pole_sigma[row][point];

        for (int d = 0; d < DRAWS; d++) begin
            if (first)
                wander[row][point][d] = offset_sigma[row][point] * normal();
            pole[row][point][d] = correlation * pole[row][point][d] + innovation * normal();
            draws[d] = out + wander[row][point][d] + pole[row][point][d] + white_sigma[row][point] * normal();
        end

        pole_started[row][point] = 1'b1;
        last_hold[row][point] = now();
    endfunction

    // Start every row settled, the reference rows fed
    // The sequencer's outputs stay unknown until its reset reaches them a clock later, which
    // would leave the reference rows starved from the start.
    initial begin
        errors = 0;
        col = 0.0;
        // Seed each slice apart by default, so that no two slices draw the same noise
        if (!$value$plusargs({argument("seed"), "=%d"}, seed))
            seed = SLICE < 0 ? 1 : SLICE + 1;
        load();
        for (int row = 0; row < ALL_ROWS; row++) begin
            target[row] = target_of(row);
            current[row] = row >= ROWS ? reference_current[row] : target[row];
            updated[row] = 0.0;
        end
        held = column_now();
        out = offset + gain * held;
        loaded = 1'b1;
    end

    // Follow the targets
    always @(cal or hi or park or light) begin
        if (loaded) begin
            for (int row = 0; row < ALL_ROWS; row++) begin
                advance(row);
                target[row] = target_of(row);

                // Inputs that settle at time 0 leave every row settled, as the load did.
                if ($realtime == 0.0 && target[row] > 0.0)
                    current[row] = target[row];
            end
        end
    end

    // Switch rows or the reference pixel onto the column
    always @(sel or ref_sel or xref_sel) begin
        if (loaded) begin
            void'(column_now());
            selected = -1;
            selection = {ref_sel, sel};
            xref_on = XREF && xref_sel === 1'b1;
            if ($countones(selection) > 1) begin
                errors++;
                $error("rows %b selected at once", selection);
            end else if (xref_on && selection != '0) begin
                errors++;
                $error("rows %b selected with the reference pixel", selection);
            end else if (xref_on) begin
                selected = XREF_ROW;
            end else if (selection != '0) begin
                for (int row = 0; row < ALL_ROWS; row++)
                    if (selection[row])
                        selected = row;
            end
            if (sh) begin
                held = column_now();
                out = offset + gain * held;
            end
        end
    end

    // Track
    always @(posedge sh) begin
        if (loaded) begin
            held = column_now();
            out = offset + gain * held;
        end
    end

    // Hold, with noise draws while a row calibrates, on every reference row and on the reference pixel
    always @(negedge sh) begin
        if (loaded) begin
            held = column_now();
            out = offset + gain * held;
            hold_ns = $realtime;
            if (selected == XREF_ROW) begin
                noisy = 1'b1;
                draw_noise(XREF_ROW, xref_high === 1'b1 ? HIGH : LOW);
            end else if (selected >= ROWS) begin
                noisy = 1'b1;
                draw_noise(selected, reference_point(selected));
            end else begin
                noisy = selected >= 0 && cal[selected];
                if (noisy)
                    draw_noise(selected, hi ? HIGH : LOW);
            end
        end
    end

endmodule
