`timescale 1fs/1fs
// Bias: the share of the fine range that vctrl sets, and the pump currents of the icp code.
module bias (
  input  real        vctrl,
  input  logic       preset,
  input  logic       en,
  input  logic [2:0] icp,
  output real        vbn,        // share of the fine range, 0 at 0.15 V and 1 at 0.50 V; below 0 when off
  output real        vbp,        // same share, for the p starving devices
  output real        vbn_cp,     // pump down current, uA
  output real        vbp_cp,     // pump up current, uA
  output real        preset_v    // level that preset holds vctrl at, below 0 when released
);

  import gibrax_params::*;

  real tune_v[];
  real tune_ghz[];
  real up[8];
  real down[8];
  real share;
  real level;
  bit  ready = 1'b0;

  initial begin
    int points;
    points = 0;
    while (values_exist(indexed("ring_tune_v", points, 1)))
      points++;
    if (points < 6)
      violation("bias", $sformatf("tuning curve has %0d points, fewer than 6", points));
    tune_v = new[points];
    tune_ghz = new[points];
    for (int k = 0; k < points; k++) begin
      tune_v[k] = get(indexed("ring_tune_v", k, 1));
      tune_ghz[k] = get(indexed("ring_tune_ghz", k, 1));
      if (k > 0 && tune_ghz[k] <= tune_ghz[k-1])
        violation("bias", "tuning curve is not rising");
    end
    for (int i = 0; i < 8; i++) begin
      up[i] = get(indexed("cp_up_ua", i, 1));
      down[i] = get(indexed("cp_dn_ua", i, 1));
    end
    level = get("vctrl_preset_v");
    ready = 1'b1;
  end

  function automatic bit values_exist(string name);
    load();
    return values.exists(name);
  endfunction

  // The fitted curve in the 4 GHz band gives the shape of every band's fine range.
  function automatic real share_at(real v);
    if (!ready || tune_v.size() < 2)
      return 0.0;
    return (interpolate(v, tune_v, tune_ghz) - interpolate(0.15, tune_v, tune_ghz))
         / (interpolate(0.50, tune_v, tune_ghz) - interpolate(0.15, tune_v, tune_ghz));
  endfunction

  always @(vctrl, en, icp, preset, ready) begin
    share = share_at(vctrl);
    vbn = en ? share : -1.0;
    vbp = vbn;
    vbn_cp = en ? down[icp] : 0.0;
    vbp_cp = en ? up[icp] : 0.0;
    preset_v = (ready && preset) ? level : -1.0;
  end

endmodule
