`timescale 1ns/1ps

module logic_reset;

  localparam real PERIOD_NS = 1000.0;

  // PINS
  logic       clks = 1'b0;
  logic       rst_n = 1'b1;
  logic [1:0] tm = 2'b00;
  logic [3:0] msb_in = 4'd9;
  logic [2:0] alpha = 3'd2;
  real        vinp = 0.5;
  real        vinn = 0.5;
  logic [9:0] dout;
  logic       valid, sath, satl, pred, forced;

  sar_model model (
    .clks, .rst_n, .tm, .msb_in, .alpha, .vinp, .vinn,
    .dout, .valid, .sath, .satl, .pred, .forced
  );

  // OUTPUT WATCH
  // Every output of sar_logic, from the first instant of reset on.
  wire [35:0] outputs = {
    model.logic_core.trk, model.logic_core.dp, model.logic_core.dn, model.logic_core.ens,
    model.logic_core.long_settle, model.logic_core.dout, model.logic_core.valid, model.logic_core.sath,
    model.logic_core.satl, model.logic_core.pred, model.logic_core.forced
  };

  bit watching = 1'b0;
  int unknown_outputs = 0;
  int checks = 0;
  int valid_rises = 0;

  task automatic check_output(input string name, input logic [9:0] value);
    if ($isunknown(value)) begin
      unknown_outputs++;
      if (unknown_outputs <= 20) $display("unknown %s at %0.1f ns: %b", name, $realtime, value);
    end
  endtask

  task automatic check_outputs;
    checks++;
    check_output("trk", {9'd0, model.logic_core.trk});
    check_output("dp", {1'b0, model.logic_core.dp});
    check_output("dn", {1'b0, model.logic_core.dn});
    check_output("ens", {9'd0, model.logic_core.ens});
    check_output("long_settle", {9'd0, model.logic_core.long_settle});
    check_output("dout", model.logic_core.dout);
    check_output("valid", {9'd0, model.logic_core.valid});
    check_output("sath", {9'd0, model.logic_core.sath});
    check_output("satl", {9'd0, model.logic_core.satl});
    check_output("pred", {9'd0, model.logic_core.pred});
    check_output("forced", {9'd0, model.logic_core.forced});
  endtask

  always @(outputs) if (watching) check_outputs();

  always @(posedge valid) valid_rises++;

  // STIMULUS
  task automatic sample(input int mode, input int code);
    real difference;
    tm = mode[1:0];
    difference = (code + 0.5 - 512.0) / 480.0;
    vinp = 0.5 + difference / 2.0;
    vinn = 0.5 - difference / 2.0;
    #20 clks = 1'b1;
    #(PERIOD_NS / 2) clks = 1'b0;
    #(PERIOD_NS / 2 - 20);
  endtask

  bit completed = 1'b0;

  final if (!completed) $fatal(1, "the run stopped before its last sample");

  initial begin
    #50 rst_n = 1'b0;
    #1 watching = 1'b1;
    check_outputs();
    #250 rst_n = 1'b1;
    #(PERIOD_NS - 301);

    // seed, predictions, a saturation, the window test and a conventional sample
    repeat (4) sample(0, 600);
    sample(0, 700);
    sample(2, 610);
    sample(1, 300);
    sample(0, 300);

    // reset again in the middle of a conversion
    tm = 2'b00;
    #20 clks = 1'b1;
    #40 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #(PERIOD_NS / 2 - 140) clks = 1'b0;
    #(PERIOD_NS / 2 - 20);
    repeat (3) sample(0, 420);

    check_outputs();
    $display("output checks %0d, VALID rises %0d", checks, valid_rises);
    if (valid_rises != 11) $fatal(1, "expected 11 conversions, VALID rose %0d times", valid_rises);
    $display("unknown_outputs = %0d", unknown_outputs);
    completed = 1'b1;
    $finish;
  end

endmodule
