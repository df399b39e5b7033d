`timescale 1fs/1fs
// Injection mux: inside sel the reference edge pulls the ring edge by S_c of their distance from the neutral point.
module inj_mux (
  input  logic inp,        // p3
  input  logic inn,        // n3
  input  logic ref_,       // ref_inj (ref, a keyword here)
  input  logic refb,
  input  logic sel,
  input  logic selb,
  output real  shift_ps,   // move of the ring's phase from the last window, positive later
  output real  error_ps,   // ring minus reference before injection in that window
  output logic injected,   // toggles when a window has injected
  output int   starved     // windows without any reference edge near them
);

  import gibrax_params::*;

  real     steps_ps[];
  real     couplings[];
  real     neutral_ps;
  realtime ring_at;
  realtime ref_at;
  realtime ref_last;
  logic    ring_seen;
  logic    ref_seen;

  initial begin
    steps_ps = new[6];
    couplings = new[6];
    for (int k = 0; k < 6; k++) begin
      steps_ps[k] = get(indexed("inj_step_ps", k, 1));
      couplings[k] = get(indexed("inj_sc", k, 1));
      if (couplings[k] <= 0.0 || couplings[k] >= 1.0)
        violation("inj_mux", $sformatf("S_c of case %0d is %f, outside 0 to 1", k, couplings[k]));
      if (k > 0 && steps_ps[k] <= steps_ps[k-1])
        violation("inj_mux", "phase steps are not in rising order");
    end
    neutral_ps = get("inj_neutral_ps");
    shift_ps = 0.0;
    error_ps = 0.0;
    injected = 1'b0;
    starved = 0;
    ref_last = -1.0e12;
  end

  // S_c taken from the fitted cases at the step's size
  function automatic real coupling(real step_ps);
    return interpolate(step_ps, steps_ps, couplings);
  endfunction

  always @(posedge sel) begin
    ring_seen = 1'b0;
    ref_seen  = 1'b0;
  end

  always @(posedge inp)
    if (sel && !ring_seen) begin
      ring_seen = 1'b1;
      ring_at = $realtime;
    end

  always @(posedge ref_) begin
    ref_last = $realtime;
    if (sel && !ref_seen) begin
      ref_seen = 1'b1;
      ref_at = $realtime;
    end
  end

  // With no reference edge inside the window the injection leg sees a level and
  // the model leaves the ring alone. A reference that runs but misses the window
  // is a fault. One that has stopped is counted, for the loss-of-reference case,
  // since injection stays on until lor is found.
  always @(negedge sel)
    if (ring_seen && ref_seen) begin
      error_ps = (ring_at - ref_at) / 1.0e3;
      shift_ps = -coupling(error_ps - neutral_ps) * (error_ps - neutral_ps);
      injected = !injected;
    end else if ($realtime - ref_last > 2.0 * ($realtime - ring_at) * 16.0) begin
      starved++;
    end else begin
      violation("inj_mux", "window closed without both a ring and a reference edge");
    end

  wire unused = inn ^ refb ^ selb;

endmodule
