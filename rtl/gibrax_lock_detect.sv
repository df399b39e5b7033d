// Lock qualified on valid, a steady ring count and early on the side the trim left it.
module gibrax_lock_detect #(
  parameter logic [6:0] QUALIFY = 7'd63,   // qualification over QUALIFY + 1 cycles
  parameter logic [2:0] TRIES = 3'd4,
  parameter logic [2:0] MISSES = 3'd4      // consecutive cycles without valid that end lock
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              abort,
  input  logic              early,
  input  logic              valid,
  input  logic signed [4:0] slip,
  input  logic              expect_known,
  input  logic              expect_early,
  output logic              lock,
  output logic              lost,
  output logic              fail
);

  typedef enum logic [1:0] {IDLE, QUALIFYING, LOCKED} phase_t;

  phase_t             phase;
  logic [6:0]         count;
  logic [2:0]         tries;
  logic [6:0]         agree;
  logic               missed;
  logic signed [6:0]  drift;
  logic [2:0]         misses;
  logic               slip_large;
  logic signed [6:0]  drift_next;

  assign slip_large = slip > 5'sd1 || slip < -5'sd1;
  assign drift_next = drift + 7'(slip);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase  <= IDLE;
      count  <= '0;
      tries  <= '0;
      agree  <= '0;
      missed <= 1'b0;
      drift  <= '0;
      misses <= '0;
      lock   <= 1'b0;
      lost   <= 1'b0;
      fail   <= 1'b0;
    end else begin
      lost <= 1'b0;
      fail <= 1'b0;
      unique case (phase)
        IDLE:
          if (start) begin
            tries  <= '0;
            count  <= '0;
            agree  <= '0;
            missed <= 1'b0;
            drift  <= '0;
            phase  <= QUALIFYING;
          end

        QUALIFYING: begin
          count  <= count + 7'd1;
          drift  <= drift_next;
          agree  <= agree + 7'(valid && early == expect_early);
          missed <= missed || !valid || slip_large;
          if (count == QUALIFY) begin
            count  <= '0;
            agree  <= '0;
            missed <= 1'b0;
            drift  <= '0;
            if (!missed && valid && !slip_large && drift_next <= 7'sd1 && drift_next >= -7'sd1
                && (!expect_known || agree >= 7'd32)) begin
              lock   <= 1'b1;
              misses <= '0;
              phase  <= LOCKED;
            end else if (tries == TRIES - 3'd1) begin
              fail  <= 1'b1;
              phase <= IDLE;
            end else begin
              tries <= tries + 3'd1;
            end
          end
        end

        // the count may read one cycle either way, never two
        LOCKED: begin
          misses <= valid ? 3'd0 : misses + 3'd1;
          drift  <= drift_next;
          if (misses == MISSES - 3'd1 && !valid || slip_large || drift_next > 7'sd1 || drift_next < -7'sd1) begin
            lock  <= 1'b0;
            lost  <= 1'b1;
            phase <= IDLE;
          end
        end

        default: phase <= IDLE;
      endcase

      if (abort) begin
        lock  <= 1'b0;
        phase <= IDLE;
      end
    end

endmodule
