// Name and value files

`timescale 1ns / 1fs

package gavra_text;

    typedef string names_t[$];
    typedef real values_t[string];

    // split a line at blanks, dropping a comment
    function automatic names_t words(string line);
        names_t found;
        string word;
        word = "";
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] == "#")
                break;
            if (line[i] inside {" ", "\t", "\n", "\r"}) begin
                if (word.len() > 0)
                    found.push_back(word);
                word = "";
            end else
                word = {word, string'(line[i])};
        end
        if (word.len() > 0)
            found.push_back(word);
        return found;
    endfunction

    // accept a plain decimal number, as in 75e-15 or -0.9
    function automatic bit is_number(string text);
        int i, digits;
        i = 0;
        digits = 0;
        if (i < text.len() && text[i] inside {"+", "-"})
            i++;
        while (i < text.len() && text[i] inside {["0":"9"]}) begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] inside {["0":"9"]}) begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (i < text.len() && text[i] inside {"e", "E"}) begin
            i++;
            if (i < text.len() && text[i] inside {"+", "-"})
                i++;
            digits = 0;
            while (i < text.len() && text[i] inside {["0":"9"]}) begin
                i++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return i == text.len();
    endfunction

    // read "name value" lines; with a list of names, every name must be given
    // exactly once and no other
    function automatic values_t read(string path, names_t required, bit only_required);
        values_t values;
        names_t fields;
        string line;
        int file, line_number;
        bit known;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            fields = words(line);
            if (fields.size() == 0)
                continue;
            if (fields.size() != 2 || !is_number(fields[1]))
                $fatal(1, "%s:%0d: not a name and a number: %s", path, line_number, line);
            known = 0;
            foreach (required[i])
                if (required[i] == fields[0])
                    known = 1;
            if (only_required && !known)
                $fatal(1, "%s:%0d: unknown name %s", path, line_number, fields[0]);
            if (values.exists(fields[0]))
                $fatal(1, "%s:%0d: %s given twice", path, line_number, fields[0]);
            values[fields[0]] = fields[1].atoreal();
        end
        $fclose(file);
        foreach (required[i])
            if (!values.exists(required[i]))
                $fatal(1, "%s lacks %s", path, required[i]);
        return values;
    endfunction

endpackage
