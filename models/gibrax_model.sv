`timescale 1fs/1fs
// Gibrax top with every block as its real-number model.
module gibrax_model (
  input  logic       ref_in,
  output logic       clk_out,
  input  logic [4:0] band,
  input  logic [6:0] trim,
  input  logic [2:0] icp,
  input  logic       align,
  input  logic       inj_en,
  input  logic       pen,
  input  logic       fup,
  input  logic       fdn,
  input  logic       preset,
  input  logic       en,
  output logic       early,
  output logic       valid,
  output logic       div,
  output logic [7:0] q,
  output logic       ref_clk,
  output real        vctrl
);

  import gibrax_params::*;

  // REFERENCE PATH
  // ref_pfd carries the middle trim code and the shaper, as ref_inj does, so the
  // PFD balances where the fitted loop balance puts the ring at code 64.
  logic ref_pfd, ref_trim, ref_t, ref_tb, ref_pfd_t, ref_pfd_tb, ref_pfd_s;
  real  trim_ps, trim_mid_ps;
  real  pfd_shift_fs;

  ref_buf reference (.ref_in, .ref_pfd, .ref_trim, .ref_clk);

  trim trim_inj (.in(ref_trim), .t(trim), .out(ref_t), .outb(ref_tb), .delay_ps(trim_ps));
  trim trim_pfd (.in(ref_pfd), .t(7'd64), .out(ref_pfd_t), .outb(ref_pfd_tb), .delay_ps(trim_mid_ps));

  // The bench's static offset moves the PFD's balance against the sign detector.
  // Whichever path must come later is delayed, so no delay is negative.
  logic ref_inj, ref_injb;
  real  inj_shift_fs;

  initial begin
    real up_ua, down_ua, shift;
    up_ua = get("cp_up_ua_0");
    down_ua = get("cp_dn_ua_0");
    shift = (get("loop_balance_ps") + knob("offset_ps", 0.0)) * 1.0e3
          - get("pfd_reset_ps") * 1.0e3 * (down_ua - up_ua) / up_ua;
    pfd_shift_fs = shift > 0.0 ? shift : 0.0;
    inj_shift_fs = shift > 0.0 ? 0.0 : -shift;
  end

  always @(posedge ref_pfd_t) ref_pfd_s <= #(pfd_shift_fs) 1'b1;
  always @(negedge ref_pfd_t) ref_pfd_s <= #(pfd_shift_fs) 1'b0;
  always @(posedge ref_t) begin ref_inj <= #(inj_shift_fs) 1'b1; ref_injb <= #(inj_shift_fs) 1'b0; end
  always @(negedge ref_t) begin ref_inj <= #(inj_shift_fs) 1'b0; ref_injb <= #(inj_shift_fs) 1'b1; end

  // OSCILLATOR
  real  vbn, vbp, vbn_cp, vbp_cp, preset_v;
  logic p1, n1, p2, n2, p3, n3;
  logic sel, selb, win, winb, fb;

  bias bias_block (
    .vctrl, .preset, .en, .icp, .vbn, .vbp, .vbn_cp, .vbp_cp, .preset_v);

  ring oscillator (
    .ref_(ref_inj), .refb(ref_injb), .sel, .selb, .vbn, .vbp, .b(band),
    .p1, .n1, .p2, .n2, .p3, .n3);

  div16 divider (
    .p3, .n3, .p1, .n1, .align, .inj_en, .sel, .selb, .win, .winb, .fb, .div, .q);

  // TRACKING LOOP
  logic up, upb, dn, dnb;

  pfd detector (.ref_(ref_pfd_s), .fb, .selb(winb), .pen, .fup, .fdn, .up, .upb, .dn, .dnb);
  cp pump (.up, .upb, .dn, .dnb, .vbn(vbn_cp), .vbp(vbp_cp), .preset_v, .vctrl);

  real sign_error_ps;
  sign_det sign (.p(p3), .n(n3), .ref_(ref_inj), .refb(ref_injb), .sel(win), .early, .valid,
                 .error_ps(sign_error_ps));

  // OUTPUT
  outbuf output_buffer (.inp(p2), .inn(n2), .out(clk_out));

  // LOOP CHECKS
  // While the PFD tracks, vctrl must stay inside the fine range. With injection
  // on, no band code may change inside a window.
  always @(vctrl)
    if (pen && (vctrl < 0.15 || vctrl > 0.50))
      violation("cp", $sformatf("vctrl at %.3f V while the PFD tracks", vctrl));

  always @(band)
    if (win && inj_en)
      violation("band_bank", "band changed inside the window");

  wire unused = ref_pfd_tb ^ ref_tb ^ (trim_ps > trim_mid_ps);

endmodule
