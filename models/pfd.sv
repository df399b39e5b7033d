`timescale 1fs/1fs
// Tri-state PFD with reset delay, enabled inside the window, plus window-long frequency steps.
module pfd (
  input  logic ref_,     // ref, a keyword here: ref_pfd after the replica trim and shaper
  input  logic fb,
  input  logic selb,     // winb
  input  logic pen,
  input  logic fup,
  input  logic fdn,
  output logic up,
  output logic upb,
  output logic dn,
  output logic dnb
);

  import gibrax_params::*;

  real  reset_fs;
  logic up_set;
  logic dn_set;
  logic window;

  initial begin
    reset_fs = get("pfd_reset_ps") * 1.0e3;
    up_set = 1'b0;
    dn_set = 1'b0;
  end

  assign window = !selb;

  // FLOPS
  // Set by their edges only while the window is open and pen is high, cleared by
  // their joint reset or by the window closing.
  always @(posedge ref_)
    if (window && pen)
      up_set = 1'b1;

  always @(posedge fb)
    if (window && pen)
      dn_set = 1'b1;

  always @(posedge up_set or posedge dn_set)
    if (up_set && dn_set) begin
      #(reset_fs);
      up_set = 1'b0;
      dn_set = 1'b0;
    end

  always @(negedge window) begin
    up_set = 1'b0;
    dn_set = 1'b0;
  end

  // OUTPUTS
  assign up  = up_set || (fup && window);
  assign dn  = dn_set || (fdn && window);
  assign upb = !up;
  assign dnb = !dn;

  // checked 1 fs later, past the window's own closing event
  always @(up or dn) begin
    #1;
    if ((up || dn) && !window)
      violation("pfd", "pump pulse outside the window");
  end

endmodule
