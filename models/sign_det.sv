`timescale 1fs/1fs
// Sign detector: which of the ring and the reference rose first inside the window.
module sign_det (
  input  logic p,
  input  logic n,
  input  logic ref_,      // ref, a keyword here
  input  logic refb,
  input  logic sel,       // win
  output logic early,
  output logic valid,
  output real  error_ps   // ring minus reference of the last window with both edges
);

  import gibrax_params::*;

  real     flip_ps;
  realtime ring_at;
  realtime ref_at;
  logic    ring_seen;
  logic    ref_seen;
  logic    ref_before;

  initial begin
    flip_ps = get("sd_flip_ps");
    early = 1'b0;
    valid = 1'b0;
    error_ps = 0.0;
    ring_seen = 1'b0;
    ref_seen = 1'b0;
    ref_before = 1'b0;
  end

  always @(posedge sel) begin
    ring_seen  = 1'b0;
    ref_seen   = 1'b0;
    ref_before = ref_;
  end

  always @(posedge p)
    if (sel && !ring_seen) begin
      ring_seen = 1'b1;
      ring_at = $realtime;
    end

  always @(posedge ref_)
    if (sel && !ref_seen) begin
      ref_seen = 1'b1;
      ref_at = $realtime;
    end

  // The mutex decides inside the window and the flip-flops take its answer as it closes.
  always @(negedge sel) begin
    if (ring_seen && ref_seen) begin
      error_ps = (ring_at - ref_at) / 1.0e3;
      early <= #10000 (error_ps < flip_ps);
      valid <= #10000 1'b1;
    end else begin
      // one edge alone: the ring wins unless the reference was already high
      early <= #10000 ring_seen && !ref_before;
      valid <= #10000 1'b0;
    end
  end

  wire unused = n ^ refb;

endmodule
