`timescale 1fs/1fs
// Band bank: the fitted frequency range of the ring for each band code.
module band_bank (
  input  logic [4:0] b,
  output real        slow_ghz,    // ring at vctrl 0.15 V
  output real        fast_ghz     // ring at vctrl 0.50 V
);

  import gibrax_params::*;

  real slow[32];
  real fast[32];

  initial begin
    for (int k = 0; k < 32; k++) begin
      slow[k] = get(indexed("ring_f_slow_ghz", k, 2));
      fast[k] = get(indexed("ring_f_fast_ghz", k, 2));
      if (fast[k] <= slow[k])
        violation("band_bank", $sformatf("band %0d is no faster at 0.50 V than at 0.15 V", k));
    end
  end

  assign slow_ghz = slow[b];
  assign fast_ghz = fast[b];

endmodule
