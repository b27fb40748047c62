// Co-simulation shell of the DWA, one input and one output vector. The outputs follow the
// register at once: the path delay is d_cosim's own output delay (cells/field_ear.spice).
`timescale 1ns / 1ps

module dwa_cosim (
  input  wire [8:0] inputs,   // {rst_n, p1e, therm[6:0]}
  output wire [9:0] outputs   // {dout[2:0], sel[6:0]}
);

  wire [6:0] sel;
  wire [2:0] dout;

  dwa core (
    .clk   (inputs[7]),
    .rst_n (inputs[8]),
    .therm (inputs[6:0]),
    .sel   (sel),
    .dout  (dout)
  );

  // No delay here: a delay inside the shell puts the output between two SPICE time points,
  // and d_cosim must then cut back a step that it has already run Icarus past.
  assign outputs = {dout, sel};

endmodule
