// alom_logic: the loop's logic, top level (rclk domain; the dv domain comes with the monitor).
//
// Blocks: alom_regs (register port), alom_seq (start-up sequencer), alom_dlf (integral path, 6.12
// code with gear), alom_mash11 (MASH 1-1 on the fraction), alom_decode (one-hot RDAC selects),
// alom_lockdet (lock and lol). Band search, code search, the monitor and relock are a later issue;
// dv is a stub input until then.
//
// Decision capture [review R8]: the StrongARM decides just after rclk's rising edge k (about 50 ps)
// and its SR latch holds q until edge k+1. bb is captured on rclk's falling edge k + T/2 (1.6 ns to
// resolve), then registered again on rising edge k+1. sel is sampled on rising edge k and delayed
// one edge so that it travels beside decision k.
//
// Latency of each path, in reference cycles from the rising edge k at which the sampler decides
// (for the loop model, L(z) = ... z^-d):
//   proportional: analog. bb drives the pmux directly, so decision k steers vtp from about 50 ps
//     after edge k and acts on the ring period that edge k+1 samples: d = 1.
//   integral: capture (falling edge k, rising edge k+1), accumulate (the code moves at edge k+2),
//     MASH (m and the aligned integer code registered at edge k+3), decode (int_sel moves at edge
//     k+4). The RDAC and its filter then act on the periods that edges k+5 and later sample: d = 5,
//     before the filter's own delay.
// The sequencer's dec_ok travels the same pipeline, so the decisions it marks are the ones the
// filter and the lock detector take.
//
// Reset values [review R13]: the register block's reset values are parameters, a synthesis-time
// configuration of the integrator's (defaults: the register map's reset column, alom_regs). They are
// clamped as a register write would clamp them (no flag). The filter, the decoder's selects and the
// latched band and N reset to the same values, so every output is consistent with the registers from
// reset on. RST_MODE = 1 (warm) starts the aligned entry out of reset (alom_seq), with no register
// write: the restart edge P1 is the second rising edge after rst_n rises.
module alom_logic #(
  parameter int unsigned RST_MODE      = 0,   // CTRL mode: 0 off, 1 warm start out of reset
  parameter int unsigned RST_NSEL      = 2,   // N = 14 + nsel
  parameter int unsigned RST_BAND      = 8,
  parameter int unsigned RST_CODE_INT  = 32,
  parameter int unsigned RST_CODE_FRAC = 0,
  parameter int unsigned RST_KI_ACQ    = 10,
  parameter int unsigned RST_KI_TRK    = 6,
  parameter int unsigned RST_KP        = 0,
  parameter int unsigned RST_W_LOG2    = 6,
  parameter int unsigned RST_L_CNT     = 2
) (
  input  logic        rclk,
  input  logic        rst_n,
  input  logic        bb,        // sampler decision: 1 late (speed up), 0 early
  input  logic        dv,        // divided line clock (monitor, later issue)
  input  logic        sel,       // counter's replacement window, sampled at rclk's rising edge
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic [3:0]  band,
  output logic [66:0] int_sel,
  output logic [15:0] up_sel,
  output logic [15:0] dn_sel,
  output logic [1:0]  nsel,
  output logic        rep_en,
  output logic        osc_en,
  output logic        ld,
  output logic        pd_en,
  output logic        lock,
  output logic        lol
);
  // reset values, clamped as alom_regs clamps a write
  localparam logic [1:0]  R_MODE      = (RST_MODE == 1) ? 2'd1 : 2'd0;
  localparam logic [1:0]  R_NSEL      = (RST_NSEL > 2) ? 2'd2 : 2'(RST_NSEL);
  localparam logic [3:0]  R_BAND      = (RST_BAND > 15) ? 4'd15 : 4'(RST_BAND);
  localparam logic [5:0]  R_CODE_INT  = (RST_CODE_INT > 63) ? 6'd63 : 6'(RST_CODE_INT);
  localparam logic [11:0] R_CODE_FRAC = (RST_CODE_FRAC > 4095) ? 12'd4095 : 12'(RST_CODE_FRAC);
  localparam logic [3:0]  R_KI_ACQ    = (RST_KI_ACQ > 15) ? 4'd15 : 4'(RST_KI_ACQ);
  localparam logic [3:0]  R_KI_TRK    = (RST_KI_TRK > 15) ? 4'd15 : 4'(RST_KI_TRK);
  localparam logic [3:0]  R_KP        = (RST_KP > 15) ? 4'd15 : 4'(RST_KP);
  localparam logic [3:0]  R_W_LOG2    = (RST_W_LOG2 < 4) ? 4'd4 : (RST_W_LOG2 > 10) ? 4'd10 : 4'(RST_W_LOG2);
  localparam logic [3:0]  R_L_CNT     = (RST_L_CNT < 1) ? 4'd1 : (RST_L_CNT > 15) ? 4'd15 : 4'(RST_L_CNT);

  // register fields
  logic        start, lol_clr;
  logic [1:0]  mode, nsel_reg;
  logic [3:0]  band_reg, ki_acq, ki_trk, kp, w_log2, l_cnt;
  logic [5:0]  code_int_reg;
  logic [11:0] code_frac_reg;
  // sequencer
  logic        dlf_load, dlf_follow, running, dec_ok, relock_pend, fault;
  logic [3:0]  seq_state;
  // decision pipeline
  logic        bb_n, bb_r, sel_q, sel_r, acc_r;
  // filter, modulator
  logic [17:0] code;
  logic        tracking;
  logic signed [2:0] m;
  logic [5:0]  c_d;

  // dv: the monitor's counter in its own domain comes with the monitor (later issue).
  logic unused_dv;
  assign unused_dv = dv;

  alom_regs #(
    .RST_MODE (R_MODE), .RST_NSEL (R_NSEL), .RST_BAND (R_BAND), .RST_CODE_INT (R_CODE_INT),
    .RST_CODE_FRAC (R_CODE_FRAC), .RST_KI_ACQ (R_KI_ACQ), .RST_KI_TRK (R_KI_TRK), .RST_KP (R_KP),
    .RST_W_LOG2 (R_W_LOG2), .RST_L_CNT (R_L_CNT)
  ) u_regs (
    .rclk, .rst_n, .addr, .wdata, .we, .rdata,
    .lock, .lol, .tracking, .running, .relock_pend, .seq_state,
    .code_now (code), .band_now (band), .nsel_now (nsel),
    .start, .mode, .nsel (nsel_reg), .band (band_reg), .code_int (code_int_reg),
    .code_frac (code_frac_reg), .ki_acq, .ki_trk, .kp, .w_log2, .l_cnt, .lol_clr
  );

  alom_seq #(.WARM_AT_RESET (R_MODE == 2'd1)) u_seq (
    .rclk, .rst_n, .start, .mode, .fault,
    .osc_en, .rep_en, .ld, .pd_en, .dlf_load, .dlf_follow, .running, .dec_ok, .relock_pend,
    .state (seq_state)
  );

  // Decision capture: falling edge, then rising edge [R8].
  always_ff @(negedge rclk or negedge rst_n) begin
    if (!rst_n) bb_n <= 1'b0;
    else        bb_n <= bb;
  end

  always_ff @(posedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      bb_r  <= 1'b0;
      sel_q <= 1'b0;
      sel_r <= 1'b0;
      acc_r <= 1'b0;
    end else begin
      bb_r  <= bb_n;     // decision k, at edge k+1
      sel_q <= sel;      // sel at edge k
      sel_r <= sel_q;    // beside decision k
      acc_r <= dec_ok;   // decision k accepted
    end
  end

  // Band and N are latched when the sequencer loads the warm-start code.
  always_ff @(posedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      band <= R_BAND;
      nsel <= R_NSEL;
    end else if (dlf_load) begin
      band <= band_reg;
      nsel <= nsel_reg;
    end
  end

  alom_dlf #(.CODE_RESET ({R_CODE_INT, R_CODE_FRAC})) u_dlf (
    .rclk, .rst_n,
    .load      (dlf_load || dlf_follow),
    .load_code ({code_int_reg, code_frac_reg}),
    .hold      (!running),
    .dec_en    (acc_r),
    .dec_late  (bb_r),
    .ki_acq, .ki_trk,
    .code, .tracking
  );

  alom_mash11 u_mash (.rclk, .rst_n, .frac (code[11:0]), .m);

  // The integer code registered beside m, so that the decoder adds c and m of one sample.
  always_ff @(posedge rclk or negedge rst_n) begin
    if (!rst_n) c_d <= R_CODE_INT;
    else        c_d <= code[17:12];
  end

  alom_decode #(.RST_C (R_CODE_INT), .RST_KP (R_KP)) u_dec (.rclk, .rst_n, .c (c_d), .m, .kp, .int_sel, .up_sel, .dn_sel);

  alom_lockdet u_lock (
    .rclk, .rst_n,
    .en       (running),
    .dec_en   (acc_r),
    .dec_late (bb_r),
    .sel_ok   (sel_r),
    .tracking (tracking),
    .code_int (code[17:12]),
    .w_log2, .l_cnt, .lol_clr,
    .lock, .lol, .fault
  );
endmodule
