module alom_logic #(
  parameter int unsigned RST_MODE      = 0,   // CTRL mode: 0 off, 1 warm start, 2 cold start out of reset
  parameter int unsigned RST_NSEL      = 2,   // N = 14 + nsel
  parameter int unsigned RST_BAND      = 8,
  parameter int unsigned RST_CODE_INT  = 32,
  parameter int unsigned RST_CODE_FRAC = 0,
  parameter int unsigned RST_KI_MAN    = 6,   // integral step ki_man x 2^ki_acq, then x 2^ki_trk
  parameter int unsigned RST_KI_ACQ    = 5,
  parameter int unsigned RST_KI_TRK    = 3,
  parameter int unsigned RST_KP        = 1,
  parameter int unsigned RST_CAL_TGT   = 39,  // loop-gain calibration target, ki_man x count difference
  parameter int unsigned RST_CAL_OVR   = 0,   // 1: the calibration leaves ki_man alone
  // W 64, L 1: a settled loop's false drop under 6e-5 a window, and from warm starts up to 2.5 taps
  // off the flag rises within 134 to 198 cycles (99th percentile) and holds
  // (python3 model/dloop.py --lockdet)
  parameter int unsigned RST_W_LOG2    = 6,
  parameter int unsigned RST_L_CNT     = 1,
  parameter int unsigned RST_G_BAND    = 9,   // band count gate, 8 x reference cycles
  parameter int unsigned RST_G_CODE    = 12,  // code count gate, 8 x reference cycles
  parameter int unsigned RST_SETTLE    = 2,   // settle after a change, 8 x reference cycles
  parameter int unsigned RST_REF_N     = 4,   // refinement restarts
  parameter int unsigned RST_TRIES     = 3,   // cold attempts before cal_fail
  parameter int unsigned RST_MON_REF   = 1023 // monitor centre, the locked line's reading
) (
  input  logic        lclk,
  input  logic        rst_n,
  input  logic        bb,        // sampler decision: 1 late (speed up), 0 early
  input  logic        dv,        // divided line clock: one rising edge every N line cycles
  input  logic        sel_q,     // counter's replacement window, held from lclk's rising edge for a period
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
  localparam logic [2:0]  R_TRIES     = (RST_TRIES < 1) ? 3'd1 : (RST_TRIES > 7) ? 3'd7 : 3'(RST_TRIES);
  localparam logic [11:0] R_MON_REF   = (RST_MON_REF > 4095) ? 12'd4095 : 12'(RST_MON_REF);

  // register fields
  logic        start, lol_clr, measure, nsel_chg;
  logic [4:0]  g_band, g_code;
  logic [2:0]  settle, ref_n, retry_max, tries;
  logic [11:0] mon_ref;
  logic [1:0]  mode, nsel_reg;
  logic [3:0]  band_reg, ki_acq, ki_trk, kp, w_log2, l_cnt;
  logic [2:0]  ki_man;
  logic [5:0]  code_int_reg;
  logic [11:0] code_frac_reg;
  // sequencer
  logic        dlf_load, dlf_follow, running, dec_ok, relock_pend, fault;
  logic        det_en, cold, srch_go, srch_stop, mon_go, probe_done, relock, cal_fail, ev_fail;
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
  logic        bb_n, bb_r, sel_n, sel_r, dec_take, acc_r;
  // filter, modulator
  logic [17:0] code;
  logic        tracking;
  logic signed [2:0] m;
  // reset synchronisers
  logic        rst_q, rst_r, rst_dv_q, rst_dv_n;

  // the second flop takes the falling edge (1.6 ns to resolve), so the logic leaves reset at the
  // second rising edge after rst_n rises rather than the third.
  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) rst_q <= 1'b0;
    else        rst_q <= 1'b1;
  end
  always_ff @(negedge lclk or negedge rst_n) begin
    if (!rst_n) rst_r <= 1'b0;
    else        rst_r <= rst_q;
  end

  // until the second dv edge after the release the counter side stays in reset (count 0, no request),
  // which is the idle handshake: a dead line times out on the lclk side.
  always_ff @(posedge dv or negedge rst_n) begin
    if (!rst_n) begin
      rst_dv_q <= 1'b0;
      rst_dv_n <= 1'b0;
    end else begin
      rst_dv_q <= 1'b1;
      rst_dv_n <= rst_dv_q;
    end
  end

  alom_regs #(
    .RST_MODE (R_MODE), .RST_NSEL (R_NSEL), .RST_BAND (R_BAND), .RST_CODE_INT (R_CODE_INT),
    .RST_CODE_FRAC (R_CODE_FRAC), .RST_KI_ACQ (R_KI_ACQ), .RST_KI_TRK (R_KI_TRK), .RST_KP (R_KP),
    .RST_KI_MAN (R_KI_MAN), .RST_CAL_OVR (R_CAL_OVR), .RST_CAL_TGT (R_CAL_TGT),
    .RST_W_LOG2 (R_W_LOG2), .RST_L_CNT (R_L_CNT), .RST_G_BAND (R_G_BAND), .RST_G_CODE (R_G_CODE),
    .RST_SETTLE (R_SETTLE), .RST_REF_N (R_REF_N), .RST_TRIES (R_TRIES), .RST_MON_REF (R_MON_REF)
  ) u_regs (
    .lclk, .rst_n (rst_r), .addr, .wdata, .we, .rdata,
    .lock, .lol, .tracking, .running, .relock_pend, .seq_state, .cold, .srch_phase (s_phase),
    .code_now (code), .band_now (band), .nsel_now (nsel),
    .mon_val (m_val), .mon_dead (m_dead), .mon_err (m_err), .mon_valid (m_valid),
    .tally (t_late), .tally_valid (t_valid),
    .ev_dead, .ev_err, .ev_imb, .ev_limit (s_limit), .ev_relock (relock), .ev_fail, .cal_fail,
    .tries_now (tries), .cal_go, .cal_dcnt,
    .start, .measure, .nsel_chg, .mode, .nsel (nsel_reg), .band (band_reg), .code_int (code_int_reg),
    .code_frac (code_frac_reg), .ki_acq, .ki_trk, .kp, .ki_man, .w_log2, .l_cnt, .g_band, .g_code, .settle,
    .ref_n, .retry_max, .mon_ref, .lol_clr
  );

  alom_seq #(.WARM_AT_RESET (R_MODE == 2'd1), .COLD_AT_RESET (R_MODE == 2'd2)) u_seq (
    .lclk, .rst_n (rst_r), .start, .mode, .measure, .nsel_chg, .settle ({settle, 3'd0}), .fault,
    .lock, .w_log2, .retry_max, .srch_limit (s_limit),
    .srch_probe (s_probe), .srch_done (s_done), .mon_done (c_done && c_done_mon),
    .osc_en, .rep_en, .ld, .pd_en, .dlf_load, .dlf_follow, .running, .dec_ok, .det_en, .relock_pend,
    .cold, .srch_go, .srch_stop, .mon_go, .probe_done, .relock, .cal_fail, .ev_fail, .tries,
    .state (seq_state)
  );

  alom_search u_srch (
    .lclk, .rst_n (rst_r), .go (srch_go), .stop (srch_stop),
    .g_band ({g_band, 3'd0}), .g_code ({g_code, 3'd0}), .settle ({settle, 3'd0}), .ref_n,
    .cnt_go (s_cnt_go), .cnt_len (s_cnt_len), .cnt_done (c_done && !c_done_mon), .cnt_val (c_val),
    .probe_go (s_probe), .probe_done, .probe_late (bb_r),
    .busy (s_busy), .phase (s_phase), .band (s_band), .code (s_code), .done (s_done), .limit (s_limit),
    .cal_go, .cal_dcnt
  );

  alom_monitor u_mon (
    .lclk, .rst_n (rst_r), .dv, .rst_dv_n, .mon_ref,
    .s_go (s_cnt_go), .s_len (s_cnt_len), .m_go (mon_go),
    .busy (c_busy), .gate (c_gate), .done (c_done), .done_mon (c_done_mon), .val (c_val), .dead (c_dead),
    .mon_val (m_val), .mon_dead (m_dead), .mon_err (m_err), .mon_valid (m_valid), .ev_dead, .ev_err,
    .lock, .dec_en (acc_r), .dec_late (bb_r), .tally (t_late), .tally_valid (t_valid), .ev_imb
  );

  // decision and sel capture, falling then rising edge
  always_ff @(negedge lclk or negedge rst_r) begin
    if (!rst_r) begin
      bb_n  <= 1'b0;
      sel_n <= 1'b0;
    end else begin
      bb_n  <= bb;         // decision k
      sel_n <= sel_q;      // sel at edge k
    end
  end

  // decision k, accepted by the filter at edge k+1
  assign dec_take = dec_ok && running;

  always_ff @(posedge lclk or negedge rst_r) begin
    if (!rst_r) begin
      bb_r  <= 1'b0;
      sel_r <= 1'b0;
      acc_r <= 1'b0;
    end else begin
      bb_r  <= bb_n;       // decision k, at edge k+1
      sel_r <= sel_n;      // beside bb_r
      acc_r <= dec_take;   // decision k was taken by the filter
    end
  end

  // band and N: the search's band in a cold loop; N latched as a search or a warm start begins
  always_ff @(posedge lclk or negedge rst_r) begin
    if (!rst_r) begin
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
    .lclk, .rst_n (rst_r),
    .load      (dlf_load || dlf_follow || s_busy),   // while searching the filter follows the search
    .load_code (cold ? s_code : {code_int_reg, code_frac_reg}),
    .hold      (!running),
    .dec_en    (dec_take),
    .dec_late  (bb_n),
    .ki_man, .ki_acq, .ki_trk,
    .code, .tracking
  );

  alom_mash11 u_mash (.lclk, .rst_n (rst_r), .frac (code[11:0]), .m);

  alom_decode #(.RST_C (R_CODE_INT), .RST_KP (R_KP)) u_dec (
    .lclk, .rst_n (rst_r), .c (code[17:12]), .m, .kp, .int_sel, .up_sel, .dn_sel
  );

  alom_lockdet u_lock (
    .lclk, .rst_n (rst_r),
    .en       (det_en),
    .dec_en   (acc_r),
    .dec_late (bb_r),
    .sel_ok   (sel_r),
    .tracking (tracking),
    .code_int (code[17:12]),
    .w_log2, .l_cnt, .lol_clr, .lol_hold (cal_fail),
    .lock, .lol, .fault
  );
endmodule
