// Model bench testbench: a sine on vin or a load step, with samples written as 't vin t vout'.
// The model starts at its 10 mA operating point, so a step run first holds the low load for
// settle_us and writes its record from there, with time counted from that point.
/* verilator lint_off DECLFILENAME */
module TB;
  /* verilator lint_on DECLFILENAME */

  localparam real STEP_NS = 0.1;
  localparam real PI = 3.14159265358979;

  // load step as in the step bench: 0.1 to 10 mA in 1 us at 20 us
  localparam real STEP_LOW = 0.1e-3;
  localparam real STEP_HIGH = 10e-3;
  localparam real STEP_START_NS = 20000.0;
  localparam real STEP_EDGE_NS = 1000.0;
  localparam real STEP_END_NS = 60000.0;
  localparam real STEP_SAMPLE_NS = 10.0;

  real vin, iload, vout;
  logic [3:0] trim;
  logic ff_en;

  padripple_model #(.STEP_NS(STEP_NS)) dut (.vin(vin), .iload(iload), .trim(trim), .ff_en(ff_en), .vout(vout));

  string mode, out;
  int code, enable, periods, file;
  real freq, amplitude, settle_us, vin_op, iload_op;
  real now_ns, start_ns, stop_ns, sample_ns, next_ns, origin_ns;

  function automatic real step_load(real at_ns);
    if (at_ns < STEP_START_NS) return STEP_LOW;
    if (at_ns < STEP_START_NS + STEP_EDGE_NS) return STEP_LOW + (STEP_HIGH - STEP_LOW) * (at_ns - STEP_START_NS) / STEP_EDGE_NS;
    return STEP_HIGH;
  endfunction

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "TB: no +mode=sine|step");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "TB: no +out=PATH");
    if (!$value$plusargs("code=%d", code) || code < 0 || code > 15) $fatal(1, "TB: +code must be 0 to 15");
    if (!$value$plusargs("ff_en=%d", enable)) enable = 1;
    if (!$value$plusargs("freq=%f", freq)) freq = 1e6;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 10e-3;
    if (!$value$plusargs("settle_us=%f", settle_us)) settle_us = 20.0;
    if (!$value$plusargs("periods=%d", periods)) periods = 10;
    if (!(freq > 0.0 && periods > 0 && settle_us >= 0.0)) $fatal(1, "TB: freq, periods and settle_us out of range");
    trim = code[3:0];
    ff_en = enable != 0;

    // Inputs move half a step after the model reads them, so the order of the two processes never matters.
    #(STEP_NS / 2.0);
    vin_op = dut.vin_op;
    iload_op = dut.iload_op;
    if (mode == "sine") begin
      origin_ns = 0.0;
      start_ns = settle_us * 1e3;
      stop_ns = start_ns + periods * 1e9 / freq;
      sample_ns = 1e9 / freq / 500.0;
      if (sample_ns < STEP_NS) sample_ns = STEP_NS;
    end else if (mode == "step") begin
      origin_ns = settle_us * 1e3;
      start_ns = origin_ns;
      stop_ns = origin_ns + STEP_END_NS;
      sample_ns = STEP_SAMPLE_NS;
    end else begin
      $fatal(1, "TB: unknown mode %s", mode);
    end

    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "TB: cannot write %s", out);
    next_ns = start_ns;
    forever begin
      now_ns = $realtime;
      if (mode == "sine") begin
        vin = vin_op + amplitude * $sin(2.0 * PI * freq * now_ns * 1e-9);
        iload = iload_op;
      end else begin
        vin = vin_op;
        iload = step_load(now_ns - origin_ns);
      end
      if (now_ns >= next_ns - STEP_NS / 4.0) begin
        $fwrite(file, "%.9e %.15e %.9e %.15e\n", (now_ns - origin_ns) * 1e-9, vin, (now_ns - origin_ns) * 1e-9, vout);
        next_ns += sample_ns;
      end
      if (now_ns > stop_ns + STEP_NS / 2.0) break;
      #(STEP_NS);
    end
    $fclose(file);
    $finish;
  end

endmodule
