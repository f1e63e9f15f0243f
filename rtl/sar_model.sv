// Real-number model of the converter: sampling, charge redistribution, comparator and clock loop around sar_logic.
`timescale 1ns / 1ps

module sar_model (
  input  logic       clks,
  input  logic       rst_n,
  input  logic [1:0] tm,
  input  logic [3:0] msb_in,
  input  logic [2:0] alpha,
  input  real        vinp,          // V
  input  real        vinn,          // V
  output logic [9:0] dout,
  output logic       valid,
  output logic       sath,
  output logic       satl,
  output logic       pred,
  output logic       forced
);

  // OBSERVABLES
  int  decisions = 0;               // RDY rising edges of the last finished conversion
  real held_code = 0.0;             // held differential input after the input scaling, in LSB, plus 512
  int  below_ground = 0;            // decisions with either top plate below 0 V
  real top_p = 0.0;                 // V
  real top_n = 0.0;                 // V

  // LOGIC
  logic       rdy = 1'b0;
  logic       cmp = 1'b0;
  logic       trk;
  logic [8:0] dp, dn;
  logic       ens;
  logic       long_settle;

  sar_logic logic_core (
    .clks(clks), .rst_n(rst_n), .tm(tm), .msb_in(msb_in), .alpha(alpha),
    .rdy(rdy), .cmp(cmp),
    .trk(trk), .dp(dp), .dn(dn), .ens(ens), .long_settle(long_settle),
    .dout(dout), .valid(valid), .sath(sath), .satl(satl), .pred(pred), .forced(forced)
  );

  // PARAMETER NAMES
  localparam int BITS = 9;
  localparam int SAMPLED_BIT = 6;   // the weight-64 bottom plates track the input
  localparam int W_P = 0;
  localparam int W_N = W_P + BITS;
  localparam int VREF = W_N + BITS;
  localparam int OFFSET = VREF + 1;
  localparam int NOISE = OFFSET + 3;
  localparam int KTC = NOISE + 3;
  localparam int HOLD = KTC + 1;
  localparam int T_FIRST = HOLD + 5;
  localparam int T_LEAD = T_FIRST + 1;
  localparam int T_HIGH = T_LEAD + 1;
  localparam int T_SHORT = T_HIGH + 1;
  localparam int T_LONG = T_SHORT + 1;
  localparam int COUNT = T_LONG + 1;

  string names [COUNT];
  real   value [COUNT];
  bit    given [COUNT];

  task automatic name_parameters();
    for (int i = 0; i < BITS; i++) begin
      names[W_P + i] = $sformatf("weight_p%0d", i);
      names[W_N + i] = $sformatf("weight_n%0d", i);
    end
    names[VREF] = "vref_v";
    names[OFFSET] = "offset_cm0_mv";
    names[OFFSET + 1] = "offset_cm25_mv";
    names[OFFSET + 2] = "offset_cm50_mv";
    names[NOISE] = "noise_cm0_mv";
    names[NOISE + 1] = "noise_cm25_mv";
    names[NOISE + 2] = "noise_cm50_mv";
    names[KTC] = "ktc_mv";
    names[HOLD] = "hold_step_v05_mv";
    names[HOLD + 1] = "hold_step_v25_mv";
    names[HOLD + 2] = "hold_step_v50_mv";
    names[HOLD + 3] = "hold_step_v75_mv";
    names[HOLD + 4] = "hold_step_v95_mv";
    names[T_FIRST] = "first_delay_ns";
    names[T_LEAD] = "rdy_lead_ns";
    names[T_HIGH] = "rdy_high_ns";
    names[T_SHORT] = "short_settle_ns";
    names[T_LONG] = "long_settle_ns";
  endtask

  function automatic int index_of(input string name);
    index_of = -1;
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name) index_of = i;
  endfunction

  // PARAMETER FILE
  task automatic read_parameters();
    string path, line, name, text, extra;
    logic [8*512-1:0] raw = '0;
    int    file, fields, index, number, cut;
    real   number_value;

    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "sar_model: +model_params=FILE is missing");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sar_model: %s cannot be read", path);

    number = 0;
    // Icarus 12 reads a line into a vector only.
    while ($fgets(raw, file) > 0) begin
      line = string'(raw);
      raw = '0;
      number++;
      cut = line.len();
      for (int i = line.len() - 1; i >= 0; i--)
        if (line[i] == "#") cut = i;
      line = line.substr(0, cut - 1);
      name = "";
      text = "";
      extra = "";
      // The fields are counted here, because $sscanf in Verilator returns -1 when a line ends early.
      void'($sscanf(line, "%s %s %s", name, text, extra));
      fields = int'(name != "") + int'(text != "") + int'(extra != "");
      if (name != "") begin
        if (fields != 2) $fatal(1, "sar_model: %s:%0d: expected 'name value'", path, number);
        index = index_of(name);
        if (index < 0) $fatal(1, "sar_model: %s:%0d: unknown parameter %s", path, number, name);
        if (given[index]) $fatal(1, "sar_model: %s:%0d: %s given twice", path, number, name);
        if (!is_number(text)) $fatal(1, "sar_model: %s:%0d: %s is not a number", path, number, text);
        void'($sscanf(text, "%f", number_value));
        value[index] = number_value;
        given[index] = 1'b1;
      end
    end
    $fclose(file);

    for (int i = 0; i < COUNT; i++)
      if (!given[i]) $fatal(1, "sar_model: %s: parameter %s is missing", path, names[i]);
  endtask

  function automatic bit is_number(input string text);
    bit digits = 1'b0;
    bit exponent = 1'b0;
    is_number = 1'b1;
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] >= "0" && text[i] <= "9") digits = 1'b1;
      else if ((text[i] == "e" || text[i] == "E") && digits && !exponent) exponent = 1'b1;
      else if ((text[i] == "+" || text[i] == "-") && (i == 0 || text[i - 1] == "e" || text[i - 1] == "E")) ;
      else if (text[i] == "." && !exponent) ;
      else is_number = 1'b0;
    end
    if (!digits) is_number = 1'b0;
  endfunction

  // NOISE SOURCE
  // splitmix64 and Box-Muller, so that a seed gives the same draws in Icarus and Verilator.
  longint unsigned state;
  bit noise_on = 1'b0;

  function automatic real uniform();
    longint unsigned mixed;
    state = state + 64'h9E3779B97F4A7C15;
    mixed = state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    mixed = mixed ^ (mixed >> 31);
    uniform = (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    gauss = $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  initial begin
    int seed, noise;
    name_parameters();
    read_parameters();
    seed = 1;
    noise = 0;
    void'($value$plusargs("model_seed=%d", seed));
    void'($value$plusargs("model_noise=%d", noise));
    if (noise != 0 && noise != 1) $fatal(1, "sar_model: +model_noise must be 0 or 1");
    noise_on = noise == 1;
    state = longint'(seed);
  end

  // CHARGE REDISTRIBUTION
  real held_p = 0.0;
  real held_n = 0.0;
  real lsb = 1.0;

  function automatic real plate(input real held, input int first, input logic [8:0] grounded, input logic enabled);
    real vref = value[VREF];
    plate = held;
    if (enabled) plate = plate + value[first + SAMPLED_BIT] * (vref - held);
    for (int i = 0; i < BITS; i++)
      if (grounded[i]) plate = plate - value[first + i] * vref;
  endfunction

  always @(held_p, held_n, dp, dn, ens) begin
    top_p = plate(held_p, W_P, dp, ens);
    top_n = plate(held_n, W_N, dn, ens);
  end

  // The switches add a step as they open that follows the plate level. It is interpolated between 0.05, 0.25,
  // 0.5, 0.75 and 0.95 V and held constant outside.
  function automatic real hold_level(input int index);
    case (index)
      0: return 0.05;
      1: return 0.25;
      2: return 0.5;
      3: return 0.75;
      default: return 0.95;
    endcase
  endfunction

  function automatic real hold_step(input real level);
    real low, high;
    if (level <= hold_level(0)) return 1e-3 * value[HOLD];
    for (int i = 0; i < 4; i++) begin
      low = hold_level(i);
      high = hold_level(i + 1);
      if (level < high)
        return 1e-3 * (value[HOLD + i] + (level - low) / (high - low) * (value[HOLD + i + 1] - value[HOLD + i]));
    end
    return 1e-3 * value[HOLD + 4];
  endfunction

  task automatic sample();
    real scaled_p, scaled_n, weight_sum;
    held_p = vinp + hold_step(vinp);
    held_n = vinn + hold_step(vinn);
    if (noise_on) begin
      held_p = held_p + 1e-3 * value[KTC] * gauss();
      held_n = held_n + 1e-3 * value[KTC] * gauss();
    end
    weight_sum = 0.0;
    for (int i = 0; i < BITS; i++) weight_sum = weight_sum + value[W_P + i] + value[W_N + i];
    lsb = value[VREF] * weight_sum / 2.0 / 511.0;
    scaled_p = held_p + value[W_P + SAMPLED_BIT] * (value[VREF] - held_p);
    scaled_n = held_n + value[W_N + SAMPLED_BIT] * (value[VREF] - held_n);
    held_code = (scaled_p - scaled_n) / lsb + 512.0;
  endtask

  // COMPARATOR
  // Offset and noise follow the deciding common mode between 0, 0.25 and 0.5 V, and hold outside.
  function automatic real over_common_mode(input int first, input real common_mode);
    real position;
    int  low;
    position = common_mode / 0.25;
    if (position <= 0.0) return value[first];
    if (position >= 2.0) return value[first + 2];
    low = position >= 1.0 ? 1 : 0;
    return value[first + low] + (position - low) * (value[first + low + 1] - value[first + low]);
  endfunction

  bit warned = 1'b0;

  task automatic decide();
    real common_mode, threshold;
    top_p = plate(held_p, W_P, dp, ens);
    top_n = plate(held_n, W_N, dn, ens);
    common_mode = (top_p + top_n) / 2.0;
    threshold = 1e-3 * over_common_mode(OFFSET, common_mode);
    if (noise_on) threshold = threshold - 1e-3 * over_common_mode(NOISE, common_mode) * gauss();
    cmp = top_p - top_n > threshold;
    if (top_p < 0.0 || top_n < 0.0) begin
      below_ground++;
      if (!warned) $error("sar_model: top plate below ground (P %.4f V, N %.4f V)", top_p, top_n);
      warned = 1'b1;
    end
  endtask

  // CLOCK GENERATOR LOOP
  int count = 0;

  // The delays come from the parameter file, so Verilator cannot see that they are never zero.
  /* verilator lint_off ZERODLY */
  initial begin
    forever begin
      @(negedge trk);
      sample();
      count = 0;
      #(value[T_FIRST]);
      while (!trk) begin
        decide();
        #(value[T_LEAD]);
        count++;
        rdy = 1'b1;
        #(value[T_HIGH]);
        rdy = 1'b0;
        cmp = 1'b0;
        if (!trk) #(long_settle ? value[T_LONG] : value[T_SHORT]);
      end
    end
  end

  /* verilator lint_on ZERODLY */

  always @(posedge valid) decisions = count;

endmodule
