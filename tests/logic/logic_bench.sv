`timescale 1ns/1ps

module logic_bench;

  localparam real LSB_V = 2.0 / 1024.0;
  localparam real INPUT_SCALE = 15.0 / 16.0;
  localparam real PERIOD_NS = 1000.0;
  localparam real SETUP_NS = 20.0;
  localparam int RDY_LIMIT = 64;           // RDY edges in one period before the run is declared hung
  localparam int SHOWN_LIMIT = 60;         // failures printed in full

  // With the 15/16 input scaling, inputs of 0 to 1.0 V reach the held codes 32 to 991 only.
  localparam int LOWEST_CODE = 32;
  localparam int HIGHEST_CODE = 991;

  // PINS
  logic       clks = 1'b0;
  logic       rst_n;
  logic [1:0] tm = 2'b01;
  logic [3:0] msb_in = 4'd0;
  logic [2:0] alpha = 3'd0;
  real        vinp = 0.5;
  real        vinn = 0.5;
  logic [9:0] dout;
  logic       valid, sath, satl, pred, forced;

  sar_model model (
    .clks, .rst_n, .tm, .msb_in, .alpha, .vinp, .vinn,
    .dout, .valid, .sath, .satl, .pred, .forced
  );

  // EVENT COUNTS
  int valid_rises = 0;
  int rdy_rises = 0;
  realtime valid_time = -1.0;

  always @(posedge valid) begin
    valid_rises++;
    valid_time = $realtime;
  end

  real lowest_plate = 1.0;

  always @(posedge model.rdy) begin
    if (model.top_p < lowest_plate) lowest_plate = model.top_p;
    if (model.top_n < lowest_plate) lowest_plate = model.top_n;
    rdy_rises++;
    if (rdy_rises > RDY_LIMIT) $fatal(1, "RDY rose %0d times in one period at %0.0f ns", rdy_rises, $realtime);
  end

  // DOUT and the flags may move only together with a rising VALID, apart from reset.
  always @(dout or sath or satl or pred or forced) begin
    if (rst_n === 1'b1) begin
      #0.001;
      if (valid !== 1'b1 || $realtime - valid_time > 0.0015) fail("outputs changed without a rising VALID");
    end
  end

  // FAILURE ACCOUNTING
  int    failures = 0;
  int    group_failures = 0;
  int    group_samples = 0;
  int    sample_index = 0;
  string group_name = "start";

  task automatic fail(input string what);
    failures++;
    group_failures++;
    if (failures <= SHOWN_LIMIT)
      $display("FAIL %s sample %0d at %0.0f ns: %s", group_name, sample_index, $realtime, what);
  endtask

  task automatic check_int(input string what, input logic [31:0] got, input int wanted);
    if (got !== wanted) fail($sformatf("%s is %0d, expected %0d", what, got, wanted));
  endtask

  task automatic begin_group(input string name);
    group_name = name;
    group_failures = 0;
    group_samples = 0;
  endtask

  task automatic end_group;
    $display("group %-12s samples %4d  failed checks %0d", group_name, group_samples, group_failures);
  endtask

  // COVERAGE
  localparam int CONVENTIONAL = 0;
  localparam int SEEDING = 1;
  localparam int FORCED_CONVERSION = 2;
  localparam int WINDOW_INSIDE = 3;
  localparam int WINDOW_HIGH = 4;
  localparam int WINDOW_LOW = 5;
  localparam int CENTRE_WINDOW = 6;
  localparam int ONE_CONFIRM = 7;
  localparam int TWO_CONFIRMS = 8;
  localparam int THREE_CONFIRMS = 9;
  localparam int SIGN_MISS = 10;
  localparam int SECOND_MISS = 11;
  localparam int THIRD_MISS = 12;
  localparam int SEARCH_HIGH = 13;
  localparam int SEARCH_LOW = 14;
  localparam int FALLBACK = 15;
  localparam int RESEED = 16;
  localparam int SLOPE_LIMIT = 17;
  localparam int LATE_EDGE = 18;
  localparam int RESET_CUT = 19;
  localparam int TM11 = 20;
  localparam int PREDICTION_CLAMP = 21;
  localparam int WINDOW_CLAMP = 22;
  localparam int ROUNDING_TIE = 23;
  localparam int GAIN = 24;                // eight bins, predictive conversions at each ALPHA
  localparam int BINS = GAIN + 8;

  int    hits[BINS];
  string bin_names[BINS];

  initial begin
    bin_names[CONVENTIONAL] = "TM=01";
    bin_names[TM11] = "TM=11";
    bin_names[SEEDING] = "seed on entry to TM=00";
    bin_names[FORCED_CONVERSION] = "forced conversion";
    bin_names[WINDOW_INSIDE] = "TM=10 inside the window";
    bin_names[WINDOW_HIGH] = "TM=10 SATH";
    bin_names[WINDOW_LOW] = "TM=10 SATL";
    bin_names[CENTRE_WINDOW] = "prediction, k = 0";
    bin_names[ONE_CONFIRM] = "prediction, one confirmation";
    bin_names[TWO_CONFIRMS] = "prediction, two confirmations";
    bin_names[THREE_CONFIRMS] = "prediction, three confirmations";
    bin_names[SIGN_MISS] = "free decision against k";
    bin_names[SECOND_MISS] = "second confirmation missed";
    bin_names[THIRD_MISS] = "third confirmation missed";
    bin_names[SEARCH_HIGH] = "LSB search saturated high";
    bin_names[SEARCH_LOW] = "LSB search saturated low";
    bin_names[FALLBACK] = "fallback started";
    bin_names[RESEED] = "re-seed after the fallback";
    bin_names[SLOPE_LIMIT] = "slope at its limit";
    bin_names[LATE_EDGE] = "conversion cut by CLKS";
    bin_names[RESET_CUT] = "reset during a conversion";
    bin_names[PREDICTION_CLAMP] = "prediction clamped to 0 or 1023";
    bin_names[WINDOW_CLAMP] = "window clamped to k = +-15";
    bin_names[ROUNDING_TIE] = "prediction halfway between windows";
    for (int gain = 0; gain < 8; gain++) bin_names[GAIN + gain] = $sformatf("prediction at ALPHA=%0d", gain);
  end

  // REFERENCE PREDICTOR
  // Written from the conversion rules, in codes and comparisons rather than in the logic's own
  // registers. Every comparator decision of the ideal model is "held code at or above a trial level".
  int  ref_amplitude = 512;
  real ref_slope = 0.0;                    // codes per sample
  bit  ref_seeded = 1'b0;
  bit  ref_pending = 1'b0;                 // one saturation already counted
  int  ref_forced_left = 0;
  int  ref_last_code = 512;

  // expectation of the conversion in flight
  bit  exp_open = 1'b0;
  int  exp_code, exp_decisions;
  bit  exp_pred, exp_sath, exp_satl, exp_forced, exp_saturated;
  int  exp_mode, exp_prediction, exp_bin;
  int  alpha_used = 0;
  int  below_ground_seen = 0;
  int  intended_code = 0;

  function automatic int clamp(input int value, input int low, input int high);
    clamp = value < low ? low : (value > high ? high : value);
  endfunction

  function automatic bit reachable(input int code);
    reachable = code >= LOWEST_CODE && code <= HIGHEST_CODE;
  endfunction

  function automatic int round_half_up(input real value);
    round_half_up = $rtoi($floor(value + 0.5));
  endfunction

  function automatic int prediction;
    prediction = clamp(round_half_up(ref_amplitude + ref_slope), 0, 1023);
  endfunction

  // k = round((p - 512) / 32); rounding half up keeps p at least 16 codes from either edge
  function automatic int window_index(input int predicted);
    window_index = clamp(round_half_up((predicted - 512) / 32.0), -15, 15);
  endfunction

  task automatic count_prediction;
    int raw, k;
    raw = round_half_up(ref_amplitude + ref_slope);
    k = round_half_up((clamp(raw, 0, 1023) - 512) / 32.0);
    if (raw < 0 || raw > 1023) hits[PREDICTION_CLAMP]++;
    if (k < -15 || k > 15) hits[WINDOW_CLAMP]++;
    if ((raw - 16) % 32 == 0) hits[ROUNDING_TIE]++;
  endtask

  function automatic int confirmations(input int magnitude);
    if (magnitude <= 9) confirmations = 1;
    else if (magnitude <= 13) confirmations = 2;
    else confirmations = 3;
  endfunction

  task automatic window_search(input int code, input int base, output int lsb);
    lsb = clamp(code - base, 0, 63);
  endtask

  task automatic predict(input int mode, input int msb, input int code);
    int k, base, lsb, confirm, needed, trial;
    bit up, agreed;

    exp_mode = mode;
    exp_code = code;
    exp_decisions = 10;
    exp_pred = 1'b0;
    exp_sath = 1'b0;
    exp_satl = 1'b0;
    exp_forced = 1'b0;
    exp_saturated = 1'b0;
    exp_prediction = prediction();
    exp_bin = mode == 3 ? TM11 : CONVENTIONAL;

    if (mode == 2) begin
      // The window test has no use for the free first decision, but takes it before the preset all the same.
      base = 64 * msb;
      window_search(code, base, lsb);
      exp_code = base + lsb;
      exp_decisions = 7;
      exp_sath = lsb == 63;
      exp_satl = lsb == 0;
      exp_bin = exp_sath ? WINDOW_HIGH : (exp_satl ? WINDOW_LOW : WINDOW_INSIDE);
    end else if (mode != 0) begin
      // conventional
    end else if (!ref_seeded) begin
      exp_bin = SEEDING;
    end else if (ref_forced_left > 0) begin
      exp_forced = 1'b1;
      exp_bin = FORCED_CONVERSION;
    end else begin
      k = window_index(exp_prediction);
      base = 480 + 32 * k;
      up = code >= 512;
      if (k == 0) begin
        // the free decision is the first of the six
        window_search(code, base, lsb);
        exp_decisions = 6;
        exp_bin = CENTRE_WINDOW;
      end else if (up != (k > 0)) begin
        exp_saturated = 1'b1;
        exp_bin = SIGN_MISS;
        lsb = -1;
      end else begin
        agreed = 1'b1;
        exp_decisions = 1;
        needed = confirmations(k < 0 ? -k : k);
        for (confirm = 2; confirm <= needed && agreed; confirm++) begin
          trial = k > 0 ? 1024 - (1024 >> confirm) : 1024 >> confirm;
          exp_decisions++;
          agreed = (code >= trial) == (k > 0);
        end
        if (agreed) begin
          window_search(code, base, lsb);
          exp_decisions += 6;
          exp_bin = ONE_CONFIRM + needed - 1;
        end else begin
          // the confirming decisions were ordinary ones, so the search just goes on
          exp_saturated = 1'b1;
          exp_bin = exp_decisions == 2 ? SECOND_MISS : THIRD_MISS;
          exp_decisions = 10;
          lsb = -1;
        end
      end
      if (lsb == 0 || lsb == 63) begin
        exp_saturated = 1'b1;
        exp_sath = lsb == 63;
        exp_satl = lsb == 0;
        exp_bin = exp_sath ? SEARCH_HIGH : SEARCH_LOW;
        exp_decisions += 10;
      end else if (lsb > 0) begin
        exp_pred = 1'b1;
      end
    end
  endtask

  function automatic real limit_slope(input real slope);
    limit_slope = slope > 127.0 ? 127.0 : (slope < -127.0 ? -127.0 : slope);
  endfunction

  task automatic commit_prediction;
    hits[exp_bin]++;
    if (exp_mode == 0 && ref_seeded && ref_forced_left == 0) begin
      hits[GAIN + alpha_used]++;
      count_prediction();
    end
    if (exp_mode == 2) begin
      // window test leaves the predictor and the saturation count alone
    end else if (exp_mode != 0) begin
      ref_slope = limit_slope(ref_slope + (exp_code - exp_prediction) / real'(2 ** alpha_used));
      ref_amplitude = exp_code;
      ref_pending = 1'b0;
      ref_forced_left = 0;
    end else if (!ref_seeded) begin
      ref_amplitude = exp_code;
      ref_slope = 0.0;
      ref_pending = 1'b0;
      ref_forced_left = 0;
    end else if (exp_forced) begin
      ref_amplitude = exp_code;
      ref_forced_left--;
      if (ref_forced_left == 0) begin
        ref_slope = clamp(exp_code - ref_last_code, -127, 127);
        hits[RESEED]++;
      end
    end else begin
      ref_slope = limit_slope(ref_slope + (exp_code - exp_prediction) / real'(2 ** alpha_used));
      if (ref_slope == 127.0 || ref_slope == -127.0) hits[SLOPE_LIMIT]++;
      ref_amplitude = exp_code;
      if (!exp_saturated) ref_pending = 1'b0;
      else if (ref_pending) begin
        ref_pending = 1'b0;
        ref_forced_left = 4;
        hits[FALLBACK]++;
      end else ref_pending = 1'b1;
    end
    if (exp_mode != 2) ref_last_code = exp_code;
    ref_seeded = exp_mode == 0;
  endtask

  task automatic reset_reference;
    ref_amplitude = 512;
    ref_slope = 0.0;
    ref_seeded = 1'b0;
    ref_pending = 1'b0;
    ref_forced_left = 0;
    ref_last_code = 512;
  endtask

  // SAMPLE SEQUENCING

  task automatic set_pins(input int mode, input int gain, input int msb, input int code);
    real difference;
    if (code < LOWEST_CODE || code > HIGHEST_CODE) $fatal(1, "code %0d needs an input outside 0 to 1.0 V", code);
    tm = mode[1:0];
    alpha = gain[2:0];
    msb_in = msb[3:0];
    intended_code = code;
    difference = (code + 0.5 - 512.0) * LSB_V / INPUT_SCALE;
    vinp = 0.5 + difference / 2.0;
    vinn = 0.5 - difference / 2.0;
  endtask

  // judge the period that ends at the coming CLKS edge
  task automatic close_period;
    if (exp_open) begin
      check_int("VALID rises", valid_rises, 1);
      if (valid_rises == 1) begin
        check_int("DOUT", dout, exp_code);
        check_int("PRED", pred, exp_pred);
        check_int("SATH", sath, exp_sath);
        check_int("SATL", satl, exp_satl);
        check_int("FORCED", forced, exp_forced);
        check_int("RDY rises", rdy_rises, exp_decisions + 1);
        check_int("decisions", model.decisions, exp_decisions + 1);
      end
      commit_prediction();
    end else begin
      check_int("VALID rises", valid_rises, 0);
    end
    if (model.below_ground != below_ground_seen) begin
      fail($sformatf("a top plate went below ground (%0d decisions in all)", model.below_ground));
      below_ground_seen = model.below_ground;
    end
    exp_open = 1'b0;
  endtask

  task automatic clock_edge;
    close_period();
    valid_rises = 0;
    rdy_rises = 0;
    clks = 1'b1;
    #1;
    if (valid !== 1'b0) fail("VALID still high after the CLKS edge");
  endtask

  // start a conversion at the coming edge and read back the held sample
  task automatic start_conversion(input int mode, input int msb);
    real held;
    int code;
    clock_edge();
    sample_index++;
    group_samples++;
    held = model.held_code;
    if (held < intended_code + 0.49 || held > intended_code + 0.51)
      fail($sformatf("held code %.4f is not the centre of code %0d", held, intended_code));
    code = clamp($rtoi($floor(held)), 0, 1023);
    alpha_used = alpha;
    predict(mode, msb, code);
    exp_open = 1'b1;
  endtask

  task automatic sample(input int mode, input int gain, input int msb, input int code);
    set_pins(mode, gain, msb, code);
    #(SETUP_NS);
    start_conversion(mode, msb);
    #(PERIOD_NS / 2 - 1);
    clks = 1'b0;
    #(PERIOD_NS / 2 - SETUP_NS);
  endtask

  // TM, ALPHA, MSB_IN and the input all move during the conversion, which must follow their values at the edge.
  task automatic disturbed_sample(input int mode, input int gain, input int msb, input int code);
    real held_p, held_n;
    set_pins(mode, gain, msb, code);
    #(SETUP_NS);
    start_conversion(mode, msb);
    #30;
    held_p = vinp;
    held_n = vinn;
    tm = ~tm;
    alpha = ~alpha;
    msb_in = ~msb_in;
    vinp = held_n;
    vinn = held_p;
    #(PERIOD_NS / 2 - 31);
    clks = 1'b0;
    #(PERIOD_NS / 2 - SETUP_NS);
  endtask

  task automatic predictive(input int gain, input int code);
    sample(0, gain, 0, code);
  endtask

  // a conventional sample followed by predictive ones, so that TM=00 starts from a known seed
  task automatic settle_at(input int gain, input int code, input int count);
    sample(1, gain, 0, code);
    repeat (count) predictive(gain, code);
  endtask

  // A conversion that ends early would leave the wait without an event, so the end of tracking also ends it.
  task automatic wait_for_decisions(input int count);
    wait (rdy_rises >= count || model.trk === 1'b1);
    if (rdy_rises < count) fail($sformatf("conversion ended after %0d of %0d RDY rises", rdy_rises, count));
  endtask

  // The next CLKS edge comes after the given number of RDY rises, at the latest between the last decision and
  // the RDY edge that ends the conversion. No code is expected for it nor for the sample at that edge, and the
  // reference keeps its state.
  localparam int AFTER_LAST = -1;

  task automatic cut_sample(input int mode, input int gain, input int msb, input int code, input int after);
    set_pins(mode, gain, msb, code);
    #(SETUP_NS);
    start_conversion(mode, msb);
    if (after == AFTER_LAST) after = exp_decisions;
    if (after > exp_decisions)
      $fatal(1, "cut after %0d RDY rises does not fall inside a %0d-decision conversion", after, exp_decisions);
    exp_open = 1'b0;
    hits[LATE_EDGE]++;
    #4 clks = 1'b0;
    wait_for_decisions(after);
    #2;
    clock_edge();
    #(PERIOD_NS / 2 - 1);
    clks = 1'b0;
    #(PERIOD_NS / 2 - SETUP_NS);
  endtask

  // RST_N falls after the given number of RDY rises and stays low for 100 ns.
  task automatic reset_sample(input int mode, input int gain, input int msb, input int code, input int after);
    set_pins(mode, gain, msb, code);
    #(SETUP_NS);
    start_conversion(mode, msb);
    exp_open = 1'b0;
    wait_for_decisions(after);
    #2 rst_n = 1'b0;
    reset_reference();
    hits[RESET_CUT]++;
    #100;
    if (valid !== 1'b0) fail("VALID high during reset");
    rst_n = 1'b1;
    #(PERIOD_NS / 2 - 103);
    clks = 1'b0;
    #(PERIOD_NS / 2 - SETUP_NS);
  endtask

  // TEST GROUPS
  // Icarus 12 has no array literals, so the lists of codes are written out as calls.

  // ALPHA and MSB_IN take arbitrary values, which conventional modes must ignore
  task automatic conventional_at(input int mode, input int code);
    sample(mode, code % 8, (code / 64) % 16, code);
  endtask

  task automatic conventional_modes;
    begin_group("conventional");
    for (int mode = 1; mode <= 3; mode += 2) begin
      for (int code = 32; code <= 34; code++) conventional_at(mode, code);
      for (int step = 256; step <= 768; step += 256)
        for (int code = step - 1; code <= step + 1; code++) conventional_at(mode, code);
      conventional_at(mode, 640);
      conventional_at(mode, 900);
      for (int code = 989; code <= 991; code++) conventional_at(mode, code);
    end
    end_group();
  endtask

  task automatic window_at(input int msb, input int offset);
    if (reachable(64 * msb + offset)) sample(2, msb % 8, msb, 64 * msb + offset);
  endtask

  // both edges and their neighbours, the centre, and 48 codes outside
  task automatic window_test;
    begin_group("window test");
    for (int msb = 0; msb < 16; msb++) begin
      window_at(msb, -48);
      for (int offset = -1; offset <= 1; offset++) window_at(msb, offset);
      window_at(msb, 32);
      for (int offset = 62; offset <= 64; offset++) window_at(msb, offset);
      window_at(msb, 111);
    end
    end_group();
  endtask

  task automatic window_edges;
    int edge_code;
    begin_group("window edges");
    for (int k = -15; k <= 15; k++)
      for (int side = 0; side < 2; side++) begin
        edge_code = side ? 543 + 32 * k : 480 + 32 * k;
        if (reachable(edge_code)) settle_at((k + 15 + side) % 8, edge_code, 3);
      end
    end_group();
  endtask

  // DC on every prediction halfway between two windows, which rounds up to the higher one
  task automatic rounding_ties;
    begin_group("ties");
    for (int j = 1; j <= 30; j++) settle_at(j % 8, 16 + 32 * j, 2);
    end_group();
  endtask

  task automatic alpha_ramps;
    begin_group("alpha");
    for (int gain = 0; gain < 8; gain++) begin
      settle_at(gain, 300, 1);
      for (int n = 1; n <= 12; n++) predictive(gain, 300 + 7 * n);
      for (int n = 1; n <= 10; n++) predictive(gain, 384 - 11 * n);
      repeat (6) predictive(gain, 274);
    end
    end_group();
  endtask

  // DC in a far window, then jumps that fail the free decision, fail a confirmation, or pass every
  // confirmation and saturate the LSB search low or high
  task automatic far_case(input int start, input int target);
    settle_at(2, start, 2);
    predictive(2, target);
    predictive(2, target);
    predictive(2, target);
  endtask

  task automatic far_dc(input int code);
    settle_at(3, code, 3);
    settle_at(3, 1023 - code, 3);
  endtask

  task automatic far_windows;
    begin_group("far windows");
    far_dc(560);
    far_dc(800);
    far_dc(830);
    far_dc(860);
    far_dc(928);
    far_dc(960);
    far_dc(990);
    far_case(800, 400);
    far_case(800, 700);
    far_case(800, 900);
    far_case(860, 400);
    far_case(860, 700);
    far_case(860, 800);
    far_case(860, 950);
    far_case(960, 300);
    far_case(960, 800);
    far_case(960, 790);
    far_case(960, 880);
    far_case(960, 910);
    far_case(960, 991);
    far_case(985, 880);
    far_case(985, 930);
    far_case(985, 950);
    far_case(223, 623);
    far_case(223, 323);
    far_case(223, 123);
    far_case(163, 623);
    far_case(163, 323);
    far_case(163, 223);
    far_case(163, 73);
    far_case(63, 723);
    far_case(63, 223);
    far_case(63, 233);
    far_case(63, 143);
    far_case(63, 113);
    far_case(63, 32);
    far_case(38, 143);
    far_case(38, 93);
    far_case(38, 73);
    end_group();
  endtask

  task automatic saturation;
    begin_group("saturation");
    // step up and down by a quarter of full scale: two saturations, four forced, re-seed
    settle_at(2, 416, 3);
    repeat (8) predictive(2, 672);
    repeat (8) predictive(2, 416);

    // a single LSB saturation high, then low, with no fallback
    settle_at(2, 600, 3);
    repeat (3) predictive(2, 660);
    repeat (3) predictive(2, 600);

    // two saturations with a good code between them
    settle_at(2, 600, 3);
    predictive(2, 660);
    predictive(2, 662);
    predictive(2, 600);
    repeat (3) predictive(2, 600);

    // a ramp through the forced conversions re-seeds the slope from the last two codes
    settle_at(1, 416, 3);
    predictive(1, 672);
    for (int n = 1; n <= 10; n++) predictive(1, 690 + 10 * n);

    // the ends of the range, where the clamped window puts the code on its edge
    for (int code = 32; code <= 33; code++) settle_at(4, code, 8);
    settle_at(4, 40, 8);
    settle_at(4, 983, 8);
    for (int code = 990; code <= 991; code++) settle_at(4, code, 8);

    // steep ramps into both ends, so that the prediction and the window clamp
    settle_at(1, 700, 1);
    for (int n = 1; n <= 7; n++) predictive(1, clamp(700 + 45 * n, LOWEST_CODE, HIGHEST_CODE));
    repeat (3) predictive(1, HIGHEST_CODE);
    settle_at(1, 330, 1);
    for (int n = 1; n <= 7; n++) predictive(1, clamp(330 - 45 * n, LOWEST_CODE, HIGHEST_CODE));
    repeat (3) predictive(1, LOWEST_CODE);
    end_group();
  endtask

  task automatic mode_changes;
    begin_group("mode changes");
    // slope built in TM=00, a TM=01 break, then a re-seed on return
    settle_at(1, 200, 1);
    for (int n = 1; n <= 8; n++) predictive(1, 200 + 25 * n);
    sample(1, 1, 0, 420);
    sample(1, 1, 0, 440);
    for (int n = 1; n <= 5; n++) predictive(1, 440 + 25 * n);

    // a saturation pending, then TM=10 off its window, then TM=00
    settle_at(2, 600, 3);
    predictive(2, 660);
    freeze_start();
    sample(2, 2, 3, 150);
    sample(2, 2, 12, 700);
    sample(2, 2, 9, 641);
    freeze_end();
    repeat (4) predictive(2, 660);

    // inside a forced episode, TM=11 and TM=10 each end it
    settle_at(2, 416, 3);
    repeat (4) predictive(2, 672);
    sample(3, 2, 0, 672);
    repeat (4) predictive(2, 672);
    settle_at(2, 416, 3);
    repeat (4) predictive(2, 672);
    freeze_start();
    sample(2, 2, 10, 672);
    freeze_end();
    repeat (4) predictive(2, 672);

    // ALPHA changed during a ramp
    settle_at(3, 500, 1);
    for (int n = 1; n <= 12; n++) predictive(n < 6 ? 3 : 0, 500 + 9 * n);

    // pins that move during the conversion
    settle_at(2, 600, 1);
    for (int n = 1; n <= 4; n++) disturbed_sample(0, 2, 0, 600 + 5 * n);
    disturbed_sample(2, 5, 9, 600);
    disturbed_sample(1, 7, 3, 250);
    disturbed_sample(3, 1, 12, 800);
    end_group();
  endtask

  // The predictor and saturation count cannot be seen at the pins in TM=10, because TM=00 re-seeds on its
  // return, so the logic's own registers are compared across the TM=10 samples.
  logic [9:0]  frozen_amplitude;
  logic [15:0] frozen_slope;
  logic        frozen_count;
  logic [2:0]  frozen_forced;

  task automatic freeze_start;
    frozen_amplitude = model.logic_core.amplitude;
    frozen_slope = model.logic_core.slope;
    frozen_count = model.logic_core.sat_count;
    frozen_forced = model.logic_core.forced_count;
  endtask

  task automatic freeze_end;
    if (model.logic_core.amplitude !== frozen_amplitude || model.logic_core.slope !== frozen_slope ||
        model.logic_core.sat_count !== frozen_count || model.logic_core.forced_count !== frozen_forced)
      fail("predictor or saturation count moved in TM=10");
  endtask

  task automatic late_edges;
    begin_group("late edge");
    // predictive conversion cut after three decisions, then the skipped sample
    settle_at(2, 600, 3);
    cut_sample(0, 2, 0, 620, 3);
    repeat (3) predictive(2, 620);

    // reconversion cut, with a saturation pending that the cut one must not add to
    settle_at(2, 600, 3);
    predictive(2, 660);
    cut_sample(0, 2, 0, 720, 12);
    repeat (4) predictive(2, 720);

    // forced conversion cut, which must not use up one of the four
    settle_at(2, 416, 3);
    repeat (3) predictive(2, 672);
    cut_sample(0, 2, 0, 672, 5);
    repeat (5) predictive(2, 672);

    // early and late cuts of a conventional, a window-test and a seeding conversion
    cut_sample(1, 2, 0, 332, 0);
    sample(1, 2, 0, 333);
    cut_sample(1, 2, 0, 333, 1);
    sample(1, 2, 0, 334);
    cut_sample(1, 2, 0, 335, 9);
    sample(2, 2, 5, 352);
    cut_sample(2, 2, 5, 353, 5);
    sample(2, 2, 5, 354);
    sample(1, 2, 0, 500);
    cut_sample(0, 2, 0, 500, 4);
    repeat (3) predictive(2, 500);

    // after the last decision, before the RDY edge that ends the conversion
    cut_sample(0, 2, 0, 502, AFTER_LAST);
    predictive(2, 502);
    settle_at(2, 700, 2);
    cut_sample(0, 2, 0, 705, AFTER_LAST);
    predictive(2, 705);
    cut_sample(1, 2, 0, 705, AFTER_LAST);
    sample(2, 2, 11, 705);
    cut_sample(2, 2, 11, 706, AFTER_LAST);
    sample(2, 2, 11, 707);
    settle_at(2, 600, 3);
    predictive(2, 660);
    cut_sample(0, 2, 0, 720, AFTER_LAST);
    repeat (4) predictive(2, 720);

    // the longest conversion, three confirmations, the LSB search low and the reconversion
    settle_at(2, 960, 3);
    cut_sample(0, 2, 0, 910, AFTER_LAST);
    repeat (3) predictive(2, 910);
    end_group();
  endtask

  task automatic resets;
    begin_group("reset");
    settle_at(2, 700, 3);
    for (int n = 1; n <= 4; n++) predictive(2, 700 + 12 * n);
    reset_sample(0, 2, 0, 760, 3);
    repeat (4) predictive(2, 760);

    settle_at(2, 416, 3);
    repeat (3) predictive(2, 672);
    reset_sample(0, 2, 0, 672, 6);
    repeat (4) predictive(2, 672);

    settle_at(2, 600, 3);
    reset_sample(0, 2, 0, 660, 9);
    repeat (3) predictive(2, 660);
    end_group();
  endtask

  // slow ECG-like wander with beats and occasional steps, from a fixed-seed generator
  int unsigned lcg_state = 32'd12345;

  function automatic int lcg_next(input int range);
    lcg_state = lcg_state * 32'd1664525 + 32'd1013904223;
    lcg_next = (lcg_state >> 8) % range;
  endfunction

  task automatic ecg_record;
    real level, wander;
    int code;
    begin_group("record");
    level = 420.0;
    wander = 0.0;
    settle_at(2, 420, 1);
    for (int n = 0; n < 400; n++) begin
      wander = 0.9 * wander + (lcg_next(9) - 4);
      if (lcg_next(40) == 0) level = 100 + lcg_next(800);
      code = $rtoi(level + wander);
      if (n % 25 == 10) code += 120;
      if (n % 25 == 11) code -= 60;
      predictive((n / 50) % 8, clamp(code, LOWEST_CODE, HIGHEST_CODE));
    end
    end_group();
  endtask

  // MAIN SEQUENCE
  bit completed = 1'b0;

  final if (!completed) $fatal(1, "the run stopped before its last sample");

  initial begin
    #1 rst_n = 1'b0;
    #200 rst_n = 1'b1;
    #(PERIOD_NS - 201 - SETUP_NS);

    conventional_modes();
    window_test();
    window_edges();
    rounding_ties();
    alpha_ramps();
    far_windows();
    saturation();
    mode_changes();
    late_edges();
    resets();
    ecg_record();

    set_pins(1, 0, 0, 512);
    #(SETUP_NS);
    close_period();
    foreach (hits[i]) begin
      $display("covered %-34s %5d", bin_names[i], hits[i]);
      if (hits[i] == 0) fail($sformatf("no sample of %s", bin_names[i]));
    end
    $display("lowest top plate at a decision %.4f V", lowest_plate);
    $display("samples %0d", sample_index);
    $display("failures = %0d", failures);
    completed = 1'b1;
    $finish;
  end

endmodule
