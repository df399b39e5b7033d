`timescale 1fs/1fs
// Reference buffer: three matched branches of the input.
module ref_buf (
  input  logic ref_in,
  output logic ref_pfd,
  output logic ref_trim,
  output logic ref_clk
);

  // The branches are matched within 2 ps, which no block downstream can see.
  assign ref_pfd  = ref_in;
  assign ref_trim = ref_in;
  assign ref_clk  = ref_in;

endmodule
