`timescale 1fs/1fs
// Reference delay trim, delayed by the fitted delay of its code.
module trim (
  input  logic       in,
  input  logic [6:0] t,
  output logic       out,
  output logic       outb,
  output real        delay_ps     // delay of the present code over code 0
);

  import gibrax_params::*;

  real    code_delay[128];
  realtime last_edge;
  realtime last_change;

  initial begin
    for (int c = 0; c < 128; c++)
      code_delay[c] = get(indexed("trim_delay_ps", c, 3));
    for (int c = 1; c < 128; c++)
      if (code_delay[c] < code_delay[c-1] - 1.0e-3)
        violation("trim", $sformatf("delay falls from code %0d to %0d", c - 1, c));
    out = 1'b0;
    outb = 1'b1;
    last_edge = -1.0e9;
    last_change = -1.0e9;
  end

  assign delay_ps = code_delay[t];

  // A code that changes within 200 ps of a rising edge gives that edge an undefined delay.
  always @(t) begin
    last_change = $realtime;
    if ($realtime - last_edge < 200.0e3 && $realtime > 0)
      violation("trim", "code changed within 200 ps after a reference edge");
  end

  always @(posedge in) begin
    last_edge = $realtime;
    if ($realtime - last_change < 200.0e3 && $realtime > 1.0e6)
      violation("trim", "code changed within 200 ps before a reference edge");
    out  <= #(code_delay[t] * 1.0e3) 1'b1;
    outb <= #(code_delay[t] * 1.0e3) 1'b0;
  end

  always @(negedge in) begin
    out  <= #(code_delay[t] * 1.0e3) 1'b0;
    outb <= #(code_delay[t] * 1.0e3) 1'b1;
  end

endmodule
