// tmctl for d_cosim: the test-mode controller with one input vector and one output vector
//
// d_cosim (Icarus) maps the nodes of an instance to the bits of each vector from its left end, so the deck
// lists them in the order of the indices below. The time unit is the one that the shim steps VVP by.

`timescale 1ns / 1ps

module tmctl_cosim (
    input  logic [0:2] ctl,   // clk rst_n tm
    output logic [0:5] q      // tsel hold aten aten_b tstep[1] tstep[0]
);

  tmctl u_tmctl (
      .clk   (ctl[0]),
      .rst_n (ctl[1]),
      .tm    (ctl[2]),
      .tsel  (q[0]),
      .hold  (q[1]),
      .aten  (q[2]),
      .aten_b(q[3]),
      .tstep (q[4:5])
  );

endmodule
