// Parameter file words
`timescale 1ns/1ps

package parameter_words;

    localparam int MAX_WORDS = 16;

    // Icarus misreads the escaped literals "\t" and "\r" against a byte, so blanks are compared by code.
    localparam byte SPACE = 8'd32;
    localparam byte TAB = 8'd9;
    localparam byte NEWLINE = 8'd10;
    localparam byte RETURN = 8'd13;

    // One parameter file, read a line at a time
    class word_reader;

        string file_name;
        int    line_number;
        int    file;
        string line;
        int    word_count;

        // Open the file named by +PLUSARG=, called WHAT in refusals
        // Icarus takes no class property as a plusarg's value, hence the name first.
        function new(string plusarg, string what);
            string name;
            if (!$value$plusargs({plusarg, "=%s"}, name))
                $fatal(1, "no %s (+%s=PATH)", what, plusarg);
            file_name = name;
            file = $fopen(file_name, "r");
            if (file == 0)
                $fatal(1, "cannot open %s %s", what, file_name);
            line_number = 0;
        endfunction

        // Take the next line with words and count them; 0 at the end of the file, which is then closed
        function bit next_line();
            string text;
            word_count = 0;
            while (word_count == 0) begin
                if (!$fgets(text, file)) begin
                    $fclose(file);
                    return 1'b0;
                end
                line_number++;
                line = text;
                while (word(word_count) != "") begin
                    if (word_count == MAX_WORDS)
                        refuse("too many values");
                    word_count++;
                end
            end
            return 1'b1;
        endfunction

        function bit is_blank(byte character);
            return character == SPACE || character == TAB || character == NEWLINE || character == RETURN;
        endfunction

        // The line's word INDEX, empty past its last
        // Icarus keeps no working array in a class, so each call walks the line afresh.
        function string word(int index);
            string text, found;
            byte   character;
            int    i, count;
            text = line;
            i = 0;
            count = 0;
            while (i < text.len()) begin
                while (i < text.len() && is_blank(text[i]))
                    i++;
                found = "";
                while (i < text.len() && !is_blank(text[i])) begin
                    character = text[i];
                    found = {found, character};
                    i++;
                end
                if (found != "" && count == index)
                    return found;
                count++;
            end
            return "";
        endfunction

        function void refuse(string message);
            $fatal(1, "%s line %0d: %s", file_name, line_number, message);
        endfunction

        function void missing(string item);
            $fatal(1, "%s: no %s", file_name, item);
        endfunction

        function bit is_digit(byte character);
            return character >= "0" && character <= "9";
        endfunction

        // Accept only a whole decimal number, so that a garbled value never reads as its prefix
        function real number(int index);
            string text;
            int    i, mantissa_digits, exponent_digits;
            real   value;
            if (index >= word_count)
                refuse("too few values");
            text = word(index);
            i = 0;
            mantissa_digits = 0;
            exponent_digits = 0;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                mantissa_digits++;
            end
            if (i < text.len() && text[i] == ".") begin
                i++;
                while (i < text.len() && is_digit(text[i])) begin
                    i++;
                    mantissa_digits++;
                end
            end
            if (mantissa_digits > 0 && i < text.len() && (text[i] == "e" || text[i] == "E")) begin
                i++;
                if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                    i++;
                while (i < text.len() && is_digit(text[i])) begin
                    i++;
                    exponent_digits++;
                end
                if (exponent_digits == 0)
                    mantissa_digits = 0;
            end
            if (mantissa_digits == 0 || i != text.len() || $sscanf(text, "%g", value) != 1)
                refuse($sformatf("'%s' is not a number", text));
            return value;
        endfunction

        function real positive(int index);
            real value;
            value = number(index);
            if (!(value > 0.0))
                refuse($sformatf("'%s' must be positive", word(index)));
            return value;
        endfunction

        function real not_negative(int index);
            real value;
            value = number(index);
            if (value < 0.0)
                refuse($sformatf("'%s' must not be negative", word(index)));
            return value;
        endfunction

        // A row or slice of one or two digits, called NAME in refusals
        // Icarus crashes compiling a function call inside a for loop of a class method, hence the while loops.
        function int index_word(int index, string name);
            string text;
            int    i, value;
            if (index >= word_count)
                refuse($sformatf("no %s", name));
            text = word(index);
            i = 0;
            value = 0;
            while (i < text.len() && is_digit(text[i])) begin
                value = 10 * value + (text[i] - "0");
                i++;
            end
            if (i == 0 || i > 2 || i != text.len())
                refuse($sformatf("'%s' is not a %s", text, name));
            return value;
        endfunction

        // Whether the line is a KEYWORD line, which must then hold VALUES values
        function bit is_line(string keyword, int values);
            if (word(0) != keyword)
                return 1'b0;
            if (word_count != values + 1)
                refuse($sformatf("%s takes %0d values, found %0d", keyword, values, word_count - 1));
            return 1'b1;
        endfunction

        function void refuse_second(bit seen, string item);
            if (seen)
                refuse($sformatf("second %s", item));
        endfunction

        function void refuse_keyword();
            refuse($sformatf("unknown keyword '%s'", word(0)));
        endfunction

    endclass

endpackage
