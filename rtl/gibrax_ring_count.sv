// Ring cycles gained on sixteen per reference cycle, from the sampled Johnson state.
module gibrax_ring_count (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [7:0]        q,          // synchronised Johnson state
  input  logic [9:0]        div_gray,   // synchronised div count
  output logic signed [4:0] slip,       // ring cycles over sixteen, -8 to 7
  output logic [9:0]        div_count
);

  logic [3:0] index;
  logic [3:0] index_last;
  logic [3:0] step;
  logic [9:0] binary;

  // JOHNSON DECODE
  // States 0 to 8 fill from bit 0, states 9 to 15 empty from bit 0.
  function automatic logic [3:0] johnson_index(input logic [7:0] state);
    logic [3:0] ones;
    ones = '0;
    for (int k = 0; k < 8; k++)
      ones = ones + {3'b000, state[k]};
    if (state[0])
      return ones;
    return (ones == 4'd0) ? 4'd0 : 4'd0 - ones;
  endfunction

  assign index = johnson_index(q);

  assign step = index - index_last;

  // GRAY TO BINARY
  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    logic [9:0] value;
    for (int k = 0; k < 10; k++)
      value[k] = ^(gray >> k);
    return value;
  endfunction

  assign binary = gray_to_binary(div_gray);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      index_last <= '0;
      slip       <= '0;
      div_count  <= '0;
    end else begin
      index_last <= index;
      slip       <= {step[3], step};
      div_count  <= binary;
    end

endmodule
