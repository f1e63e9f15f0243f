`timescale 1ns / 1ps

module model_smoke_tb;

  logic       clks = 1'b0;
  logic       rst_n = 1'b1;
  logic [1:0] tm = 2'b01;
  logic [3:0] msb_in = 4'd0;
  logic [2:0] alpha = 3'd2;
  real        vinp = 0.5;
  real        vinn = 0.5;
  logic [9:0] dout;
  logic       valid, sath, satl, pred, forced;
  int         failures = 0;

  sar_model dut (.*);

  always #500 clks = !clks;

  // INPUT AT A CODE CENTRE
  // The ideal set scales the differential input by 15/16, so code c is centred at (c + 0.5 - 512) / 480 V.
  task automatic apply(input int code);
    real difference = (code + 0.5 - 512.0) / 480.0;
    vinp = 0.5 + difference / 2.0;
    vinn = 0.5 - difference / 2.0;
  endtask

  task automatic convert(input logic [1:0] mode, input int code, input int samples, input bit predicted);
    tm = mode;
    apply(code);
    repeat (samples) begin
      @(posedge valid);
      #1;
      if (dout !== 10'(code) || $floor(dut.held_code) != code) begin
        $display("FAIL tm=%b input %0d: dout %0d, held_code %.3f", mode, code, dout, dut.held_code);
        failures++;
      end
    end
    if (predicted && (pred !== 1'b1 || dut.decisions > 10)) begin
      $display("FAIL tm=%b input %0d: pred %b after %0d decisions", mode, code, pred, dut.decisions);
      failures++;
    end
    // ten decisions and the RDY edge that stores the code
    if (mode == 2'b01 && dut.decisions != 11) begin
      $display("FAIL tm=01 input %0d: %0d decisions", code, dut.decisions);
      failures++;
    end
  endtask

  initial begin
    // Reset falls after time 0 so that the logic's asynchronous reset sees an edge.
    #10 rst_n = 1'b0;
    #2200 rst_n = 1'b1;

    // CONVENTIONAL
    convert(2'b01, 40, 2, 0);
    convert(2'b01, 300, 2, 0);
    convert(2'b01, 511, 2, 0);
    convert(2'b01, 512, 2, 0);
    convert(2'b01, 700, 2, 0);
    convert(2'b01, 980, 2, 0);

    // PREDICTIVE
    convert(2'b00, 416, 4, 1);
    convert(2'b00, 430, 3, 1);
    convert(2'b00, 850, 8, 1);
    convert(2'b00, 150, 8, 1);

    if (dut.below_ground != 0) begin
      $display("FAIL %0d decisions below ground", dut.below_ground);
      failures++;
    end
    if (failures == 0) $display("PASS");
    else $fatal(1, "%0d failures", failures);
    $finish;
  end

  initial begin
    #200000 $fatal(1, "time-out");
  end

endmodule
