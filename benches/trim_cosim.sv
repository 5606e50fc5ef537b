// trim_search at reduced counts, for the whole-circuit run in ngspice
module trim_cosim #(
  parameter int SETTLE_SAMPLES = 3,
  parameter int SUM_SAMPLES = 2,
  parameter int INPUT_THRESHOLD = 1000
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        sample_valid,
  input  logic [11:0] vin_ripple,
  input  logic [11:0] vout_ripple,
  output logic [3:0]  trim,
  output logic        done,
  output logic        fallback
);

  trim_search #(
    .SETTLE_SAMPLES(SETTLE_SAMPLES),
    .SAMPLES(SUM_SAMPLES),
    .INPUT_THRESHOLD(INPUT_THRESHOLD)
  ) search (
    .clk, .rst_n, .start, .vin_ripple, .vout_ripple, .sample_valid, .trim, .done, .fallback
  );

endmodule
