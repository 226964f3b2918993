module alom_regs #(
  parameter logic [1:0]  RST_MODE      = 2'd0,
  parameter logic [1:0]  RST_NSEL      = 2'd2,
  parameter logic [3:0]  RST_BAND      = 4'd8,
  parameter logic [5:0]  RST_CODE_INT  = 6'd32,
  parameter logic [11:0] RST_CODE_FRAC = 12'd0,
  parameter logic [3:0]  RST_KI_ACQ    = 4'd5,
  parameter logic [3:0]  RST_KI_TRK    = 4'd3,
  parameter logic [3:0]  RST_KP        = 4'd1,
  parameter logic [2:0]  RST_KI_MAN    = 3'd6,
  parameter logic        RST_CAL_OVR   = 1'b0,
  parameter logic [9:0]  RST_CAL_TGT   = 10'd39,
  parameter logic [3:0]  RST_W_LOG2    = 4'd6,
  parameter logic [3:0]  RST_L_CNT     = 4'd1,
  parameter logic [4:0]  RST_G_BAND    = 5'd9,
  parameter logic [4:0]  RST_G_CODE    = 5'd12,
  parameter logic [2:0]  RST_SETTLE    = 3'd2,
  parameter logic [2:0]  RST_REF_N     = 3'd4,
  parameter logic [2:0]  RST_TRIES     = 3'd3,
  parameter logic [11:0] RST_MON_REF   = 12'd1023
) (
  input  logic        lclk,
  input  logic        rst_n,
  input  logic [4:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  // status from the logic
  input  logic        lock,
  input  logic        lol,
  input  logic        tracking,
  input  logic        running,
  input  logic        relock_pend,
  input  logic [3:0]  seq_state,
  input  logic        cold,
  input  logic [1:0]  srch_phase,
  input  logic [17:0] code_now,
  input  logic [3:0]  band_now,
  input  logic [1:0]  nsel_now,
  input  logic [11:0] mon_val,
  input  logic        mon_dead,
  input  logic        mon_err,
  input  logic        mon_valid,
  input  logic [10:0] tally,
  input  logic        tally_valid,
  input  logic        ev_dead,     // event pulses
  input  logic        ev_err,
  input  logic        ev_imb,
  input  logic        ev_limit,
  input  logic        ev_relock,
  input  logic        ev_fail,
  input  logic        cal_fail,
  input  logic [2:0]  tries_now,
  input  logic        cal_go,      // a loop-gain reading (pulse)
  input  logic [7:0]  cal_dcnt,
  // fields to the logic
  output logic        start,      // one-cycle pulse
  output logic        measure,    // one-cycle pulse
  output logic        nsel_chg,   // one-cycle pulse: a write changed nsel
  output logic [1:0]  mode,
  output logic [1:0]  nsel,
  output logic [3:0]  band,
  output logic [5:0]  code_int,
  output logic [11:0] code_frac,
  output logic [3:0]  ki_acq,
  output logic [3:0]  ki_trk,
  output logic [3:0]  kp,
  output logic [2:0]  ki_man,
  output logic [3:0]  w_log2,
  output logic [3:0]  l_cnt,
  output logic [4:0]  g_band,     // band count gate / 8 (1..31)
  output logic [4:0]  g_code,     // code count gate / 8 (1..31)
  output logic [2:0]  settle,     // settle / 8 (0..7)
  output logic [2:0]  ref_n,      // refinement restarts (0..5)
  output logic [2:0]  retry_max,  // cold attempts before cal_fail (1..7)
  output logic [11:0] mon_ref,    // the monitor's centre
  output logic        lol_clr     // one-cycle pulse
);
  localparam logic [4:0] A_CTRL = 5'h00, A_NSEL = 5'h01, A_BAND = 5'h02, A_CODE_INT = 5'h03,
                         A_CODE_FRAC = 5'h04, A_GAIN = 5'h05, A_LOCKCFG = 5'h06, A_STATUS = 5'h07,
                         A_CODE_NOW = 5'h08, A_SEQ = 5'h09, A_FLAGS = 5'h0A, A_SRCH = 5'h0B,
                         A_MON = 5'h0C, A_TALLY = 5'h0D, A_EVENTS = 5'h0E, A_ID = 5'h0F,
                         A_CAL = 5'h10, A_CALRD = 5'h11, A_MONREF = 5'h12;
  localparam logic [15:0] ID = 16'hA704;


  logic [9:0]  flags;
  logic [5:0]  events;
  logic [5:0]  code_int_now;
  logic [11:0] code_frac_now;
  logic [1:0]  nsel_w;            // the value a write to NSEL leaves
  // loop-gain calibration: the mantissa 1..7 whose product with cal_d is nearest cal_tgt (a tie: the
  // smaller), one candidate a cycle over 7 cycles after cal_go
  logic        cal_ovr, cal_valid, cal_run, cal_better;
  logic [9:0]  cal_tgt;
  logic [7:0]  cal_d;
  logic [2:0]  cal_man, cal_k, cal_best, man_new;
  logic [10:0] cal_p, cal_p_n, cal_e, cal_emin;

  assign code_int_now  = code_now[17:12];
  assign code_frac_now = code_now[11:0];
  assign nsel_w        = (wdata[1:0] == 2'd3) ? 2'd2 : wdata[1:0];
  assign cal_p_n       = cal_p + {3'd0, cal_d};
  assign cal_e         = (cal_p_n > {1'b0, cal_tgt}) ? cal_p_n - {1'b0, cal_tgt} : {1'b0, cal_tgt} - cal_p_n;
  assign cal_better    = cal_e < cal_emin;
  assign man_new       = cal_better ? cal_k : cal_best;

  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) begin
      start     <= 1'b0;
      measure   <= 1'b0;
      nsel_chg  <= 1'b0;
      mode      <= RST_MODE;
      nsel      <= RST_NSEL;
      band      <= RST_BAND;
      code_int  <= RST_CODE_INT;
      code_frac <= RST_CODE_FRAC;
      ki_acq    <= RST_KI_ACQ;
      ki_trk    <= RST_KI_TRK;
      kp        <= RST_KP;
      ki_man    <= RST_KI_MAN;
      cal_ovr   <= RST_CAL_OVR;
      cal_tgt   <= RST_CAL_TGT;
      cal_d     <= 8'd0;
      cal_man   <= 3'd0;
      cal_valid <= 1'b0;
      cal_run   <= 1'b0;
      cal_k     <= 3'd1;
      cal_best  <= 3'd0;
      cal_p     <= 11'd0;
      cal_emin  <= 11'h7FF;
      w_log2    <= RST_W_LOG2;
      l_cnt     <= RST_L_CNT;
      g_band    <= RST_G_BAND;
      g_code    <= RST_G_CODE;
      settle    <= RST_SETTLE;
      ref_n     <= RST_REF_N;
      retry_max <= RST_TRIES;
      mon_ref   <= RST_MON_REF;
      lol_clr   <= 1'b0;
      flags     <= 10'd0;
      events    <= 6'd0;
    end else begin
      start    <= 1'b0;
      measure  <= 1'b0;
      nsel_chg <= 1'b0;
      lol_clr  <= 1'b0;
      events   <= events | {ev_fail, ev_relock, ev_limit, ev_imb, ev_err, ev_dead};
      if (cal_go) begin                               // a loop-gain reading
        cal_d     <= cal_dcnt;
        cal_run   <= (cal_dcnt != 8'd0);
        if (cal_dcnt == 8'd0)                         // a zero difference chooses nothing
          cal_valid <= 1'b1;
        cal_man   <= 3'd0;
        cal_k     <= 3'd1;
        cal_best  <= 3'd0;
        cal_p     <= 11'd0;
        cal_emin  <= 11'h7FF;
      end else if (cal_run) begin
        cal_p <= cal_p_n;
        cal_k <= cal_k + 3'd1;
        if (cal_better) begin
          cal_emin <= cal_e;
          cal_best <= cal_k;
        end
        if (cal_k == 3'd7) begin
          cal_run   <= 1'b0;
          cal_man   <= man_new;
          cal_valid <= 1'b1;
          if (!cal_ovr)
            ki_man <= man_new;                        // a write of GAIN in the same cycle wins
        end
      end
      if (we) begin
        case (addr)
          A_CTRL: begin
            start   <= wdata[0];
            measure <= wdata[3];
            if (wdata[0] || !wdata[3]) begin          // measure alone keeps mode
              if (wdata[2:1] > 2'd2) begin
                mode     <= 2'd0;
                flags[5] <= 1'b1;
              end else begin
                mode <= wdata[2:1];
              end
            end
          end
          A_NSEL: begin
            nsel     <= nsel_w;
            nsel_chg <= (nsel_w != nsel);
            if (wdata[1:0] == 2'd3)
              flags[0] <= 1'b1;
          end
          A_BAND: begin
            if (wdata[4]) begin
              band     <= 4'd15;
              flags[1] <= 1'b1;
            end else begin
              band <= wdata[3:0];
            end
          end
          A_CODE_INT: begin
            if (wdata[6]) begin
              code_int <= 6'd63;
              flags[2] <= 1'b1;
            end else begin
              code_int <= wdata[5:0];
            end
          end
          A_CODE_FRAC: code_frac <= wdata[11:0];
          A_GAIN: begin
            ki_acq  <= wdata[3:0];
            ki_trk  <= wdata[7:4];
            kp      <= wdata[11:8];
            ki_man  <= wdata[14:12];
            cal_ovr <= wdata[15];
          end
          A_CAL: begin
            cal_tgt <= wdata[9:0];
            if (wdata[12:10] == 3'd0) begin
              retry_max <= 3'd1;
              flags[9]  <= 1'b1;
            end else begin
              retry_max <= wdata[12:10];
            end
          end
          A_MONREF: mon_ref <= wdata[11:0];
          A_LOCKCFG: begin
            if (wdata[3:0] < 4'd4) begin
              w_log2   <= 4'd4;
              flags[3] <= 1'b1;
            end else if (wdata[3:0] > 4'd10) begin
              w_log2   <= 4'd10;
              flags[3] <= 1'b1;
            end else begin
              w_log2 <= wdata[3:0];
            end
            if (wdata[7:4] == 4'd0) begin
              l_cnt    <= 4'd1;
              flags[4] <= 1'b1;
            end else begin
              l_cnt <= wdata[7:4];
            end
          end
          A_STATUS: lol_clr <= wdata[1];
          A_FLAGS:  flags   <= flags & ~wdata[9:0];
          A_SRCH: begin
            if (wdata[4:0] == 5'd0) begin
              g_band   <= 5'd1;
              flags[6] <= 1'b1;
            end else begin
              g_band <= wdata[4:0];
            end
            if (wdata[9:5] == 5'd0) begin
              g_code   <= 5'd1;
              flags[7] <= 1'b1;
            end else begin
              g_code <= wdata[9:5];
            end
            settle <= wdata[12:10];
            if (wdata[15:13] > 3'd5) begin
              ref_n    <= 3'd5;
              flags[8] <= 1'b1;
            end else begin
              ref_n <= wdata[15:13];
            end
          end
          A_EVENTS: events <= (events & ~wdata[5:0]) | {ev_fail, ev_relock, ev_limit, ev_imb, ev_err, ev_dead};
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (addr)
      A_CTRL:      rdata = {13'd0, mode, 1'b0};
      A_NSEL:      rdata = {14'd0, nsel};
      A_BAND:      rdata = {12'd0, band};
      A_CODE_INT:  rdata = {10'd0, code_int};
      A_CODE_FRAC: rdata = {4'd0, code_frac};
      A_GAIN:      rdata = {cal_ovr, ki_man, kp, ki_trk, ki_acq};
      A_LOCKCFG:   rdata = {8'd0, l_cnt, w_log2};
      A_STATUS:    rdata = {nsel_now, code_int_now, band_now, running, tracking, lol, lock};
      A_CODE_NOW:  rdata = {4'd0, code_frac_now};
      A_SEQ:       rdata = {4'd0, tries_now, cal_fail, cold, srch_phase, relock_pend, seq_state};
      A_FLAGS:     rdata = {6'd0, flags};
      A_SRCH:      rdata = {ref_n, settle, g_code, g_band};
      A_MON:       rdata = {mon_valid, 1'b0, mon_err, mon_dead, mon_val};
      A_TALLY:     rdata = {tally_valid, 4'd0, tally};
      A_EVENTS:    rdata = {10'd0, events};
      A_ID:        rdata = ID;
      A_CAL:       rdata = {3'd0, retry_max, cal_tgt};
      A_CALRD:     rdata = {cal_valid, 4'd0, cal_man, cal_d};
      A_MONREF:    rdata = {4'd0, mon_ref};
      default:     rdata = 16'd0;
    endcase
  end
endmodule
