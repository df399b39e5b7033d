// Unsigned restoring divider, one quotient bit a cycle.
module gibrax_divider #(
  parameter int WIDTH = 18
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] dividend,
  input  logic [WIDTH-1:0] divisor,
  output logic             done,
  output logic [WIDTH-1:0] quotient
);

  logic             busy;
  logic [WIDTH-1:0] remainder;
  logic [WIDTH-1:0] denominator;
  logic [$clog2(WIDTH+1)-1:0] bits_left;
  logic [WIDTH:0]   trial;

  assign trial = {remainder, quotient[WIDTH-1]} - {1'b0, denominator};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy        <= 1'b0;
      done        <= 1'b0;
      quotient    <= '0;
      remainder   <= '0;
      denominator <= '0;
      bits_left   <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy        <= 1'b1;
        quotient    <= dividend;
        remainder   <= '0;
        denominator <= divisor;
        bits_left   <= ($clog2(WIDTH+1))'(WIDTH);
      end else if (busy) begin
        // the quotient register shifts the dividend out as the result shifts in
        if (trial[WIDTH]) begin
          remainder <= {remainder[WIDTH-2:0], quotient[WIDTH-1]};
          quotient  <= {quotient[WIDTH-2:0], 1'b0};
        end else begin
          remainder <= trial[WIDTH-1:0];
          quotient  <= {quotient[WIDTH-2:0], 1'b1};
        end
        bits_left <= bits_left - 1'b1;
        if (bits_left == 1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end

endmodule
