// padripple_model: the regulator's small-signal response to VIN ripple and load current in real numbers.
// Every block is a first-order section about the operating point of the parameter file, stepped at
// STEP_NS in signal order, so vout is VOUT at that point plus the small-signal part. The blocks are
// the error amplifier with VIN's own path onto ea_out, the feed-forward path, the summing amplifier
// whose gains follow the trim code, the linearised pass device and the output capacitor with its ESR.
module padripple_model #(
    parameter real STEP_NS = 0.1
) (
    input real vin,
    input real iload,
    input logic [3:0] trim,
    input logic ff_en,
    output real vout
);

  localparam int SCALARS = 20;
  localparam int TABLES = 6;
  localparam int COUNT = SCALARS + 16 * TABLES;
  localparam real DT = STEP_NS * 1e-9;

  string names[COUNT];
  real values[COUNT];
  bit seen[COUNT];

  // operating point, output network and pass device
  real vin_op, iload_op, vout_op, divider, r_divider, c_out, esr;
  real gm, gds, c_gate;

  // error amplifier, feed-forward path, summing amplifier
  real ea_tau, ea_dc, ea_hf, ea_supply_dc, ea_supply_hf;
  real ff_zero_tau, ff_tau, ff_dc, ff_hf;
  real sa_out_ohm, sa_tau;
  real sa_ea_dc[16], sa_ea_hf[16], sa_ff_dc[16], sa_ff_hf[16], sa_supply_dc[16], sa_supply_hf[16];

  // states, small-signal
  real ea_state, lead_state, ffo_state, pg_state, cap_state;
  real ripple, load, vfb, ea_out, tap, ffo, pg, vout_ss, current;
  real ea_decay, lead_decay, ffo_decay, pg_decay;

  function automatic string param_name(int index);
    case (index)
      0: return "vin_op";
      1: return "iload_op";
      2: return "vout_op";
      3: return "divider";
      4: return "r_divider";
      5: return "c_out";
      6: return "esr";
      7: return "gm";
      8: return "gds";
      9: return "c_gate";
      10: return "ea_tau";
      11: return "ea_dc";
      12: return "ea_hf";
      13: return "ea_supply_dc";
      14: return "ea_supply_hf";
      15: return "ff_zero_tau";
      16: return "ff_tau";
      17: return "ff_dc";
      18: return "ff_hf";
      19: return "sa_out_ohm";
      default: return $sformatf("%s_%02d", table_name((index - SCALARS) / 16), (index - SCALARS) % 16);
    endcase
  endfunction

  function automatic string table_name(int group);
    case (group)
      0: return "sa_ea_dc";
      1: return "sa_ea_hf";
      2: return "sa_ff_dc";
      3: return "sa_ff_hf";
      4: return "sa_supply_dc";
      default: return "sa_supply_hf";
    endcase
  endfunction

  function automatic real param(string name);
    for (int index = 0; index < COUNT; index++) if (names[index] == name) return values[index];
    $fatal(1, "padripple_model: no parameter %s", name);
    return 0.0;
  endfunction

  // text before any '#'
  function automatic string uncommented(string line);
    for (int index = 0; index < line.len(); index++) if (line[index] == "#") return line.substr(0, index - 1);
    return line;
  endfunction

  function automatic bit space(byte character);
    return character == 8'h20 || character == 8'h09 || character == 8'h0a || character == 8'h0d;
  endfunction

  // Split text at blanks into its first two words, and count the words it holds.
  task automatic words(input string text, output int count, output string first, output string second);
    int start = 0;
    count = 0;
    first = "";
    second = "";
    for (int index = 0; index <= text.len(); index++) begin
      if (index == text.len() || space(text[index])) begin
        if (index > start) begin
          if (count == 0) first = text.substr(start, index - 1);
          if (count == 1) second = text.substr(start, index - 1);
          count++;
        end
        start = index + 1;
      end
    end
  endtask

  function automatic bit numeric(string text);
    if (text.len() == 0) return 1'b0;
    for (int index = 0; index < text.len(); index++)
      if (!((text[index] >= "0" && text[index] <= "9") || text[index] == "." || text[index] == "-" || text[index] == "+"
            || text[index] == "e" || text[index] == "E"))
        return 1'b0;
    return 1'b1;
  endfunction

  task automatic read_params();
    string path, line, text, name, number_text;
    real value;
    int file, count, number, found;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "padripple_model: no +model_params=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "padripple_model: cannot open %s", path);
    for (int index = 0; index < COUNT; index++) begin
      names[index] = param_name(index);
      seen[index] = 1'b0;
    end

    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      text = uncommented(line);
      words(text, count, name, number_text);
      if (count == 0) continue;
      if (count != 2 || !numeric(number_text) || $sscanf(number_text, "%f", value) != 1)
        $fatal(1, "padripple_model: %s:%0d: expected 'name value', got '%s'", path, number, text);
      found = -1;
      for (int index = 0; index < COUNT; index++) if (names[index] == name) found = index;
      if (found < 0) $fatal(1, "padripple_model: %s:%0d: unknown parameter %s", path, number, name);
      values[found] = value;
      seen[found] = 1'b1;
    end
    $fclose(file);
    for (int index = 0; index < COUNT; index++)
      if (!seen[index]) $fatal(1, "padripple_model: %s lacks %s", path, names[index]);
  endtask

  task automatic take_params();
    vin_op = param("vin_op");
    iload_op = param("iload_op");
    vout_op = param("vout_op");
    divider = param("divider");
    r_divider = param("r_divider");
    c_out = param("c_out");
    esr = param("esr");
    gm = param("gm");
    gds = param("gds");
    c_gate = param("c_gate");
    ea_tau = param("ea_tau");
    ea_dc = param("ea_dc");
    ea_hf = param("ea_hf");
    ea_supply_dc = param("ea_supply_dc");
    ea_supply_hf = param("ea_supply_hf");
    ff_zero_tau = param("ff_zero_tau");
    ff_tau = param("ff_tau");
    ff_dc = param("ff_dc");
    ff_hf = param("ff_hf");
    sa_out_ohm = param("sa_out_ohm");
    for (int code = 0; code < 16; code++) begin
      sa_ea_dc[code] = param($sformatf("sa_ea_dc_%02d", code));
      sa_ea_hf[code] = param($sformatf("sa_ea_hf_%02d", code));
      sa_ff_dc[code] = param($sformatf("sa_ff_dc_%02d", code));
      sa_ff_hf[code] = param($sformatf("sa_ff_hf_%02d", code));
      sa_supply_dc[code] = param($sformatf("sa_supply_dc_%02d", code));
      sa_supply_hf[code] = param($sformatf("sa_supply_hf_%02d", code));
    end
    sa_tau = sa_out_ohm * c_gate;
    if (!(ea_tau > 0.0 && ff_zero_tau > 0.0 && ff_tau > 0.0 && sa_tau > 0.0 && c_out > 0.0 && r_divider > 0.0))
      $fatal(1, "padripple_model: time constants, c_out and r_divider must be positive");
  endtask

  // Each section y = (dc + hf s tau) / (1 + s tau) x is its high-frequency share plus one pole on the rest,
  // and the pole decays exactly over a step with its input held.
  function automatic real decay(real tau);
    return 1.0 - $exp(-DT / tau);
  endfunction

  initial begin
    read_params();
    take_params();
    ea_decay = decay(ea_tau);
    lead_decay = decay(ff_zero_tau / 3.0);
    ffo_decay = decay(ff_tau);
    pg_decay = decay(sa_tau);
    ea_state = 0.0;
    lead_state = 0.0;
    ffo_state = 0.0;
    pg_state = 0.0;
    cap_state = 0.0;
    vout_ss = 0.0;
    vout = vout_op;

    forever begin
      #(STEP_NS);
      ripple = vin - vin_op;
      load = iload - iload_op;

      // feed-forward path: the tap passes VIN/3 at DC and all of VIN through its capacitor
      lead_state += lead_decay * (-2.0 / 3.0 * ripple - lead_state);
      tap = ripple + lead_state;
      ffo_state += ffo_decay * ((ff_dc - ff_hf) * tap - ffo_state);
      ffo = ff_en ? ff_hf * tap + ffo_state : 0.0;

      // error amplifier, from the divider and from VIN
      vfb = divider * vout_ss;
      ea_state += ea_decay * ((ea_dc - ea_hf) * vfb + (ea_supply_dc - ea_supply_hf) * ripple - ea_state);
      ea_out = ea_hf * vfb + ea_supply_hf * ripple + ea_state;

      // summing amplifier into the pass gate
      pg_state += pg_decay * ((sa_ea_dc[trim] - sa_ea_hf[trim]) * ea_out + (sa_ff_dc[trim] - sa_ff_hf[trim]) * ffo
                              + (sa_supply_dc[trim] - sa_supply_hf[trim]) * ripple - pg_state);
      pg = sa_ea_hf[trim] * ea_out + sa_ff_hf[trim] * ffo + sa_supply_hf[trim] * ripple + pg_state;

      // pass device into the output capacitor, its ESR, the divider and the load
      vout_ss = (cap_state + esr * (gm * (ripple - pg) + gds * ripple - load)) / (1.0 + esr * (gds + 1.0 / r_divider));
      current = gm * (ripple - pg) + gds * (ripple - vout_ss) - vout_ss / r_divider - load;
      cap_state += DT / c_out * current;
      vout = vout_op + vout_ss;
    end
  end

endmodule
