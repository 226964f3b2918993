// alom_cosim: alom_logic wrapped for ngspice's d_cosim (Icarus Verilog, simulation = "ivlng").
// Test-only: a boot sequence resets the logic and writes the warm-start registers from the defines
// of warm.vh (compiled from the build folder: iverilog -I BUILD), then writes start in warm mode.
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
//   131 boot_done (start written)          159:132 zero
// Unknown values (before the first rclk edge resets the logic) leave as 0. int_sel leaves as 0 until
// start is written (see ov below).
//
// Boot, in rclk rising edges from time 0 (edge 1 is the first): rst_n is low at edges 1 and 2; the
// bus writes, on edges 3 to 9, CODE_INT, CODE_FRAC, BAND, NSEL, GAIN (KI_ACQ, KI_TRK, KP), LOCKCFG
// (LOCK_W_LOG2, LOCK_L), then CTRL = start, mode warm. The sequencer's aligned entry follows
// (alom_seq): the ring is held from half a period after edge 10, ld is high from edge 11 to edge 13
// (P0), osc_en rises half a period after P0, the restart edge is 14 (P1) and the first accepted
// decision is taken at edge 19 (P6).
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

  reg         rst_n = 1'b0;
  reg  [4:0]  bc    = 5'd0;           // boot counter, rclk rising edges
  reg         we    = 1'b0;
  reg  [3:0]  addr  = 4'd0;
  reg  [15:0] wdata = 16'd0;
  wire [15:0] rdata;

  wire [3:0]  band;
  wire [66:0] int_sel;
  wire [15:0] up_sel, dn_sel;
  wire [1:0]  nsel;
  wire        rep_en, osc_en, ld, pd_en, lock, lol;

  always @(posedge rclk) begin
    if (bc != 5'd31) bc <= bc + 5'd1;
    rst_n <= (bc >= 5'd1);
    we    <= 1'b0;
    case (bc)                                  // bc = k - 1 at edge k: written on edge k + 1
      5'd1: begin we <= 1'b1; addr <= 4'h3; wdata <= `CODE_INT; end   // the code first: the RDAC
      5'd2: begin we <= 1'b1; addr <= 4'h4; wdata <= `CODE_FRAC; end  // follows it while off
      5'd3: begin we <= 1'b1; addr <= 4'h2; wdata <= `BAND; end
      5'd4: begin we <= 1'b1; addr <= 4'h1; wdata <= `NSEL; end
      5'd5: begin we <= 1'b1; addr <= 4'h5; wdata <= (`KP << 8) | (`KI_TRK << 4) | `KI_ACQ; end
      5'd6: begin we <= 1'b1; addr <= 4'h6; wdata <= (`LOCK_L << 4) | `LOCK_W_LOG2; end
      5'd7: begin we <= 1'b1; addr <= 4'h0; wdata <= 16'h0003; end  // start, mode warm
      default: ;
    endcase
  end

  alom_logic u_logic (
    .rclk, .rst_n, .bb, .dv, .sel, .addr, .wdata, .we, .rdata,
    .band, .int_sel, .up_sel, .dn_sel, .nsel, .rep_en, .osc_en, .ld, .pd_en, .lock, .lol
  );

  // Until start is written the wrapper shows the integral RDAC no tap: its filter holds the level the
  // deck's .ic gives it, the programmed code's settled level. It stands for a product left off long
  // enough for the filter to settle on the code registers (alom_seq: off follows them), which the
  // boot's few cycles are not; the reset code's tap would otherwise pull the filter for several cycles.
  wire         started = (bc >= 5'd9);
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
