// Start-up search for the summing-gain trim code. Once start is seen, every code is
// put on trim in turn. For each code we skip SETTLE_SAMPLES sample pairs while the
// regulator and the detector settle, sum SAMPLES pairs of input and output ripple
// amplitude, and keep the code with the lowest ratio of output to input ripple. If the
// input sum of any code falls below the threshold, the power-on code is kept and
// fallback is raised.
module trim_search #(
    parameter int SETTLE_SAMPLES = 2,
    parameter int SAMPLES = 64,
    parameter int INPUT_THRESHOLD = 1600
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] vin_ripple,
    input  logic [11:0] vout_ripple,
    input  logic        sample_valid,
    output logic [3:0]  trim,
    output logic        done,
    output logic        fallback
);

    localparam int SUM_WIDTH = 12 + $clog2(SAMPLES);
    localparam int PRODUCT_WIDTH = 2 * SUM_WIDTH;
    localparam int DIFFERENCE_WIDTH = PRODUCT_WIDTH + 1;
    localparam int INDEX_WIDTH = $clog2(SUM_WIDTH);
    localparam int LONGEST_COUNT = (SETTLE_SAMPLES > SAMPLES) ? SETTLE_SAMPLES : SAMPLES;
    localparam int COUNT_WIDTH = $clog2(LONGEST_COUNT + 1);
    localparam logic [3:0] POWER_ON_CODE = 4'd8;
    localparam logic [3:0] LAST_CODE = 4'd15;
    localparam logic [COUNT_WIDTH-1:0] LAST_SETTLE = COUNT_WIDTH'(SETTLE_SAMPLES - 1);
    localparam logic [COUNT_WIDTH-1:0] LAST_SAMPLE = COUNT_WIDTH'(SAMPLES - 1);
    localparam logic [INDEX_WIDTH-1:0] TOP_BIT = INDEX_WIDTH'(SUM_WIDTH - 1);
    localparam logic [SUM_WIDTH-1:0] INPUT_FLOOR = SUM_WIDTH'(longint'(INPUT_THRESHOLD) * SAMPLES);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        SUM,
        MULTIPLY,
        DECIDE,
        FINISHED
    } state_t;

    state_t state;
    logic [COUNT_WIDTH-1:0] count;
    logic [INDEX_WIDTH-1:0] bit_index;
    logic [SUM_WIDTH-1:0] input_sum, output_sum;
    logic [SUM_WIDTH-1:0] best_input_sum, best_output_sum;
    logic [3:0] best_code;
    logic signed [DIFFERENCE_WIDTH-1:0] difference, difference_next;
    logic new_is_lower, keep_new, input_too_small;

    // bit-serial cross-multiplication
    // The difference output_sum * best_input_sum - best_output_sum * input_sum is built
    // one bit of the input sums at a time, from the top. It needs the full product
    // width plus a sign, or it wraps at production counts and the wrong code wins.
    always_comb begin
        difference_next = difference <<< 1;
        if (best_input_sum[bit_index]) begin
            difference_next = difference_next + DIFFERENCE_WIDTH'(output_sum);
        end
        if (input_sum[bit_index]) begin
            difference_next = difference_next - DIFFERENCE_WIDTH'(best_output_sum);
        end
    end

    assign new_is_lower = difference < 0;
    assign keep_new = (trim == 4'd0) || new_is_lower;
    assign input_too_small = input_sum < INPUT_FLOOR;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            trim <= POWER_ON_CODE;
            done <= 1'b0;
            fallback <= 1'b0;
            count <= '0;
            bit_index <= '0;
            input_sum <= '0;
            output_sum <= '0;
            best_input_sum <= '0;
            best_output_sum <= '0;
            best_code <= POWER_ON_CODE;
            difference <= '0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        trim <= 4'd0;
                        count <= '0;
                        state <= SETTLE;
                    end
                end

                SETTLE: begin
                    if (sample_valid) begin
                        if (count == LAST_SETTLE) begin
                            count <= '0;
                            input_sum <= '0;
                            output_sum <= '0;
                            state <= SUM;
                        end else begin
                            count <= count + 1'b1;
                        end
                    end
                end

                SUM: begin
                    if (sample_valid) begin
                        input_sum <= input_sum + SUM_WIDTH'(vin_ripple);
                        output_sum <= output_sum + SUM_WIDTH'(vout_ripple);
                        if (count == LAST_SAMPLE) begin
                            count <= '0;
                            bit_index <= TOP_BIT;
                            difference <= '0;
                            state <= MULTIPLY;
                        end else begin
                            count <= count + 1'b1;
                        end
                    end
                end

                MULTIPLY: begin
                    difference <= difference_next;
                    if (bit_index == '0) begin
                        state <= DECIDE;
                    end else begin
                        bit_index <= bit_index - 1'b1;
                    end
                end

                DECIDE: begin
                    if (input_too_small) begin
                        trim <= POWER_ON_CODE;
                        fallback <= 1'b1;
                        done <= 1'b1;
                        state <= FINISHED;
                    end else begin
                        if (keep_new) begin
                            best_code <= trim;
                            best_input_sum <= input_sum;
                            best_output_sum <= output_sum;
                        end
                        if (trim == LAST_CODE) begin
                            trim <= keep_new ? trim : best_code;
                            done <= 1'b1;
                            state <= FINISHED;
                        end else begin
                            trim <= trim + 1'b1;
                            state <= SETTLE;
                        end
                    end
                end

                FINISHED: ;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
