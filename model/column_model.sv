// Pixel column model
`timescale 1ns/1ps

module column_model #(
    parameter int DRAWS = 200
) (
    input  logic [15:0] sel,
    input  logic [15:0] cal,
    input  logic        hi,
    input  logic        park,
    input  logic [1:0]  ref_sel,
    input  logic        sh,
    input  real         light,
    output real         col,
    output real         held,
    output real         out,
    output int          errors
);

    localparam int ROWS = 16;
    localparam int ALL_ROWS = ROWS + 2;
    localparam int HIGH_REFERENCE = 16;
    localparam int LOW_REFERENCE = 17;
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
    real offset_sigma[ALL_ROWS][2], pole_sigma[ALL_ROWS][2], pole_tau[ALL_ROWS][2], white_sigma[ALL_ROWS][2];
    bit  loaded = 1'b0;

    // Pixel and reference row state
    real current[ALL_ROWS];
    real target[ALL_ROWS];
    real updated[ALL_ROWS];

    // Column and hold
    int  selected = -1;
    logic [ALL_ROWS-1:0] selection;
    real hold_ns;
    bit  noisy;
    real draws[DRAWS];

    // Correlated noise, one offset and one process per row, point and draw
    real wander[ALL_ROWS][2][DRAWS];
    real pole[ALL_ROWS][2][DRAWS];
    real last_hold[ALL_ROWS][2];
    bit  pole_started[ALL_ROWS][2];

    integer seed = 1;
    bit     spare_ready = 1'b0;
    real    spare;

    // Parameter file reading

    localparam int MAX_WORDS = 16;

    // Icarus misreads the escaped literals "\t" and "\r" against a byte, so blanks are compared by code.
    localparam byte SPACE = 8'd32;
    localparam byte TAB = 8'd9;
    localparam byte NEWLINE = 8'd10;
    localparam byte RETURN = 8'd13;

    string words[MAX_WORDS];
    int    word_count;
    bit    seen_readout, seen_settle;
    bit    seen_pixel[ROWS], seen_deviation[ROWS], seen_generator[ROWS];
    bit    seen_reference[ALL_ROWS], seen_noise[ALL_ROWS][2];
    string file_name;
    int    line_number;

    function automatic void split(string line);
        string word;
        byte   character;
        word_count = 0;
        word = "";
        for (int i = 0; i < line.len(); i++) begin
            character = line[i];
            if (character == SPACE || character == TAB || character == NEWLINE || character == RETURN) begin
                if (word.len() > 0)
                    add_word(word);
                word = "";
            end else begin
                word = {word, character};
            end
        end
        if (word.len() > 0)
            add_word(word);
    endfunction

    function automatic void add_word(string word);
        if (word_count == MAX_WORDS)
            refuse("too many values");
        words[word_count] = word;
        word_count++;
    endfunction

    function automatic void refuse(string message);
        $fatal(1, "%s line %0d: %s", file_name, line_number, message);
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // Accept only a whole decimal number, so that a garbled value never reads as its prefix
    function automatic real number(int index);
        string word;
        int    i, mantissa_digits, exponent_digits;
        real   value;
        if (index >= word_count)
            refuse("too few values");
        word = words[index];
        i = 0;
        mantissa_digits = 0;
        exponent_digits = 0;
        if (i < word.len() && (word[i] == "+" || word[i] == "-"))
            i++;
        while (i < word.len() && is_digit(word[i])) begin
            i++;
            mantissa_digits++;
        end
        if (i < word.len() && word[i] == ".") begin
            i++;
            while (i < word.len() && is_digit(word[i])) begin
                i++;
                mantissa_digits++;
            end
        end
        if (mantissa_digits > 0 && i < word.len() && (word[i] == "e" || word[i] == "E")) begin
            i++;
            if (i < word.len() && (word[i] == "+" || word[i] == "-"))
                i++;
            while (i < word.len() && is_digit(word[i])) begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                mantissa_digits = 0;
        end
        if (mantissa_digits == 0 || i != word.len() || $sscanf(word, "%g", value) != 1)
            refuse($sformatf("'%s' is not a number", word));
        return value;
    endfunction

    function automatic real positive(int index);
        real value;
        value = number(index);
        if (!(value > 0.0))
            refuse($sformatf("'%s' must be positive", words[index]));
        return value;
    endfunction

    function automatic real not_negative(int index);
        real value;
        value = number(index);
        if (value < 0.0)
            refuse($sformatf("'%s' must not be negative", words[index]));
        return value;
    endfunction

    function automatic int row_word(int index);
        string word;
        int    row;
        if (index >= word_count)
            refuse("no row");
        word = words[index];
        row = 0;
        if (word.len() == 0 || word.len() > 2)
            refuse($sformatf("'%s' is not a row", word));
        for (int i = 0; i < word.len(); i++) begin
            if (!is_digit(word[i]))
                refuse($sformatf("'%s' is not a row", word));
            row = 10 * row + (word[i] - "0");
        end
        return row;
    endfunction

    function automatic int row_number(int index, int last = ROWS - 1);
        int row;
        row = row_word(index);
        if (row > last)
            refuse($sformatf("row %0d is outside 0 to %0d", row, last));
        return row;
    endfunction

    function automatic int reference_number(int index);
        int row;
        row = row_word(index);
        if (row != HIGH_REFERENCE && row != LOW_REFERENCE)
            refuse($sformatf("row %0d is not a reference row (%0d or %0d)", row, HIGH_REFERENCE, LOW_REFERENCE));
        return row;
    endfunction

    // Each reference row is read at its own current alone
    function automatic int reference_point(int row);
        return row == HIGH_REFERENCE ? HIGH : LOW;
    endfunction

    function automatic string point_word(int point);
        return point == HIGH ? "high" : "low";
    endfunction

    function automatic void expect_count(int count);
        if (word_count != count)
            refuse($sformatf("%s takes %0d values, found %0d", words[0], count - 1, word_count - 1));
    endfunction

    function automatic void refuse_second(bit seen, string item);
        if (seen)
            refuse($sformatf("second %s", item));
    endfunction

    function automatic void read_line(string line);
        int    row, point;
        string keyword, point_name;
        split(line);
        if (word_count == 0)
            return;

        keyword = words[0];
        if (keyword == "readout") begin
            expect_count(3);
            refuse_second(seen_readout, "readout line");
            seen_readout = 1'b1;
            offset = number(1);
            gain = number(2);
        end else if (keyword == "settle") begin
            expect_count(2);
            refuse_second(seen_settle, "settle line");
            seen_settle = 1'b1;
            settle = not_negative(1);
        end else if (keyword == "scene") begin
            expect_count(2);
            scenes.push_back(not_negative(1));
        end else if (keyword == "pixel") begin
            expect_count(6);
            row = row_number(1);
            refuse_second(seen_pixel[row], $sformatf("pixel line for row %0d", row));
            seen_pixel[row] = 1'b1;
            a[row] = number(2);
            b[row] = number(3);
            leak[row] = positive(4);
            charge[row] = positive(5);
        end else if (keyword == "deviation") begin
            expect_count(2 + KNOTS);
            row = row_number(1);
            refuse_second(seen_deviation[row], $sformatf("deviation line for row %0d", row));
            seen_deviation[row] = 1'b1;
            for (int k = 0; k < KNOTS; k++)
                deviation[row][k] = number(2 + k);
        end else if (keyword == "generator") begin
            expect_count(4);
            row = row_number(1);
            refuse_second(seen_generator[row], $sformatf("generator line for row %0d", row));
            seen_generator[row] = 1'b1;
            generator[row][HIGH] = not_negative(2);
            generator[row][LOW] = not_negative(3);
        end else if (keyword == "reference") begin
            expect_count(6);
            row = reference_number(1);
            refuse_second(seen_reference[row], $sformatf("reference line for row %0d", row));
            seen_reference[row] = 1'b1;
            a[row] = number(2);
            b[row] = number(3);
            reference_current[row] = positive(4);
            charge[row] = positive(5);
        end else if (keyword == "noise") begin
            expect_count(7);
            row = row_number(1, ALL_ROWS - 1);
            point_name = words[2];
            if (point_name == "high")
                point = HIGH;
            else if (point_name == "low")
                point = LOW;
            else
                refuse($sformatf("'%s' is not a point (high or low)", point_name));
            if (row >= ROWS && point != reference_point(row))
                refuse($sformatf("reference row %0d is read at %s only", row, point_word(reference_point(row))));
            refuse_second(seen_noise[row][point], $sformatf("%s noise line for row %0d", point_name, row));
            seen_noise[row][point] = 1'b1;
            offset_sigma[row][point] = not_negative(3);
            pole_sigma[row][point] = not_negative(4);
            pole_tau[row][point] = positive(5);
            white_sigma[row][point] = not_negative(6);
        end else begin
            refuse($sformatf("unknown keyword '%s'", keyword));
        end
    endfunction

    function automatic void missing(string item);
        $fatal(1, "%s: no %s", file_name, item);
    endfunction

    function automatic void check_complete();
        if (!seen_readout)
            missing("readout line");
        if (!seen_settle)
            missing("settle line");
        for (int row = 0; row < ROWS; row++) begin
            if (!seen_pixel[row])
                missing($sformatf("pixel line for row %0d", row));
            if (!seen_deviation[row])
                missing($sformatf("deviation line for row %0d", row));
            if (!seen_generator[row])
                missing($sformatf("generator line for row %0d", row));
            if (!seen_noise[row][HIGH])
                missing($sformatf("high noise line for row %0d", row));
            if (!seen_noise[row][LOW])
                missing($sformatf("low noise line for row %0d", row));
        end
        for (int row = ROWS; row < ALL_ROWS; row++) begin
            if (!seen_reference[row])
                missing($sformatf("reference line for row %0d", row));
            if (!seen_noise[row][reference_point(row)])
                missing($sformatf("%s noise line for row %0d", point_word(reference_point(row)), row));
        end
    endfunction

    task automatic load();
        int    file;
        string line;
        if (!$value$plusargs("params=%s", file_name))
            $fatal(1, "no parameter file (+params=PATH)");
        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "cannot open parameter file %s", file_name);
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            read_line(line);
        end
        $fclose(file);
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
        if (selected >= 0)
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
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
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

    // Switch rows onto the column
    always @(sel or ref_sel) begin
        if (loaded) begin
            void'(column_now());
            selected = -1;
            selection = {ref_sel, sel};
            if ($countones(selection) > 1) begin
                errors++;
                $error("rows %b selected at once", selection);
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

    // Hold, with noise draws while a row calibrates and on every reference row
    always @(negedge sh) begin
        if (loaded) begin
            held = column_now();
            out = offset + gain * held;
            hold_ns = $realtime;
            if (selected >= ROWS) begin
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
