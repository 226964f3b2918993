// alom_logic: the loop's logic, top level (rclk domain, and the dv counter's own domain).
//
// Blocks: alom_regs (register port), alom_seq (sequencer: off, count, acquire, track, warm and cold
// start, relock, change of N), alom_search (band search, code search, refinement by aligned
// restarts), alom_monitor (the dv counter and its handover [R3], the monitor reading, the in-lock
// tally), alom_dlf (integral path, 6.12 code, mantissa gain and gear), alom_mash11 (MASH 1-1 on the
// fraction), alom_decode (one-hot RDAC selects), alom_lockdet (lock and lol). The searches and the
// monitor reading share the one dv counter.
//
// Decision capture [review R8]: the StrongARM decides just after rclk's rising edge k (about 50 ps)
// and its SR latch holds q until edge k+1. bb is captured on rclk's falling edge k + T/2 (1.6 ns to
// resolve); the filter takes it at rising edge k+1, the lock detector, the tally and the search's
// probe a registered copy at k+2. sel is sampled on rising edge k and delayed one edge so that it
// travels beside the registered decision k.
//
// Latency of each path, in reference cycles from the rising edge k at which the sampler decides
// (for the loop model, L(z) = ... z^-d):
//   proportional: analog. bb drives the pmux directly, so decision k steers vtp from about 50 ps
//     after edge k and acts on the ring period that edge k+1 samples: d = 1.
//   integral [review R16]: capture (falling edge k), accumulate (the code moves at edge k+1), MASH
//     (m combinational from its state and the new fraction), decode (int_sel registered from c and m
//     at edge k+2). The RDAC and its filter then act on the periods that edges k+3 and later sample:
//     d = 3, before the filter's own delay.
// dec_ok (set at edge k for decision k) and running gate the filter's decision at k+1; their
// registered copy marks the same decision for the lock detector and the tally at k+2.
//
// Loop-gain calibration [review R16]: each code search's first two counts (alom_search) give the
// line's gain a tap, and the register block sets ki_man from it (CAL, CALRD; GAIN's cal_ovr keeps the
// written ki_man). A warm start uses GAIN's ki_man as it stands.
//
// Reset values [review R13]: the register block's reset values are parameters, a synthesis-time
// configuration of the integrator's (defaults: the register map's reset column, alom_regs). They are
// clamped as a register write would clamp them (no flag). The filter, the decoder's selects and the
// latched band and N reset to the same values, so every output is consistent with the registers from
// reset on. RST_MODE = 1 (warm) starts the aligned entry out of reset (alom_seq), with no register
// write: the restart edge P1 is the second rising edge after rst_n rises. RST_MODE = 2 (cold) starts
// the cold start (searches) at the first rising edge after rst_n rises.
//
// Clock domains: rclk (rising edges; bb's capture and osc_en on falling edges) and dv (alom_monitor's
// counter, its gate synchroniser; the count crosses only frozen, after a toggle handshake). For the
// flow: the paths from the dv counter to the rclk side's capture are a bus whose value is stable for
// at least two rclk cycles when taken (max-delay one rclk period), the synchronisers' first flops are
// the only other crossings. bb_n (falling edge) reaches the code's adder in half a period (1.6 ns).
module alom_logic #(
  parameter int unsigned RST_MODE      = 0,   // CTRL mode: 0 off, 1 warm start, 2 cold start out of reset
  parameter int unsigned RST_NSEL      = 2,   // N = 14 + nsel
  parameter int unsigned RST_BAND      = 8,
  parameter int unsigned RST_CODE_INT  = 32,
  parameter int unsigned RST_CODE_FRAC = 0,
  parameter int unsigned RST_KI_MAN    = 5,   // integral step ki_man x 2^ki_acq, then x 2^ki_trk
  parameter int unsigned RST_KI_ACQ    = 5,
  parameter int unsigned RST_KI_TRK    = 3,
  parameter int unsigned RST_KP        = 1,
  parameter int unsigned RST_CAL_TGT   = 37,  // loop-gain calibration target, ki_man x count difference
  parameter int unsigned RST_CAL_OVR   = 0,   // 1: the calibration leaves ki_man alone
  parameter int unsigned RST_W_LOG2    = 6,
  parameter int unsigned RST_L_CNT     = 2,
  parameter int unsigned RST_G_BAND    = 9,   // band count gate, 8 x reference cycles
  parameter int unsigned RST_G_CODE    = 12,  // code count gate, 8 x reference cycles
  parameter int unsigned RST_SETTLE    = 2,   // settle after a change, 8 x reference cycles
  parameter int unsigned RST_REF_N     = 4    // refinement restarts
) (
  input  logic        rclk,
  input  logic        rst_n,
  input  logic        bb,        // sampler decision: 1 late (speed up), 0 early
  input  logic        dv,        // divided line clock: one rising edge every N line cycles
  input  logic        sel,       // counter's replacement window, sampled at rclk's rising edge
  input  logic [4:0]  addr,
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
  localparam logic [1:0]  R_MODE      = (RST_MODE == 1) ? 2'd1 : (RST_MODE == 2) ? 2'd2 : 2'd0;
  localparam logic [1:0]  R_NSEL      = (RST_NSEL > 2) ? 2'd2 : 2'(RST_NSEL);
  localparam logic [3:0]  R_BAND      = (RST_BAND > 15) ? 4'd15 : 4'(RST_BAND);
  localparam logic [5:0]  R_CODE_INT  = (RST_CODE_INT > 63) ? 6'd63 : 6'(RST_CODE_INT);
  localparam logic [11:0] R_CODE_FRAC = (RST_CODE_FRAC > 4095) ? 12'd4095 : 12'(RST_CODE_FRAC);
  localparam logic [3:0]  R_KI_ACQ    = (RST_KI_ACQ > 15) ? 4'd15 : 4'(RST_KI_ACQ);
  localparam logic [3:0]  R_KI_TRK    = (RST_KI_TRK > 15) ? 4'd15 : 4'(RST_KI_TRK);
  localparam logic [3:0]  R_KP        = (RST_KP > 15) ? 4'd15 : 4'(RST_KP);
  localparam logic [2:0]  R_KI_MAN    = (RST_KI_MAN > 7) ? 3'd7 : 3'(RST_KI_MAN);
  localparam logic [9:0]  R_CAL_TGT   = (RST_CAL_TGT > 1023) ? 10'd1023 : 10'(RST_CAL_TGT);
  localparam logic        R_CAL_OVR   = (RST_CAL_OVR != 0);
  localparam logic [3:0]  R_W_LOG2    = (RST_W_LOG2 < 4) ? 4'd4 : (RST_W_LOG2 > 10) ? 4'd10 : 4'(RST_W_LOG2);
  localparam logic [3:0]  R_L_CNT     = (RST_L_CNT < 1) ? 4'd1 : (RST_L_CNT > 15) ? 4'd15 : 4'(RST_L_CNT);
  localparam logic [4:0]  R_G_BAND    = (RST_G_BAND < 1) ? 5'd1 : (RST_G_BAND > 31) ? 5'd31 : 5'(RST_G_BAND);
  localparam logic [4:0]  R_G_CODE    = (RST_G_CODE < 1) ? 5'd1 : (RST_G_CODE > 31) ? 5'd31 : 5'(RST_G_CODE);
  localparam logic [2:0]  R_SETTLE    = (RST_SETTLE > 7) ? 3'd7 : 3'(RST_SETTLE);
  localparam logic [2:0]  R_REF_N     = (RST_REF_N > 5) ? 3'd5 : 3'(RST_REF_N);

  // register fields
  logic        start, lol_clr, measure, nsel_chg;
  logic [4:0]  g_band, g_code;
  logic [2:0]  settle, ref_n;
  logic [1:0]  mode, nsel_reg;
  logic [3:0]  band_reg, ki_acq, ki_trk, kp, w_log2, l_cnt;
  logic [2:0]  ki_man;
  logic [5:0]  code_int_reg;
  logic [11:0] code_frac_reg;
  // sequencer
  logic        dlf_load, dlf_follow, running, dec_ok, relock_pend, fault;
  logic        det_en, cold, srch_go, srch_stop, mon_go, probe_done, relock;
  logic [3:0]  seq_state;
  // search
  logic        s_cnt_go, s_probe, s_busy, s_done, s_limit;
  logic [10:0] s_cnt_len;
  logic [1:0]  s_phase;
  logic [3:0]  s_band;
  logic [17:0] s_code;
  logic        cal_go;
  logic [7:0]  cal_dcnt;
  // dv counter, monitor, tally
  logic        c_done, c_done_mon, m_dead, m_err, m_valid, ev_dead, ev_err, ev_imb;
  logic        t_valid;
  logic [11:0] c_val, m_val;
  logic [10:0] t_late;
  /* verilator lint_off UNUSEDSIGNAL */
  logic        c_busy, c_gate, c_dead;   // seen by benches only
  /* verilator lint_on UNUSEDSIGNAL */
  // decision pipeline
  logic        bb_n, bb_r, sel_q, sel_r, dec_take, acc_r;
  // filter, modulator
  logic [17:0] code;
  logic        tracking;
  logic signed [2:0] m;

  alom_regs #(
    .RST_MODE (R_MODE), .RST_NSEL (R_NSEL), .RST_BAND (R_BAND), .RST_CODE_INT (R_CODE_INT),
    .RST_CODE_FRAC (R_CODE_FRAC), .RST_KI_ACQ (R_KI_ACQ), .RST_KI_TRK (R_KI_TRK), .RST_KP (R_KP),
    .RST_KI_MAN (R_KI_MAN), .RST_CAL_OVR (R_CAL_OVR), .RST_CAL_TGT (R_CAL_TGT),
    .RST_W_LOG2 (R_W_LOG2), .RST_L_CNT (R_L_CNT), .RST_G_BAND (R_G_BAND), .RST_G_CODE (R_G_CODE),
    .RST_SETTLE (R_SETTLE), .RST_REF_N (R_REF_N)
  ) u_regs (
    .rclk, .rst_n, .addr, .wdata, .we, .rdata,
    .lock, .lol, .tracking, .running, .relock_pend, .seq_state, .cold, .srch_phase (s_phase),
    .code_now (code), .band_now (band), .nsel_now (nsel),
    .mon_val (m_val), .mon_dead (m_dead), .mon_err (m_err), .mon_valid (m_valid),
    .tally (t_late), .tally_valid (t_valid),
    .ev_dead, .ev_err, .ev_imb, .ev_limit (s_limit), .ev_relock (relock), .cal_go, .cal_dcnt,
    .start, .measure, .nsel_chg, .mode, .nsel (nsel_reg), .band (band_reg), .code_int (code_int_reg),
    .code_frac (code_frac_reg), .ki_acq, .ki_trk, .kp, .ki_man, .w_log2, .l_cnt, .g_band, .g_code, .settle,
    .ref_n, .lol_clr
  );

  alom_seq #(.WARM_AT_RESET (R_MODE == 2'd1), .COLD_AT_RESET (R_MODE == 2'd2)) u_seq (
    .rclk, .rst_n, .start, .mode, .measure, .nsel_chg, .settle ({settle, 3'd0}), .fault,
    .srch_probe (s_probe), .srch_done (s_done), .mon_done (c_done && c_done_mon),
    .osc_en, .rep_en, .ld, .pd_en, .dlf_load, .dlf_follow, .running, .dec_ok, .det_en, .relock_pend,
    .cold, .srch_go, .srch_stop, .mon_go, .probe_done, .relock,
    .state (seq_state)
  );

  alom_search u_srch (
    .rclk, .rst_n, .go (srch_go), .stop (srch_stop),
    .g_band ({g_band, 3'd0}), .g_code ({g_code, 3'd0}), .settle ({settle, 3'd0}), .ref_n,
    .cnt_go (s_cnt_go), .cnt_len (s_cnt_len), .cnt_done (c_done && !c_done_mon), .cnt_val (c_val),
    .probe_go (s_probe), .probe_done, .probe_late (bb_r),
    .busy (s_busy), .phase (s_phase), .band (s_band), .code (s_code), .done (s_done), .limit (s_limit),
    .cal_go, .cal_dcnt
  );

  alom_monitor u_mon (
    .rclk, .rst_n, .dv,
    .s_go (s_cnt_go), .s_len (s_cnt_len), .m_go (mon_go),
    .busy (c_busy), .gate (c_gate), .done (c_done), .done_mon (c_done_mon), .val (c_val), .dead (c_dead),
    .mon_val (m_val), .mon_dead (m_dead), .mon_err (m_err), .mon_valid (m_valid), .ev_dead, .ev_err,
    .lock, .dec_en (acc_r), .dec_late (bb_r), .tally (t_late), .tally_valid (t_valid), .ev_imb
  );

  // Decision capture: falling edge, then rising edge [R8].
  always_ff @(negedge rclk or negedge rst_n) begin
    if (!rst_n) bb_n <= 1'b0;
    else        bb_n <= bb;
  end

  // decision k, accepted by the filter at edge k+1
  assign dec_take = dec_ok && running;

  always_ff @(posedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      bb_r  <= 1'b0;
      sel_q <= 1'b0;
      sel_r <= 1'b0;
      acc_r <= 1'b0;
    end else begin
      bb_r  <= bb_n;       // decision k, at edge k+1
      sel_q <= sel;        // sel at edge k
      sel_r <= sel_q;      // beside bb_r
      acc_r <= dec_take;   // decision k was taken by the filter
    end
  end

  // Band and N: latched from the registers when the sequencer loads the warm-start code; in a loop
  // started cold the band is the search's, and N is latched as the search starts (its counts run at
  // the new N).
  always_ff @(posedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      band <= R_BAND;
      nsel <= R_NSEL;
    end else begin
      if (cold)
        band <= s_band;
      else if (dlf_load)
        band <= band_reg;
      if (dlf_load || srch_go)
        nsel <= nsel_reg;
    end
  end

  alom_dlf #(.CODE_RESET ({R_CODE_INT, R_CODE_FRAC})) u_dlf (
    .rclk, .rst_n,
    .load      (dlf_load || dlf_follow || s_busy),   // while searching the filter follows the search
    .load_code (cold ? s_code : {code_int_reg, code_frac_reg}),
    .hold      (!running),
    .dec_en    (dec_take),
    .dec_late  (bb_n),
    .ki_man, .ki_acq, .ki_trk,
    .code, .tracking
  );

  alom_mash11 u_mash (.rclk, .rst_n, .frac (code[11:0]), .m);

  alom_decode #(.RST_C (R_CODE_INT), .RST_KP (R_KP)) u_dec (
    .rclk, .rst_n, .c (code[17:12]), .m, .kp, .int_sel, .up_sel, .dn_sel
  );

  alom_lockdet u_lock (
    .rclk, .rst_n,
    .en       (det_en),
    .dec_en   (acc_r),
    .dec_late (bb_r),
    .sel_ok   (sel_r),
    .tracking (tracking),
    .code_int (code[17:12]),
    .w_log2, .l_cnt, .lol_clr,
    .lock, .lol, .fault
  );
endmodule
