// Standalone runs of the loop model: a tone or an input file in, a bit record and figures out
`timescale 1ns / 1ps

module model_main;

    localparam real PERIOD = 2000.0;
    localparam real TWO_PI = 6.283185307179586;

    // run settings
    string params_file, bits_file, inputs_file, trace_file;
    int unsigned cycles = 65536, settle = 4096, tone_bin = 131, record_length = 65536;
    int unsigned seed = 0, sac = 1, trim_word = 16, reset_cycles = 2;
    real amplitude = 0.7079457843841379, dc = 0.0, noise_rms = 0.0;
    real inputs[$];

    // model
    logic clk = 1'b1, rst = 1'b1, sac_en;
    logic [4:0] trim;
    real x = 0.0, noise = 0.0;
    logic bit_out, en1, en3, sgn3;
    real u1, u2, step1;

    nuthatch_model dut (
        .clk, .rst, .sac_en, .trim, .x, .noise,
        .bit_out, .u1, .u2, .step1, .en1, .en3, .sgn3
    );

    // seeded normal samples: xorshift64*, then Box-Muller
    longint unsigned state;
    real spare;
    bit have_spare = 0;

    function automatic real uniform();
        longint unsigned scrambled;
        state ^= state >> 12;
        state ^= state << 25;
        state ^= state >> 27;
        scrambled = state * 64'h2545F4914F6CDD1D;
        return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        real radius, angle;
        if (have_spare) begin
            have_spare = 0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = TWO_PI * uniform();
        spare = radius * $sin(angle);
        have_spare = 1;
        return radius * $cos(angle);
    endfunction

    // every figure that a parameter file must give once, besides the gain curve
    localparam int FIGURE_COUNT = 14;
    localparam string FIGURES[FIGURE_COUNT] = '{"a1", "a2", "load2", "units12", "even12", "unit3", "gain2", "tau1",
                                                 "slew1", "settle_time", "swing1", "offset", "hysteresis", "noise_rms"};

    // block figures: one "name value" pair a line
    task automatic read_params(input string path);
        integer fd, count;
        string name, word_text;
        real value;
        real gain_u1[$], gain_db[$];
        bit given[string];
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", path);
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", name, value);
            if (count == -1) break;
            if (count != 2) $fatal(1, "model: unreadable line in %s after %s", path, name);
            if (name != "gain1_u1" && name != "gain1_db") begin
                if (given.exists(name)) $fatal(1, "model: %s is given twice in %s", name, path);
                given[name] = 1'b1;
            end
            case (name)
                "a1": dut.a1 = value;
                "a2": dut.a2 = value;
                "load2": dut.load2 = value;
                "units12": dut.units12 = value;
                "even12": dut.even12 = value;
                "unit3": dut.unit3 = value;
                "gain2": dut.gain2 = value;
                "tau1": dut.tau1 = value;
                "slew1": dut.slew1 = value;
                "settle_time": dut.settle_time = value;
                "swing1": dut.swing1 = value;
                "offset": dut.offset = value;
                "hysteresis": dut.hysteresis = value;
                "noise_rms": noise_rms = value;
                "gain1_u1": gain_u1.push_back(value);
                "gain1_db": gain_db.push_back(value);
                default: begin
                    if (name.substr(0, 9) == "imbalance_" && name.len() > 10) begin
                        word_text = name.substr(10, name.len() - 1);
                        count = word_text.atoi();
                        if (count < 0 || count > 31) $fatal(1, "model: %s names no trim word", name);
                        dut.imbalance[count] = value;
                    end else $fatal(1, "model: unknown figure %s in %s", name, path);
                end
            endcase
        end
        $fclose(fd);

        // a figure left out would run ideal
        foreach (FIGURES[index])
            if (!given.exists(FIGURES[index])) $fatal(1, "model: %s gives no %s", path, FIGURES[index]);
        for (int word = 0; word < 32; word++)
            if (!given.exists($sformatf("imbalance_%0d", word))) $fatal(1, "model: %s gives no imbalance_%0d", path, word);
        if (gain_u1.size() == 0) $fatal(1, "model: %s gives no gain curve", path);
        if (gain_u1.size() != gain_db.size()) $fatal(1, "model: %0d gain points against %0d levels", gain_db.size(), gain_u1.size());
        if (gain_u1.size() == 1) $fatal(1, "model: one gain point is no curve");
        if (gain_u1.size() > 1) begin
            for (int index = 1; index < gain_u1.size(); index++)
                if (gain_u1[index] <= gain_u1[index - 1]) $fatal(1, "model: gain points must rise in u1");
            dut.set_gain_curve(gain_u1, gain_db);
        end
    endtask

    task automatic read_inputs(input string path);
        integer fd, count;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", path);
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%f\n", value);
            if (count == -1) break;
            if (count != 1) $fatal(1, "model: unreadable input in %s", path);
            inputs.push_back(value);
        end
        $fclose(fd);
    endtask

    function automatic real input_at(int unsigned index);
        if (inputs.size() > 0) return inputs[index];
        return dc + amplitude * $sin(TWO_PI * real'((longint'(tone_bin) * longint'(index)) % longint'(record_length)) / record_length);
    endfunction

    always #(PERIOD / 2) clk = ~clk;

    integer bits_fd = 0, trace_fd = 0;
    real sum_steps = 0.0, peak_u1 = 0.0, peak_step = 0.0;
    int unsigned total;

    initial begin

        if (!$value$plusargs("params=%s", params_file)) $fatal(1, "model: +params=FILE is required");
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("bin=%d", tone_bin));
        void'($value$plusargs("length=%d", record_length));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("dc=%f", dc));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("sac=%d", sac));
        void'($value$plusargs("trim=%d", trim_word));
        if (trim_word > 31) $fatal(1, "model: trim word %0d is not five bits", trim_word);
        read_params(params_file);
        if ($value$plusargs("inputs=%s", inputs_file)) read_inputs(inputs_file);
        total = settle + cycles;
        if (inputs.size() > 0 && inputs.size() < total) $fatal(1, "model: %0d inputs for %0d cycles", inputs.size(), total);
        if ($value$plusargs("bits=%s", bits_file)) begin
            bits_fd = $fopen(bits_file, "w");
            if (bits_fd == 0) $fatal(1, "model: cannot write %s", bits_file);
        end
        if ($value$plusargs("trace=%s", trace_file)) begin
            trace_fd = $fopen(trace_file, "w");
            if (trace_fd == 0) $fatal(1, "model: cannot write %s", trace_file);
            $fwrite(trace_fd, "cycle x u1 u2 bit\n");
        end
        state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
        if (state == 0) state = 1;
        sac_en = sac[0];
        trim = trim_word[4:0];

        // reset, released inside phase 1
        repeat (reset_cycles) @(posedge clk);
        #(PERIOD / 4) rst = 1'b0;

        // cycle n: its input is sampled in phase 1, its transfers end at the next rising clk, and
        // u1, u2 and the bit are read a quarter period later
        for (int unsigned n = 0; n < total; n++) begin
            x = input_at(n);
            noise = (seed != 0 && noise_rms > 0.0) ? noise_rms * normal() : 0.0;
            @(posedge clk);
            #(PERIOD / 4);
            if (n >= settle) begin
                if (bits_fd != 0) $fwrite(bits_fd, "%0d", bit_out);
                sum_steps += step1 * step1;
                if ((u1 < 0.0 ? -u1 : u1) > peak_u1) peak_u1 = u1 < 0.0 ? -u1 : u1;
                if ((step1 < 0.0 ? -step1 : step1) > peak_step) peak_step = step1 < 0.0 ? -step1 : step1;
            end
            if (trace_fd != 0) $fwrite(trace_fd, "%0d %.15e %.15e %.15e %0d\n", n, x, u1, u2, bit_out);
        end

        if (bits_fd != 0) begin
            $fwrite(bits_fd, "\n");
            $fclose(bits_fd);
        end
        if (trace_fd != 0) $fclose(trace_fd);
        $display("cycles = %0d", cycles);
        $display("rms_step1 = %.6e", $sqrt(sum_steps / cycles));
        $display("peak_step1 = %.6e", peak_step);
        $display("peak_u1 = %.6e", peak_u1);
        $finish;
    end

endmodule
