// Self-checking testbench of trim_search around padripple_model
module tb_trim_search;

    // output noise density at 1 MHz, tt, 10 mA, code 8, from .noise on the extracted core
    localparam real OUTPUT_NOISE = 92e-9;

    // synchronous detector outside the IP
    localparam real RIPPLE_HZ = 1e6;
    localparam real WINDOW_S = 128e-6;
    localparam real VIN_LSB = 25e-6;
    localparam real VOUT_LSB = 0.25e-6;
    localparam real TEST_RIPPLE = 60e-3;
    localparam int FULL_SCALE = 4095;

    // production counts, the defaults of trim_search
    localparam int SETTLE_SAMPLES = 2;
    localparam int SAMPLES = 64;
    localparam int INPUT_THRESHOLD = 1600;
    localparam int SAMPLE_GAP = 3;
    localparam int STROBE_LIMIT = 16 * (SETTLE_SAMPLES + SAMPLES + 16) + 64;
    localparam real CLOCK_NS = 31.25;

    localparam real PI = 3.14159265358979;
    localparam real NOISE_ALLOWANCE_DB = 0.5;

    logic clk;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic [11:0] vin_ripple = '0;
    logic [11:0] vout_ripple = '0;
    logic sample_valid = 1'b0;
    logic [3:0] trim;
    logic done, fallback;

    trim_search dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .vin_ripple(vin_ripple),
        .vout_ripple(vout_ripple),
        .sample_valid(sample_valid),
        .trim(trim),
        .done(done),
        .fallback(fallback)
    );

    initial clk = 1'b0;
    always #(CLOCK_NS / 2.0) clk = ~clk;

    int failures = 0;

    // ripple transfer of the model at each code, from tb_model_transfer
    real model_transfer [16];
    int model_best;

    task automatic read_transfers();
        string path;
        int file, code, count;
        real transfer;
        if (!$value$plusargs("transfer_file=%s", path)) $fatal(1, "no +transfer_file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot read %s", path);
        for (int line = 0; line < 16; line++) begin
            count = $fscanf(file, "%d %f", code, transfer);
            if (count != 2 || code != line || !(transfer > 0.0)) $fatal(1, "%s: bad line %0d", path, line);
            model_transfer[code] = transfer;
        end
        $fclose(file);
        model_best = 0;
        for (int code = 1; code < 16; code++) begin
            if (model_transfer[code] < model_transfer[model_best]) model_best = code;
        end
        $display("model best code %0d, %.2f dB", model_best, -20.0 * $log10(model_transfer[model_best]));
    endtask

    // seeded noise
    longint unsigned noise_state;

    function automatic real uniform();
        noise_state ^= noise_state << 13;
        noise_state ^= noise_state >> 7;
        noise_state ^= noise_state << 17;
        return (real'(noise_state >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * PI * uniform());
    endfunction

    function automatic int word(input real amplitude, input real lsb);
        real counts;
        counts = amplitude / lsb;
        if (counts >= real'(FULL_SCALE)) return FULL_SCALE;
        return int'(counts);
    endfunction

    // what the detector reads for each code in the case at hand
    real case_transfer [16];
    real case_amplitude [16];
    int input_words [16];
    int output_words [16];
    bit noisy;

    function automatic void words_from_schedule();
        for (int code = 0; code < 16; code++) begin
            input_words[code] = word(case_amplitude[code], VIN_LSB);
            output_words[code] = word(case_amplitude[code] * case_transfer[code], VOUT_LSB);
        end
    endfunction

    // One window ends at each strobe. Its words belong to the code that was on trim
    // when the window began, so the first window after a code change is stale.
    // Inputs change on the falling edge only, because Verilator lets a value driven
    // right after a rising edge reach logic clocked on that same edge.
    int window_code;

    task automatic strobe();
        real sigma, in_phase, quadrature;
        sigma = OUTPUT_NOISE / $sqrt(WINDOW_S);
        repeat (SAMPLE_GAP - 1) @(negedge clk);
        if (noisy) begin
            in_phase = case_amplitude[window_code] + sigma * gaussian();
            quadrature = sigma * gaussian();
            vin_ripple = 12'(word($sqrt(in_phase * in_phase + quadrature * quadrature), VIN_LSB));
            in_phase = case_amplitude[window_code] * case_transfer[window_code] + sigma * gaussian();
            quadrature = sigma * gaussian();
            vout_ripple = 12'(word($sqrt(in_phase * in_phase + quadrature * quadrature), VOUT_LSB));
        end else begin
            vin_ripple = 12'(input_words[window_code]);
            vout_ripple = 12'(output_words[window_code]);
        end
        sample_valid = 1'b1;
        @(negedge clk);
        sample_valid = 1'b0;
        window_code = int'(trim);
    endtask

    task automatic apply_reset();
        start = 1'b0;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
    endtask

    // Runs one search from reset and checks the code order on the way.
    bit finished;

    task automatic run_search(input string name, input bit from_reset = 1'b1);
        int last_code, strobes;
        bit stepped_wrong;
        if (from_reset) apply_reset();
        window_code = int'(trim);
        start = 1'b1;
        last_code = -1;
        strobes = 0;
        stepped_wrong = 1'b0;
        finished = 1'b0;
        while (!done && strobes < STROBE_LIMIT) begin
            strobe();
            strobes++;
            if (!done && int'(trim) != last_code) begin
                if (int'(trim) != last_code + 1) stepped_wrong = 1'b1;
                last_code = int'(trim);
            end
            if (!done && fallback) stepped_wrong = 1'b1;
        end
        finished = done;
        if (!finished) begin
            $display("case %s: no done after %0d strobes: FAIL", name, strobes);
            failures++;
        end
        if (stepped_wrong) begin
            $display("case %s: codes not stepped 0 to 15 in order: FAIL", name);
            failures++;
        end
    endtask

    task automatic check_result(input string name, input int code, input bit fell_back);
        int held;
        held = int'(trim);
        repeat (8) strobe();
        if (!finished || int'(trim) != code || fallback !== fell_back || done !== 1'b1 || int'(trim) != held) begin
            $display("case %s: trim %0d fallback %0d done %0d, expected trim %0d fallback %0d: FAIL",
                     name, trim, fallback, done, code, fell_back);
            failures++;
        end else begin
            $display("case %s: trim %0d fallback %0d: pass", name, trim, fallback);
        end
    endtask

    // the search done by hand on constant words
    bit expected_fallback;

    function automatic int expected_code();
        int best;
        best = 0;
        expected_fallback = 1'b0;
        for (int code = 0; code < 16; code++) begin
            if (input_words[code] < INPUT_THRESHOLD) begin
                expected_fallback = 1'b1;
                return 8;
            end
            if (code == 0 || longint'(output_words[code]) * input_words[best]
                                 < longint'(output_words[best]) * input_words[code]) best = code;
        end
        return best;
    endfunction

    function automatic int lowest_output();
        int best;
        best = 0;
        for (int code = 1; code < 16; code++) begin
            if (output_words[code] < output_words[best]) best = code;
        end
        return best;
    endfunction

    // cases
    task automatic case_words(input string name);
        int code;
        noisy = 1'b0;
        code = expected_code();
        run_search(name);
        check_result(name, code, expected_fallback);
    endtask

    task automatic case_schedule(input string name, input bit separates);
        int code;
        words_from_schedule();
        noisy = 1'b0;
        code = expected_code();
        if (separates && lowest_output() == code) begin
            $display("case %s: the lowest output ripple is at the best ratio, so the case tests nothing: FAIL", name);
            failures++;
        end
        if (lowest_output() != code) begin
            $display("case %s: the output ripple alone would pick code %0d", name, lowest_output());
        end
        run_search(name);
        check_result(name, code, expected_fallback);
    endtask

    task automatic case_noise(input string name, input longint unsigned seed);
        real loss_db;
        int best;
        noisy = 1'b1;
        noise_state = seed;
        best = 0;
        for (int code = 1; code < 16; code++) begin
            if (case_transfer[code] < case_transfer[best]) best = code;
        end
        run_search(name);
        loss_db = 20.0 * $log10(case_transfer[trim] / case_transfer[best]);
        if (!finished || fallback || loss_db > NOISE_ALLOWANCE_DB) begin
            $display("case %s: trim %0d, best %0d, %.2f dB from the best: FAIL", name, trim, best, loss_db);
            failures++;
        end else begin
            $display("case %s: trim %0d, best %0d, %.2f dB from the best: pass", name, trim, best, loss_db);
        end
    endtask

    task automatic steady(input real amplitude);
        for (int code = 0; code < 16; code++) begin
            case_transfer[code] = model_transfer[code];
            case_amplitude[code] = amplitude;
        end
    endtask

    // a flat curve like the schematic core's, best at code 6 with 10.5 uV at 10 mV and neighbours 0.25 uV above
    task automatic flat_curve();
        real centre, slope;
        centre = 1.05e-3;
        slope = $sqrt(1.075e-3 * 1.075e-3 - centre * centre);
        for (int code = 0; code < 16; code++) begin
            case_transfer[code] = $sqrt(centre * centre + slope * slope * (code - 6) * (code - 6));
        end
    endtask

    task automatic fixed_words(input int in_word, input int out_word);
        noisy = 1'b0;
        for (int code = 0; code < 16; code++) begin
            input_words[code] = in_word;
            output_words[code] = out_word;
        end
    endtask

    task automatic case_reset_mid_search();
        int code;
        bit wrong;
        steady(TEST_RIPPLE);
        words_from_schedule();
        noisy = 1'b0;
        apply_reset();
        window_code = int'(trim);
        start = 1'b1;
        while (int'(trim) < 5 && !done) strobe();
        repeat (SETTLE_SAMPLES + 2) strobe();

        // drop the reset between clock edges, with samples still coming
        @(posedge clk);
        #(CLOCK_NS / 3.0);
        rst_n = 1'b0;
        start = 1'b0;
        #1;
        wrong = (trim !== 4'd8 || done !== 1'b0 || fallback !== 1'b0);
        repeat (4) strobe();
        wrong |= (trim !== 4'd8 || done !== 1'b0 || fallback !== 1'b0);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) strobe();
        wrong |= (trim !== 4'd8 || done !== 1'b0 || fallback !== 1'b0);
        if (wrong) begin
            $display("case reset_mid_search: trim %0d done %0d fallback %0d in or after reset: FAIL", trim, done, fallback);
            failures++;
        end else begin
            $display("case reset_mid_search: code 8, idle after reset: pass");
        end

        code = expected_code();
        run_search("search_after_reset", 1'b0);
        check_result("search_after_reset", code, expected_fallback);
    endtask

    initial begin
        int code;

        if (dut.SETTLE_SAMPLES != SETTLE_SAMPLES || dut.SAMPLES != SAMPLES || dut.INPUT_THRESHOLD != INPUT_THRESHOLD) begin
            $fatal(1, "the testbench's counts differ from the defaults of trim_search");
        end
        read_transfers();

        // steady ripple
        steady(TEST_RIPPLE);
        words_from_schedule();
        code = expected_code();
        if (code != model_best) begin
            $display("case steady_exact: detector words rank code %0d best, model %0d: FAIL", code, model_best);
            failures++;
        end
        case_schedule("steady_exact", 1'b0);
        for (int seed = 1; seed <= 3; seed++) begin
            steady(TEST_RIPPLE);
            case_noise($sformatf("steady_noise_seed%0d", seed), longint'(seed) * 64'h9e3779b97f4a7c15);
        end

        // input ripple that changes from code to code
        steady(TEST_RIPPLE);
        for (int code = 0; code < 16; code++) case_amplitude[code] = 45e-3 * (1.0 + 0.03 * code);
        case_schedule("model_rising_3pct", 1'b0);
        steady(TEST_RIPPLE);
        for (int code = 0; code < 16; code++) case_amplitude[code] = 45e-3;
        case_amplitude[model_best] = 100e-3;
        case_schedule("model_best_largest", 1'b0);
        steady(TEST_RIPPLE);
        for (int code = 0; code < 16; code++) case_amplitude[code] = (code % 2 == 1) ? 100e-3 : 60e-3;
        case_noise("model_alternating_noise_seed1", 64'h0123456789abcdef);

        flat_curve();
        for (int code = 0; code < 16; code++) case_amplitude[code] = 50e-3 * (1.0 + 0.04 * code);
        case_schedule("flat_rising_4pct", 1'b1);
        flat_curve();
        for (int code = 0; code < 16; code++) case_amplitude[code] = 60e-3;
        case_amplitude[6] = 100e-3;
        case_schedule("flat_best_largest", 1'b1);
        flat_curve();
        for (int code = 0; code < 16; code++) case_amplitude[code] = 100e-3 * (1.0 - 0.03 * code);
        case_schedule("flat_falling_3pct", 1'b1);

        // input ripple too small at one code
        steady(TEST_RIPPLE);
        case_amplitude[0] = 30e-3;
        case_schedule("small_first", 1'b0);
        steady(TEST_RIPPLE);
        case_amplitude[7] = 30e-3;
        case_schedule("small_middle", 1'b0);
        steady(TEST_RIPPLE);
        case_amplitude[0] = 0.0;
        case_schedule("none_first", 1'b0);
        steady(TEST_RIPPLE);
        case_amplitude[9] = 0.0;
        case_schedule("none_middle", 1'b0);
        steady(TEST_RIPPLE);
        case_amplitude[15] = 0.0;
        case_schedule("none_last", 1'b0);
        fixed_words(INPUT_THRESHOLD, 200);
        output_words[4] = 100;
        case_words("threshold_exactly");
        input_words[12] = INPUT_THRESHOLD - 1;
        case_words("threshold_one_below");

        // equal ratios, the earlier code wins
        fixed_words(3000, 600);
        input_words[3] = 4000;
        output_words[3] = 200;
        input_words[9] = 2000;
        output_words[9] = 100;
        case_words("equal_ratio_larger_first");
        fixed_words(3000, 600);
        input_words[3] = 2000;
        output_words[3] = 100;
        input_words[9] = 4000;
        output_words[9] = 200;
        case_words("equal_ratio_smaller_first");
        fixed_words(3000, 600);
        input_words[0] = 2000;
        output_words[0] = 100;
        input_words[15] = 4000;
        output_words[15] = 200;
        case_words("equal_ratio_first_and_last");

        // widths at production counts
        fixed_words(FULL_SCALE, FULL_SCALE);
        case_words("all_ones");
        fixed_words(FULL_SCALE, FULL_SCALE);
        output_words[11] = FULL_SCALE - 1;
        case_words("all_ones_output_one_less");
        fixed_words(FULL_SCALE - 1, FULL_SCALE);
        input_words[13] = FULL_SCALE;
        case_words("all_ones_input_one_more");
        fixed_words(FULL_SCALE, FULL_SCALE);
        output_words[15] = FULL_SCALE - 1;
        case_words("all_ones_last_code");

        case_reset_mid_search();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
