// Register block: status read-back, manual codes and the start state.
module gibrax_regs (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [3:0]        addr,
  input  logic [7:0]        wdata,
  input  logic              we,
  output logic [7:0]        rdata,

  input  logic [2:0]        state,
  input  logic              lock,
  input  logic              lor,
  input  logic              cal_fail,
  input  logic [2:0]        fail_cause,
  input  logic [4:0]        band_used,
  input  logic [6:0]        trim_used,
  input  logic [2:0]        icp_used,
  input  logic [8:0]        tau_used,
  input  logic [8:0]        gain_used,
  input  logic signed [11:0] residual,

  output logic              band_manual,
  output logic              trim_manual,
  output logic              icp_manual,
  output logic [4:0]        band_set,
  output logic [6:0]        trim_set,
  output logic [2:0]        icp_set,
  output logic [8:0]        tau_set,
  output logic [8:0]        gain_target,
  output logic [2:0]        start_state,
  output logic              restart
);

  // ADDRESSES
  localparam logic [3:0] STATUS      = 4'h0;
  localparam logic [3:0] BAND        = 4'h1;
  localparam logic [3:0] TRIM        = 4'h2;
  localparam logic [3:0] ICP         = 4'h3;
  localparam logic [3:0] CONTROL     = 4'h4;
  localparam logic [3:0] TAU         = 4'h5;
  localparam logic [3:0] GAIN        = 4'h6;
  localparam logic [3:0] GAIN_TARGET = 4'h7;
  localparam logic [3:0] RESIDUAL    = 4'h8;
  localparam logic [3:0] FAIL_CAUSE  = 4'h9;

  logic [7:0] tau_field;
  logic [7:0] residual_field;

  assign tau_field      = tau_used > 9'd510 ? 8'd255 : 8'(tau_used >> 1);
  assign residual_field = residual > 12'sd127 ? 8'd127 : residual < -12'sd127 ? 8'h81 : residual[7:0];

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band_manual <= 1'b0;
      trim_manual <= 1'b0;
      icp_manual  <= 1'b0;
      band_set    <= 5'd16;
      trim_set    <= 7'd64;
      icp_set     <= 3'd0;
      tau_set     <= 9'd32;
      gain_target <= 9'd43;
      start_state <= 3'd0;
      restart     <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (we) begin
        unique case (addr)
          BAND:        band_set <= wdata[4:0];
          TRIM:        trim_set <= wdata[6:0];
          ICP:         icp_set  <= wdata[2:0];
          CONTROL: begin
            band_manual <= wdata[0];
            trim_manual <= wdata[1];
            icp_manual  <= wdata[2];
            start_state <= wdata[6:4];
            restart     <= wdata[7];
          end
          TAU:         tau_set     <= {wdata, 1'b0};
          GAIN_TARGET: gain_target <= {1'b0, wdata};
          default: ;
        endcase
      end
    end

  // READS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rdata <= '0;
    else
      unique case (addr)
        STATUS:      rdata <= {2'b00, cal_fail, lor, lock, state};
        BAND:        rdata <= {3'b000, band_used};
        TRIM:        rdata <= {1'b0, trim_used};
        ICP:         rdata <= {5'b00000, icp_used};
        CONTROL:     rdata <= {1'b0, start_state, 1'b0, icp_manual, trim_manual, band_manual};
        TAU:         rdata <= tau_field;
        GAIN:        rdata <= gain_used > 9'd255 ? 8'd255 : gain_used[7:0];
        GAIN_TARGET: rdata <= gain_target[7:0];
        RESIDUAL:    rdata <= residual_field;
        FAIL_CAUSE:  rdata <= {5'b00000, fail_cause};
        default:     rdata <= '0;
      endcase

endmodule
