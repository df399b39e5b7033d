// Start-up sequencer: band search, tracking, alignment, injection, trim and lock.
module gibrax_sequencer #(
  parameter logic [4:0] RESET_CYCLES = 5'd15,
  parameter logic [4:0] PRESET_CYCLES = 5'd15,
  parameter logic [9:0] INJECT_CYCLES = 10'd128
) (
  input  logic               clk,
  input  logic               rst_n,

  // REGISTER BLOCK
  input  logic               restart,
  input  logic [2:0]         start_state,
  input  logic               band_manual,
  input  logic               trim_manual,
  input  logic               icp_manual,
  input  logic [4:0]         band_set,
  input  logic [6:0]         trim_set,
  input  logic [2:0]         icp_set,
  input  logic [8:0]         tau_set,

  // LOSS OF REFERENCE
  input  logic               lor,          // synchronised
  output logic               lor_ack,

  // BAND SEARCH
  output logic               band_start,
  output logic               band_abort,
  input  logic [4:0]         band_found,
  input  logic               band_done,
  input  logic               band_fail,

  // TRACKING
  output logic               track_start,
  output logic               track_abort,
  output logic               track_known,       // the band search has just counted this band
  input  logic               track_fup,
  input  logic               track_fdn,
  input  logic [2:0]         track_icp,
  input  logic               track_done,
  input  logic               track_timeout,
  input  logic [8:0]         track_tau,
  input  logic               track_fast,        // ring still fast at the timeout

  // ALIGNMENT
  output logic               align_start,
  output logic               align_abort,
  input  logic               align_clear,
  input  logic               align_fup,
  input  logic               align_fdn,
  input  logic               align_done,
  input  logic               align_fail,
  input  logic [7:0]         align_steps,
  input  logic               align_down,

  // TRIM SEARCH
  output logic               trim_start,
  output logic               trim_abort,
  input  logic [6:0]         trim_found,
  input  logic               trim_done,
  input  logic               trim_fail,
  input  logic               trim_lost,
  input  logic               trim_expect,
  input  logic               trim_sure,

  // LOCK DETECTION
  output logic               lock_start,
  output logic               lock_abort,
  output logic               expect_known,
  output logic               expect_early,
  input  logic               lock_lost,
  input  logic               lock_fail,

  // STATE AND CODES
  output logic [2:0]         state,
  output logic [2:0]         fail_cause,
  output logic [4:0]         band,
  output logic [6:0]         trim,
  output logic [2:0]         icp,
  output logic [8:0]         tau,
  output logic               align,
  output logic               inj_en,
  output logic               pen,
  output logic               fup,
  output logic               fdn,
  output logic               preset,
  output logic               cal_fail
);

  // STATES
  localparam logic [2:0] RESET  = 3'd0;
  localparam logic [2:0] BAND   = 3'd1;
  localparam logic [2:0] TRACK  = 3'd2;
  localparam logic [2:0] ALIGN  = 3'd3;
  localparam logic [2:0] INJECT = 3'd4;
  localparam logic [2:0] TRIM   = 3'd5;
  localparam logic [2:0] LOCKED = 3'd6;
  localparam logic [2:0] FAILED = 3'd7;

  // FAILURE CAUSES
  localparam logic [2:0] NO_BAND  = 3'd1;
  localparam logic [2:0] NO_TRACK = 3'd2;
  localparam logic [2:0] NO_ALIGN = 3'd3;
  localparam logic [2:0] NO_TRIM  = 3'd4;
  localparam logic [2:0] NO_LOCK  = 3'd5;

  logic [4:0]  band_auto;
  logic [6:0]  trim_auto;
  logic [2:0]  icp_auto;
  logic [8:0]  tau_measured;
  logic        tau_known;
  logic        retried;
  logic [4:0]  hold;           // RESET and preset count
  logic        presetting;
  logic        waiting_lor;
  logic        pending;        // start the state's block on the next cycle
  logic [9:0]  inject_count;
  logic [9:0]  inject_cycles;
  logic [7:0]  undo;
  logic        undo_down;
  logic        step_fup;
  logic        step_fdn;

  assign band = band_manual ? band_set : band_auto;
  assign trim = trim_manual ? trim_set : trim_auto;
  assign icp  = icp_manual ? icp_set : icp_auto;
  assign tau  = tau_known ? tau_measured : tau_set;

  assign inject_cycles = (10'(tau) * 10'd3 > INJECT_CYCLES) ? 10'(tau) * 10'd3 : INJECT_CYCLES;

  // Pump steps come from the block that owns the state, and INJECT takes back
  // the steps that ALIGN left.
  always_comb begin
    step_fup = 1'b0;
    step_fdn = 1'b0;
    unique case (state)
      TRACK:   begin step_fup = track_fup && !presetting; step_fdn = track_fdn && !presetting; end
      ALIGN:   begin step_fup = align_fup; step_fdn = align_fdn; end
      INJECT:  begin step_fup = undo != 8'd0 && undo_down; step_fdn = undo != 8'd0 && !undo_down; end
      default: ;
    endcase
  end

  task automatic launch(input logic [2:0] next);
    unique case (next)
      BAND:   band_start <= 1'b1;
      TRACK:  track_start <= 1'b1;
      ALIGN:  align_start <= 1'b1;
      INJECT: inject_count <= '0;
      TRIM:   trim_start <= !trim_manual;
      LOCKED: lock_start <= 1'b1;
      default: ;
    endcase
  endtask

  task automatic enter(input logic [2:0] next);
    state <= next;
    launch(next);
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= RESET;
      fail_cause   <= '0;
      band_auto    <= 5'd16;
      trim_auto    <= 7'd64;
      icp_auto     <= 3'd0;
      tau_measured <= 9'd32;
      tau_known    <= 1'b0;
      retried      <= 1'b0;
      hold         <= '0;
      presetting   <= 1'b0;
      waiting_lor  <= 1'b0;
      pending      <= 1'b0;
      inject_count <= '0;
      undo         <= '0;
      undo_down    <= 1'b0;
      lor_ack      <= 1'b0;
      band_start   <= 1'b0;
      band_abort   <= 1'b0;
      track_start  <= 1'b0;
      track_abort  <= 1'b0;
      track_known  <= 1'b0;
      align_start  <= 1'b0;
      align_abort  <= 1'b0;
      trim_start   <= 1'b0;
      trim_abort   <= 1'b0;
      lock_start   <= 1'b0;
      lock_abort   <= 1'b0;
      expect_known <= 1'b0;
      expect_early <= 1'b0;
      align        <= 1'b1;
      inj_en       <= 1'b0;
      pen          <= 1'b0;
      fup          <= 1'b0;
      fdn          <= 1'b0;
      preset       <= 1'b1;
      cal_fail     <= 1'b0;
    end else begin
      band_start  <= 1'b0;
      track_start <= 1'b0;
      align_start <= 1'b0;
      trim_start  <= 1'b0;
      lock_start  <= 1'b0;
      pending     <= 1'b0;
      if (track_start)
        track_known <= 1'b0;
      band_abort  <= 1'b0;
      track_abort <= 1'b0;
      align_abort <= 1'b0;
      trim_abort  <= 1'b0;
      lock_abort  <= 1'b0;
      fup         <= step_fup;
      fdn         <= step_fdn;

      unique case (state)
        // counter cleared and vctrl preset while the supplies settle
        RESET: begin
          align  <= 1'b1;
          preset <= 1'b1;
          if (hold == RESET_CYCLES) begin
            hold  <= '0;
            align <= 1'b0;
            enter(band_manual ? TRACK : BAND);
          end else begin
            hold <= hold + 5'd1;
          end
        end

        BAND: begin
          band_auto <= band_found;
          if (band_done) begin
            if (band_fail) begin
              fail_cause <= NO_BAND;
              enter(FAILED);
            end else begin
              preset      <= 1'b0;
              retried     <= 1'b0;
              track_known <= 1'b1;
              enter(TRACK);
            end
          end
        end

        TRACK: begin
          icp_auto <= track_icp;
          if (presetting) begin
            // a new band after a timeout starts again from the preset level
            if (hold == PRESET_CYCLES) begin
              hold        <= '0;
              presetting  <= 1'b0;
              preset      <= 1'b0;
              track_start <= 1'b1;
            end else begin
              hold <= hold + 5'd1;
            end
          end else if (track_done) begin
            tau_measured <= track_tau;
            tau_known    <= 1'b1;
            enter(ALIGN);
          end else if (track_timeout) begin
            if (retried || band_manual) begin
              fail_cause <= NO_TRACK;
              enter(FAILED);
            end else begin
              // one band over, toward the target
              retried    <= 1'b1;
              if (track_fast && band_auto != 5'd31)
                band_auto <= band_auto + 5'd1;
              else if (!track_fast && band_auto != 5'd0)
                band_auto <= band_auto - 5'd1;
              preset     <= 1'b1;
              presetting <= 1'b1;
              hold       <= '0;
            end
          end
        end

        ALIGN: begin
          align <= align_clear;
          if (align_done) begin
            undo      <= align_steps;
            undo_down <= align_down;
            inj_en    <= 1'b1;
            pen       <= 1'b1;
            enter(INJECT);
          end else if (align_fail) begin
            fail_cause <= NO_ALIGN;
            enter(FAILED);
          end
        end

        INJECT: begin
          align  <= 1'b0;
          inj_en <= 1'b1;
          pen    <= 1'b1;
          if (undo != 8'd0)
            undo <= undo - 8'd1;
          inject_count <= inject_count + 10'd1;
          if (inject_count >= inject_cycles) begin
            expect_known <= 1'b0;
            enter(trim_manual ? LOCKED : TRIM);
          end
        end

        TRIM: begin
          trim_auto <= trim_found;
          if (trim_manual) begin
            expect_known <= 1'b0;
            enter(LOCKED);
          end else if (trim_done) begin
            expect_known <= trim_sure;
            expect_early <= trim_expect;
            enter(LOCKED);
          end else if (trim_fail) begin
            fail_cause <= NO_TRIM;
            inj_en     <= 1'b0;
            pen        <= 1'b0;
            enter(FAILED);
          end else if (trim_lost) begin
            inj_en <= 1'b0;
            pen    <= 1'b0;
            enter(TRACK);
          end
        end

        LOCKED: begin
          if (lock_lost) begin
            inj_en <= 1'b0;
            pen    <= 1'b0;
            enter(TRACK);
          end else if (lock_fail) begin
            fail_cause <= NO_LOCK;
            inj_en     <= 1'b0;
            pen        <= 1'b0;
            enter(FAILED);
          end
        end

        FAILED: begin
          cal_fail <= 1'b1;
          inj_en   <= 1'b0;
          pen      <= 1'b0;
          align    <= 1'b0;
        end

        default: state <= RESET;
      endcase

      if (pending && !waiting_lor)
        launch(state);

      // LOSS OF REFERENCE
      // The div domain has already dropped pen and inj_en. The sequence waits for
      // the handshake to finish and starts again at TRACK with the band kept.
      if (lor && state != RESET && state != FAILED && !waiting_lor) begin
        waiting_lor <= 1'b1;
        band_abort  <= 1'b1;
        track_abort <= 1'b1;
        align_abort <= 1'b1;
        trim_abort  <= 1'b1;
        lock_abort  <= 1'b1;
        inj_en      <= 1'b0;
        pen         <= 1'b0;
        align       <= 1'b0;
        presetting  <= 1'b0;
        lor_ack     <= 1'b1;
        state       <= (state == BAND) ? BAND : TRACK;
      end else if (waiting_lor && !lor) begin
        waiting_lor <= 1'b0;
        lor_ack     <= 1'b0;
        pending     <= 1'b1;
        if (state != BAND)
          preset <= 1'b0;
      end

      // RESTART FROM THE REGISTER BLOCK
      // Every block is aborted on this cycle and the new state's block started on the next.
      if (restart) begin
        waiting_lor  <= 1'b0;
        lor_ack      <= 1'b0;
        cal_fail     <= 1'b0;
        fail_cause   <= '0;
        band_abort   <= 1'b1;
        track_abort  <= 1'b1;
        align_abort  <= 1'b1;
        trim_abort   <= 1'b1;
        lock_abort   <= 1'b1;
        pending      <= 1'b1;
        hold         <= '0;
        presetting   <= 1'b0;
        retried      <= 1'b0;
        undo         <= '0;
        expect_known <= 1'b0;
        inject_count <= '0;
        align        <= start_state == RESET;
        preset       <= start_state == RESET || start_state == BAND;
        inj_en       <= start_state == INJECT || start_state == TRIM || start_state == LOCKED;
        pen          <= start_state == INJECT || start_state == TRIM || start_state == LOCKED;
        if (start_state == RESET || start_state == BAND || start_state == TRACK)
          tau_known <= 1'b0;
        state        <= start_state == FAILED ? RESET : start_state;
      end
    end

endmodule
