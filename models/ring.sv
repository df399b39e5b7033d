`timescale 1fs/1fs
// Ring: inj_mux, three ring stages and their band banks, one scheduled edge at a time.
module ring (
  input  logic       ref_,        // ref_inj (ref, a keyword here)
  input  logic       refb,
  input  logic       sel,
  input  logic       selb,
  input  real        vbn,         // share of the fine range from the bias block
  input  real        vbp,
  input  logic [4:0] b,
  output logic       p1,
  output logic       n1,
  output logic       p2,
  output logic       n2,
  output logic       p3,
  output logic       n3
);

  import gibrax_params::*;

  real     slow_ghz;
  real     fast_ghz;
  real     shift_ps;
  real     error_ps;
  logic    injected;
  int      starved;
  logic    injected_seen;

  real     supply;
  real     ks;
  real     ripple_v;      // amplitude, half of peak to peak
  real     ripple_hz;
  real     period_fs;     // of the cycle under way
  realtime rise_at;       // next p3 rising edge
  realtime fall_at;
  int      windows_injected;

  band_bank bank (.b, .slow_ghz, .fast_ghz);

  inj_mux mux (
    .inp(p3), .inn(n3), .ref_, .refb, .sel, .selb,
    .shift_ps, .error_ps, .injected, .starved);

  // A band that cannot reach a given frequency, for the TRACK recovery case. It
  // keeps to the side of that frequency where the band search first ran it.
  int  short_band;
  real short_ghz;
  bit  short_side_known;
  bit  short_fast;

  // FREQUENCY
  function automatic real frequency_ghz(real share, realtime at);
    real f;
    f = slow_ghz + (fast_ghz - slow_ghz) * share;
    if (int'(b) == short_band) begin
      if (!short_side_known) begin
        short_side_known = 1'b1;
        short_fast = f > short_ghz;
      end
      if (short_fast && f < short_ghz * 1.003)
        f = short_ghz * 1.003;
      else if (!short_fast && f > short_ghz * 0.997)
        f = short_ghz * 0.997;
    end
    // K_s: relative frequency change per relative supply change
    return f * (1.0 + ks * ripple_v * $sin(6.283185307179586 * ripple_hz * at * 1.0e-15) / supply);
  endfunction

  // Random jitter enters here, as a time added to each period; the loop runs noiseless for now.
  function automatic real edge_noise_fs();
    return 0.0;
  endfunction

  task automatic wait_until(realtime at);
    if (at > $realtime)
      #(at - $realtime);
  endtask

  initial begin
    supply = get("vdd_v");
    ks = get("ring_ks");
    ripple_v = knob("ripple_mv", 0.0) * 0.5e-3;
    ripple_hz = knob("ripple_mhz", 25.0) * 1.0e6;
    short_band = int'(knob("short_band", -1.0));
    short_ghz = knob("short_ghz", 0.0);
    short_side_known = 1'b0;
    windows_injected = 0;
    {p1, p2, p3} = 3'b000;
    {n1, n2, n3} = 3'b111;
    injected_seen = 1'b0;
    period_fs = 250.0e3;
    #1;

    forever begin
      if (vbn < 0.0) begin
        wait (vbn >= 0.0);
        rise_at = $realtime + period_fs;
      end
      if (!(frequency_ghz(vbn, $realtime) > 0.1 && frequency_ghz(vbn, $realtime) < 100.0)) begin
        violation("ring", $sformatf("frequency of %g GHz", frequency_ghz(vbn, $realtime)));
        wait (1'b0);
      end
      period_fs = 1.0e6 / frequency_ghz(vbn, $realtime);
      if (rise_at < $realtime + period_fs / 4.0)
        rise_at = $realtime + period_fs / 4.0 + 1.0;

      // rising half: p1 a quarter period ahead of p3, p2 an eighth
      wait_until(rise_at - period_fs / 4.0);
      p1 = 1'b1;
      n1 = 1'b0;
      wait_until(rise_at - period_fs / 8.0);
      p2 = 1'b1;
      n2 = 1'b0;
      wait_until(rise_at);
      p3 = 1'b1;
      n3 = 1'b0;
      wait_until(rise_at + period_fs / 4.0);
      p1 = 1'b0;
      n1 = 1'b1;

      // The injected edge leaves the mux a stage after p3 and reaches p3's falling
      // edge three stages later, so the shift applies from that edge on.
      #1;
      fall_at = rise_at + period_fs / 2.0;
      if (injected != injected_seen) begin
        injected_seen = injected;
        windows_injected++;
        fall_at = fall_at + shift_ps * 1.0e3;
      end
      if (fall_at < $realtime + period_fs / 8.0 + 1.0)
        fall_at = $realtime + period_fs / 8.0 + 1.0;
      wait_until(fall_at - period_fs / 8.0);
      p2 = 1'b0;
      n2 = 1'b1;
      wait_until(fall_at);
      p3 = 1'b0;
      n3 = 1'b1;
      rise_at = fall_at + period_fs / 2.0 + edge_noise_fs();
    end
  end

  wire unused = vbp > 0.0;

endmodule
