// Restart of div16 on a reference edge, then a small frequency offset that carries the ring onto the reference.
module gibrax_align #(
  parameter logic [7:0] DRIFT = 8'd160,   // 2.5 counts per 128 cycles, Q.6
  parameter logic [8:0] PATIENCE = 9'd255,
  parameter logic [2:0] RESTARTS = 3'd4
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               abort,
  input  logic               early,
  input  logic               valid,
  input  logic [8:0]         gain,       // Q3.6
  input  logic signed [11:0] residual,   // counts per 128 cycles, positive when fast
  output logic               align,
  output logic               fup,
  output logic               fdn,
  output logic               crossing,   // the sign has just changed, before done
  output logic               done,
  output logic               fail,
  output logic [7:0]         steps,      // steps applied, to be taken back
  output logic               down        // direction of those steps
);

  typedef enum logic [2:0] {IDLE, UNDOING, CLEARING, STARTING, STEPPING, WATCHING} phase_t;

  phase_t      phase;
  logic [2:0]  restarts;
  logic [8:0]  cycles;
  logic [3:0]  wait_count;
  logic        side;
  logic [17:0] target;   // Q.6
  logic [17:0] reached;
  logic        crossed;

  // The ring is early when it wins the detector, and must then run slower than
  // the reference by DRIFT whatever the residual TRACK left.
  logic signed [6:0]  residual_small;
  logic signed [13:0] wanted;
  assign residual_small = (residual > 12'sd31) ? 7'sd31 : (residual < -12'sd31) ? -7'sd31 : 7'(residual);
  assign wanted  = early ? 14'(residual_small) * 14'sd64 + 14'(DRIFT)
                         : 14'(DRIFT) - 14'(residual_small) * 14'sd64;
  assign crossed  = valid && (early != side);
  assign crossing = crossed && (phase == STEPPING || phase == WATCHING);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= IDLE;
      restarts   <= '0;
      cycles     <= '0;
      wait_count <= '0;
      side       <= 1'b0;
      target     <= '0;
      reached    <= '0;
      align      <= 1'b0;
      fup        <= 1'b0;
      fdn        <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      steps      <= '0;
      down       <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;
      unique case (phase)
        IDLE:
          if (start) begin
            restarts   <= '0;
            steps      <= '0;
            align      <= 1'b1;
            wait_count <= 4'd1;
            phase      <= CLEARING;
          end

        // the offset of a failed attempt is taken back before the next
        UNDOING:
          if (steps == 8'd0) begin
            fup        <= 1'b0;
            fdn        <= 1'b0;
            align      <= 1'b1;
            wait_count <= 4'd1;
            phase      <= CLEARING;
          end else begin
            fup   <= down;
            fdn   <= !down;
            steps <= steps - 8'd1;
          end

        // align is released on a rising edge, so the count restarts on a reference edge
        CLEARING:
          if (wait_count == 4'd0) begin
            align      <= 1'b0;
            cycles     <= '0;
            steps      <= '0;
            reached    <= '0;
            wait_count <= 4'd6;
            phase      <= STARTING;
          end else begin
            wait_count <= wait_count - 4'd1;
          end

        // first window, and the detector's answer through the synchroniser
        STARTING:
          if (wait_count == 4'd0) begin
            side   <= early;
            down   <= early;
            target <= wanted[13] ? 18'd64 : 18'(wanted);
            phase  <= STEPPING;
          end else begin
            wait_count <= wait_count - 4'd1;
          end

        STEPPING:
          if (crossed) begin
            fup   <= 1'b0;
            fdn   <= 1'b0;
            done  <= 1'b1;
            phase <= IDLE;
          end else if (steps != 8'd0 && (reached + {10'd0, gain[8:1]} >= target || steps == 8'd255)) begin
            fup   <= 1'b0;
            fdn   <= 1'b0;
            phase <= WATCHING;
          end else begin
            fup     <= !down;
            fdn     <= down;
            reached <= reached + {9'd0, gain};
            steps   <= steps + 8'd1;
          end

        WATCHING:
          if (crossed) begin
            done  <= 1'b1;
            phase <= IDLE;
          end

        default: phase <= IDLE;
      endcase

      if (phase == STEPPING || phase == WATCHING) begin
        cycles <= cycles + 9'd1;
        if (cycles == PATIENCE && !crossed) begin
          fup <= 1'b0;
          fdn <= 1'b0;
          if (restarts == RESTARTS - 3'd1) begin
            fail  <= 1'b1;
            phase <= IDLE;
          end else begin
            restarts <= restarts + 3'd1;
            phase    <= UNDOING;
          end
        end
      end

      if (abort) begin
        align <= 1'b0;
        fup   <= 1'b0;
        fdn   <= 1'b0;
        phase <= IDLE;
      end
    end

endmodule
