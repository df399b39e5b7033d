// Gibrax controller, clocked by the reference with loss of reference found in the div domain.
module gibrax_ctrl (
  input  logic       clk_ref,
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic       early,
  input  logic       valid,
  input  logic [7:0] q,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [4:0] band,
  output logic [6:0] trim,
  output logic [2:0] icp,
  output logic       align,
  output logic       inj_en,
  output logic       pen,
  output logic       fup,
  output logic       fdn,
  output logic       preset,
  output logic       lock,
  output logic       lor,
  output logic       cal_fail
);

  // RESETS
  logic ref_rst_n;
  logic div_rst_n;

  gibrax_reset_sync ref_reset (.clk(clk_ref), .rst_n, .rst_out_n(ref_rst_n));
  gibrax_reset_sync div_reset (.clk(clk_div), .rst_n, .rst_out_n(div_rst_n));

  // SYNCHRONISERS
  // In lock early and valid change a quarter ring period after the reference
  // edge, so their first flop samples on the falling edge, half a cycle clear.
  logic       early_sync;
  logic       valid_sync;
  logic [7:0] q_sync;
  logic [9:0] div_gray;
  logic [9:0] div_gray_sync;
  logic       lor_sync;
  logic       lor_ack;
  logic       lor_ack_sync;
  logic [2:0] ref_count;
  logic [2:0] ref_count_sync;
  logic       inj_en_held;
  logic       injecting_sync;

  gibrax_sync #(.WIDTH(2), .FALL_FIRST(1'b1)) sign_sync (
    .clk(clk_ref), .rst_n(ref_rst_n), .d({early, valid}), .q({early_sync, valid_sync}));
  gibrax_sync #(.WIDTH(8)) state_sync (
    .clk(clk_ref), .rst_n(ref_rst_n), .d(q), .q(q_sync));
  gibrax_sync #(.WIDTH(10)) count_sync (
    .clk(clk_ref), .rst_n(ref_rst_n), .d(div_gray), .q(div_gray_sync));
  gibrax_sync lor_to_ref (
    .clk(clk_ref), .rst_n(ref_rst_n), .d(lor), .q(lor_sync));
  gibrax_sync ack_to_div (
    .clk(clk_div), .rst_n(div_rst_n), .d(lor_ack), .q(lor_ack_sync));
  gibrax_sync #(.WIDTH(3)) count_to_div (
    .clk(clk_div), .rst_n(div_rst_n), .d(ref_count), .q(ref_count_sync));
  gibrax_sync injecting_to_div (
    .clk(clk_div), .rst_n(div_rst_n), .d(inj_en_held), .q(injecting_sync));

  // DIV DOMAIN
  gibrax_div_count div_count_gray (.clk_div, .rst_n(div_rst_n), .gray(div_gray));

  gibrax_lor loss (
    .clk_div, .rst_n(div_rst_n),
    .ref_count(ref_count_sync), .ack(lor_ack_sync), .injecting(injecting_sync), .lor);

  // reference cycles in registered Gray code, one bit changing per edge
  logic [2:0] ref_cycles;
  logic [2:0] ref_next;
  assign ref_next = ref_cycles + 3'd1;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ref_cycles <= '0;
      ref_count  <= '0;
    end else begin
      ref_cycles <= ref_next;
      ref_count  <= ref_next ^ (ref_next >> 1);
    end

  // RING COUNT
  logic signed [4:0] slip;
  logic [9:0]        div_count;

  gibrax_ring_count ring_count (
    .clk(clk_ref), .rst_n(ref_rst_n),
    .q(q_sync), .div_gray(div_gray_sync), .slip, .div_count);

  // REGISTER BLOCK
  logic              band_manual, trim_manual, icp_manual;
  logic [4:0]        band_set;
  logic [6:0]        trim_set;
  logic [2:0]        icp_set;
  logic [8:0]        tau_set;
  logic [8:0]        gain_target;
  logic [2:0]        start_state;
  logic              restart;
  logic [2:0]        state;
  logic [2:0]        fail_cause;
  logic              cal_fail_now;
  logic [4:0]        band_now;
  logic [6:0]        trim_now;
  logic [2:0]        icp_now;
  logic [8:0]        tau_now;
  logic [8:0]        gain_now;
  logic signed [11:0] residual;

  gibrax_regs registers (
    .clk(clk_ref), .rst_n(ref_rst_n),
    .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .state, .lock, .lor(lor_sync), .cal_fail(cal_fail_now), .fail_cause,
    .band_used(band_now), .trim_used(trim_now), .icp_used(icp_now),
    .tau_used(tau_now), .gain_used(gain_now), .residual,
    .band_manual, .trim_manual, .icp_manual, .band_set, .trim_set, .icp_set,
    .tau_set, .gain_target, .start_state, .restart);

  // SEARCH BLOCKS
  logic        band_start, band_abort, band_done, band_fail;
  logic [4:0]  band_found;
  logic signed [11:0] band_error;
  logic signed [17:0] band_error_fine;
  logic        track_known;
  logic        track_start, track_abort, track_fup, track_fdn, track_done, track_timeout;
  logic [2:0]  track_icp;
  logic [8:0]  track_tau;
  logic        align_start, align_abort, align_clear, align_fup, align_fdn;
  logic        align_done, align_fail, align_down, align_crossing;
  logic [7:0]  align_steps;
  logic        trim_start, trim_abort, trim_done, trim_fail, trim_lost, trim_expect, trim_sure;
  logic [6:0]  trim_found;
  logic        lock_start, lock_abort, lock_lost, lock_fail, lock_now;
  logic        expect_known, expect_early;

  gibrax_band_search band_search (
    .clk(clk_ref), .rst_n(ref_rst_n),
    .start(band_start), .abort(band_abort), .slip, .div_count,
    .band(band_found), .done(band_done), .fail(band_fail), .error(band_error),
    .error_fine(band_error_fine));

  gibrax_track track (
    .clk(clk_ref), .rst_n(ref_rst_n),
    .start(track_start), .abort(track_abort), .known(track_known), .known_error(band_error),
    .known_fine(band_error_fine),
    .slip, .div_count, .gain_target, .icp_hold(icp_manual), .icp_held(icp_set),
    .fup(track_fup), .fdn(track_fdn), .icp(track_icp),
    .done(track_done), .timeout(track_timeout),
    .gain(gain_now), .tau(track_tau), .residual);

  gibrax_align alignment (
    .clk(clk_ref), .rst_n(ref_rst_n),
    .start(align_start), .abort(align_abort),
    .early(early_sync), .valid(valid_sync), .gain(gain_now), .residual,
    .align(align_clear), .fup(align_fup), .fdn(align_fdn),
    .crossing(align_crossing), .done(align_done), .fail(align_fail), .steps(align_steps), .down(align_down));

  gibrax_trim_search trim_search (
    .clk(clk_ref), .rst_n(ref_rst_n),
    .start(trim_start), .abort(trim_abort),
    .early(early_sync), .valid(valid_sync), .tau(tau_now),
    .trim(trim_found), .done(trim_done), .fail(trim_fail), .lost(trim_lost),
    .expect_early(trim_expect), .expect_sure(trim_sure));

  gibrax_lock_detect lock_detect (
    .clk(clk_ref), .rst_n(ref_rst_n),
    .start(lock_start), .abort(lock_abort),
    .early(early_sync), .valid(valid_sync), .slip,
    .expect_known, .expect_early,
    .lock(lock_now), .lost(lock_lost), .fail(lock_fail));

  // SEQUENCER
  logic align_now, inj_en_now, pen_now, fup_now, fdn_now, preset_now;

  gibrax_sequencer sequencer (
    .clk(clk_ref), .rst_n(ref_rst_n),
    .restart, .start_state, .band_manual, .trim_manual, .icp_manual,
    .band_set, .trim_set, .icp_set, .tau_set,
    .lor(lor_sync), .lor_ack,
    .band_start, .band_abort, .band_found, .band_done, .band_fail,
    .track_start, .track_abort, .track_known, .track_fup, .track_fdn, .track_icp,
    .track_done, .track_timeout, .track_tau, .track_fast(!residual[11]),
    .align_start, .align_abort, .align_clear, .align_fup, .align_fdn,
    .align_done, .align_fail, .align_steps, .align_down,
    .trim_start, .trim_abort, .trim_found, .trim_done, .trim_fail, .trim_lost, .trim_expect, .trim_sure,
    .lock_start, .lock_abort, .expect_known, .expect_early, .lock_lost, .lock_fail,
    .state, .fail_cause, .band(band_now), .trim(trim_now), .icp(icp_now), .tau(tau_now),
    .align(align_now), .inj_en(inj_en_now), .pen(pen_now), .fup(fup_now), .fdn(fdn_now),
    .preset(preset_now), .cal_fail(cal_fail_now));

  // OUTPUTS
  // Codes and pump controls change on the falling edge, half a reference cycle
  // away from the window, so no band, trim or pump step lands inside it.
  // Injection starts on the falling edge after ALIGN sees the sign change, a
  // cycle before the sequencer enters INJECT, because every window of delay
  // lets the ring drift further past the reference.
  logic pen_held, fup_held, fdn_held;

  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      band        <= 5'd16;
      trim        <= 7'd64;
      icp         <= 3'd0;
      preset      <= 1'b1;
      inj_en_held <= 1'b0;
      pen_held    <= 1'b0;
      fup_held    <= 1'b0;
      fdn_held    <= 1'b0;
    end else begin
      band        <= band_now;
      trim        <= trim_now;
      icp         <= icp_now;
      preset      <= preset_now;
      inj_en_held <= inj_en_now || (state == 3'd3 && (align_crossing || align_done));
      pen_held    <= pen_now;
      fup_held    <= fup_now;
      fdn_held    <= fdn_now;
    end

  // align clears div16 at once on reset, and is released on a reference edge
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) align <= 1'b1;
    else        align <= align_now;

  // lor takes the pump and injection off without waiting for the reference
  assign inj_en   = inj_en_held && !lor;
  assign pen      = pen_held && !lor;
  assign fup      = fup_held && !lor;
  assign fdn      = fdn_held && !lor;
  assign lock     = lock_now && !lor;
  assign cal_fail = cal_fail_now;

endmodule
