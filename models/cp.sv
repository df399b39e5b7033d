`timescale 1fs/1fs
// Charge pump: the fitted currents integrated on the fitted capacitor.
module cp (
  input  logic up,
  input  logic upb,
  input  logic dn,
  input  logic dnb,
  input  real  vbn,         // down current, uA
  input  real  vbp,         // up current, uA
  input  real  preset_v,    // from the bias block, below 0 when released
  output real  vctrl
);

  import gibrax_params::*;

  real     capacitance;   // pF
  real     supply;
  realtime up_from;
  realtime down_from;

  initial begin
    capacitance = get("cp_cap_pf");
    supply = get("vdd_v");
    vctrl = 0.0;
    up_from = 0.0;
    down_from = 0.0;
  end

  function automatic real limited(real v);
    // the sources leave saturation near the rails
    if (v < 0.05)
      return 0.05;
    if (v > supply - 0.05)
      return supply - 0.05;
    return v;
  endfunction

  always @(preset_v)
    if (preset_v >= 0.0)
      vctrl = preset_v;

  always @(posedge up) up_from = $realtime;
  always @(posedge dn) down_from = $realtime;

  // charge of each pulse is added when it ends: uA x fs / pF = 1e-9 V
  always @(negedge up)
    if (preset_v < 0.0)
      vctrl = limited(vctrl + vbp * ($realtime - up_from) / capacitance * 1.0e-9);

  always @(negedge dn)
    if (preset_v < 0.0)
      vctrl = limited(vctrl - vbn * ($realtime - down_from) / capacitance * 1.0e-9);

  // upb and dnb steer the same currents into the dump node
  wire unused = upb ^ dnb;

endmodule
