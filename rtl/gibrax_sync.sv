// Two-flop synchroniser into the clock of the receiving domain.
module gibrax_sync #(
  parameter int WIDTH = 1,
  parameter bit FALL_FIRST = 1'b0    // first flop on the falling edge
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta;

  if (FALL_FIRST) begin : g_fall
    always_ff @(negedge clk or negedge rst_n)
      if (!rst_n) meta <= '0;
      else        meta <= d;
  end else begin : g_rise
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) meta <= '0;
      else        meta <= d;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) q <= '0;
    else        q <= meta;

endmodule
