// Ripple transfer of padripple_model at every trim code, written for tb_trim_search
module tb_model_transfer;

    localparam real RIPPLE_HZ = 1e6;
    localparam real TEST_RIPPLE = 60e-3;
    localparam real VIN_DC = 1.8;
    localparam real LOAD_A = 10e-3;
    localparam real STEP_NS = 0.1;
    localparam int STEPS_PER_POINT = 10;
    localparam int SETTLE_PERIODS = 4;
    localparam int MEASURE_PERIODS = 4;
    localparam real PI = 3.14159265358979;

    // one model for each code
    real vin = VIN_DC;
    real iload = LOAD_A;
    real vout [16];

    for (genvar index = 0; index < 16; index++) begin : models
        padripple_model model (
            .vin(vin),
            .iload(iload),
            .trim(4'(index)),
            .ff_en(1'b1),
            .vout(vout[index])
        );
    end

    real omega, t, phase_sin, phase_cos, slope, half_ns;
    real vin_sin, vin_cos, vin_amplitude, out_amplitude, transfer;
    real out_sin [16];
    real out_cos [16];
    real first_half [16];
    real second_half [16];
    int steps_per_period, first_step, last_step, points, point, file;
    string path;

    initial begin
        if (!$value$plusargs("transfer_file=%s", path)) $fatal(1, "no +transfer_file");
        omega = 2.0 * PI * RIPPLE_HZ * 1e-9;
        steps_per_period = int'(1e9 / RIPPLE_HZ / STEP_NS);
        first_step = SETTLE_PERIODS * steps_per_period;
        last_step = (SETTLE_PERIODS + MEASURE_PERIODS) * steps_per_period;
        points = MEASURE_PERIODS * steps_per_period / STEPS_PER_POINT;
        vin_sin = 0.0;
        vin_cos = 0.0;
        for (int code = 0; code < 16; code++) begin
            out_sin[code] = 0.0;
            out_cos[code] = 0.0;
            first_half[code] = 0.0;
            second_half[code] = 0.0;
        end

        // ripple on VIN, Fourier sums over whole periods once settled
        point = 0;
        for (int step = 0; step < last_step; step++) begin
            t = real'(step) * STEP_NS;
            vin = VIN_DC + TEST_RIPPLE * $sin(omega * t);
            #(STEP_NS);
            if (step >= first_step && (step - first_step) % STEPS_PER_POINT == 0) begin
                phase_sin = $sin(omega * t);
                phase_cos = $cos(omega * t);
                vin_sin += (vin - VIN_DC) * phase_sin;
                vin_cos += (vin - VIN_DC) * phase_cos;
                for (int code = 0; code < 16; code++) begin
                    out_sin[code] += vout[code] * phase_sin;
                    out_cos[code] += vout[code] * phase_cos;
                    if (point < points / 2) first_half[code] += vout[code];
                    else second_half[code] += vout[code];
                end
                point++;
            end
        end

        // A drift of VOUT across the window leaks into the sine term as -2 slope / omega,
        // so the slope found from the two halves is added back.
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        half_ns = real'(MEASURE_PERIODS) * 1e9 / RIPPLE_HZ / 2.0;
        vin_amplitude = 2.0 / points * $sqrt(vin_sin * vin_sin + vin_cos * vin_cos);
        for (int code = 0; code < 16; code++) begin
            slope = (second_half[code] - first_half[code]) / (points / 2) / half_ns;
            out_sin[code] = 2.0 / points * out_sin[code] + 2.0 * slope / omega;
            out_cos[code] = 2.0 / points * out_cos[code];
            out_amplitude = $sqrt(out_sin[code] * out_sin[code] + out_cos[code] * out_cos[code]);
            transfer = out_amplitude / vin_amplitude;
            if (!(transfer > 0.0 && transfer < 1.0)) $fatal(1, "code %0d: transfer %g out of range", code, transfer);
            $fdisplay(file, "%0d %.9e", code, transfer);
            $display("model code %0d: rejection %.2f dB, drift %.3g V/s", code,
                     -20.0 * $log10(transfer), slope * 1e9);
        end
        $fclose(file);
        $finish;
    end

endmodule
