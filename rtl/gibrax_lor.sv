// Loss of reference, found in the div domain and held until acknowledged.
module gibrax_lor #(
  parameter logic [2:0] LIMIT = 3'd6,    // div cycles without a reference edge
  parameter logic [2:0] LOCKED_LIMIT = 3'd3
) (
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic [2:0] ref_count,   // Gray count of reference cycles, synchronised into clk_div
  input  logic       ack,         // synchronised into clk_div
  input  logic       injecting,   // synchronised into clk_div
  output logic       lor
);

  // A single toggle would alias when the div clock runs near half the reference
  // rate, as it can during the band search, so three bits of count are compared.
  logic [2:0] count_last;
  logic [2:0] missing;
  logic       seen;
  logic [1:0] settling;    // div cycles since reset, up to 3
  logic       armed;

  assign seen = ref_count != count_last;

  // The synchroniser leaves reset holding 000, a value not taken from the reference, and
  // a start in INJECT lets the div domain leave reset with injection already on.
  // Nothing is counted missing until count_last holds a count that came through
  // the synchroniser, on the fourth div cycle after reset.
  assign armed = settling == 2'd3;

  // With injection on the ring runs at sixteen times the reference, so every
  // div cycle sees a new count and the loss can be called sooner. During the
  // band search the div clock can run 2.6 times the reference rate.
  logic [2:0] limit;
  assign limit = injecting ? LOCKED_LIMIT : LIMIT;

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      count_last  <= '0;
      missing     <= '0;
      settling    <= '0;
      lor         <= 1'b0;
    end else begin
      count_last  <= ref_count;
      if (!armed)
        settling <= settling + 2'd1;

      if (seen || !armed)
        missing <= '0;
      else if (missing != 3'd7)
        missing <= missing + 3'd1;

      // a new loss wins over an acknowledge that is still high
      if (armed && !seen && missing >= limit - 3'd1)
        lor <= 1'b1;
      else if (ack)
        lor <= 1'b0;
    end

endmodule
