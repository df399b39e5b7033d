`timescale 1ps/1ps
// Four-state reset test: every input but the clocks and rst_n is X.
module reset_test;

  logic       clk_ref = 1'b0;
  logic       clk_div = 1'b0;
  logic       rst_n = 1'b0;
  logic       early = 1'bx;
  logic       valid = 1'bx;
  logic [7:0] q = 8'hxx;
  logic [3:0] reg_addr = 4'hx;
  logic [7:0] reg_wdata = 8'hxx;
  logic       reg_we = 1'bx;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic [6:0] trim;
  logic [2:0] icp;
  logic       align, inj_en, pen, fup, fdn, preset, lock, lor, cal_fail;

  gibrax_ctrl dut (
    .clk_ref, .clk_div, .rst_n, .early, .valid, .q,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .band, .trim, .icp, .align, .inj_en, .pen, .fup, .fdn, .preset, .lock, .lor, .cal_fail);

  // 250 MHz reference, div at a slightly different rate and phase
  always #2000 clk_ref = !clk_ref;
  initial begin
    #700;
    forever #2030 clk_div = !clk_div;
  end

  int unknowns = 0;

  task automatic count(string name, logic [31:0] value, int width);
    for (int k = 0; k < width; k++)
      if (value[k] === 1'bx || value[k] === 1'bz) begin
        unknowns++;
        $display("unknown %s[%0d] at %0t ps", name, k, $time);
      end
  endtask

  task automatic survey();
    count("reg_rdata", 32'(reg_rdata), 8);
    count("band", 32'(band), 5);
    count("trim", 32'(trim), 7);
    count("icp", 32'(icp), 3);
    count("align", 32'(align), 1);
    count("inj_en", 32'(inj_en), 1);
    count("pen", 32'(pen), 1);
    count("fup", 32'(fup), 1);
    count("fdn", 32'(fdn), 1);
    count("preset", 32'(preset), 1);
    count("lock", 32'(lock), 1);
    count("lor", 32'(lor), 1);
    count("cal_fail", 32'(cal_fail), 1);
  endtask

  // Outputs are read twice in reset and twice after it, while RESET still holds.
  initial begin
    repeat (2) @(posedge clk_ref);
    #100 survey();
    repeat (3) @(posedge clk_ref);
    #100 survey();
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (2) @(posedge clk_ref);
    #100 survey();
    repeat (6) @(posedge clk_ref);
    #100 survey();
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
