`timescale 1fs/1fs
// Output buffer: p2/n2 to a single-ended clock.
module outbuf (
  input  logic inp,
  input  logic inn,
  output logic out
);

  assign out = inp;

  wire unused = inn;

endmodule
