// padripple_model: the regulator's response to VIN ripple and load current in real numbers.
// The amplifiers are linear sections about the operating point of the parameter file, stepped at
// STEP_NS in signal order, so vout is VOUT at that point plus the small-signal part. The error
// amplifier has up to four modes shared by its divider and VIN paths, the feed-forward path and the
// summing amplifier (whose gains follow the trim code) have one pole each, and the pass device's gm
// and gds follow its current, so that a load step from near zero sees the slow loop of light load.
module padripple_model #(
    parameter real STEP_NS = 0.1
) (
    input real vin,
    input real iload,
    input logic [3:0] trim,
    input logic ff_en,
    output real vout
);

  localparam int SCALARS = 17;
  localparam int TABLES = 6;
  localparam int MODES = 4;
  localparam int MODE_TABLES = 6;
  localparam int POINTS = 4;
  localparam int POINT_TABLES = 3;
  localparam int CODE_START = SCALARS;
  localparam int MODE_START = CODE_START + 16 * TABLES;
  localparam int POINT_START = MODE_START + MODES * MODE_TABLES;
  localparam int COUNT = POINT_START + POINTS * POINT_TABLES;
  localparam real DT = STEP_NS * 1e-9;

  string names[COUNT];
  real values[COUNT];
  bit seen[COUNT];

  // operating point, output network and pass device
  real vin_op, iload_op, vout_op, divider, r_divider, c_out, esr;
  real gm, gds, c_gate;

  // pass device at lower currents, then at the operating point
  real pass_current[POINTS + 1], pass_gm[POINTS + 1], pass_gds[POINTS + 1];

  // error amplifier modes: pole, and gains from vfb and from VIN, each complex
  real ea_hf, ea_supply_hf;
  real pole_re[MODES], pole_im[MODES], gain_re[MODES], gain_im[MODES], supply_re[MODES], supply_im[MODES];

  // feed-forward path, summing amplifier
  real ff_zero_tau, ff_tau, ff_dc, ff_hf;
  real sa_out_ohm, sa_tau;
  real sa_ea_dc[16], sa_ea_hf[16], sa_ff_dc[16], sa_ff_hf[16], sa_supply_dc[16], sa_supply_hf[16];

  // states, small-signal but for the pass device's current
  real mode_re[MODES], mode_im[MODES];
  real lead_state, ffo_state, pg_state, cap_state, pass;
  real ripple, load, vfb, ea_out, tap, ffo, pg, vout_ss, vsg, vsg_last, ripple_last, drive, gm_now, gds_now;
  real decay_re[MODES], decay_im[MODES];
  real lead_decay, ffo_decay, pg_decay, error_re, error_im;
  real gm_slope[POINTS], gds_slope[POINTS], current_now;

  function automatic string param_name(int index);
    if (index >= POINT_START)
      return $sformatf("%s_%0d", point_table((index - POINT_START) / POINTS), (index - POINT_START) % POINTS);
    if (index >= MODE_START)
      return $sformatf("%s_%0d", mode_table((index - MODE_START) / MODES), (index - MODE_START) % MODES);
    if (index >= CODE_START) return $sformatf("%s_%02d", table_name((index - CODE_START) / 16), (index - CODE_START) % 16);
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
      10: return "ea_hf";
      11: return "ea_supply_hf";
      12: return "ff_zero_tau";
      13: return "ff_tau";
      14: return "ff_dc";
      15: return "ff_hf";
      default: return "sa_out_ohm";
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

  function automatic string mode_table(int group);
    case (group)
      0: return "ea_pole_re";
      1: return "ea_pole_im";
      2: return "ea_gain_re";
      3: return "ea_gain_im";
      4: return "ea_supply_re";
      default: return "ea_supply_im";
    endcase
  endfunction

  function automatic string point_table(int group);
    case (group)
      0: return "pass_current";
      1: return "pass_gm";
      default: return "pass_gds";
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
    ea_hf = param("ea_hf");
    ea_supply_hf = param("ea_supply_hf");
    for (int mode = 0; mode < MODES; mode++) begin
      pole_re[mode] = param($sformatf("ea_pole_re_%0d", mode));
      pole_im[mode] = param($sformatf("ea_pole_im_%0d", mode));
      gain_re[mode] = param($sformatf("ea_gain_re_%0d", mode));
      gain_im[mode] = param($sformatf("ea_gain_im_%0d", mode));
      supply_re[mode] = param($sformatf("ea_supply_re_%0d", mode));
      supply_im[mode] = param($sformatf("ea_supply_im_%0d", mode));
      if (!(pole_re[mode] < 0.0)) $fatal(1, "padripple_model: error amplifier pole %0d is not in the left half-plane", mode);
    end
    for (int point = 0; point < POINTS; point++) begin
      pass_current[point] = param($sformatf("pass_current_%0d", point));
      pass_gm[point] = param($sformatf("pass_gm_%0d", point));
      pass_gds[point] = param($sformatf("pass_gds_%0d", point));
    end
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
    if (!(ff_zero_tau > 0.0 && ff_tau > 0.0 && sa_tau > 0.0 && c_out > 0.0 && r_divider > 0.0))
      $fatal(1, "padripple_model: time constants, c_out and r_divider must be positive");
    pass_current[POINTS] = iload_op + vout_op / r_divider;
    pass_gm[POINTS] = gm;
    pass_gds[POINTS] = gds;
    for (int point = 0; point <= POINTS; point++)
      if (!(pass_current[point] > 0.0 && pass_gm[point] > 0.0 && pass_gds[point] > 0.0
            && (point == 0 || pass_current[point] > pass_current[point - 1])))
        $fatal(1, "padripple_model: the pass device needs positive gm and gds at rising positive currents");

    // gm and gds follow a power of the current between tabled points
    for (int point = 0; point < POINTS; point++) begin
      gm_slope[point] = $ln(pass_gm[point + 1] / pass_gm[point]) / $ln(pass_current[point + 1] / pass_current[point]);
      gds_slope[point] = $ln(pass_gds[point + 1] / pass_gds[point]) / $ln(pass_current[point + 1] / pass_current[point]);
    end
  endtask

  // Each section y = (dc + hf s tau) / (1 + s tau) x is its high-frequency share plus one pole on the rest,
  // and the pole decays exactly over a step with its input held.
  function automatic real decay(real tau);
    return 1.0 - $exp(-DT / tau);
  endfunction

  // gm and gds at a current held within the table, each on the power law of the segment below it
  function automatic real gm_at(real current);
    for (int point = POINTS - 1; point > 0; point--)
      if (current >= pass_current[point])
        return pass_gm[point] * $exp(gm_slope[point] * $ln(current / pass_current[point]));
    return pass_gm[0] * $exp(gm_slope[0] * $ln(current / pass_current[0]));
  endfunction

  function automatic real gds_at(real current);
    for (int point = POINTS - 1; point > 0; point--)
      if (current >= pass_current[point])
        return pass_gds[point] * $exp(gds_slope[point] * $ln(current / pass_current[point]));
    return pass_gds[0] * $exp(gds_slope[0] * $ln(current / pass_current[0]));
  endfunction

  initial begin
    read_params();
    take_params();

    // A mode z' = p (z - g x) decays by exp(p DT) over a step, complex for a pair of poles
    for (int mode = 0; mode < MODES; mode++) begin
      decay_re[mode] = 1.0 - $exp(pole_re[mode] * DT) * $cos(pole_im[mode] * DT);
      decay_im[mode] = -$exp(pole_re[mode] * DT) * $sin(pole_im[mode] * DT);
      mode_re[mode] = 0.0;
      mode_im[mode] = 0.0;
    end
    lead_decay = decay(ff_zero_tau / 3.0);
    ffo_decay = decay(ff_tau);
    pg_decay = decay(sa_tau);
    lead_state = 0.0;
    ffo_state = 0.0;
    pg_state = 0.0;
    cap_state = 0.0;
    pass = 0.0;
    vsg_last = 0.0;
    ripple_last = 0.0;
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

      // error amplifier, from the divider and from VIN, on its modes; a pair's mode counts by its real part
      vfb = divider * vout_ss;
      ea_out = ea_hf * vfb + ea_supply_hf * ripple;
      for (int mode = 0; mode < MODES; mode++) begin
        error_re = gain_re[mode] * vfb + supply_re[mode] * ripple - mode_re[mode];
        error_im = gain_im[mode] * vfb + supply_im[mode] * ripple - mode_im[mode];
        mode_re[mode] += decay_re[mode] * error_re - decay_im[mode] * error_im;
        mode_im[mode] += decay_re[mode] * error_im + decay_im[mode] * error_re;
        ea_out += mode_re[mode];
      end

      // summing amplifier into the pass gate
      pg_state += pg_decay * ((sa_ea_dc[trim] - sa_ea_hf[trim]) * ea_out + (sa_ff_dc[trim] - sa_ff_hf[trim]) * ffo
                              + (sa_supply_dc[trim] - sa_supply_hf[trim]) * ripple - pg_state);
      pg = sa_ea_hf[trim] * ea_out + sa_ff_hf[trim] * ffo + sa_supply_hf[trim] * ripple + pg_state;

      // pass device: its current moves with gate and drain through gm and gds at that current
      current_now = pass_current[POINTS] + pass;
      if (current_now < pass_current[0]) current_now = pass_current[0];
      if (current_now > pass_current[POINTS]) current_now = pass_current[POINTS];
      gm_now = gm_at(current_now);
      gds_now = gds_at(current_now);
      vsg = ripple - pg;

      // drive is the device current were vout_ss zero, so that the ESR's share below stays implicit
      drive = pass + gm_now * (vsg - vsg_last) + gds_now * (ripple - ripple_last + vout_ss);
      vsg_last = vsg;
      ripple_last = ripple;

      // into the output capacitor, its ESR, the divider and the load
      vout_ss = (cap_state + esr * (drive - load)) / (1.0 + esr * (gds_now + 1.0 / r_divider));
      pass = drive - gds_now * vout_ss;
      cap_state += DT / c_out * (pass - vout_ss / r_divider - load);
      vout = vout_op + vout_ss;
    end
  end

endmodule
