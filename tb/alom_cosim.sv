`timescale 1ps/1ps
`include "warm.vh"
module alom_cosim (
  input  wire [3:0]  in,
  output wire [31:0] o4,
  output wire [31:0] o3,
  output wire [31:0] o2,
  output wire [31:0] o1,
  output wire [31:0] o0
);
  wire        lclk  = in[3];
  wire        bb    = in[2];
  wire        dv    = in[1];
  wire        sel_q = in[0];

  reg         rst_n = 1'b1;
  reg         started = 1'b0;
  wire        we    = 1'b0;
  wire [4:0]  addr  = 5'd0;
  wire [15:0] wdata = 16'd0;
  wire [15:0] rdata;

  wire [3:0]  band;
  wire [66:0] int_sel;
  wire [15:0] up_sel, dn_sel;
  wire [1:0]  nsel;
  wire        rep_en, osc_en, ld, pd_en, lock, lol;

  // a reset pulse before the first edge: P0 is edge 2, the restart edge 3, as with rst_n low at edge 1
  // before the synchronisers.
  initial begin
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
  end
  always @(posedge lclk) started <= 1'b1;

  alom_logic #(
    .RST_MODE (1)
`ifdef NSEL
    , .RST_NSEL (`NSEL)
`endif
`ifdef BAND
    , .RST_BAND (`BAND)
`endif
`ifdef CODE_INT
    , .RST_CODE_INT (`CODE_INT)
`endif
`ifdef CODE_FRAC
    , .RST_CODE_FRAC (`CODE_FRAC)
`endif
`ifdef LOCK_W_LOG2
    , .RST_W_LOG2 (`LOCK_W_LOG2)
`endif
`ifdef LOCK_L
    , .RST_L_CNT (`LOCK_L)
`endif
`ifdef KI_MAN
    , .RST_KI_MAN (`KI_MAN), .RST_CAL_OVR (1)
`endif
`ifdef KI_ACQ
    , .RST_KI_ACQ (`KI_ACQ)
`endif
  ) u_logic (
    .lclk, .rst_n, .bb, .dv, .sel_q, .addr, .wdata, .we, .rdata,
    .band, .int_sel, .up_sel, .dn_sel, .nsel, .rep_en, .osc_en, .ld, .pd_en, .lock, .lol
  );

  // every output reads 0 until edge 1: the integral RDAC shows no tap while its filter holds the
  // deck's .ic level.
  wire [159:0] ov = {28'd0, started, u_logic.running, u_logic.tracking, u_logic.code,
                     lol, lock, pd_en, ld, osc_en, rep_en, nsel, band, dn_sel, up_sel,
                     int_sel};
  wire [159:0] ov_clean;

  genvar gi;
  generate
    for (gi = 0; gi < 160; gi = gi + 1) begin : g_clean
      assign ov_clean[gi] = started && (ov[gi] === 1'b1);
    end
  endgenerate

  assign o4 = ov_clean[159:128];
  assign o3 = ov_clean[127:96];
  assign o2 = ov_clean[95:64];
  assign o1 = ov_clean[63:32];
  assign o0 = ov_clean[31:0];
endmodule
