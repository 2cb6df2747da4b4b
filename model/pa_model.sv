// Real-number RF model of the PA

`timescale 1ns / 1ps

package pa_text;

    // check a plain decimal number (sign, digits, point, exponent)
    function automatic bit is_number(input string word);
        int position = 0;
        int digits = 0;
        int exponent_digits = 0;

        if (position < word.len() && (word[position] == "+" || word[position] == "-")) position++;
        while (position < word.len() && word[position] >= "0" && word[position] <= "9") begin
            position++;
            digits++;
        end
        if (position < word.len() && word[position] == ".") begin
            position++;
            while (position < word.len() && word[position] >= "0" && word[position] <= "9") begin
                position++;
                digits++;
            end
        end
        if (digits == 0) return 0;

        if (position < word.len() && (word[position] == "e" || word[position] == "E")) begin
            position++;
            if (position < word.len() && (word[position] == "+" || word[position] == "-")) position++;
            while (position < word.len() && word[position] >= "0" && word[position] <= "9") begin
                position++;
                exponent_digits++;
            end
            if (exponent_digits == 0) return 0;
        end
        return position == word.len();
    endfunction

    // check that a value is neither infinite nor NaN
    function automatic bit is_finite(input real value);
        return value - value == 0.0;
    endfunction

endpackage

module pa_model #(
    parameter string TABLE = ""
) (
    input  real drive_dbm,
    output real pout_dbm,
    output real phase_deg,
    output real h2_dbc,
    output real h3_dbc,
    output real pin_dbm,
    output real pdc_mw,
    output real pae_pct
);

    import pa_text::*;

    localparam string HEADER = "pavs_dbm pout_dbm phase_deg h2_dbc h3_dbc pin_dbm pdc_mw";
    localparam int COLUMNS = 7;

    string table_path = "";
    real pavs[$], pout[$], phase[$], h2[$], h3[$], pin[$], pdc[$];
    string words[$];

    function automatic real dbm_to_mw(input real dbm);
        return 10.0 ** (dbm / 10.0);
    endfunction

    function automatic real between(input real low, input real high, input real weight);
        return low + weight * (high - low);
    endfunction

    function automatic bit is_space(input byte character);
        return character == " " || character == "\t" || character == "\r" || character == "\n";
    endfunction

    task automatic split_words(input string line);
        int start;
        int position = 0;

        words.delete();
        while (position < line.len()) begin
            if (is_space(line[position])) begin
                position++;
            end else begin
                start = position;
                while (position < line.len() && !is_space(line[position])) position++;
                words.push_back(line.substr(start, position - 1));
            end
        end
    endtask

    task automatic read_table(input string path);
        int file;
        int line_number = 0;
        bit header_seen = 0;
        string line;
        string header;
        string first;
        real values[COLUMNS];

        // open the table
        if (path == "") $fatal(1, "pa_model: no table path given");
        table_path = path;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "pa_model: %s: cannot open the table", path);
        pavs.delete(); pout.delete(); phase.delete(); h2.delete(); h3.delete(); pin.delete(); pdc.delete();

        while ($fgets(line, file) != 0) begin
            line_number++;
            split_words(line);

            // skip comments
            if (words.size() == 0) $fatal(1, "pa_model: %s:%0d: blank line", path, line_number);
            first = words[0];
            if (first[0] == "#") continue;

            // check the header
            if (!header_seen) begin
                header = words[0];
                for (int index = 1; index < words.size(); index++) header = {header, " ", words[index]};
                if (header != HEADER)
                    $fatal(1, "pa_model: %s:%0d: header is '%s', expected '%s'", path, line_number, header, HEADER);
                header_seen = 1;
                continue;
            end

            // read one row
            if (words.size() != COLUMNS)
                $fatal(1, "pa_model: %s:%0d: %0d values, expected %0d", path, line_number, words.size(), COLUMNS);
            for (int index = 0; index < COLUMNS; index++) begin
                if (!is_number(words[index]))
                    $fatal(1, "pa_model: %s:%0d: '%s' is not a number", path, line_number, words[index]);
                values[index] = words[index].atoreal();
                if (!is_finite(values[index]))
                    $fatal(1, "pa_model: %s:%0d: '%s' is not finite", path, line_number, words[index]);
            end
            if (pavs.size() > 0 && values[0] <= pavs[pavs.size() - 1])
                $fatal(1, "pa_model: %s:%0d: pavs_dbm %s does not increase", path, line_number, words[0]);
            // A DC power of zero or less would make the PAE infinite or of the wrong sign.
            if (values[6] <= 0.0)
                $fatal(1, "pa_model: %s:%0d: pdc_mw %s is not positive", path, line_number, words[6]);
            pavs.push_back(values[0]);
            pout.push_back(values[1]);
            phase.push_back(values[2]);
            h2.push_back(values[3]);
            h3.push_back(values[4]);
            pin.push_back(values[5]);
            pdc.push_back(values[6]);
        end
        $fclose(file);

        // check the length
        if (line_number == 0) $fatal(1, "pa_model: %s:1: table is empty", path);
        if (!header_seen) $fatal(1, "pa_model: %s:%0d: table ends before its header", path, line_number);
        if (pavs.size() < 2)
            $fatal(1, "pa_model: %s:%0d: %0d data rows, at least 2 needed", path, line_number, pavs.size());
    endtask

    task automatic update();
        int last = pavs.size() - 1;
        int segment = 0;
        real weight;

        // find the table segment that holds the drive
        if (pavs.size() < 2) $fatal(1, "pa_model: drive %f dBm applied before a table was read", drive_dbm);
        if (!(drive_dbm >= pavs[0] && drive_dbm <= pavs[last]))
            $fatal(1, "pa_model: drive %f dBm lies outside the table %s (%f to %f dBm)",
                   drive_dbm, table_path, pavs[0], pavs[last]);
        while (segment < last - 1 && drive_dbm > pavs[segment + 1]) segment++;
        weight = (drive_dbm - pavs[segment]) / (pavs[segment + 1] - pavs[segment]);

        // interpolate every column
        pout_dbm  = between(pout[segment], pout[segment + 1], weight);
        phase_deg = between(phase[segment], phase[segment + 1], weight);
        h2_dbc    = between(h2[segment], h2[segment + 1], weight);
        h3_dbc    = between(h3[segment], h3[segment + 1], weight);
        pin_dbm   = between(pin[segment], pin[segment + 1], weight);
        pdc_mw    = between(pdc[segment], pdc[segment + 1], weight);

        // power-added efficiency
        pae_pct = 100.0 * (dbm_to_mw(pout_dbm) - dbm_to_mw(pin_dbm)) / pdc_mw;
    endtask

    initial if (TABLE != "") read_table(TABLE);

    always @(drive_dbm) begin
        // Read the table here when the drive moves at time zero before the initial block has run.
        if (pavs.size() == 0 && TABLE != "") read_table(TABLE);
        update();
    end

endmodule
