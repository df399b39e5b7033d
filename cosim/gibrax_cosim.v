`timescale 1ps/1ps
// Controller packed into one input and one output vector for d_cosim, with the register writes that start it.
module gibrax_cosim (
  input  logic [28:0] pins_in,
  output logic [26:0] pins_out
);

  // PINS
  logic       clk_ref, clk_div, rst_n, early, valid, manual;
  logic [7:0] q;
  logic [4:0] band_start;
  logic [6:0] trim_start;
  logic [2:0] icp_start;

  assign {clk_ref, clk_div, rst_n, early, valid, q, manual, band_start, trim_start, icp_start} = pins_in;

  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic [6:0] trim;
  logic [2:0] icp;
  logic       align, inj_en, pen, fup, fdn, preset, lock, lor, cal_fail;

  gibrax_ctrl controller (
    .clk_ref, .clk_div, .rst_n, .early, .valid, .q,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .band, .trim, .icp, .align, .inj_en, .pen, .fup, .fdn, .preset, .lock, .lor, .cal_fail);

  // STATUS[2:0] is the state once the writes are done
  assign pins_out = {band, trim, icp, align, inj_en, pen, fup, fdn, preset, lock, lor, cal_fail, reg_rdata[2:0]};

  // REGISTER WRITES
  // Manual band, trim and icp, then a restart in INJECT. The writes change on the falling
  // edge and are taken on the next rising edge, the first a cycle after the reference
  // domain's reset synchroniser has released.
  localparam logic [3:0] STATUS = 4'h0, BAND = 4'h1, TRIM = 4'h2, ICP = 4'h3, CONTROL = 4'h4;
  localparam logic [2:0] INJECT = 3'd4;

  logic [2:0] step;

  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      step      <= '0;
      reg_addr  <= STATUS;
      reg_wdata <= '0;
      reg_we    <= 1'b0;
    end else begin
      reg_we   <= 1'b0;
      reg_addr <= STATUS;
      if (manual && step != 3'd7) begin
        step <= step + 3'd1;
        unique case (step)
          3'd2: begin reg_addr <= BAND; reg_wdata <= {3'b000, band_start}; reg_we <= 1'b1; end
          3'd3: begin reg_addr <= TRIM; reg_wdata <= {1'b0, trim_start}; reg_we <= 1'b1; end
          3'd4: begin reg_addr <= ICP; reg_wdata <= {5'b00000, icp_start}; reg_we <= 1'b1; end
          3'd5: begin reg_addr <= CONTROL; reg_wdata <= {1'b1, INJECT, 4'b0111}; reg_we <= 1'b1; end
          default: ;
        endcase
      end
    end

endmodule
