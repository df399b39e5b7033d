// Frequency-locked loop with injection off, which also measures the pump gain and picks icp.
module gibrax_track #(
  parameter logic [8:0]  GAIN_START = 9'd64,     // 1.0 count per 128 cycles a step, before any is measured
  parameter logic [11:0] TIMEOUT = 12'd2047,
  parameter logic [11:0] TAU_SCALE = 12'd1597    // S_c of 0.39 times 64, in the gain's units
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               abort,
  input  logic               known,               // error already counted at this band and vctrl
  input  logic signed [11:0] known_error,
  input  logic signed [4:0]  slip,
  input  logic [9:0]         div_count,
  input  logic [8:0]         gain_target,         // counts per 128 cycles a step, Q3.6
  input  logic               icp_hold,
  input  logic [2:0]         icp_held,
  output logic               fup,
  output logic               fdn,
  output logic [2:0]         icp,
  output logic               done,
  output logic               timeout,
  output logic [8:0]         gain,                // at icp, Q3.6
  output logic [8:0]         tau,                 // S_c/K_i in reference cycles
  output logic signed [11:0] residual             // last error, counts per 128 cycles
);

  typedef enum logic [3:0] {
    IDLE, MEASURING, RATING, DECIDING, STEPPING, RESTING, SELECTING, FINISHING
  } phase_t;

  phase_t             phase;
  logic               fine;           // at the chosen icp
  logic               gain_known;
  logic               counted;        // first_error holds the first count at this icp
  logic               away_down;      // direction of the move that measures the gain
  logic [1:0]         excursions;     // moves made while the gain is unknown, each twice the last
  logic [11:0]        cycles;
  logic signed [11:0] error;
  logic signed [11:0] first_error;
  logic signed [11:0] moved;          // up steps less down steps since first_error
  logic [17:0]        target;         // Q.6
  logic [17:0]        reached;        // Q.6
  logic [7:0]         steps;
  logic               down;
  logic [2:0]         wait_count;
  logic [3:0]         units;          // icp + 1 under trial
  logic [12:0]        trial;
  logic [11:0]        scaled_gain;

  logic               meter_start;
  logic               meter_done;
  logic signed [11:0] meter_error;
  logic               divide_start;
  logic [17:0]        dividend;
  logic [17:0]        divisor;
  logic               divide_done;
  logic [17:0]        quotient;

  gibrax_freq_meter meter (
    .clk, .rst_n,
    .start     (meter_start),
    .length    (fine ? 2'd2 : 2'd1),
    .slip, .div_count,
    .done      (meter_done),
    .error     (meter_error)
  );

  gibrax_divider #(.WIDTH(18)) divider (
    .clk, .rst_n,
    .start     (divide_start),
    .dividend, .divisor,
    .done      (divide_done),
    .quotient
  );

  function automatic logic [11:0] magnitude(input logic signed [11:0] value);
    return value[11] ? 12'(-value) : 12'(value);
  endfunction

  logic signed [11:0] change;
  assign change = meter_error - first_error;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= IDLE;
      fine         <= 1'b0;
      gain_known   <= 1'b0;
      counted      <= 1'b0;
      away_down    <= 1'b0;
      excursions   <= '0;
      cycles       <= '0;
      error        <= '0;
      first_error  <= '0;
      moved        <= '0;
      target       <= '0;
      reached      <= '0;
      steps        <= '0;
      down         <= 1'b0;
      wait_count   <= '0;
      units        <= '0;
      trial        <= '0;
      scaled_gain  <= '0;
      meter_start  <= 1'b0;
      divide_start <= 1'b0;
      dividend     <= '0;
      divisor      <= '0;
      fup          <= 1'b0;
      fdn          <= 1'b0;
      icp          <= '0;
      done         <= 1'b0;
      timeout      <= 1'b0;
      gain         <= GAIN_START;
      tau          <= 9'd32;
      residual     <= '0;
    end else begin
      meter_start  <= 1'b0;
      divide_start <= 1'b0;
      done         <= 1'b0;
      timeout      <= 1'b0;
      if (phase != IDLE)
        cycles <= cycles + 12'd1;

      unique case (phase)
        IDLE:
          if (start) begin
            icp         <= icp_hold ? icp_held : 3'd7;
            gain        <= GAIN_START;
            gain_known  <= 1'b0;
            counted     <= 1'b0;
            excursions  <= '0;
            fine        <= icp_hold;
            cycles      <= '0;
            moved       <= '0;
            // the band search's last count stands for the first one here
            if (known && !icp_hold) begin
              counted     <= 1'b1;
              error       <= known_error;
              first_error <= known_error;
              away_down   <= !known_error[11];
              phase       <= DECIDING;
            end else begin
              meter_start <= 1'b1;
              phase       <= MEASURING;
            end
          end

        MEASURING:
          if (meter_done) begin
            error <= meter_error;
            if (!counted) begin
              counted     <= 1'b1;
              first_error <= meter_error;
              away_down   <= !meter_error[11];
              phase       <= DECIDING;
            end else if (magnitude(change) >= 12'd16 && change[11] == moved[11]) begin
              // gain from the whole move since the first count at this icp
              dividend     <= {magnitude(change), 6'd0};
              divisor      <= {6'd0, magnitude(moved)};
              divide_start <= 1'b1;
              phase        <= RATING;
            end else begin
              phase <= DECIDING;
            end
          end

        RATING:
          if (divide_done) begin
            gain       <= (quotient > 18'd511) ? 9'd511 : (quotient == 18'd0 ? 9'd1 : quotient[8:0]);
            gain_known <= 1'b1;
            phase      <= DECIDING;
          end

        // Until a move of 16 counts has shown the gain, every move goes the way
        // the first one went, so the moves add up.
        DECIDING: begin
          down    <= gain_known ? !error[11] : away_down;
          reached <= '0;
          steps   <= '0;
          if (fine && magnitude(error) <= 12'd2) begin
            dividend     <= {6'd0, TAU_SCALE};
            divisor      <= {9'd0, gain};
            divide_start <= 1'b1;
            phase        <= FINISHING;
          end else if (!fine && gain_known && magnitude(error) <= 12'd8) begin
            units <= 4'd1;
            trial <= 13'(gain) * 13'd3;
            scaled_gain <= 12'(gain);
            phase <= SELECTING;
          end else begin
            if (!gain_known && excursions != 2'd2)
              excursions <= excursions + 2'd1;
            // three quarters of the way while the gain is a guess, the whole way once known
            if (gain_known)
              target <= {magnitude(error), 6'd0};
            else if (magnitude(error) < 12'd32)
              target <= {12'd24 << excursions, 6'd0};
            else
              target <= {magnitude(error) - (magnitude(error) >> 2), 6'd0};
            phase <= STEPPING;
          end
        end

        STEPPING:
          if (steps != 8'd0 && (reached + {10'd0, gain[8:1]} >= target || steps == 8'd255)) begin
            fup        <= 1'b0;
            fdn        <= 1'b0;
            wait_count <= 3'd4;
            phase      <= RESTING;
          end else begin
            fup     <= !down;
            fdn     <= down;
            reached <= reached + {9'd0, gain};
            steps   <= steps + 8'd1;
            moved   <= down ? moved - 12'sd1 : moved + 12'sd1;
          end

        RESTING:
          if (wait_count == 3'd0) begin
            meter_start <= 1'b1;
            phase       <= MEASURING;
          end else begin
            wait_count <= wait_count - 3'd1;
          end

        // icp + 1 nearest 8 times the target over the gain at icp 7
        SELECTING:
          if (units == 4'd8 || 14'(trial) >= 14'(gain_target) * 14'd16) begin
            icp         <= 3'(units - 4'd1);
            gain        <= 9'(scaled_gain >> 3);
            fine        <= 1'b1;
            moved       <= '0;
            counted     <= 1'b1;
            first_error <= error;
            phase       <= DECIDING;
          end else begin
            units       <= units + 4'd1;
            trial       <= trial + 13'(gain) * 13'd2;
            scaled_gain <= scaled_gain + 12'(gain);
          end

        FINISHING:
          if (divide_done) begin
            tau      <= (quotient > 18'd511) ? 9'd511 : quotient[8:0];
            residual <= error;
            done     <= 1'b1;
            phase    <= IDLE;
          end

        default: phase <= IDLE;
      endcase

      if (phase != IDLE && (abort || cycles == TIMEOUT)) begin
        timeout  <= !abort;
        residual <= error;
        fup      <= 1'b0;
        fdn      <= 1'b0;
        phase    <= IDLE;
      end
    end

endmodule
