`timescale 1ns / 1ps

module model_tb;

  logic       clks = 1'b0;
  logic       rst_n = 1'b1;
  logic [1:0] tm = 2'b00;
  logic [3:0] msb_in = 4'd0;
  logic [2:0] alpha = 3'd2;
  real        vinp = 0.5;
  real        vinn = 0.5;
  logic [9:0] dout;
  logic       valid, sath, satl, pred, forced;

  sar_model dut (.*);

  real period = 1000.0;             // ns
  int  samples = 0;
  real inputs_p [$];
  real inputs_n [$];

  // STIMULUS
  task automatic read_stimulus(input string path);
    int  file;
    real p, n;
    logic [8*128-1:0] raw;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_tb: %s cannot be read", path);
    raw = '0;
    while ($fgets(raw, file) > 0) begin
      line = string'(raw);
      raw = '0;
      if ($sscanf(line, "%f %f", p, n) != 2) $fatal(1, "model_tb: %s: not two voltages: %s", path, line);
      inputs_p.push_back(p);
      inputs_n.push_back(n);
    end
    $fclose(file);
    if (inputs_p.size() == 0) $fatal(1, "model_tb: %s: no samples", path);
  endtask

  // RUN
  initial begin
    string stimulus, codes;
    int    mode, gain, out;

    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "model_tb: +stimulus=FILE is missing");
    if (!$value$plusargs("codes=%s", codes)) $fatal(1, "model_tb: +codes=FILE is missing");
    mode = 0;
    gain = 2;
    void'($value$plusargs("tm=%d", mode));
    void'($value$plusargs("alpha=%d", gain));
    tm = 2'(mode);
    alpha = 3'(gain);
    read_stimulus(stimulus);
    out = $fopen(codes, "w");
    if (out == 0) $fatal(1, "model_tb: %s cannot be written", codes);
    $fdisplay(out, "sample code valid pred forced sath satl decisions held_code");

    // Reset falls after time 0 so that the logic's asynchronous reset sees an edge.
    #10 rst_n = 1'b0;
    #(2 * period) rst_n = 1'b1;

    // Sample k is taken at the rising edge k and read 1 ns before edge k + 1, where VALID is still high.
    vinp = inputs_p[0];
    vinn = inputs_n[0];
    #(period / 2 - 1.0);
    for (int k = 0; k <= inputs_p.size(); k++) begin
      if (k > 0)
        $fdisplay(out, "%0d %0d %0d %0d %0d %0d %0d %0d %.6f", k - 1, dout, valid, pred, forced, sath, satl,
                  dut.decisions, dut.held_code);
      #1.0 clks = 1'b1;
      #(period / 2) clks = 1'b0;
      if (k + 1 < inputs_p.size()) begin
        vinp = inputs_p[k + 1];
        vinn = inputs_n[k + 1];
      end
      #(period / 2 - 1.0);
    end
    $fclose(out);
    $display("model_tb: %0d samples, %0d decisions below ground", inputs_p.size(), dut.below_ground);
    $finish;
  end

endmodule
