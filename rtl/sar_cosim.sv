// Flat vector ports around sar_logic for ngspice d_cosim.
module sar_cosim (
  input  logic [12:0] inputs,    // clks rst_n tm[1:0] msb_in[3:0] alpha[2:0] rdy cmp
  output logic [20:0] control,   // trk dp[8:0] dn[8:0] ens long
  output logic [14:0] status     // dout[9:0] valid sath satl pred forced
);

  // The d_cosim shim tests output bits with a 32-bit mask, so no vector may be wider than 32 bits. vlnggen lists
  // the two outputs by storage size, status (16 bits) ahead of control (32 bits); the Makefile checks that order.
  sar_logic logic_core (
    .clks       (inputs[12]),
    .rst_n      (inputs[11]),
    .tm         (inputs[10:9]),
    .msb_in     (inputs[8:5]),
    .alpha      (inputs[4:2]),
    .rdy        (inputs[1]),
    .cmp        (inputs[0]),
    .trk        (control[20]),
    .dp         (control[19:11]),
    .dn         (control[10:2]),
    .ens        (control[1]),
    .long_settle(control[0]),
    .dout       (status[14:5]),
    .valid      (status[4]),
    .sath       (status[3]),
    .satl       (status[2]),
    .pred       (status[1]),
    .forced     (status[0])
  );

endmodule
