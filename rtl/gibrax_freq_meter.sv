// Ring frequency error over 32, 64 or 128 reference cycles, in counts per 128 cycles.
module gibrax_freq_meter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic [1:0]         length,    // 0: 32, 1: 64, 2: 128 cycles
  input  logic signed [4:0]  slip,
  input  logic [9:0]         div_count,
  output logic               done,
  output logic signed [11:0] error
);

  localparam logic signed [11:0] ERROR_MAX = 12'sd2047;
  localparam logic signed [11:0] ERROR_MIN = -12'sd2047;

  logic               busy;
  logic [1:0]         span;
  logic [7:0]         remaining;
  logic signed [11:0] fine;
  logic [9:0]         div_first;
  logic               finishing;

  // FINE AND COARSE ESTIMATES
  // The fine sum aliases once the ring is more than half of sixteen cycles off per
  // reference cycle, so the div count takes over when it is more than a quarter off.
  logic [9:0]         div_cycles;
  logic signed [11:0] coarse;
  logic [11:0]        coarse_size;
  logic [11:0]        quarter;
  logic signed [17:0] scaled_fine;
  logic signed [17:0] scaled_coarse;
  logic signed [17:0] scaled;

  assign div_cycles  = div_count - div_first;
  assign coarse      = $signed({2'b00, div_cycles}) - $signed({4'b0000, 8'd32 << span});
  assign coarse_size = coarse[11] ? 12'(-coarse) : 12'(coarse);
  assign quarter     = 12'(8'd8 << span);

  always_comb begin
    unique case (span)
      2'd0:    begin scaled_fine = 18'(fine) <<< 2; scaled_coarse = 18'(coarse) <<< 6; end
      2'd1:    begin scaled_fine = 18'(fine) <<< 1; scaled_coarse = 18'(coarse) <<< 5; end
      default: begin scaled_fine = 18'(fine);       scaled_coarse = 18'(coarse) <<< 4; end
    endcase
    scaled = (coarse_size > quarter) ? scaled_coarse : scaled_fine;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      error     <= '0;
      span      <= '0;
      remaining <= '0;
      fine      <= '0;
      div_first <= '0;
      finishing <= 1'b0;
    end else begin
      done      <= 1'b0;
      finishing <= 1'b0;
      if (start) begin
        busy      <= 1'b1;
        span      <= (length == 2'd3) ? 2'd2 : length;
        remaining <= (8'd32 << ((length == 2'd3) ? 2'd2 : length)) - 8'd1;
        fine      <= '0;
        div_first <= div_count;
      end else if (busy) begin
        fine <= fine + 12'(slip);
        if (remaining == 8'd0) begin
          busy      <= 1'b0;
          finishing <= 1'b1;
        end else begin
          remaining <= remaining - 8'd1;
        end
      end

      // result on the cycle after the last slip is summed
      if (finishing) begin
        done <= 1'b1;
        if (scaled > 18'(ERROR_MAX))
          error <= ERROR_MAX;
        else if (scaled < 18'(ERROR_MIN))
          error <= ERROR_MIN;
        else
          error <= scaled[11:0];
      end
    end

endmodule
