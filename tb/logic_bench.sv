`timescale 1fs/1fs
// Controller closed around the block models, one case a run.
module logic_bench;

  import gibrax_params::*;

  // STATES AND REGISTERS
  localparam logic [2:0] RESET = 3'd0, BAND = 3'd1, TRACK = 3'd2, ALIGN = 3'd3;
  localparam logic [2:0] INJECT = 3'd4, TRIM = 3'd5, LOCKED = 3'd6, FAILED = 3'd7;
  localparam logic [3:0] STATUS = 4'h0, BAND_REG = 4'h1, TRIM_REG = 4'h2, ICP_REG = 4'h3;
  localparam logic [3:0] CONTROL = 4'h4, TAU_REG = 4'h5, GAIN_REG = 4'h6, CAUSE_REG = 4'h9;

  logic       ref_in = 1'b0;
  logic       rst_n = 1'b1;
  logic       clk_out, early, valid, div, ref_clk;
  logic [7:0] q;
  real        vctrl;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic [6:0] trim;
  logic [2:0] icp;
  logic       align, inj_en, pen, fup, fdn, preset, lock, lor, cal_fail;

  gibrax_ctrl dut (
    .clk_ref(ref_clk), .clk_div(div), .rst_n, .early, .valid, .q,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .band, .trim, .icp, .align, .inj_en, .pen, .fup, .fdn, .preset, .lock, .lor, .cal_fail);

  gibrax_model model (
    .ref_in, .clk_out, .band, .trim, .icp, .align, .inj_en, .pen, .fup, .fdn, .preset,
    .en(1'b1), .early, .valid, .div, .q, .ref_clk, .vctrl);

  // REFERENCE
  real     ref_mhz;
  real     ref_period;       // fs
  int      ref_stop_cycles = 0;
  real     ref_jump = 0.0;       // fs added once before the next rising edge
  bit      ref_stopped = 1'b0;
  realtime ref_stopped_at;
  realtime ref_back_at;

  initial begin
    ref_mhz = knob("ref_mhz", 250.0);
    ref_period = 1.0e9 / ref_mhz;
    #(knob("ref_phase_ps", 0.0) * 1.0e3 + ref_period / 2.0);
    forever begin
      if (ref_stop_cycles > 0) begin
        ref_stopped = 1'b1;
        ref_stopped_at = $realtime;
        #(ref_period * ref_stop_cycles);
        ref_stop_cycles = 0;
        ref_stopped = 1'b0;
        ref_back_at = $realtime;
      end
      if (ref_jump > 0.0) begin
        #(ref_jump);
        ref_jump = 0.0;
      end
      ref_in = 1'b1;
      #(ref_period / 2.0);
      ref_in = 1'b0;
      #(ref_period / 2.0);
    end
  end

  // CHECKS
  int    failures = 0;
  string case_name;
  string set_name;

  task automatic check(string name, bit passed, string detail);
    if (!passed)
      failures++;
    $display("check %s %s %s", name, passed ? "pass" : "fail", detail);
  endtask

  task automatic figure(string name, real value);
    $display("%s = %0.6g", name, value);
  endtask

  // REGISTER PORT
  task automatic write_reg(logic [3:0] addr, logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic read_reg(logic [3:0] addr, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    @(posedge ref_clk);
    @(posedge ref_clk);
    #1;
    data = reg_rdata;
  endtask

  // MODEL FIGURES
  real target_ghz;

  function automatic real ring_ghz(real v);
    return model.oscillator.frequency_ghz(model.bias_block.share_at(v), $realtime);
  endfunction

  function automatic real kv_ghz_per_v(real v);
    return (ring_ghz(v + 1.0e-3) - ring_ghz(v - 1.0e-3)) / 2.0e-3;
  endfunction

  // K_i = T_out K_v I_cp T_ref / C at the present band, vctrl and icp
  function automatic real ki_now();
    real t_out, t_ref, current;
    t_ref = 1.0 / (ref_mhz * 1.0e6);
    t_out = t_ref / 16.0;
    current = 0.5 * (model.vbn_cp + model.vbp_cp) * 1.0e-6;
    return t_out * kv_ghz_per_v(model.vctrl) * 1.0e9 * current * t_ref / (get("cp_cap_pf") * 1.0e-12);
  endfunction

  function automatic real coupling_small();
    real sum;
    sum = 0.0;
    for (int k = 0; k < 6; k++)
      if (get(indexed("inj_step_ps", k, 1)) > -3.0 && get(indexed("inj_step_ps", k, 1)) < 3.0)
        sum += 0.5 * get(indexed("inj_sc", k, 1));
    return sum;
  endfunction

  // vctrl at which the ring runs at a given frequency in the present band
  function automatic real vctrl_for(real ghz);
    real low, high, middle;
    low = 0.15;
    high = 0.50;
    for (int k = 0; k < 40; k++) begin
      middle = 0.5 * (low + high);
      if (ring_ghz(middle) < ghz) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // band whose frequency at the preset level is nearest the target
  function automatic int nearest_band();
    real best, share, f;
    int  found;
    best = 1.0e9;
    found = -1;
    share = model.bias_block.share_at(get("vctrl_preset_v"));
    for (int b = 0; b < 32; b++) begin
      f = get(indexed("ring_f_slow_ghz", b, 2))
        + (get(indexed("ring_f_fast_ghz", b, 2)) - get(indexed("ring_f_slow_ghz", b, 2))) * share;
      if ($ln(f / target_ghz) * $ln(f / target_ghz) < best) begin
        best = $ln(f / target_ghz) * $ln(f / target_ghz);
        found = b;
      end
    end
    return found;
  endfunction

  // static error at the mux that the loop settles to at a trim code
  function automatic real settled_error_ps(int code);
    return get("loop_balance_ps") + knob("offset_ps", 0.0)
         + get("trim_delay_ps_064") - get(indexed("trim_delay_ps", code, 3));
  endfunction

  // half the trim step between the two codes that bracket the detector's flip
  function automatic real half_step_ps();
    real flip;
    flip = get("sd_flip_ps");
    for (int c = 0; c < 127; c++)
      if ((settled_error_ps(c) - flip) * (settled_error_ps(c + 1) - flip) <= 0.0)
        return 0.5 * (settled_error_ps(c) - settled_error_ps(c + 1));
    return 0.0;
  endfunction

  // RUN STEPS
  realtime released_at;

  // rst_n falls at the start, so every asynchronous reset takes effect at once
  initial #1 rst_n = 1'b0;

  task automatic reset_release();
    wait (!rst_n);
    #(ref_period * 5.0);
    @(negedge ref_clk);
    rst_n = 1'b1;
    released_at = $realtime;
  endtask

  // waits for lock or cal_fail for at most a time
  task automatic wait_lock(real limit_us, output bit locked, output real after_us);
    realtime from;
    from = $realtime;
    while (!lock && !cal_fail && $realtime - from < limit_us * 1.0e9)
      #(ref_period / 4.0);
    locked = lock;
    after_us = ($realtime - from) / 1.0e9;
  endtask

  task automatic hold_lock(real span_us, output bit held);
    realtime until_at;
    until_at = $realtime + span_us * 1.0e9;
    held = 1'b1;
    while ($realtime < until_at) begin
      @(posedge ref_clk);
      if (!lock) held = 1'b0;
    end
  endtask

  task automatic model_clean(string name);
    check({name, "_model"}, violations == 0 && missing == 0,
          $sformatf("%0d model assertions, %0d missing parameters", violations, missing));
  endtask

  // CASE: LOCK FROM RESET
  task automatic case_lock();
    bit   locked, held;
    real  lock_us, vote_wait, true_wait, tau_cycles;
    logic [7:0] data;
    int   expected;

    reset_release();
    wait_lock(40.0, locked, lock_us);
    figure("lock_time_us", lock_us);
    figure("cycles_reset", state_cycles[RESET]);
    figure("cycles_band", state_cycles[BAND]);
    figure("cycles_track", state_cycles[TRACK]);
    figure("cycles_align", state_cycles[ALIGN]);
    figure("cycles_inject", state_cycles[INJECT]);
    figure("cycles_trim", state_cycles[TRIM]);
    figure("cycles_locked", state_cycles[LOCKED]);
    check("lock", locked, $sformatf("%.3f us", lock_us));
    check("lock_time", locked && lock_us < 10.0, $sformatf("%.3f us against 10 us", lock_us));
    if (!locked) begin
      figure("state", dut.state);
      return;
    end
    expected = nearest_band();
    figure("band", band);
    figure("trim", trim);
    figure("icp", icp);
    check("band_choice", int'(band) == expected || int'(band) == expected - 1 || int'(band) == expected + 1,
          $sformatf("band %0d, nearest at preset %0d", band, expected));
    hold_lock(2.0, held);
    check("lock_held", held, "2 us after lock");

    // K_i and the vote wait that the controller set from its own measurement
    read_reg(TAU_REG, data);
    tau_cycles = 2.0 * data;
    vote_wait = 3.0 * tau_cycles;
    true_wait = 3.0 * coupling_small() / ki_now();
    figure("ki_per_cycle", ki_now());
    figure("vote_wait", vote_wait);
    figure("vote_wait_model", true_wait);
    figure("bandwidth_mhz", ki_now() / (6.283185307 * coupling_small()) * ref_mhz);
    check("vote_wait", vote_wait > true_wait / 1.5 && vote_wait < true_wait * 1.5,
          $sformatf("%.0f cycles, %.0f from the model's K_i", vote_wait, true_wait));
    check("static_error", (model.sign.error_ps - get("sd_flip_ps")) * (model.sign.error_ps - get("sd_flip_ps"))
          <= half_step_ps() * half_step_ps() * 1.0001 + 1.0e-6,
          $sformatf("%.3f ps from the flip point, half a step is %.3f ps",
                    model.sign.error_ps - get("sd_flip_ps"), half_step_ps()));
    figure("static_error_ps", model.sign.error_ps - get("sd_flip_ps"));
    model_clean("lock");
  endtask

  // CASE: REGISTER READ-BACK AND A MANUAL START IN INJECT
  task automatic case_registers();
    bit   locked, relocked;
    real  lock_us, relock_us;
    logic [7:0] status, band_read, trim_read, icp_read, control;
    logic [4:0] band_set;
    logic [6:0] trim_set;
    logic [2:0] icp_set;

    reset_release();
    wait_lock(40.0, locked, lock_us);
    check("registers_lock", locked, $sformatf("%.3f us", lock_us));
    if (!locked) begin
      model_clean("registers");
      return;
    end
    read_reg(STATUS, status);
    read_reg(BAND_REG, band_read);
    read_reg(TRIM_REG, trim_read);
    read_reg(ICP_REG, icp_read);
    check("registers_status", status == {2'b00, 1'b0, 1'b0, 1'b1, LOCKED},
          $sformatf("STATUS 0x%02h, locked with no lor or cal_fail reads 0x%02h", status, {2'b00, 1'b0, 1'b0, 1'b1, LOCKED}));
    check("registers_codes", band_read == 8'(band) && trim_read == 8'(trim) && icp_read == 8'(icp),
          $sformatf("read %0d %0d %0d, in use %0d %0d %0d", band_read, trim_read, icp_read, band, trim, icp));

    // the same band and icp by hand, the trim three codes off, started in INJECT
    band_set = band;
    trim_set = trim + 7'd3;
    icp_set = icp;
    write_reg(BAND_REG, 8'(band_set));
    write_reg(TRIM_REG, 8'(trim_set));
    write_reg(ICP_REG, 8'(icp_set));
    write_reg(CONTROL, {1'b1, INJECT, 1'b0, 1'b1, 1'b1, 1'b1});
    #(ref_period * 4.0);
    read_reg(CONTROL, control);
    check("registers_manual", band == band_set && trim == trim_set && icp == icp_set
          && (dut.state == INJECT || dut.state == LOCKED),
          $sformatf("codes %0d %0d %0d, state %0d, CONTROL reads 0x%02h", band, trim, icp, dut.state, control));
    wait_lock(20.0, relocked, relock_us);
    read_reg(STATUS, status);
    check("registers_manual_lock", relocked && status[3] && trim == trim_set,
          $sformatf("%.3f us after the manual start, STATUS 0x%02h, trim %0d", relock_us, status, trim));
    model_clean("registers");
  endtask

  // watches lor for a number of reference cycles
  task automatic hold_no_lor(int cycles, output int raised_after);
    raised_after = -1;
    for (int k = 0; k < cycles && raised_after < 0; k++) begin
      @(posedge ref_clk);
      if (lor) raised_after = k;
    end
  endtask

  task automatic start_in_inject(logic [4:0] band_set, logic [6:0] trim_set, logic [2:0] icp_set);
    write_reg(BAND_REG, 8'(band_set));
    write_reg(TRIM_REG, 8'(trim_set));
    write_reg(ICP_REG, 8'(icp_set));
    write_reg(CONTROL, {1'b1, INJECT, 1'b0, 1'b1, 1'b1, 1'b1});
  endtask

  // CASE: MANUAL STARTS IN INJECT WITH THE REFERENCE RUNNING
  // A start from LOCKED keeps the div domain running. A start written while
  // RESET still holds the divider lets the div domain leave its reset with
  // injection already on. That start is made eight times, one reference cycle
  // later each time, so the div domain's release meets each of the eight
  // values of the reference count.
  task automatic case_inject_start();
    bit         locked;
    real        lock_us;
    int         raised;
    int         reached;
    string      raised_at;
    logic [4:0] band_kept;
    logic [6:0] trim_kept;
    logic [2:0] icp_kept;
    logic       div_in_reset;

    reset_release();
    wait_lock(40.0, locked, lock_us);
    check("inject_start_lock", locked, $sformatf("%.3f us", lock_us));
    if (!locked) begin
      model_clean("inject_start");
      return;
    end
    band_kept = band;
    trim_kept = trim;
    icp_kept = icp;

    // from LOCKED
    start_in_inject(band_kept, trim_kept, icp_kept);
    hold_no_lor(64, raised);
    check("inject_start_no_lor", raised < 0,
          raised < 0 ? "lor low for 64 cycles after the start from LOCKED"
                     : $sformatf("lor %0d cycles after the start from LOCKED", raised));

    // These starts skip ALIGN and begin at the preset level, so windows that
    // miss the reference edge are expected there and the model is read before.
    model_clean("inject_start");

    // from a reset released with the reference running
    reached = 0;
    raised_at = "";
    for (int delay = 0; delay < 8; delay++) begin
      @(negedge ref_clk);
      rst_n = 1'b0;
      #(ref_period * 5.0);
      @(negedge ref_clk);
      rst_n = 1'b1;
      repeat (3 + delay) @(posedge ref_clk);
      start_in_inject(nearest_band(), trim_kept, icp_kept);
      div_in_reset = !dut.div_rst_n;
      @(posedge inj_en);
      if (div_in_reset && dut.state == INJECT) reached++;
      hold_no_lor(64, raised);
      if (raised >= 0)
        raised_at = {raised_at, $sformatf(" start %0d, %0d reference cycles after inj_en rose;", delay, raised)};
    end
    check("reset_start_reached", reached == 8,
          $sformatf("%0d of 8 starts in INJECT with the div domain still in reset", reached));
    check("reset_start_no_lor", raised_at == "",
          raised_at == "" ? "lor low for 64 cycles after each of 8 starts from reset"
                          : {"lor at", raised_at.substr(0, raised_at.len() - 2)});
  endtask

  // CASE: NO BAND REACHES THE REFERENCE
  task automatic case_unreachable();
    bit   locked;
    real  after_us;
    bit   injected;
    bit   tracked;
    logic [7:0] cause;

    injected = 1'b0;
    tracked = 1'b0;
    fork
      begin
        forever begin
          @(inj_en or pen or dut.state);
          if (inj_en || pen) injected = 1'b1;
          if (dut.state == TRACK) tracked = 1'b1;
        end
      end
      begin
        reset_release();
        wait_lock(20.0, locked, after_us);
      end
    join_any
    disable fork;
    read_reg(CAUSE_REG, cause);
    check("cal_fail", cal_fail && !locked, $sformatf("cal_fail %0d after %.3f us", cal_fail, after_us));
    check("cal_fail_injection_off", !injected, "inj_en and pen stayed low");
    check("cal_fail_before_timeout", cal_fail && !tracked,
          $sformatf("cause %0d, %s", cause, tracked ? "after TRACK ran" : "from the band search"));
    #(ref_period * 50.0);
    check("cal_fail_held", cal_fail && !inj_en && !pen, "50 cycles later");
    model_clean("cal_fail");
  endtask

  // CASE: COUNTER STARTED IN AN ILLEGAL STATE
  task automatic case_illegal();
    bit   legal;
    int   expected;
    logic [7:0] sample;

    legal = 1'b1;
    reset_release();
    wait (dut.state == TRACK);
    @(negedge ref_clk);
    #1000;
    expected = nearest_band();
    check("counter_cleared", dut.state != RESET, $sformatf("state %0d after RESET", dut.state));
    repeat (64) begin
      @(posedge ref_clk);
      sample = q;
      if (!(sample inside {8'h00, 8'h01, 8'h03, 8'h07, 8'h0f, 8'h1f, 8'h3f, 8'h7f,
                           8'hff, 8'hfe, 8'hfc, 8'hf8, 8'hf0, 8'he0, 8'hc0, 8'h80}))
        legal = 1'b0;
    end
    check("counter_legal", legal, "Johnson states only after RESET");
    // as in band_choice: a neighbour can tie with the nearest band within a count
    check("band_after_illegal", int'(band) == expected || int'(band) == expected - 1 || int'(band) == expected + 1,
          $sformatf("band %0d, nearest at preset %0d", band, expected));
    model_clean("illegal_start");
  endtask

  // CASE: ALIGN FROM A RESTART PHASE WITH A RESIDUAL OF EITHER SIGN
  // The sequence runs from reset. As ALIGN starts, the reference takes a phase
  // step of a given eighth of an output period, and the ring is set off
  // frequency by one count in 128 cycles more or less than TRACK measured, the
  // most its count can be wrong by.
  task automatic case_align();
    real    true_counts, period_ps, first_error, offset_pct;
    bit     done;
    int     phase;
    int     direction;

    phase = int'(knob("phase", 0.0));
    direction = int'(knob("residual_sign", 1.0));
    reset_release();
    wait (dut.state == ALIGN);
    ref_jump = phase * 1.0e6 / target_ghz / 8.0;
    true_counts = real'(dut.residual) + direction;
    model.pump.vctrl = vctrl_for(target_ghz * (1.0 + true_counts / 2048.0));
    figure("residual_pct", true_counts / 20.48);
    figure("residual_measured_pct", real'(dut.residual) / 20.48);
    done = 1'b0;
    fork
      begin
        wait (dut.state == INJECT);
        done = 1'b1;
      end
      #(8.0e9);
    join_any
    disable fork;
    check("align_done", done, $sformatf("phase %0d/8, residual %.3f%%, state %0d",
          phase, true_counts / 20.48, dut.state));
    if (!done) begin
      model_clean("align");
      return;
    end
    // first injected window, and the ring's own frequency once ALIGN's steps are undone
    @(model.oscillator.mux.injected);
    first_error = model.oscillator.mux.error_ps - get("inj_neutral_ps");
    period_ps = 1.0e3 / target_ghz;
    figure("align_first_error_ps", first_error);
    figure("cycles_align", state_cycles[ALIGN]);
    check("align_phase", first_error < period_ps / 8.0 && first_error > -period_ps / 8.0,
          $sformatf("%.1f ps at the first injected window, T/8 is %.1f ps", first_error, period_ps / 8.0));
    repeat (40) @(posedge ref_clk);
    offset_pct = (ring_ghz(model.vctrl) / target_ghz - 1.0) * 100.0;
    check("align_offset", offset_pct < coupling_small() / 1.28 && offset_pct > -coupling_small() / 1.28,
          $sformatf("%.3f%% after the steps are undone, S_c/128 is %.3f%%", offset_pct, coupling_small() / 1.28));
    repeat (100) @(posedge ref_clk);
    model_clean("align");
  endtask

  // CASE: TRACK TIMES OUT IN A BAND THAT CANNOT REACH, AND RETRIES ONE BAND OVER
  task automatic case_retry();
    bit  locked, timed_out;
    real lock_us;
    int  searched;

    reset_release();
    wait (dut.state == TRACK);
    @(negedge ref_clk);
    #1000;
    searched = band;
    check("retry_band_short", searched == int'(knob("short_band", -1.0)),
          $sformatf("search chose band %0d, the short band is %0d", searched, int'(knob("short_band", -1.0))));
    wait_lock(40.0, locked, lock_us);
    timed_out = dut.sequencer.retried;
    check("retry_timeout", timed_out, "TRACK timed out and took the next band");
    check("retry_lock", locked && !cal_fail && (int'(band) == searched + 1 || int'(band) == searched - 1),
          $sformatf("band %0d after %.3f us", band, lock_us));
    model_clean("retry");
  endtask

  // CASE: TRIM AGAINST A STATIC OFFSET
  task automatic case_trim();
    bit  locked, held;
    real lock_us, predicted, measured;

    reset_release();
    wait_lock(40.0, locked, lock_us);
    check("trim_lock", locked, $sformatf("offset %.1f ps, %.3f us", knob("offset_ps", 0.0), lock_us));
    if (!locked) begin
      model_clean("trim");
      return;
    end
    hold_lock(1.0, held);
    predicted = settled_error_ps(trim) - get("sd_flip_ps");
    measured = model.sign.error_ps - get("sd_flip_ps");
    figure("trim", trim);
    figure("frozen_error_ps", measured);
    check("trim_frozen", measured * measured <= half_step_ps() * half_step_ps() * 1.0001 + 1.0e-6,
          $sformatf("code %0d, %.3f ps from the flip point (settled %.3f), half a step %.3f ps",
                    trim, measured, predicted, half_step_ps()));
    model_clean("trim");
  endtask

  // CASE: REFERENCE STOPPED FOR 10 CYCLES
  task automatic case_lor();
    bit      locked, relocked;
    real     lock_us, relock_us, vctrl_before, moved_mv, lor_after_ns;
    realtime lor_at, pen_at, inj_at;
    bit      held;

    reset_release();
    wait_lock(40.0, locked, lock_us);
    check("lor_first_lock", locked, $sformatf("%.3f us", lock_us));
    if (!locked) begin
      model_clean("lor");
      return;
    end
    @(negedge ref_in);
    vctrl_before = model.vctrl;
    ref_stop_cycles = 10;
    fork
      begin wait (lor); lor_at = $realtime; end
      begin wait (!pen); pen_at = $realtime; end
      begin wait (!inj_en); inj_at = $realtime; end
    join
    lor_after_ns = (lor_at - ref_stopped_at) / 1.0e6;
    check("lor_set", ref_stopped && lor_after_ns < 8.0 * ref_period / 1.0e6,
          $sformatf("%.1f ns after the last edge, reference still stopped", lor_after_ns));
    check("lor_drops_pump", pen_at <= lor_at + 1.0e3 && inj_at <= lor_at + 1.0e3,
          $sformatf("pen %.1f ns, inj_en %.1f ns after lor", (pen_at - lor_at) / 1.0e6, (inj_at - lor_at) / 1.0e6));
    held = 1'b1;
    while (ref_stopped) begin
      #(ref_period / 4.0);
      if (!lor) held = 1'b0;
    end
    moved_mv = (model.vctrl - vctrl_before) * 1.0e3;
    check("lor_held", held, "until the reference came back");
    figure("lor_windows_without_reference", model.oscillator.starved);
    check("lor_vctrl", moved_mv < 14.0 && moved_mv > -14.0, $sformatf("%.2f mV while stopped", moved_mv));
    wait (!lor);
    check("lor_restart", dut.state == TRACK || dut.state == ALIGN, $sformatf("state %0d after acknowledge", dut.state));
    wait_lock(20.0, relocked, relock_us);
    relock_us = ($realtime - ref_back_at) / 1.0e9;
    figure("relock_us", relock_us);
    check("lor_relock", relocked && relock_us < 10.0, $sformatf("%.3f us after the reference came back", relock_us));
    model_clean("lor");
  endtask

  initial
    if ($test$plusargs("trace_windows"))
      forever begin
        @(negedge model.win);
        #20000;
        $display("window %9.4f us state %0d e %8.2f early %0d valid %0d sync %0d%0d fup %0d fdn %0d inj %0d align %0d",
                 $realtime / 1.0e9, dut.state, model.sign.error_ps, early, valid,
                 dut.early_sync, dut.valid_sync, fup, fdn, inj_en, align);
      end

  initial
    if ($test$plusargs("trace_lock"))
      forever begin
        @(posedge ref_clk);
        if (dut.lock_detect.phase == 1 && dut.lock_detect.count == 63)
          $display("qualify %9.3f us agree %0d missed %0d drift %0d expect %0d/%0d",
                   $realtime / 1.0e9, dut.lock_detect.agree, dut.lock_detect.missed,
                   dut.lock_detect.drift, dut.expect_known, dut.expect_early);
      end

  // CYCLES IN EACH STATE
  int state_cycles[8];

  initial begin
    for (int k = 0; k < 8; k++) state_cycles[k] = 0;
    forever begin
      @(posedge ref_clk);
      if (rst_n && !lock) state_cycles[dut.state]++;
    end
  end

  // WATCHDOG
  // A case that has not finished in 100 us of simulated time has hung, which fails it.
  initial begin
    #(knob("limit_us", 100.0) * 1.0e9);
    check("finished", 1'b0, $sformatf("case still running after %.0f us", knob("limit_us", 100.0)));
    $display("run_failures = %0d", failures);
    $finish;
  end

  // STATE TRACE
  initial
    if ($test$plusargs("trace"))
      forever begin
        @(dut.state or lock or lor or cal_fail);
        $display("trace %9.3f us state %0d band %0d trim %0d icp %0d lock %0d lor %0d cal_fail %0d vctrl %.4f",
                 $realtime / 1.0e9, dut.state, band, trim, icp, lock, lor, cal_fail, model.vctrl);
      end

  initial
    if ($test$plusargs("trace"))
      forever begin
        @(posedge dut.track.meter_done);
        @(posedge ref_clk);
        #1000;
        $display("trace %9.3f us track error %0d gain %0d icp %0d fine %0d moved %0d vctrl %.4f",
                 $realtime / 1.0e9, dut.track.error, dut.track.gain, dut.track.icp, dut.track.fine,
                 dut.track.moved, model.vctrl);
      end

  initial begin
    if (!$value$plusargs("case=%s", case_name))
      case_name = "lock";
    if (!$value$plusargs("set=%s", set_name))
      set_name = "";
    load();
    target_ghz = 16.0 * knob("ref_mhz", 250.0) / 1.0e3;
    $display("case %s, parameters %s, reference %.1f MHz", case_name, source, knob("ref_mhz", 250.0));
    #2;
    if (missing > 0) begin
      check("parameters", 1'b0, $sformatf("%0d parameters missing or unreadable in %s", missing, source));
      $display("run_failures = %0d", failures);
      $finish;
    end
    unique case (case_name)
      "lock":        case_lock();
      "registers":   case_registers();
      "unreachable": case_unreachable();
      "illegal":     case_illegal();
      "align":       case_align();
      "retry":       case_retry();
      "trim":        case_trim();
      "lor":         case_lor();
      "inject_start": case_inject_start();
      default:       check("case", 1'b0, {"no case named ", case_name});
    endcase
    figure("sim_time_us", $realtime / 1.0e9);
    $display("run_failures = %0d", failures);
    $finish;
  end

endmodule
