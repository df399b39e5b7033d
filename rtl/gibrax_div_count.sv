// Count of div cycles, Gray coded for the reference domain.
module gibrax_div_count (
  input  logic       clk_div,
  input  logic       rst_n,
  output logic [9:0] gray
);

  logic [9:0] count;
  logic [9:0] next;

  assign next = count + 10'd1;

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= next;
      gray  <= next ^ (next >> 1);
    end

endmodule
