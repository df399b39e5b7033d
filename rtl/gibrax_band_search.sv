// Binary search of the band with vctrl preset, then the nearer of the two bands it ends between.
module gibrax_band_search #(
  parameter int SETTLE = 4,                 // cycles after each band change
  parameter logic [11:0] REACH = 12'd205    // 10%, in counts per 128 cycles
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               abort,
  input  logic signed [4:0]  slip,
  input  logic [9:0]         div_count,
  output logic [4:0]         band,
  output logic               done,
  output logic               fail,
  output logic signed [11:0] error,      // of the band chosen, counted over 64 cycles
  output logic signed [17:0] error_fine  // the same, Q.6
);

  typedef enum logic [2:0] {IDLE, SETTLING, MEASURING, DECIDING, NEIGHBOUR, CHOOSING} phase_t;

  phase_t             phase;
  logic [2:0]         bit_index;
  logic [3:0]         wait_count;
  logic               meter_start;
  logic               meter_long;
  logic               meter_done;
  logic signed [11:0] meter_error;
  logic signed [17:0] meter_fine;
  logic [4:0]         first_band;
  logic signed [11:0] first_error;
  logic signed [17:0] first_fine;
  logic               fast;
  logic [4:0]         kept;

  gibrax_freq_meter meter (
    .clk, .rst_n,
    .start     (meter_start),
    .length    ({1'b0, meter_long}),
    .slip, .div_count,
    .done       (meter_done),
    .error      (meter_error),
    .error_fine (meter_fine)
  );

  function automatic logic [11:0] magnitude(input logic signed [11:0] value);
    return value[11] ? 12'(-value) : 12'(value);
  endfunction

  // a fast ring needs more capacitance, so a trial bit stays set when the ring is fast
  assign fast = !meter_error[11] && meter_error != 12'sd0;
  assign kept = fast ? band : band & ~(5'd1 << bit_index);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= IDLE;
      band        <= 5'd16;
      bit_index   <= '0;
      wait_count  <= '0;
      meter_start <= 1'b0;
      meter_long  <= 1'b0;
      first_band  <= '0;
      first_error <= '0;
      first_fine  <= '0;
      done        <= 1'b0;
      fail        <= 1'b0;
      error       <= '0;
      error_fine  <= '0;
    end else begin
      meter_start <= 1'b0;
      done        <= 1'b0;
      unique case (phase)
        IDLE:
          if (start) begin
            band       <= 5'd16;
            bit_index  <= 3'd4;
            wait_count <= 4'(SETTLE);
            meter_long <= 1'b0;
            fail       <= 1'b0;
            phase      <= SETTLING;
          end

        SETTLING:
          if (wait_count == 4'd0) begin
            meter_start <= 1'b1;
            phase       <= MEASURING;
          end else begin
            wait_count <= wait_count - 4'd1;
          end

        MEASURING:
          if (meter_done) begin
            if (bit_index == 3'd7)
              phase <= CHOOSING;
            else
              phase <= DECIDING;
          end

        DECIDING:
          if (bit_index != 3'd0) begin
            band       <= kept | (5'd1 << (bit_index - 3'd1));
            bit_index  <= bit_index - 3'd1;
            meter_long <= bit_index == 3'd1;     // the last trial is counted over 64 cycles
            wait_count <= 4'(SETTLE);
            phase      <= SETTLING;
          end else begin
            first_band  <= band;
            first_error <= meter_error;
            first_fine  <= meter_fine;
            phase       <= NEIGHBOUR;
            // the search ends between kept and kept + 1, one of which was just measured
            if (fast && band != 5'd31) begin
              band      <= band + 5'd1;
              bit_index <= 3'd7;
              phase     <= SETTLING;
            end else if (!fast) begin
              band      <= band - 5'd1;
              bit_index <= 3'd7;
              phase     <= SETTLING;
            end
            wait_count <= 4'(SETTLE);
          end

        // band 31 still fast, with no neighbour to try
        NEIGHBOUR:
          phase <= CHOOSING;

        CHOOSING: begin
          if (bit_index == 3'd7 && magnitude(meter_error) < magnitude(first_error)) begin
            error      <= meter_error;
            error_fine <= meter_fine;
            fail       <= (band == 5'd0 || band == 5'd31) && magnitude(meter_error) > REACH;
          end else begin
            band       <= first_band;
            error      <= first_error;
            error_fine <= first_fine;
            fail       <= (first_band == 5'd0 || first_band == 5'd31) && magnitude(first_error) > REACH;
          end
          done  <= 1'b1;
          phase <= IDLE;
        end

        default: phase <= IDLE;
      endcase

      if (abort)
        phase <= IDLE;
    end

endmodule
