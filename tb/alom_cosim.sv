// alom_cosim: alom_logic wrapped for ngspice's d_cosim (Icarus Verilog, simulation = "ivlng").
// Test-only. The logic is instantiated with RST_MODE = 1 (warm start out of reset, alom_logic) and the
// warm start of warm.vh (compiled from the build folder: iverilog -I BUILD) as its register reset
// values: BAND, CODE_INT, CODE_FRAC, NSEL and the lock window LOCK_W_LOG2, LOCK_L, each where defined.
// Every gain is alom_logic's own default [review R15]; KI_MAN, where defined, holds that mantissa
// with cal_ovr set (0 holds the code). The wrapper only drives rst_n. No register is written.
//
// d_cosim maps the ports in declaration order, each port's bits MSB first, and the Icarus shim
// carries at most 32 bits a port (ngspice 45 hangs on a 40-bit port), so the one
// output vector ov[159:0] leaves as o4 = ov[159:128], o3, o2, o1, o0 = ov[31:0]: the A-device's
// output list is ov[159], ov[158], ..., ov[0].
//
// Input vector (A-device input list: in[3], in[2], in[1], in[0]):
//   in[3] rclk, in[2] bb, in[1] dv, in[0] sel
// Output vector ov (bit: signal):
//   66:0    int_sel[66:0]      82:67   up_sel[15:0]       98:83   dn_sel[15:0]
//   102:99  band[3:0]          104:103 nsel[1:0]
//   105 rep_en   106 osc_en   107 ld   108 pd_en   109 lock   110 lol
//   128:111 integral code[17:0] (6.12: 128:123 integer, 122:111 fraction)
//   129 tracking (filter gear)   130 running (decisions accepted)
//   131 boot_done (out of reset)           159:132 zero
// Unknown values (before the first rclk edge resets the logic) leave as 0, int_sel among them: until
// edge 1 the integral RDAC shows no tap (see ov below).
//
// Boot, in rclk rising edges from time 0 (edge 1 is the first): rst_n is low at edge 1, which resets
// the logic into the aligned entry of a warm start (alom_seq, WARM_AT_RESET): from edge 1 the ring is
// held (osc_en low, as from time 0), ld, rep_en and pd_en are high, the filter holds the warm-start
// code, band and N are driven, int_sel shows the warm-start tap (c + 1, m = 0 at reset). ld falls at
// edge 2 (P0), osc_en rises half a period later while rclk is low, the restart edge is 3 (P1), the
// decisions taken at edges 3 to 7 (P1 .. P5) are ignored and the first accepted decision is taken at
// edge 8 (P6). boot_done rises at edge 1.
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
  wire        rclk = in[3];
  wire        bb   = in[2];
  wire        dv   = in[1];
  wire        sel  = in[0];

  reg         rst_n = 1'b0;           // low until edge 1 has reset the logic
  wire        we    = 1'b0;           // no register writes: the warm start is the reset state
  wire [4:0]  addr  = 5'd0;
  wire [15:0] wdata = 16'd0;
  wire [15:0] rdata;

  wire [3:0]  band;
  wire [66:0] int_sel;
  wire [15:0] up_sel, dn_sel;
  wire [1:0]  nsel;
  wire        rep_en, osc_en, ld, pd_en, lock, lol;

  // The logic's flops see rst_n low at edge 1 (the update lands after that edge's events).
  always @(posedge rclk) rst_n <= 1'b1;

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
  ) u_logic (
    .rclk, .rst_n, .bb, .dv, .sel, .addr, .wdata, .we, .rdata,
    .band, .int_sel, .up_sel, .dn_sel, .nsel, .rep_en, .osc_en, .ld, .pd_en, .lock, .lol
  );

  // Until edge 1 resets the logic the wrapper shows the integral RDAC no tap: its filter holds the
  // level the deck's .ic gives it, the warm-start code's settled level, and from edge 1 the reset tap
  // is the warm-start code's own.
  wire         started = rst_n;
  wire [159:0] ov = {28'd0, started, u_logic.running, u_logic.tracking, u_logic.code,
                     lol, lock, pd_en, ld, osc_en, rep_en, nsel, band, dn_sel, up_sel,
                     started ? int_sel : 67'd0};
  wire [159:0] ov_clean;

  genvar gi;
  generate
    for (gi = 0; gi < 160; gi = gi + 1) begin : g_clean
      assign ov_clean[gi] = (ov[gi] === 1'b1);
    end
  endgenerate

  assign o4 = ov_clean[159:128];
  assign o3 = ov_clean[127:96];
  assign o2 = ov_clean[95:64];
  assign o1 = ov_clean[63:32];
  assign o0 = ov_clean[31:0];
endmodule
