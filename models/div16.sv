`timescale 1fs/1fs
// Divide-by-16 select generator: Johnson counter on the ring, window retimed by p1 and n1.
module div16 (
  input  logic       p3,
  input  logic       n3,
  input  logic       p1,
  input  logic       n1,
  input  logic       align,
  input  logic       inj_en,
  output logic       sel,
  output logic       selb,
  output logic       win,
  output logic       winb,
  output logic       fb,
  output logic       div,
  output logic [7:0] q
);

  import gibrax_params::*;

  logic enable_win;
  logic enable_sel;
  logic decode;
  int   edges_since;     // p3 rising edges since the last window opened
  bit   spacing_known;

  initial begin
    q = 8'(int'(knob("div_start", 0.0)));
    enable_win = 1'b0;
    enable_sel = 1'b0;
    win = 1'b0;
    sel = 1'b0;
    edges_since = 0;
    spacing_known = 1'b0;
  end

  // COUNTER
  // Steps on n3 rising, half a period away from the window, and is cleared by align.
  always @(posedge n3 or posedge align)
    if (align) begin
      q = '0;
      enable_win = 1'b0;
      enable_sel = 1'b0;
      win = 1'b0;
      sel = 1'b0;
      spacing_known = 1'b0;
    end else begin
      q = {q[6:0], !q[7]};
    end

  // State 15 is the last before the count wraps.
  assign decode = q[7] && !q[6];
  assign div = q[7];

  // RETIMING
  always @(posedge n1)
    if (!align) begin
      win = 1'b0;
      sel = 1'b0;
      enable_win = decode;
      enable_sel = decode && inj_en;
    end

  always @(posedge p1)
    if (!align) begin
      win = enable_win;
      sel = enable_sel;
      if (enable_win) begin
        if (spacing_known && edges_since != 16)
          violation("div16", $sformatf("window after %0d ring cycles, not 16", edges_since));
        spacing_known = 1'b1;
        edges_since = 0;
      end
    end

  always @(posedge p3)
    edges_since++;

  assign winb = !win;
  assign selb = !sel;
  assign fb = p3 && win;


endmodule
