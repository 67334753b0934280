// Parameter file reader of the daybreak real-number model.

package daybreak_params;

    // Every name the model reads. A file that names anything else, or leaves one out, is refused.
    localparam int COUNT = 23;
    function automatic string name_of(int i);
        case (i)
            0: return "f_clk_hz";
            1: return "vcm_v";
            2: return "vref1_v";
            3: return "vref2_v";
            4: return "rn_ohm";
            5: return "eps_i";
            6: return "offset_v";
            7: return "cm0_f";
            8: return "cm_bit0_f";
            9: return "cm_bit1_f";
            10: return "cm_bit2_f";
            11: return "cm_bit3_f";
            12: return "cm_bit4_f";
            13: return "cs0_f";
            14: return "cs_bit0_f";
            15: return "cs_bit1_f";
            16: return "cs_bit2_f";
            17: return "cs_bit3_f";
            18: return "cs_bit4_f";
            19: return "r1_ohm";
            20: return "a0";
            21: return "gbw_hz";
            22: return "k_filter";
            default: return "";
        endcase
    endfunction

    real values [COUNT];
    bit  loaded = 1'b0;

    function automatic int index_of(string name);
        for (int i = 0; i < COUNT; i++)
            if (name_of(i) == name) return i;
        return -1;
    endfunction

    // LOAD
    // Lines are "name = value", blank lines and lines starting with # are skipped.
    function automatic void load();
        string path, line, name, rest;
        int    file, number, found, i;
        real   value;
        bit    seen [COUNT];

        if (loaded) return;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "daybreak_params: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "daybreak_params: cannot open %s", path);

        number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            number++;
            if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#") continue;

            rest = "";
            found = $sscanf(line, "%s = %f%s", name, value, rest);
            if (found != 2)
                $fatal(1, "daybreak_params: %s:%0d is not 'name = value': %s", path, number, line);
            i = index_of(name);
            if (i < 0)
                $fatal(1, "daybreak_params: %s:%0d names no parameter of the model: %s", path, number, name);
            if (seen[i])
                $fatal(1, "daybreak_params: %s:%0d gives %s twice", path, number, name);
            values[i] = value;
            seen[i] = 1'b1;
        end
        $fclose(file);

        for (int j = 0; j < COUNT; j++)
            if (!seen[j]) $fatal(1, "daybreak_params: %s lacks %s", path, name_of(j));
        loaded = 1'b1;
    endfunction

    function automatic real get(string name);
        int i;
        load();
        i = index_of(name);
        if (i < 0) $fatal(1, "daybreak_params: the model asked for %s, which it does not define", name);
        return values[i];
    endfunction

endpackage
