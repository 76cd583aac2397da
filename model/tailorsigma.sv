// Real-number model of the second-order CIFF loop around the DWA logic of rtl/dwa.sv.

module tailorsigma;

    localparam real PI = 3.141592653589793;
    localparam int  KEYS = 55;

    // PARAMETERS
    string keys [KEYS];
    real   values [KEYS];
    bit    given [KEYS];

    real vref;
    real b1, c;
    real a0, a1, a2;
    real int1_g [0:3];
    real int2_g [0:3];
    real step_error [0:8];          // added to x1 after a step with code k
    real input_error [1:7];         // added to x1 at an input on the DAC level of code k
    real trip [1:8];                // comparator trip points in y units
    real weight [1:8];              // (unit_p + unit_n) / 2
    real weight_mean;
    real noise_rms_v;

    // RUN SETTINGS
    string params_path;
    string out_path;
    string input_kind;
    real   level_dbfs;
    real   dc_fs;
    int    tone_bin;
    int    samples;
    int    settle;
    int    seed;
    int    dwa_enable;
    real   x1_start;
    real   x2_start;

    // DWA LOGIC
    logic        dwa_en;
    logic        rst_n;
    logic        p1;
    logic [8:1]  d;
    logic [11:0] out_word;
    logic [3:0]  code;
    logic [7:0]  sel;

    dwa dwa_logic (
        .in_word ({dwa_en, rst_n, p1, d}),
        .out_word(out_word)
    );

    // NOISE
    // xorshift64 and Box-Muller, so that every simulator draws the same sequence from a seed
    logic [63:0] noise_state;

    function automatic real uniform();
        noise_state = noise_state ^ (noise_state << 13);
        noise_state = noise_state ^ (noise_state >> 7);
        noise_state = noise_state ^ (noise_state << 17);
        return (real'(noise_state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * PI * uniform());
    endfunction

    // TEXT CHECKS
    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // A decimal number with optional sign, fraction and exponent, and nothing after it.
    function automatic bit is_number(string text);
        int position;
        int digits;
        int exponent_digits;
        position = 0;
        digits = 0;
        exponent_digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 0;
        end
        return position == text.len();
    endfunction

    function automatic bit is_whole(string text);
        int position;
        position = (text.len() > 0 && text[0] == "-") ? 1 : 0;
        if (position == text.len())
            return 0;
        for (int i = position; i < text.len(); i++) begin
            if (!is_digit(text[i]))
                return 0;
        end
        return 1;
    endfunction

    function automatic bit is_finite(real value);
        return value == value && value - value == 0.0;
    endfunction

    // PLUSARGS
    // Every setting must be given, so that no run falls back on a value that nobody chose.
    function automatic string text_plusarg(string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "plusarg +%s= is not given", name);
        return text;
    endfunction

    function automatic real real_plusarg(string name);
        string text;
        real value;
        text = text_plusarg(name);
        if (!is_number(text))
            $fatal(1, "plusarg +%s=%s is not a number", name, text);
        value = text.atoreal();
        if (!is_finite(value))
            $fatal(1, "plusarg +%s=%s is not finite", name, text);
        return value;
    endfunction

    function automatic int int_plusarg(string name);
        string text;
        text = text_plusarg(name);
        if (!is_whole(text) || text.len() > 9)
            $fatal(1, "plusarg +%s=%s is not a whole number", name, text);
        return text.atoi();
    endfunction

    // PARAMETER FILE
    int key_count;

    function automatic void add_key(string name);
        if (key_count >= KEYS)
            $fatal(1, "more than %0d parameter names", KEYS);
        keys[key_count] = name;
        key_count++;
    endfunction

    function automatic void list_keys();
        key_count = 0;
        add_key("vref");
        add_key("b1");
        add_key("c");
        add_key("a0");
        add_key("a1");
        add_key("a2");
        for (int i = 0; i <= 3; i++) add_key($sformatf("int1_g%0d", i));
        for (int i = 0; i <= 3; i++) add_key($sformatf("int2_g%0d", i));
        for (int k = 0; k <= 8; k++) add_key($sformatf("step_error_%0d", k));
        for (int k = 1; k <= 7; k++) add_key($sformatf("input_error_%0d", k));
        for (int j = 1; j <= 8; j++) add_key($sformatf("trip_%0d", j));
        for (int j = 1; j <= 8; j++) add_key($sformatf("unit_p_%0d", j));
        for (int j = 1; j <= 8; j++) add_key($sformatf("unit_n_%0d", j));
        add_key("noise_rms_v");
        if (key_count != KEYS)
            $fatal(1, "key list holds %0d names, expected %0d", key_count, KEYS);
    endfunction

    function automatic int key_index(string name);
        foreach (keys[i]) begin
            if (keys[i] == name)
                return i;
        end
        return -1;
    endfunction

    function automatic real value_of(string name);
        return values[key_index(name)];
    endfunction

    // Lines are "name = value". Blank lines and lines starting with # are skipped, and any
    // other line, an unknown or repeated key and a missing key stop the run.
    task automatic read_parameters(string path);
        int    file;
        int    line_number;
        int    index;
        int    missing;
        string line;
        string name;
        string equals;
        string number;
        string rest;

        list_keys();
        foreach (given[i]) given[i] = 0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open the parameter file %s", path);

        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            name = "";
            equals = "";
            number = "";
            rest = "";
            // the return count differs between simulators, so the filled fields are checked instead
            void'($sscanf(line, "%s %s %s %s", name, equals, number, rest));
            if (name == "" || name[0] == "#")
                continue;
            if (equals != "=" || number == "" || rest != "" || !is_number(number))
                $fatal(1, "%s:%0d: not a 'name = value' line: %s", path, line_number, line);
            index = key_index(name);
            if (index < 0)
                $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, name);
            if (given[index])
                $fatal(1, "%s:%0d: parameter %s given twice", path, line_number, name);
            values[index] = number.atoreal();
            if (!is_finite(values[index]))
                $fatal(1, "%s:%0d: parameter %s is not finite", path, line_number, name);
            given[index] = 1;
        end
        $fclose(file);

        missing = 0;
        foreach (keys[i]) begin
            if (!given[i]) begin
                $display("missing parameter %s", keys[i]);
                missing++;
            end
        end
        if (missing > 0)
            $fatal(1, "%s lacks %0d parameters", path, missing);

        vref = value_of("vref");
        b1 = value_of("b1");
        c = value_of("c");
        a0 = value_of("a0");
        a1 = value_of("a1");
        a2 = value_of("a2");
        for (int i = 0; i <= 3; i++) begin
            int1_g[i] = value_of($sformatf("int1_g%0d", i));
            int2_g[i] = value_of($sformatf("int2_g%0d", i));
        end
        for (int k = 0; k <= 8; k++)
            step_error[k] = value_of($sformatf("step_error_%0d", k));
        for (int k = 1; k <= 7; k++)
            input_error[k] = value_of($sformatf("input_error_%0d", k));
        weight_mean = 0.0;
        for (int j = 1; j <= 8; j++) begin
            trip[j] = value_of($sformatf("trip_%0d", j));
            weight[j] = (value_of($sformatf("unit_p_%0d", j))
                         + value_of($sformatf("unit_n_%0d", j))) / 2.0;
            weight_mean = weight_mean + weight[j];
        end
        weight_mean = weight_mean / 8.0;
        noise_rms_v = value_of("noise_rms_v");
    endtask

    task automatic read_settings();
        params_path = text_plusarg("params");
        out_path = text_plusarg("out");
        input_kind = text_plusarg("input");
        samples = int_plusarg("samples");
        settle = int_plusarg("settle");
        seed = int_plusarg("seed");
        dwa_enable = int_plusarg("dwa_en");
        x1_start = real_plusarg("x1_v");
        x2_start = real_plusarg("x2_v");
        if (input_kind == "sine") begin
            level_dbfs = real_plusarg("level_dbfs");
            tone_bin = int_plusarg("tone_bin");
        end else if (input_kind == "dc") begin
            dc_fs = real_plusarg("dc_fs");
        end else begin
            $fatal(1, "+input=%s is neither sine nor dc", input_kind);
        end
        if (samples < 1 || settle < 0)
            $fatal(1, "+samples=%0d and +settle=%0d leave no record", samples, settle);
        if (dwa_enable != 0 && dwa_enable != 1)
            $fatal(1, "+dwa_en=%0d is neither 0 nor 1", dwa_enable);
    endtask

    // LOOP
    function automatic real input_at(int n);
        longint position;
        real    phase;
        if (input_kind != "sine")
            return dc_fs * vref;
        // The phase is reduced to one period in integers, because Verilator and Icarus group
        // the products of a longer expression differently and the last bits of u then differ.
        position = (longint'(tone_bin) * longint'(n)) % longint'(samples);
        phase = real'(position) / real'(samples);
        return vref * 10.0 ** (level_dbfs / 20.0) * $sin(2.0 * PI * phase);
    endfunction

    function automatic real int1_transfer(real z);
        return int1_g[0] + z * (int1_g[1] + z * (int1_g[2] + z * int1_g[3]));
    endfunction

    function automatic real int2_transfer(real z);
        return int2_g[0] + z * (int2_g[1] + z * (int2_g[2] + z * int2_g[3]));
    endfunction

    // linear between the DAC levels of codes 1 to 7, held at the end values beyond them
    function automatic real int1_input_error(real input_v);
        real position;
        int  below;
        position = 4.0 * input_v / vref + 4.0;
        if (position <= 1.0)
            return input_error[1];
        if (position >= 7.0)
            return input_error[7];
        below = int'($floor(position));
        return input_error[below] + (position - real'(below)) * (input_error[below + 1] - input_error[below]);
    endfunction

    real    input_v, u, y, v, x1, x2, x1_next, x2_next;
    int     out_file;
    int     code_changes;
    int     code_sum;
    int     previous_code;
    real    x1_sum, x1_square_sum, x1_mean, x1_variance;

    initial begin
        read_settings();
        read_parameters(params_path);
        noise_state = {32'h9e3779b9, 32'(seed)};

        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "cannot write %s", out_path);
        $fwrite(out_file, "# n code x1 x2 u\n");

        // RESET
        dwa_en = dwa_enable[0];
        p1 = 1'b0;
        d = 8'd0;
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        #1;

        x1 = x1_start;
        x2 = x2_start;
        code_changes = 0;
        code_sum = 0;
        previous_code = -1;
        x1_sum = 0.0;
        x1_square_sum = 0.0;

        // Sample n reads x1[n] and x2[n] and integrates into x1[n + 1] and x2[n + 1]. The
        // settling samples before n = 0 are not recorded.
        for (int n = -settle; n < samples; n++) begin
            // INPUT AND SUMMER
            input_v = input_at(n);
            u = input_v + noise_rms_v * gaussian();
            y = a0 * u + a1 * x1 + a2 * x2;

            // COMPARATORS AND DWA
            for (int j = 1; j <= 8; j++)
                d[j] = y > trip[j];
            p1 = 1'b1;
            #1 p1 = 1'b0;
            #1 {code, sel} = out_word;
            if ($isunknown(out_word))
                $fatal(1, "DWA output %b is unknown in sample %0d", out_word, n);

            // DAC
            // unit j is sel[j - 1]
            v = 0.0;
            for (int j = 1; j <= 8; j++)
                v = v + weight[j] * (real'(sel[j - 1]) - 0.5);
            v = vref / 4.0 * v;

            // RECORD
            if (n >= 0) begin
                $fwrite(out_file, "%0d %0d %.17g %.17g %.17g\n", n, code, x1, x2, u);
                if (previous_code >= 0 && int'(code) != previous_code)
                    code_changes++;
                previous_code = int'(code);
                code_sum = code_sum + int'(code);
                x1_sum = x1_sum + x1;
                x1_square_sum = x1_square_sum + x1 * x1;
            end

            // INTEGRATORS
            x1_next = int1_transfer(x1 + b1 * (weight_mean * u - v)) + step_error[code]
                      + int1_input_error(input_v);
            x2_next = int2_transfer(x2 + c * x1);
            x1 = x1_next;
            x2 = x2_next;
        end
        $fclose(out_file);

        x1_mean = x1_sum / samples;
        x1_variance = x1_square_sum / samples - x1_mean * x1_mean;
        if (x1_variance < 0.0)
            x1_variance = 0.0;
        $display("samples = %0d", samples);
        $display("mean_code = %.6f", real'(code_sum) / samples);
        $display("x1_rms_mv = %.6f", 1000.0 * $sqrt(x1_variance));
        $display("code_changes = %0d", code_changes);
        $display("x1_end_v = %.17g", x1);
        $display("x2_end_v = %.17g", x2);
        $finish;
    end

endmodule
