// Loss of reference, found in the div domain and held until acknowledged.
module gibrax_lor #(
  parameter int LIMIT = 6    // div cycles without a reference edge
) (
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic [2:0] ref_count,   // Gray count of reference cycles, synchronised into clk_div
  input  logic       ack,         // synchronised into clk_div
  output logic       lor
);

  // A single toggle would alias when the div clock runs near half the reference
  // rate, as it can during the band search, so three bits of count are compared.
  logic [2:0] count_last;
  logic [2:0] missing;
  logic       seen;

  assign seen = ref_count != count_last;

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      count_last  <= '0;
      missing     <= '0;
      lor         <= 1'b0;
    end else begin
      count_last  <= ref_count;
      if (seen)
        missing <= '0;
      else if (missing != 3'd7)
        missing <= missing + 3'd1;

      // a new loss wins over an acknowledge that is still high
      if (!seen && missing >= 3'(LIMIT - 1))
        lor <= 1'b1;
      else if (ack)
        lor <= 1'b0;
    end

endmodule
