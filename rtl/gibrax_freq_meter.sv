// Ring frequency error over 32, 64 or 128 reference cycles, in counts per 128 cycles.
module gibrax_freq_meter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic [1:0]         length,    // 0: 32, 1: 64, 2: 128 cycles
  input  logic signed [4:0]  slip,
  input  logic [9:0]         div_count,
  output logic               done,
  output logic signed [11:0] error,
  output logic signed [17:0] error_fine   // Q.6, from the halves' mean phases
);

  localparam logic signed [11:0] ERROR_MAX = 12'sd2047;
  localparam logic signed [11:0] ERROR_MIN = -12'sd2047;

  logic               busy;
  logic [1:0]         span;
  logic [7:0]         remaining;
  logic signed [11:0] fine;
  logic [9:0]         div_first;
  logic               finishing;

  // MEAN-PHASE ESTIMATE
  // The running phase summed over the second half less the first half gives the
  // frequency to a fraction of a count once the phase has slipped a few ring cycles,
  // where the two end samples alone are good to one. Below three counts the end
  // samples are the better estimate and are kept. Gains are rated from it.
  logic signed [11:0] phase;
  logic signed [17:0] moment;
  logic signed [17:0] scaled_moment;
  logic               second_half;

  assign phase       = fine + 12'(slip);
  assign second_half = remaining < (8'd16 << span);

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
  logic signed [11:0] clamped;

  assign div_cycles  = div_count - div_first;
  assign coarse      = $signed({2'b00, div_cycles}) - $signed({4'b0000, 8'd32 << span});
  assign coarse_size = coarse[11] ? 12'(-coarse) : 12'(coarse);
  assign quarter     = 12'(8'd8 << span);
  assign clamped     = (scaled > 18'(ERROR_MAX)) ? ERROR_MAX : (scaled < 18'(ERROR_MIN)) ? ERROR_MIN : scaled[11:0];

  always_comb begin
    unique case (span)
      2'd0:    begin scaled_fine = 18'(fine) <<< 2; scaled_coarse = 18'(coarse) <<< 6; end
      2'd1:    begin scaled_fine = 18'(fine) <<< 1; scaled_coarse = 18'(coarse) <<< 5; end
      default: begin scaled_fine = 18'(fine);       scaled_coarse = 18'(coarse) <<< 4; end
    endcase
    scaled = (coarse_size > quarter) ? scaled_coarse : scaled_fine;
    unique case (span)
      2'd0:    scaled_moment = moment <<< 5;
      2'd1:    scaled_moment = moment <<< 3;
      default: scaled_moment = moment <<< 1;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy       <= 1'b0;
      done       <= 1'b0;
      error      <= '0;
      error_fine <= '0;
      moment     <= '0;
      span       <= '0;
      remaining  <= '0;
      fine       <= '0;
      div_first  <= '0;
      finishing  <= 1'b0;
    end else begin
      done      <= 1'b0;
      finishing <= 1'b0;
      if (start) begin
        busy      <= 1'b1;
        span      <= (length == 2'd3) ? 2'd2 : length;
        remaining <= (8'd32 << ((length == 2'd3) ? 2'd2 : length)) - 8'd1;
        fine      <= '0;
        moment    <= '0;
        div_first <= div_count;
      end else if (busy) begin
        fine   <= phase;
        moment <= second_half ? moment + 18'(phase) : moment - 18'(phase);
        if (remaining == 8'd0) begin
          busy      <= 1'b0;
          finishing <= 1'b1;
        end else begin
          remaining <= remaining - 8'd1;
        end
      end

      // result on the cycle after the last slip is summed
      if (finishing) begin
        done       <= 1'b1;
        error      <= clamped;
        error_fine <= (coarse_size > quarter || (clamped < 12'sd3 && clamped > -12'sd3)) ? {clamped, 6'd0}
                                                                                     : scaled_moment;
      end
    end

endmodule
