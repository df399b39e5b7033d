// Reset that asserts at once and releases on the second edge of its clock.
module gibrax_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_out_n
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_out_n, stage} <= 2'b00;
    else        {rst_out_n, stage} <= {stage, 1'b1};

endmodule
