// Sign-driven search of the trim code, with redundant steps and a final half-step test.
module gibrax_trim_search #(
  parameter logic [3:0] SAMPLES = 4'd15,   // votes are over SAMPLES + 1 cycles
  parameter logic [4:0] QUIET = 5'd10      // cycles after a code change before the detector is read
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic       early,
  input  logic       valid,
  input  logic [8:0] tau,            // S_c/K_i in reference cycles
  output logic [6:0] trim,
  output logic       done,
  output logic       fail,           // code at an end of the trim
  output logic       lost,           // too few valid votes
  output logic       expect_early,   // detector's side at the final code
  output logic       expect_sure     // the balance is far enough from that code for the side to hold
);

  typedef enum logic [2:0] {IDLE, VOTING, WAITING, RISING, SETTLING, RETURNING} phase_t;

  // Each step is less than the sum of those after it, so a vote that comes too
  // soon after a large step is made good later. Each wait is long enough for the
  // remaining error of its step to fit inside that redundancy (quarters of tau).
  function automatic logic [4:0] step_size(input logic [2:0] index);
    unique case (index)
      3'd0:    return 5'd24;
      3'd1:    return 5'd16;
      3'd2:    return 5'd10;
      3'd3:    return 5'd6;
      3'd4:    return 5'd4;
      default: return 5'd2;
    endcase
  endfunction

  function automatic logic [3:0] step_wait(input logic [2:0] index);
    unique case (index)
      3'd0:    return 4'd5;
      3'd1:    return 4'd6;
      3'd2:    return 4'd7;
      3'd3:    return 4'd10;
      3'd4:    return 4'd9;
      default: return 4'd15;
    endcase
  endfunction

  phase_t      phase;
  logic [2:0]  step_index;
  logic [3:0]  samples;
  logic [4:0]  early_votes;
  logic [4:0]  valid_votes;
  logic [12:0] count;
  logic [12:0] first_crossing;
  logic [6:0]  settled;        // code before the test step
  logic [6:0]  tested;         // code one step toward the balance
  logic        side;
  logic [1:0]  walks;

  logic [12:0] tau_3;
  logic [12:0] tau_4;
  logic [12:0] fast_near;
  logic [12:0] fast_far;
  logic [12:0] step_cycles;
  logic [6:0]  moved;
  logic        side_now;
  logic [4:0]  early_total;
  logic [4:0]  valid_total;

  assign tau_3       = 13'(tau) * 13'd3;
  assign tau_4       = 13'(tau) * 13'd4;
  assign fast_near   = 13'(QUIET) + ((13'(tau) * 13'd3) >> 3);
  assign fast_far    = 13'(QUIET) + ((13'(tau) * 13'd7) >> 3);
  assign step_cycles = (13'(tau) * 13'(step_wait(step_index))) >> 2;
  assign early_total = early_votes + 5'(early && valid);
  assign valid_total = valid_votes + 5'(valid);
  assign side_now    = {early_total, 1'b0} > {1'b0, valid_total};

  // early: the ring wins, so ref_inj must come sooner and the code falls
  logic [7:0] raised;
  assign raised = 8'(trim) + 8'(step_size(step_index));

  assign moved = side_now ? ((trim < 7'(step_size(step_index))) ? 7'd0 : trim - 7'(step_size(step_index)))
                         : (raised > 8'd127 ? 7'd127 : 7'(raised));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase          <= IDLE;
      step_index     <= '0;
      samples        <= '0;
      early_votes    <= '0;
      valid_votes    <= '0;
      count          <= '0;
      first_crossing <= '0;
      settled        <= '0;
      tested         <= '0;
      side           <= 1'b0;
      walks          <= '0;
      trim           <= 7'd64;
      done           <= 1'b0;
      fail           <= 1'b0;
      lost           <= 1'b0;
      expect_early   <= 1'b0;
      expect_sure    <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;
      lost <= 1'b0;
      unique case (phase)
        IDLE:
          if (start) begin
            trim        <= 7'd64;
            step_index  <= '0;
            samples     <= '0;
            early_votes <= '0;
            valid_votes <= '0;
            walks       <= '0;
            phase       <= VOTING;
          end

        // majority of the early signs among the valid ones
        VOTING: begin
          early_votes <= early_total;
          valid_votes <= valid_total;
          samples     <= samples + 4'd1;
          if (samples == SAMPLES) begin
            samples     <= '0;
            early_votes <= '0;
            valid_votes <= '0;
            if (valid_total < 5'd8) begin
              lost  <= 1'b1;
              phase <= IDLE;
            end else if (step_index == 3'd6) begin
              // half-step test toward the balance
              side    <= side_now;
              settled <= trim;
              if ((side_now && trim == 7'd0) || (!side_now && trim == 7'd127)) begin
                fail  <= 1'b1;
                phase <= IDLE;
              end else begin
                tested  <= side_now ? trim - 7'd1 : trim + 7'd1;
                trim    <= side_now ? trim - 7'd1 : trim + 7'd1;
                count   <= '0;
                phase   <= RISING;
              end
            end else begin
              trim       <= moved;
              count      <= '0;
              phase      <= WAITING;
            end
          end
        end

        WAITING: begin
          count <= count + 13'd1;
          if (count >= step_cycles) begin
            step_index <= step_index + 3'd1;
            phase      <= VOTING;
          end
        end

        // first crossing after the step away from the settled code
        RISING: begin
          count <= count + 13'd1;
          if (count >= 13'(QUIET) && valid && early != side) begin
            first_crossing <= count;
            // a quick or a slow crossing puts the balance close to one code,
            // where the detector's side is a toss-up
            if (count < fast_near) begin
              trim         <= settled;
              expect_early <= side;
              expect_sure  <= 1'b0;
              done         <= 1'b1;
              phase        <= IDLE;
            end else if (count > fast_far) begin
              expect_early <= !side;
              expect_sure  <= 1'b0;
              done         <= 1'b1;
              phase        <= IDLE;
            end else begin
              phase <= SETTLING;
            end
          end else if (count >= tau_3) begin
            // no crossing: the balance is beyond the tested code
            if (walks == 2'd2 || (side && tested == 7'd0) || (!side && tested == 7'd127)) begin
              fail  <= 1'b1;
              phase <= IDLE;
            end else begin
              walks   <= walks + 2'd1;
              settled <= tested;
              tested  <= side ? tested - 7'd1 : tested + 7'd1;
              trim    <= side ? tested - 7'd1 : tested + 7'd1;
              count   <= '0;
            end
          end
        end

        // both crossings are timed from a loop settled to within 2% of a step
        SETTLING: begin
          count <= count + 13'd1;
          if (count >= tau_4) begin
            trim  <= settled;
            count <= '0;
            phase <= RETURNING;
          end
        end

        // the crossing back, compared with the first one
        RETURNING: begin
          count <= count + 13'd1;
          if (count >= 13'(QUIET) && valid && early == side && count < first_crossing) begin
            trim         <= tested;
            expect_early <= !side;
            expect_sure  <= 1'b1;
            done         <= 1'b1;
            phase        <= IDLE;
          end else if (count >= first_crossing) begin
            expect_early <= side;
            expect_sure  <= 1'b1;
            done         <= 1'b1;
            phase        <= IDLE;
          end
        end

        default: phase <= IDLE;
      endcase

      if (abort)
        phase <= IDLE;
    end

endmodule
