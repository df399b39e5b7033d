// Frequency-locked loop with injection off, which also measures the pump gain and picks icp.
module gibrax_track #(
  parameter logic [8:0]  GAIN_START = 9'd64,     // 1.0 count per 128 cycles a step, before any is measured
  parameter logic [11:0] TIMEOUT = 12'd2047,
  parameter logic [11:0] TAU_SCALE = 12'd1597,   // S_c of 0.39 times 64, in the gain's units
  parameter logic [11:0] EXCURSION = 12'd16,     // first move while the gain is unknown, counts
  parameter logic [11:0] LANDING = 12'd12,       // error that the measuring move at a chosen code ends on
  parameter logic [11:0] FAR = 12'd96            // larger errors are first brought back at icp 7
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               abort,
  input  logic               known,               // error already counted at this band and vctrl
  input  logic signed [11:0] known_error,
  input  logic signed [17:0] known_fine,          // the same, Q.6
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
    IDLE, MEASURING, RATING, CHECKING, DECIDING, STEPPING, RESTING, SELECTING, FINISHING
  } phase_t;

  phase_t             phase;
  logic               fine;           // at the chosen icp
  logic               gain_known;     // measured at the icp in use
  logic               estimated;      // gain scaled from another code, measuring move still to make
  logic               checked;        // measured gain held against the band
  logic               retried;        // one neighbouring code already tried
  logic               closing;        // last move aimed at zero with a checked gain
  logic               counted;        // first_error holds the first count at this icp
  logic               search_down;    // direction kept by the moves that find the gain
  logic [1:0]         excursions;     // moves made while the gain is unknown, each twice the last
  logic [11:0]        cycles;
  logic signed [11:0] error;
  logic signed [17:0] error_fine;     // Q.6
  logic signed [17:0] first_error;    // Q.6, where the moves at this icp started
  logic signed [11:0] moved;          // up steps less down steps since first_error
  logic [17:0]        target;         // Q.6
  logic [17:0]        reached;        // Q.6
  logic [7:0]         steps;
  logic               down;
  logic [2:0]         wait_count;
  logic [2:0]         trial;          // icp under trial while selecting
  logic [2:0]         other_icp;      // the code measured before its neighbour
  logic [8:0]         other_gain;
  logic [8:0]         tau_ready;

  logic               meter_start;
  logic               meter_done;
  logic signed [11:0] meter_error;
  logic signed [17:0] meter_fine;
  logic               divide_start;
  logic [17:0]        dividend;
  logic [17:0]        divisor;
  logic               divide_done;
  logic [17:0]        quotient;

  gibrax_freq_meter meter (
    .clk, .rst_n,
    .start      (meter_start),
    .length     (closing ? 2'd2 : 2'd1),
    .slip, .div_count,
    .done       (meter_done),
    .error      (meter_error),
    .error_fine (meter_fine)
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

  function automatic logic [17:0] fine_magnitude(input logic signed [17:0] value);
    return value[17] ? 18'(-value) : 18'(value);
  endfunction

  function automatic logic [8:0] limited(input logic [17:0] value);
    return (value > 18'd511) ? 9'd511 : (value == 18'd0 ? 9'd1 : value[8:0]);
  endfunction

  // PUMP DAC LAW
  // Pump current of each icp code relative to code 7, Q.8. The bias block's mirrors
  // (5/4 on icp0, 20/12 on icp1, 8/3 on icp2) are sized a little above 1.25, 1.25^2
  // and 1.25^4 to make up for their own losses, so each code gives close to 1.25
  // times the one below. The gain measured at the chosen code corrects what is left.
  function automatic logic [8:0] dac_ratio(input logic [2:0] code);
    unique case (code)
      3'd0:    return 9'd54;
      3'd1:    return 9'd67;
      3'd2:    return 9'd84;
      3'd3:    return 9'd105;
      3'd4:    return 9'd131;
      3'd5:    return 9'd164;
      3'd6:    return 9'd205;
      default: return 9'd256;
    endcase
  endfunction

  // GAIN BAND
  // The band is a factor 1.5 centred on the target, 0.816 to 1.225 of it. A code is
  // picked when its scaled gain is above 1/sqrt(1.25) of the target, half a code down.
  logic [17:0] scaled_trial;
  logic [17:0] gain_scaled;
  logic [17:0] band_low;
  logic [17:0] band_high;
  logic [17:0] pick_edge;
  logic [17:0] gain_product;
  logic [17:0] target_squared;

  assign scaled_trial   = 18'(gain) * 18'(dac_ratio(trial));
  assign gain_scaled    = {1'b0, gain, 8'd0};
  assign band_low       = 18'(gain_target) * 18'd209;
  assign band_high      = 18'(gain_target) * 18'd314;
  assign pick_edge      = 18'(gain_target) * 18'd229;
  assign gain_product   = 18'(gain) * 18'(other_gain);
  assign target_squared = 18'(gain_target) * 18'(gain_target);

  // MOVES
  logic signed [17:0] change;         // Q.6, since first_error
  logic [11:0]        moved_size;
  logic [17:0]        error_size;     // Q.6
  logic [17:0]        landing_q;      // Q.6
  logic               through;        // the measuring move crosses zero

  assign change     = meter_fine - first_error;
  assign moved_size = magnitude(moved);
  assign error_size = fine_magnitude(error_fine);
  assign landing_q  = {LANDING, 6'd0};
  assign through    = error_size < landing_q + 18'd1024;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= IDLE;
      fine         <= 1'b0;
      gain_known   <= 1'b0;
      estimated    <= 1'b0;
      checked      <= 1'b0;
      retried      <= 1'b0;
      closing      <= 1'b0;
      counted      <= 1'b0;
      search_down  <= 1'b0;
      excursions   <= '0;
      cycles       <= '0;
      error        <= '0;
      error_fine   <= '0;
      first_error  <= '0;
      moved        <= '0;
      target       <= '0;
      reached      <= '0;
      steps        <= '0;
      down         <= 1'b0;
      wait_count   <= '0;
      trial        <= '0;
      other_icp    <= '0;
      other_gain   <= '0;
      tau_ready    <= 9'd32;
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

      // S_c/K_i is divided out while the closing count runs
      if (divide_done && phase != RATING)
        tau_ready <= limited(quotient);

      unique case (phase)
        IDLE:
          if (start) begin
            icp        <= icp_hold ? icp_held : 3'd7;
            gain       <= GAIN_START;
            gain_known <= 1'b0;
            estimated  <= 1'b0;
            checked    <= icp_hold;
            retried    <= 1'b0;
            closing    <= 1'b0;
            counted    <= 1'b0;
            excursions <= '0;
            fine       <= icp_hold;
            cycles     <= '0;
            moved      <= '0;
            // the band search's last count stands for the first one here
            if (known && !icp_hold) begin
              counted     <= 1'b1;
              error       <= known_error;
              error_fine  <= known_fine;
              first_error <= known_fine;
              search_down <= known_error[11];
              phase       <= DECIDING;
            end else begin
              meter_start <= 1'b1;
              phase       <= MEASURING;
            end
          end

        MEASURING:
          if (meter_done) begin
            error      <= meter_error;
            error_fine <= meter_fine;
            if (!counted) begin
              counted     <= 1'b1;
              first_error <= meter_fine;
              search_down <= meter_error[11];
              phase       <= DECIDING;
            end else if (!gain_known && fine_magnitude(change) >= 18'd1024 && change[17] == moved[11]) begin
              // gain from the whole move since the first count at this icp, rounded
              dividend     <= fine_magnitude(change) + {6'd0, moved_size >> 1};
              divisor      <= {6'd0, moved_size};
              divide_start <= 1'b1;
              phase        <= RATING;
            end else begin
              phase <= DECIDING;
            end
          end

        RATING:
          if (divide_done) begin
            gain       <= limited(quotient);
            gain_known <= 1'b1;
            trial      <= '0;
            if (!fine)
              phase <= SELECTING;
            else if (!checked)
              phase <= CHECKING;
            else
              phase <= DECIDING;
          end

        // The first gain measured at a chosen code must lie in the band. Outside it,
        // the neighbouring code toward the band is measured once, and the nearer of
        // the two to the target is kept.
        CHECKING: begin
          checked <= 1'b1;
          phase   <= DECIDING;
          if (retried) begin
            if ((gain < other_gain) != (gain_product > target_squared)) begin
              icp  <= other_icp;
              gain <= other_gain;
            end
          end else if ((gain_scaled > band_high && icp != 3'd0) || (gain_scaled < band_low && icp != 3'd7)) begin
            retried     <= 1'b1;
            checked     <= 1'b0;
            other_icp   <= icp;
            other_gain  <= gain;
            gain_known  <= 1'b0;
            estimated   <= 1'b1;
            excursions  <= 2'd1;
            moved       <= '0;
            first_error <= error_fine;
            if (gain_scaled > band_high) begin
              icp  <= icp - 3'd1;
              gain <= gain - (gain >> 2) + (gain >> 4);
            end else begin
              icp  <= icp + 3'd1;
              gain <= gain + (gain >> 2);
            end
          end
        end

        DECIDING: begin
          reached <= '0;
          steps   <= '0;
          phase   <= STEPPING;
          closing <= 1'b0;
          if (closing && magnitude(error) <= 12'd2) begin
            phase <= FINISHING;
          end else if (gain_known) begin
            // whole Newton move at a checked gain, then a 128-cycle count
            down         <= !error[11];
            target       <= error_size;
            closing      <= 1'b1;
            dividend     <= {6'd0, TAU_SCALE};
            divisor      <= {9'd0, gain};
            divide_start <= 1'b1;
          end else if (estimated) begin
            // The measuring move at a new code ends LANDING from zero. Where that
            // would be a move of less than 16 counts it crosses zero, and goes at
            // least twice LANDING.
            estimated   <= 1'b0;
            down        <= !error[11];
            search_down <= !error[11];
            if (!through)
              target <= error_size - landing_q;
            else if (error_size > landing_q)
              target <= error_size + landing_q;
            else
              target <= {landing_q[16:0], 1'b0};
          end else if (magnitude(error) >= FAR) begin
            // three quarters of the way back while the gain is a guess
            down   <= !error[11];
            target <= error_size - (error_size >> 2);
          end else begin
            // Until a move of 16 counts shows the gain, moves keep one direction,
            // away from zero at first, each twice the last, so that they add up.
            down   <= search_down;
            target <= {EXCURSION << excursions, 6'd0};
            if (excursions != 2'd3)
              excursions <= excursions + 2'd1;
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

        // lowest code whose scaled gain reaches the pick edge, from the gain at icp 7
        SELECTING:
          if (trial == 3'd7 || scaled_trial >= pick_edge) begin
            icp         <= trial;
            gain        <= limited((scaled_trial + 18'd128) >> 8);
            gain_known  <= 1'b0;
            estimated   <= 1'b1;
            fine        <= 1'b1;
            moved       <= '0;
            first_error <= error_fine;
            phase       <= DECIDING;
          end else begin
            trial <= trial + 3'd1;
          end

        FINISHING: begin
          tau      <= tau_ready;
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
        closing  <= 1'b0;
        phase    <= IDLE;
      end
    end

endmodule
