`timescale 1ps/1ps
module alom_logic_tb;
  localparam time T = 64'd3200;  // lclk period, ps (312.5 MHz)

  localparam logic [4:0] A_CTRL = 5'h00, A_NSEL = 5'h01, A_BAND = 5'h02, A_CODE_INT = 5'h03,
                         A_CODE_FRAC = 5'h04, A_GAIN = 5'h05, A_LOCKCFG = 5'h06, A_STATUS = 5'h07,
                         A_CODE_NOW = 5'h08, A_SEQ = 5'h09, A_FLAGS = 5'h0A, A_SRCH = 5'h0B,
                         A_MON = 5'h0C, A_TALLY = 5'h0D, A_EVENTS = 5'h0E, A_ID = 5'h0F,
                         A_CAL = 5'h10, A_CALRD = 5'h11, A_MONREF = 5'h12;
  localparam logic [15:0] CAL_RST = 16'h0C27;    // target 39, 3 tries
  localparam logic [15:0] GAIN_RST = 16'h6135;   // ki_acq 5, ki_trk 3, kp 1, ki_man 6, cal_ovr 0
  localparam logic [3:0] S_OFF = 4'd0, S_LOAD = 4'd1, S_HOLD = 4'd2, S_REL = 4'd3, S_IGN = 4'd4,
                         S_RUN = 4'd5, S_SETL = 4'd6, S_PROBE = 4'd7, S_STOP = 4'd8, S_CNT = 4'd9,
                         S_PWAIT = 4'd10, S_FAIL = 4'd11;

  // top and its stimulus
  logic        lclk = 1'b0, rst_n = 1'b0, bb = 1'b0, dv = 1'b0, sel = 1'b1, sel_q = 1'b1, we = 1'b0;
  logic [4:0]  addr = 5'd0;
  logic [15:0] wdata = 16'd0;
  wire  [15:0] rdata;
  wire  [3:0]  band;
  wire  [66:0] int_sel;
  wire  [15:0] up_sel, dn_sel;
  wire  [1:0]  nsel;
  wire         rep_en, osc_en, ld, pd_en, lock, lol;

  alom_logic dut (.*);

  always #(T / 2) lclk = ~lclk;

  int failures = 0;
  int checks   = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // decision stream
  // pat: 0 all early, 1 all late, 2 alternate, 3 nlate late of every 16 (periodic), 4 LFSR,
  // 5 the behavioural line (late when slower than N f_ref; held while pd_en is low)
  int   pat    = 0;
  int   nlate  = 8;
  bit   glitch = 1'b0;     // invert bb after each falling edge (capture must be on the falling edge)
  int   kedge  = 0;        // rising edges of lclk so far
  logic [15:0] lfsr = 16'hACE1;
  int   sel_miss_every = 0;  // sel low at every such reference edge (0: never)
  int   sel_miss_at    = -1; // sel low at this one reference edge

  function automatic bit decide(input int k);
    case (pat)
      0: return 1'b0;
      1: return 1'b1;
      2: return k[0];
      3: return (k % 16) < nlate;
      5: return line_late();
      default: return lfsr[0];
    endcase
  endfunction

  bit dec_hist[64];                           // the decision taken at edge k, at k % 64
  always @(posedge lclk) begin
    kedge++;
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    #50 if (pat != 5 || pd_en) bb = decide(kedge);   // the sampler resolves about 50 ps after the edge
    dec_hist[kedge % 64] = bb;
  end

  always @(negedge lclk) begin
    #100 if (glitch) bb = ~bb;                // a late change that only a rising-edge capture sees
  end

  always @(negedge lclk) begin                // sel for the next rising edge (kedge + 1)
    if (sel_miss_at == kedge + 1)
      sel = 1'b0;
    else if (sel_miss_every != 0 && ((kedge + 1) % sel_miss_every) == 0)
      sel = 1'b0;
    else
      sel = 1'b1;
  end

  localparam time TCQ_SEL = 64'd20;           // the sel flop's clock-to-q, ps
  always @(posedge lclk) sel_q <= #(TCQ_SEL) sel;   // the analog's sel flop

  // behavioural line
  // f = line_s F0 (1 + kc (code - 32)) / (1 + ALPHA band), GHz: a capacitor bank whose load grows
  // linearly with the band code (steps of 8.3 % at the fast end, 3.8 % at the slow end, 3.2 to 7.2 GHz
  // at line_s = 1), and an integral gain of about 10 MHz a code at 5 GHz.
  localparam real F0 = 7.2, ALPHA = 1.25 / 15.0, KC0 = 0.0021;
  real line_s = 1.0;
  real kc = KC0;                              // the calibration's cases change the gain a code

  function automatic real f_line(input int b, input real c);
    return line_s * F0 * (1.0 + kc * (c - 32.0)) / (1.0 + ALPHA * real'(b));
  endfunction
  function automatic real f_tgt(input int ns);
    return (14.0 + real'(ns)) * 0.3125;
  endfunction
  function automatic real code_r(input logic [17:0] c);
    return real'(c) / 4096.0;
  endfunction
  function automatic real line_err(input int b, input logic [17:0] c, input int ns);
    return f_line(b, code_r(c)) / f_tgt(ns) - 1.0;
  endfunction
  function automatic bit line_late();
    return line_err(int'(band), dut.code, int'(nsel)) < 0.0;
  endfunction
  function automatic real absr(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // dv of the top: 0 none (dv low), 1 the line (N / f while the ring runs), 2 a fixed period dv_per
  // while the ring runs, 3 dead (no edges)
  int  dv_src = 0;
  real dv_per = 3200.0;
  real dv_t   = 0.0;
  function automatic real dv_period();
    if (!osc_en) return 0.0;
    case (dv_src)
      1: return 1000.0 * (14.0 + real'(nsel)) / f_line(int'(band), code_r(dut.code));
      2: return dv_per;
      default: return 0.0;
    endcase
  endfunction
  initial begin
    real    p;
    longint d;
    forever begin
      p = dv_period();
      if (p <= 0.0) begin
        #20;
        dv_t = real'($time);
      end else begin
        dv_t = dv_t + p;
        d = longint'(dv_t) - longint'($time);
        if (d < 1) begin
          d = 1;
          dv_t = real'($time) + 1.0;
        end
        #(d);
        dv = 1'b1;
        #(longint'(p / 2.0));
        dv = 1'b0;
      end
    end
  end

  // the dv counter alone
  // a second alom_monitor with its own dv (dv_u), for the handover at many phases and frequencies.
  logic        dv_u = 1'b0, u2_sgo = 1'b0, u2_mgo = 1'b0;
  logic [10:0] u2_len = 11'd72;
  logic [11:0] u2_ref = 12'd1023;
  wire         u2_done, u2_dead, u2_gate, u2_mdead, u2_merr, u2_evdead, u2_everr;
  wire  [11:0] u2_val, u2_mval;
  alom_monitor u_mon2 (
    .lclk, .rst_n, .dv (dv_u), .rst_dv_n (rst_n), .mon_ref (u2_ref), .s_go (u2_sgo), .s_len (u2_len), .m_go (u2_mgo),
    .busy (), .gate (u2_gate), .done (u2_done), .done_mon (), .val (u2_val), .dead (u2_dead),
    .mon_val (u2_mval), .mon_dead (u2_mdead), .mon_err (u2_merr), .mon_valid (),
    .ev_dead (u2_evdead), .ev_err (u2_everr),
    .lock (1'b0), .dec_en (1'b0), .dec_late (1'b0), .tally (), .tally_valid (), .ev_imb ()
  );
  bit  dvu_on = 1'b0;
  real dvu_per = 3200.0, dvu_t = 0.0;
  int  ref2 = 0;                              // the bench's count: dv_u edges that found the gate high
  always @(posedge dv_u) if (u2_gate) ref2++;
  initial begin
    longint d;
    forever begin
      if (!dvu_on) begin
        #20;
      end else begin
        dvu_t = dvu_t + dvu_per;
        d = longint'(dvu_t) - longint'($time);
        if (d < 1) begin
          d = 1;
          dvu_t = real'($time) + 1.0;
        end
        #(d);
        dv_u = 1'b1;
        #(longint'(dvu_per / 2.0));
        dv_u = 1'b0;
      end
    end
  end

  // event records
  time ld_rise_t = 0, ld_fall_t = 0, osc_rise_t = 0, osc_fall_t = 0, lock_rise_t = 0, lol_rise_t = 0;
  logic osc_rise_lclk = 1'b1, osc_fall_lclk = 1'b1;
  int   osc_rises = 0, osc_falls = 0, osc_bad_edge = 0;

  always @(posedge ld)  ld_rise_t = $time;
  always @(negedge ld)  ld_fall_t = $time;
  always @(posedge lock) lock_rise_t = $time;
  always @(posedge lol)  lol_rise_t = $time;
  always @(posedge osc_en) begin
    osc_rise_t = $time;
    osc_rise_lclk = lclk;
    osc_rises++;
    if (($time % T) != 0) osc_bad_edge++;     // falling edges are at multiples of T
  end
  always @(negedge osc_en) begin
    osc_fall_t = $time;
    osc_fall_lclk = lclk;
    osc_falls++;
    if (($time % T) != 0) osc_bad_edge++;
  end

  // every aligned entry
  // each ld pulse of the top: the ring held when ld rises, ld one period, osc_en rising T/2 after ld
  // falls (lclk low); a first accepted decision only at P0 + 6 T (P6).
  int  n_entries = 0, bad_entry = 0, n_decok = 0, bad_decok = 0;
  time p0_last = 0;
  bit  entry_pend = 1'b0;
  always @(posedge ld) if (osc_en) bad_entry++;
  int  k_p0 = 0;                              // kedge at the last ld fall (P0)
  always @(negedge ld) begin
    k_p0 = kedge;
    n_entries++;
    if ($time - ld_rise_t != T) bad_entry++;
    p0_last = $time;
    entry_pend = 1'b1;
  end
  always @(negedge lclk) begin
    #10;
    if (entry_pend && $time - 10 == p0_last + T / 2) begin
      entry_pend = 1'b0;
      if (!osc_en || osc_rise_t != p0_last + T / 2) bad_entry++;
    end
  end
  always @(posedge dut.dec_ok) begin
    n_decok++;
    if ($time != p0_last + 6 * T) bad_decok++;
  end

  // code changes of the integral filter after a load
  bit   rec = 1'b0;
  time  code_t[$];
  logic [17:0] code_v[$];
  always @(dut.code) if (rec) begin
    code_t.push_back($time);
    code_v.push_back(dut.code);
  end

  // every-cycle select checks
  int   n_sel_cyc = 0, bad_onehot = 0, bad_tap = 0, bad_kp = 0;
  int   exp_tap = 33;
  logic [3:0] exp_kp = 4'd0;

  function automatic int tap_of(input logic [66:0] v);
    for (int i = 0; i < 67; i++) if (v[i]) return i;
    return -1;
  endfunction

  always @(negedge lclk) begin                // registered values, stable mid-cycle
    exp_tap = int'(dut.code[17:12]) + 1 + int'(dut.m);
    exp_kp  = dut.kp;
  end
  always @(posedge lclk) begin
    #10;
    if (rst_n) begin
      n_sel_cyc++;
      if (!$onehot(int_sel) || !$onehot(up_sel) || !$onehot(dn_sel)) bad_onehot++;
      if (tap_of(int_sel) != exp_tap) bad_tap++;
      if (up_sel != (16'd1 << exp_kp) || dn_sel != (16'd1 << exp_kp)) bad_kp++;
    end
  end

  // register access
  task automatic wr(input logic [4:0] a, input logic [15:0] d);
    @(negedge lclk);
    addr = a; wdata = d; we = 1'b1;
    @(negedge lclk);
    we = 1'b0;
  endtask

  task automatic rd(input logic [4:0] a, output logic [15:0] d);
    @(negedge lclk);
    addr = a;
    #10 d = rdata;
  endtask

  task automatic rd_check(input logic [4:0] a, input logic [15:0] exp, input string what);
    logic [15:0] d;
    rd(a, d);
    check(d === exp, $sformatf("%s: read 0x%h at 0x%h, expected 0x%h", what, d, a, exp));
  endtask

  task automatic at_time(input time t);
    /* verilator lint_off ZERODLY */
    if (t > $time) #(t - $time);
    /* verilator lint_on ZERODLY */
  endtask

  task automatic edges(input int n);
    repeat (n) @(posedge lclk);
  endtask

  // wait until 100 ps after rising edge P0 + n
  task automatic after_edge(input time p0, input int n);
    time t;
    t = p0 + n * T + 100;
    /* verilator lint_off ZERODLY */
    if (t > $time) #(t - $time);
    /* verilator lint_on ZERODLY */
  endtask

  // stop the loop (mode off), program the warm-start registers, clear lol and write start (mode
  // warm); returns at the start write. The mantissa is wman (1: steps of 2^ki_acq and 2^ki_trk).
  int wman = 1;
  task automatic warm_start(input int b, input int ci, input int cf, input int kia, input int kit,
                            input int kpv, input int ns, input int wl, input int lc);
    wr(A_CTRL, 16'h0001);
    wr(A_BAND, 16'(b));
    wr(A_CODE_INT, 16'(ci));
    wr(A_CODE_FRAC, 16'(cf));
    wr(A_GAIN, 16'(kia | (kit << 4) | (kpv << 8) | (wman << 12)));
    wr(A_NSEL, 16'(ns));
    wr(A_LOCKCFG, 16'(wl | (lc << 4)));
    wr(A_STATUS, 16'h0002);                   // clear lol
    check(dut.code == {6'(ci), 12'(cf)}, "off: the code follows the code registers");
    rec = 1'b0;
    code_t.delete();
    code_v.delete();
    rec = 1'b1;
    code_t.push_back($time);                  // event 0: the code in effect at the start
    code_v.push_back(dut.code);
    wr(A_CTRL, 16'h0003);                     // start, mode warm
  endtask

  // wait (bounded) for ld to fall after a start; returns the time of P0, the rising edge it fell on.
  task automatic wait_entry(output time p0);
    int i;
    for (i = 0; i < 20 && !ld; i++) begin
      @(posedge lclk);
      #1;
    end
    for (i = 0; i < 20 && ld; i++) begin
      @(posedge lclk);
      #1;
    end
    #1 p0 = ld_fall_t;
  endtask

  // warm start out of reset
  // a second top, RST_MODE 1, reset as tb/alom_cosim.sv resets it
  localparam int W_BAND = 5, W_CODE_INT = 20, W_CODE_FRAC = 2048, W_KI_ACQ = 8, W_KI_TRK = 2, W_KP = 3,
                 W_KI_MAN = 3,
                 W_NSEL = 1, W_W_LOG2 = 4, W_L_CNT = 2;
  logic        rst_w = 1'b1;
  logic [4:0]  addr_w = 5'd0;
  wire  [15:0] rdata_w;
  wire  [3:0]  band_w;
  wire  [66:0] int_sel_w;
  wire  [15:0] up_sel_w, dn_sel_w;
  wire  [1:0]  nsel_w;
  wire         rep_en_w, osc_en_w, ld_w, pd_en_w, lock_w, lol_w;
  alom_logic #(
    .RST_MODE (1), .RST_NSEL (W_NSEL), .RST_BAND (W_BAND), .RST_CODE_INT (W_CODE_INT),
    .RST_CODE_FRAC (W_CODE_FRAC), .RST_KI_ACQ (W_KI_ACQ), .RST_KI_TRK (W_KI_TRK), .RST_KP (W_KP),
    .RST_KI_MAN (W_KI_MAN),
    .RST_W_LOG2 (W_W_LOG2), .RST_L_CNT (W_L_CNT)
  ) dut_w (
    .lclk, .rst_n (rst_w), .bb, .dv, .sel_q, .addr (addr_w), .wdata (16'd0), .we (1'b0), .rdata (rdata_w),
    .band (band_w), .int_sel (int_sel_w), .up_sel (up_sel_w), .dn_sel (dn_sel_w), .nsel (nsel_w),
    .rep_en (rep_en_w), .osc_en (osc_en_w), .ld (ld_w), .pd_en (pd_en_w), .lock (lock_w), .lol (lol_w)
  );
  initial begin
    #1 rst_w = 1'b0;
    #1 rst_w = 1'b1;
  end

  // edge k (from time 0, the first is 1) is at (k - 1/2) T
  function automatic time edge_t(input int k);
    return T * k - T / 2;
  endfunction

  time  w_ld_fall_t = 0, w_osc_rise_t = 0, w_decok_t = 0, w_code_t = 0;
  logic w_osc_rise_lclk = 1'b1;
  logic [17:0] w_code_first = 18'd0;
  bit   w_at_edge1 = 1'b0;
  always @(negedge ld_w) if (w_ld_fall_t == 0) w_ld_fall_t = $time;
  always @(posedge osc_en_w) if (w_osc_rise_t == 0) begin
    w_osc_rise_t = $time;
    w_osc_rise_lclk = lclk;
  end
  always @(posedge dut_w.dec_ok) if (w_decok_t == 0) w_decok_t = $time;
  always @(dut_w.code) if (w_code_t == 0 && $time > edge_t(1)) begin
    w_code_t = $time;
    w_code_first = dut_w.code;
  end
  initial begin                               // the outputs just after the reset edge
    #(T / 2 + 10);                            // edge 1 is at T/2
    w_at_edge1 = ld_w && !osc_en_w && rep_en_w && pd_en_w && !lock_w && !lol_w &&
                 band_w == 4'(W_BAND) && nsel_w == 2'(W_NSEL) && int_sel_w == 67'd1 << (W_CODE_INT + 1) &&
                 up_sel_w == 16'd1 << W_KP && dn_sel_w == 16'd1 << W_KP &&
                 dut_w.code == {6'(W_CODE_INT), 12'(W_CODE_FRAC)};
  end

  // unit instances
  // a register block alone, for the calibration's choice at every count difference
  logic        r_we = 1'b0, r_go = 1'b0;
  logic [4:0]  r_addr = A_CALRD;
  logic [15:0] r_wdata = 16'd0;
  logic [7:0]  r_dcnt = 8'd0;
  wire  [15:0] r_rdata;
  wire  [2:0]  r_man;
  alom_regs u_regs2 (
    .lclk, .rst_n, .addr (r_addr), .wdata (r_wdata), .we (r_we), .rdata (r_rdata),
    .lock (1'b0), .lol (1'b0), .tracking (1'b0), .running (1'b0), .relock_pend (1'b0), .seq_state (4'd0),
    .cold (1'b0), .srch_phase (2'd0), .code_now (18'd0), .band_now (4'd0), .nsel_now (2'd0),
    .mon_val (12'd0), .mon_dead (1'b0), .mon_err (1'b0), .mon_valid (1'b0), .tally (11'd0),
    .tally_valid (1'b0), .ev_dead (1'b0), .ev_err (1'b0), .ev_imb (1'b0), .ev_limit (1'b0),
    .ev_relock (1'b0), .ev_fail (1'b0), .cal_fail (1'b0), .tries_now (3'd0), .cal_go (r_go), .cal_dcnt (r_dcnt),
    .start (), .measure (), .nsel_chg (), .mode (), .nsel (), .band (), .code_int (), .code_frac (),
    .ki_acq (), .ki_trk (), .kp (), .ki_man (r_man), .w_log2 (), .l_cnt (), .g_band (), .g_code (),
    .settle (), .ref_n (), .retry_max (), .mon_ref (), .lol_clr ()
  );
  logic [11:0]       u_frac = 12'd0;
  logic signed [2:0] u_m;
  alom_mash11 u_mash (.lclk, .rst_n, .frac (u_frac), .m (u_m));

  logic        d_load = 1'b0, d_hold = 1'b0, d_en = 1'b0, d_late = 1'b0;
  logic [17:0] d_lcode = 18'd0;
  logic [3:0]  d_kia = 4'd0, d_kit = 4'd0;
  logic [2:0]  d_man = 3'd1;
  wire  [17:0] d_code;
  wire         d_trk;
  alom_dlf u_dlf (.lclk, .rst_n, .load (d_load), .load_code (d_lcode), .hold (d_hold),
                  .dec_en (d_en), .dec_late (d_late), .ki_man (d_man), .ki_acq (d_kia), .ki_trk (d_kit),
                  .code (d_code), .tracking (d_trk));

  logic [5:0]        x_c = 6'd0;
  logic signed [2:0] x_m = 3'sd0;
  logic [3:0]        x_kp = 4'd0;
  wire  [66:0]       x_int;
  wire  [15:0]       x_up, x_dn;
  alom_decode u_dec (.lclk, .rst_n, .c (x_c), .m (x_m), .kp (x_kp),
                     .int_sel (x_int), .up_sel (x_up), .dn_sel (x_dn));

  // one filter cycle: apply inputs after a falling edge, look after the next rising edge
  task automatic dlf_cycle(input bit load, input logic [17:0] lc, input bit hold, input bit en,
                           input bit late);
    @(negedge lclk);
    d_load = load; d_lcode = lc; d_hold = hold; d_en = en; d_late = late;
    @(negedge lclk);
    d_load = 1'b0; d_en = 1'b0;
  endtask

  // tests
  task automatic test_regs();
    logic [15:0] d;
    rd_check(A_ID, 16'hA704, "ID");
    rd_check(A_CTRL, 16'h0000, "CTRL reset");
    rd_check(A_NSEL, 16'h0002, "NSEL reset");
    rd_check(A_BAND, 16'h0008, "BAND reset");
    rd_check(A_CODE_INT, 16'h0020, "CODE_INT reset");
    rd_check(A_CODE_FRAC, 16'h0000, "CODE_FRAC reset");
    rd_check(A_GAIN, GAIN_RST, "GAIN reset");
    rd_check(A_CAL, CAL_RST, "CAL reset (target 39, 3 tries)");
    rd_check(A_MONREF, 16'd1023, "MONREF reset (1023)");
    rd_check(A_CALRD, 16'h0000, "CALRD reset");
    rd_check(A_LOCKCFG, 16'h0016, "LOCKCFG reset (W 64, L 1)");
    rd_check(A_STATUS, 16'hA080, "STATUS reset");
    rd_check(A_SEQ, 16'h0000, "SEQ reset");
    rd_check(A_FLAGS, 16'h0000, "FLAGS reset");
    rd_check(A_SRCH, 16'h8989, "SRCH reset (address 0xB, unmapped before the searches)");
    check(!osc_en && !rep_en && !ld && !pd_en && !lock && !lol, "outputs off after reset");

    wr(A_NSEL, 16'h0000); rd_check(A_NSEL, 16'h0000, "NSEL 0");
    wr(A_NSEL, 16'h0001); rd_check(A_NSEL, 16'h0001, "NSEL 1");
    wr(A_NSEL, 16'h0003); rd_check(A_NSEL, 16'h0002, "NSEL 3 clamped to 2");
    rd_check(A_FLAGS, 16'h0001, "flag nsel");
    wr(A_BAND, 16'h000D); rd_check(A_BAND, 16'h000D, "BAND 13");
    wr(A_BAND, 16'h0014); rd_check(A_BAND, 16'h000F, "BAND 20 clamped to 15");
    rd_check(A_FLAGS, 16'h0003, "flag band");
    wr(A_CODE_INT, 16'h002D); rd_check(A_CODE_INT, 16'h002D, "CODE_INT 45");
    wr(A_CODE_INT, 16'h0064); rd_check(A_CODE_INT, 16'h003F, "CODE_INT 100 clamped to 63");
    wr(A_CODE_FRAC, 16'hFABC); rd_check(A_CODE_FRAC, 16'h0ABC, "CODE_FRAC 12 bits");
    wr(A_GAIN, 16'h0FED); rd_check(A_GAIN, 16'h0FED, "GAIN");
    wr(A_LOCKCFG, 16'h0035); rd_check(A_LOCKCFG, 16'h0035, "LOCKCFG W 32 L 3");
    rd_check(A_FLAGS, 16'h0007, "flag code_int");
    wr(A_LOCKCFG, 16'h0002); rd_check(A_LOCKCFG, 16'h0014, "LOCKCFG w 2 -> 4, L 0 -> 1");
    rd_check(A_FLAGS, 16'h001F, "flags w_log2, l_cnt");
    wr(A_LOCKCFG, 16'h00FC); rd_check(A_LOCKCFG, 16'h00FA, "LOCKCFG w 12 -> 10, L 15");
    wr(A_CTRL, 16'h0006); rd_check(A_CTRL, 16'h0000, "CTRL mode 3 -> off");
    rd_check(A_FLAGS, 16'h003F, "flag mode");
    wr(A_FLAGS, 16'h0005); rd_check(A_FLAGS, 16'h003A, "FLAGS W1C part");
    wr(A_FLAGS, 16'h003F); rd_check(A_FLAGS, 16'h0000, "FLAGS W1C all");
    wr(A_CTRL, 16'h0002); rd_check(A_CTRL, 16'h0002, "CTRL mode warm without start");
    edges(3);
    rd_check(A_SEQ, 16'h0000, "no start without the start bit");
    check(!osc_en && !rep_en && !ld, "still off without start");
    wr(A_ID, 16'h1234); rd_check(A_ID, 16'hA704, "ID read-only");
    wr(A_GAIN, 16'hDFED); rd_check(A_GAIN, 16'hDFED, "GAIN with ki_man 5, cal_ovr");
    wr(A_CAL, 16'hFFFF); rd_check(A_CAL, 16'h1FFF, "CAL target 10 bits, 7 tries");
    wr(A_CAL, 16'h0025); rd_check(A_CAL, 16'h0425, "CAL 0 tries -> 1");
    rd_check(A_FLAGS, 16'h0200, "flag tries");
    wr(A_FLAGS, 16'h0200); rd_check(A_FLAGS, 16'h0000, "FLAGS W1C of the tries flag");
    wr(A_CALRD, 16'hFFFF); rd_check(A_CALRD, 16'h0000, "CALRD read-only");
    wr(A_MONREF, 16'hFABC); rd_check(A_MONREF, 16'h0ABC, "MONREF 12 bits");
    wr(5'h13, 16'hFFFF); rd_check(5'h13, 16'h0000, "address 0x13 unmapped");
    wr(A_CAL, CAL_RST);
    wr(A_MONREF, 16'd1023);
    // the band and N fields reach the outputs only at a start
    check(band == 4'd8 && nsel == 2'd2, "band and nsel held until a start");
  endtask

  task automatic test_mash();
    int fr[$] = '{0, 1, 2, 3, 7, 100, 1024, 2047, 2048, 2049, 3000, 4094, 4095};
    logic [15:0] r = 16'h1D2B;
    int seq[4096];
    for (int i = 0; i < 8; i++) begin         // fixed-seed extra fractions
      r = {r[14:0], r[15] ^ r[13] ^ r[12] ^ r[10]};
      fr.push_back(int'(r[11:0]));
    end
    foreach (fr[j]) begin
      int sum = 0, lo = 9, hi = -9, x, short_p = 0;
      @(negedge lclk);
      u_frac = 12'(fr[j]);
      repeat (3) @(negedge lclk);
      for (int i = 0; i < 4096; i++) begin
        @(negedge lclk);
        seq[i] = int'(u_m);
        sum += seq[i];
        if (seq[i] < lo) lo = seq[i];
        if (seq[i] > hi) hi = seq[i];
      end
      x = fr[j] | 1;
      check(sum >= x - 1 && sum <= x + 1,
            $sformatf("MASH frac %0d: sum over 4096 cycles %0d, expected %0d +- 1", fr[j], sum, x));
      check(lo >= -1 && hi <= 2, $sformatf("MASH frac %0d: range %0d..%0d", fr[j], lo, hi));
      for (int p = 1; p < 64 && short_p == 0; p++) begin
        bit same = 1'b1;
        for (int i = 0; i + p < 4096 && same; i++) if (seq[i] != seq[i + p]) same = 1'b0;
        if (same) short_p = p;
      end
      check(short_p == 0, $sformatf("MASH frac %0d: short cycle of period %0d", fr[j], short_p));
      // second-order shaping: e = 4096 y - x = -(1 - z^-1)^2 acc2, so the double sum of e (its single
      // sum's mean removed) stays within a few 4096; a first-order modulator's grows to ~1e6
      begin
        longint s1[4096];
        longint acc = 0, mean1 = 0, s2 = 0, s2max = 0;
        for (int i = 0; i < 4096; i++) begin
          acc += longint'(4096 * seq[i]) - longint'(x);
          s1[i] = acc;
          mean1 += acc;
        end
        for (int i = 0; i < 4096; i++) begin
          s2 += 4096 * s1[i] - mean1;           // scaled by 4096 to stay in integers
          if (s2 > s2max) s2max = s2;
          if (-s2 > s2max) s2max = -s2;
        end
        check(s2max <= longint'(3) * 4096 * 4096,
              $sformatf("MASH frac %0d: double sum of the error reached %0d x 4096, expected <= 3 x 4096 (second order)",
                        fr[j], s2max / (longint'(4096) * 4096)));
      end
    end
  endtask

  task automatic test_decode();
    int bad1 = 0, badt = 0, badk = 0;
    for (int c = 0; c < 64; c++) begin
      for (int m = -1; m <= 2; m++) begin
        @(negedge lclk);
        x_c = 6'(c); x_m = 3'(m); x_kp = 4'((c + m + 1) % 16);
        @(negedge lclk);
        if (!$onehot(x_int)) bad1++;
        if (!x_int[c + 1 + m]) badt++;
        if (x_up != (16'd1 << x_kp) || x_dn != (16'd1 << x_kp)) badk++;
      end
    end
    check(bad1 == 0, $sformatf("decode: %0d of 256 int_sel not one-hot", bad1));
    check(badt == 0, $sformatf("decode: %0d of 256 taps not c + 1 + m", badt));
    check(badk == 0, $sformatf("decode: %0d up/dn selects not at kp", badk));
  endtask

  task automatic test_dlf();
    logic [17:0] mid = 18'd32 << 12, c0, st, up_x, dn_x;
    int bad_up = 0, bad_dn = 0, n_late;
    int wl[4] = '{16, 5, 11, 10};
    bit trk_w[4];
    d_man = 3'd1;
    // load, hold, no decision
    dlf_cycle(1, 18'h2A5A5, 0, 0, 0);
    check(d_code == 18'h2A5A5 && !d_trk, "dlf: load");
    dlf_cycle(0, 0, 1, 1, 1);
    check(d_code == 18'h2A5A5, "dlf: hold freezes the code");
    dlf_cycle(0, 0, 0, 0, 1);
    check(d_code == 18'h2A5A5, "dlf: no decision, no step");
    // step sizes: ki_man x 2^e for every mantissa (0 holds) and exponent, saturating
    for (int man = 0; man < 8; man++) begin
      for (int e = 0; e < 16; e++) begin
        d_man = 3'(man); d_kia = 4'(e); d_kit = 4'(e);
        st = 18'(man) << e;
        up_x = (int'(mid) + int'(st) > 18'h3FFFF) ? 18'h3FFFF : mid + st;
        dn_x = (st > mid) ? 18'd0 : mid - st;
        dlf_cycle(1, mid, 0, 0, 0);
        dlf_cycle(0, 0, 0, 1, 1);
        if (d_code != up_x) bad_up++;
        dlf_cycle(1, mid, 0, 0, 0);
        dlf_cycle(0, 0, 0, 1, 0);
        if (d_code != dn_x) bad_dn++;
      end
    end
    check(bad_up == 0 && bad_dn == 0,
          $sformatf("dlf: steps ki_man x 2^e, 8 mantissas x 16 exponents: %0d late, %0d early steps wrong", bad_up, bad_dn));
    // saturation
    d_man = 3'd1; d_kia = 4'd4; d_kit = 4'd4;
    dlf_cycle(1, 18'h3FFFD, 0, 0, 0);
    dlf_cycle(0, 0, 0, 1, 1);
    check(d_code == 18'h3FFFF, "dlf: saturates at 63 + 4095/4096");
    dlf_cycle(0, 0, 0, 1, 1);
    check(d_code == 18'h3FFFF, "dlf: stays at the top");
    dlf_cycle(1, 18'd5, 0, 0, 0);
    dlf_cycle(0, 0, 0, 1, 0);
    check(d_code == 18'd0, "dlf: saturates at 0");
    dlf_cycle(0, 0, 0, 1, 0);
    check(d_code == 18'd0, "dlf: stays at 0");
    d_man = 3'd7; d_kia = 4'd15; d_kit = 4'd15;
    dlf_cycle(1, 18'h3C000, 0, 0, 0);
    dlf_cycle(0, 0, 0, 1, 1);
    check(d_code == 18'h3FFFF, "dlf: largest step saturates");
    // gear: acquire with 2^9 through a reversal; the first window of 16 with 6..10 late shifts it
    d_man = 3'd1; d_kia = 4'd9; d_kit = 4'd3;
    c0 = mid;
    dlf_cycle(1, c0, 0, 0, 0);
    dlf_cycle(0, 0, 0, 1, 1); dlf_cycle(0, 0, 0, 1, 1); dlf_cycle(0, 0, 0, 1, 1);
    check(d_code == c0 + 18'd1536 && !d_trk, "dlf gear: three late steps of 2^9 in acquisition");
    dlf_cycle(0, 0, 1, 1, 0);
    check(d_code == c0 + 18'd1536 && !d_trk, "dlf gear: hold keeps the gear");
    dlf_cycle(0, 0, 0, 1, 0);
    check(d_code == c0 + 18'd1024 && !d_trk, "dlf gear: a reversal steps 2^9 and keeps acquiring");
    for (int i = 0; i < 11; i++) dlf_cycle(0, 0, 0, 1, i[0]);   // 5 late more: 8 of 15
    check(d_code == c0 + 18'd512 && !d_trk, "dlf gear: no shift inside the window");
    dlf_cycle(0, 0, 0, 1, 1);                                    // the 16th, 9 late: balanced
    check(d_code == c0 + 18'd1024 && d_trk, "dlf gear: the balanced window's last decision steps 2^9, then the gear shifts");
    dlf_cycle(0, 0, 0, 1, 0);
    dlf_cycle(0, 0, 0, 1, 0);
    dlf_cycle(0, 0, 0, 1, 1);
    check(d_code == c0 + 18'd1016 && d_trk, "dlf gear: tracking steps 2^3 both ways");
    dlf_cycle(1, c0, 0, 0, 0);
    check(!d_trk, "dlf gear: a load restarts acquisition");
    dlf_cycle(0, 0, 0, 1, 0);
    check(d_code == c0 - 18'd512, "dlf gear: acquisition step after a load");
    // windows of 16 late (one-sided), 5, 11 (outside 6..10), then 10 (the band's edge): the shift only after the fourth
    dlf_cycle(1, c0, 0, 0, 0);
    foreach (wl[j]) begin
      for (int i = 0; i < 16; i++) dlf_cycle(0, 0, 0, 1, i < wl[j]);
      trk_w[j] = d_trk;
    end
    check(!trk_w[0] && !trk_w[1] && !trk_w[2] && trk_w[3],
          $sformatf("dlf gear: windows of 16, 5, 11, 10 late of 16 shift after the fourth only (%0b %0b %0b %0b)",
                    trk_w[0], trk_w[1], trk_w[2], trk_w[3]));
    dlf_cycle(1, c0, 0, 0, 0);
    for (int i = 0; i < 16; i++) dlf_cycle(0, 0, 0, 1, i < 6);
    n_late = 6;
    check(d_trk, $sformatf("dlf gear: a first window of %0d late of 16 shifts (the band's lower edge)", n_late));
  endtask

  // aligned entry: ld, osc_en on a falling edge, the ignored decisions, the gear, the capture
  task automatic test_entry();
    time p0, t_trk;
    int  n_up;
    bit  steps_ok;
    pat = 1; glitch = 1'b1;
    warm_start(5, 20, 2048, 8, 2, 3, 1, 4, 2);
    for (int i = 0; i < 20 && !ld; i++) begin
      @(posedge lclk);
      #1;                                     // ld (one period) is updated at this edge
    end
    check(ld && !osc_en && rep_en && pd_en, "entry: ld high with the ring held, rep_en and pd_en on");
    check(dut.code == {6'd20, 12'd2048}, "entry: warm-start code loaded");
    check(band == 4'd5 && nsel == 2'd1, "entry: band and nsel from the registers");
    wait_entry(p0);
    check(p0 - ld_rise_t == T, $sformatf("entry: ld high for %0t ps, expected 1 period", p0 - ld_rise_t));
    check(((p0 - T / 2) % T) == 0, "entry: ld falls on a rising lclk edge");
    edges(2);
    check(osc_rise_t - p0 == T / 2, $sformatf("entry: osc_en rose %0t ps after ld fell, expected T/2", osc_rise_t - p0));
    check(osc_rise_lclk == 1'b0, "entry: lclk low when osc_en rose (a falling edge)");
    check(up_sel == 16'd1 << 3 && dn_sel == 16'd1 << 3, "entry: kp selects");
    edges(12);
    // code_v[0] is the code at the start; the first accepted decision (edge P6) moves it at P7
    check(code_v.size() >= 3, "entry: the code moved");
    if (code_v.size() >= 3) begin
      check(code_v[0] == {6'd20, 12'd2048}, "entry: the code at the start is the warm-start code");
      check(code_t[1] == p0 + 7 * T, $sformatf("entry: first step at P0 + %0d T, expected P0 + 7 T (decisions at P1..P5 ignored)",
                                                 (code_t[1] - p0) / T));
      check(code_v[1] == code_v[0] + 18'd256, "entry: first step 2^ki_acq up (bb captured on the falling edge)");
      check(code_t[2] == code_t[1] + T && code_v[2] == code_v[1] + 18'd256, "entry: acquisition steps every decision");
    end
    // gear: P6..P17 late, P18..P21 early (12 of 16: a reversal, no balance), then alternating:
    // the window P22..P37 is balanced and the gear shifts as the filter takes P37, at P38
    after_edge(p0, 17);
    pat = 0;
    after_edge(p0, 21);
    pat = 2;
    t_trk = 0;
    for (int i = 0; i < 40 && t_trk == 0; i++) begin
      @(posedge lclk);
      #1 if (dut.tracking) t_trk = $time - 1;
    end
    n_up = -1;
    for (int i = 1; i < code_v.size() && n_up < 0; i++) if (code_v[i] < code_v[i - 1]) n_up = i;
    steps_ok = n_up > 2;
    for (int i = 1; i < code_v.size(); i++)
      if (code_t[i] <= p0 + 38 * T && code_v[i] != code_v[i - 1] + 18'd256 && code_v[i] != code_v[i - 1] - 18'd256)
        steps_ok = 1'b0;
    check(steps_ok && code_t[n_up] == p0 + 19 * T, $sformatf("entry: every decision to P37 stepped 2^8, the first reversal (P18, at P0 + %0d T) among them",
                                                             (code_t[n_up] - p0) / T));
    check(t_trk == p0 + 38 * T, $sformatf("entry: the gear shifted at P0 + %0d T, expected P0 + 38 T (the first balanced window, not the reversal)",
                                          (t_trk - p0) / T));
    edges(4);
    steps_ok = 1'b1;
    for (int i = 1; i < code_v.size(); i++)
      if (code_t[i] > p0 + 38 * T && code_v[i] != code_v[i - 1] + 18'd4 && code_v[i] != code_v[i - 1] - 18'd4)
        steps_ok = 1'b0;
    check(steps_ok && dut.tracking, "entry: after the shift every step is 2^ki_trk");
    glitch = 1'b0;
  endtask

  // latency: the decision taken at P6 moves the code at P7 and int_sel at P8 (tap c + 1 + m of the
  // code and the MASH output just before P8), so the ring acts on the periods P9 samples: d = 3
  task automatic test_latency();
    time p0;
    int  c0 = 20, ci7, ci8, m7, m8, tap7, tap8;
    pat = 1;
    warm_start(5, c0, 0, 12, 12, 0, 2, 4, 2);     // steps of one code
    wait_entry(p0);
    at_time(p0 + 6 * T + T / 2 + 10);
    ci7 = int'(dut.code[17:12]); m7 = int'(dut.m);
    at_time(p0 + 7 * T + 10);
    tap7 = tap_of(int_sel);
    at_time(p0 + 7 * T + T / 2 + 10);
    ci8 = int'(dut.code[17:12]); m8 = int'(dut.m);
    at_time(p0 + 8 * T + 10);
    tap8 = tap_of(int_sel);
    check(ci7 == c0 && tap7 == c0 + 1 + m7 && ci8 == c0 + 1 && tap8 == c0 + 2 + m8,
          $sformatf("latency: decision P6 in the code at P7 (%0d, %0d before), in int_sel at P8 (taps %0d, %0d; m %0d, %0d)",
                    ci8, ci7, tap7, tap8, m7, m8));
  endtask

  task automatic test_lock();
    time p0;
    logic [15:0] d;
    int lock_drops = 0;
    // balanced stream: lock after L = 2 windows of 16
    pat = 2; sel_miss_every = 0; sel_miss_at = -1;
    warm_start(5, 20, 0, 8, 2, 0, 2, 4, 2);
    wait_entry(p0);
    after_edge(p0, 38);
    check(!lock, "lock: not before two windows");
    after_edge(p0, 41);
    check(lock && lock_rise_t == p0 + 39 * T,
          $sformatf("lock: rose at P0 + %0d T, expected P0 + 39 T (decisions P6..P37)", (lock_rise_t - p0) / T));
    for (int i = 0; i < 16 * 10; i++) begin
      @(posedge lclk);
      #10 if (!lock) lock_drops++;
    end
    check(lock_drops == 0 && !lol, "lock: holds on a balanced stream for 10 windows, lol low");
    rd(A_STATUS, d);
    check(d[0] && !d[1] && d[2] && d[3], "lock: STATUS shows lock, tracking, running");
    // hysteresis: once locked, 5 late of 16 (within W/4 .. 3W/4, outside 3W/8 .. 5W/8) holds lock
    pat = 3; nlate = 5; lock_drops = 0;
    for (int i = 0; i < 16 * 4; i++) begin
      @(posedge lclk);
      #10 if (!lock) lock_drops++;
    end
    check(lock_drops == 0 && !lol, "lock: holds with 5 late of 16 (hysteresis, W/4 .. 3W/4)");
    // 3 late of 16 (below W/4) drops lock and sets lol; 5 of 16 does not bring it back
    nlate = 3;
    edges(40);
    check(!lock && lol, "lock: 3 late of 16 drops lock and sets lol");
    nlate = 5;
    edges(48);
    check(!lock, "lock: 5 late of 16 does not acquire (3W/8 .. 5W/8 needed)");
    pat = 2;
    edges(80);
    wr(A_STATUS, 16'h0002);
    edges(1);
    #10 check(lock && !lol, "lock: back on a balanced stream, lol cleared");
    // one-sided from lock: lock drops, lol sets and stays
    pat = 1;
    edges(40);
    check(!lock && lol, "lol: an all-late stream drops lock and sets lol");
    pat = 2;
    edges(80);
    check(lock && lol, "lol: sticky while lock comes back on a balanced stream");
    wr(A_STATUS, 16'h0001);
    edges(1);
    #10 check(lol, "lol: a write without bit 1 keeps it");
    wr(A_STATUS, 16'h0002);
    edges(1);
    #10 check(!lol && lock, $sformatf("lol: cleared by the write, lock stays (lol %0b lock %0b)", lol, lock));
    // one sel miss while locked
    sel_miss_at = kedge + 5;
    edges(40);
    check(!lock && lol, "sel miss: one reference edge with sel low drops lock and sets lol");
    sel_miss_at = -1;
    edges(80);
    check(lock, "sel miss: lock returns once sel is high again");
    rd(A_SEQ, d);
    check(d[4], "sel miss: the relock hook saw the fault");

    // one-sided from the start (acquisition, the gear never shifts): no lol, no fault, no lock
    pat = 1;
    warm_start(5, 20, 0, 8, 2, 0, 2, 4, 1);
    wait_entry(p0);
    check(!lol, "one-sided: lol clear at the start");
    after_edge(p0, 6 + 16 * 8 + 2);
    rd(A_SEQ, d);
    check(!lol && !lock && !dut.tracking && !d[4],
          $sformatf("one-sided in acquisition: 8 all-late windows set no lol and no fault (lol %0b lock %0b tracking %0b fault seen %0b)",
                    lol, lock, dut.tracking, d[4]));
    // the gear shifts on a balanced gear window of 16 (P6 .. P21), then one-sided windows while tracking
    // unwinds the overshoot: with a lock window of 32 (P6 .. P37: 24 late, not good) still no lol
    pat = 2;
    warm_start(5, 20, 0, 8, 2, 0, 2, 5, 3);
    wait_entry(p0);
    after_edge(p0, 21);
    pat = 1;                                  // P22 on late
    after_edge(p0, 6 + 32 * 4 + 2);
    check(dut.tracking && !lol && !lock,
          $sformatf("one-sided while tracking, before a good window: no lol (tracking %0b lol %0b lock %0b)",
                    dut.tracking, lol, lock));
    // settled (tracking and one good window), not yet locked (L = 3): an all-late window sets lol
    pat = 2;
    warm_start(5, 20, 0, 8, 2, 0, 2, 4, 3);
    wait_entry(p0);
    after_edge(p0, 21);                       // decisions P6 .. P21 balanced: the first window good
    pat = 1;                                  // P22 .. P37 all late
    after_edge(p0, 40);
    check(lol && !lock && lol_rise_t == p0 + 39 * T,
          $sformatf("one-sided once settled, before lock: lol at P0 + %0d T, expected P0 + 39 T (lock %0b)",
                    (lol_rise_t - p0) / T, lock));
    rd(A_SEQ, d);
    check(d[4], "one-sided once settled: the relock hook saw the fault");
    // sel missing every 8th edge from the start: never lock
    pat = 2; sel_miss_every = 8;
    warm_start(5, 20, 0, 8, 2, 0, 2, 4, 1);
    wait_entry(p0);
    edges(16 * 8);
    check(!lock && lol, "sel misses from the start: no lock, lol set");
    sel_miss_every = 0;

    // window of 32, L = 1: lock at the same edge as two windows of 16
    pat = 2;
    warm_start(5, 20, 0, 8, 2, 0, 2, 5, 1);
    wait_entry(p0);
    after_edge(p0, 42);
    check(lock && lock_rise_t == p0 + 39 * T && !lol,
          $sformatf("W 32, L 1: lock at P0 + %0d T, expected P0 + 39 T", (lock_rise_t - p0) / T));
    // a start while running: the ring is held before ld rises, then the same aligned entry
    wr(A_CTRL, 16'h0003);
    wait_entry(p0);
    check(osc_fall_t < ld_rise_t && osc_fall_lclk == 1'b0 && ld_rise_t - osc_fall_t == T / 2,
          "restart: osc_en fell on the falling edge before ld rose");
    after_edge(p0, 42);
    check(lock && lock_rise_t == p0 + 39 * T && !lol,
          $sformatf("restart: lock at P0 + %0d T, expected P0 + 39 T", (lock_rise_t - p0) / T));
  endtask

  task automatic test_balance();
    time p0;
    int  nl[4] = '{6, 10, 5, 11};
    bit  ok[4] = '{1'b1, 1'b1, 1'b0, 1'b0};
    foreach (nl[j]) begin
      pat = 3; nlate = nl[j];
      warm_start(5, 30, 0, 4, 0, 0, 2, 4, 1);
      wait_entry(p0);
      edges(6 + 16 * 6);
      if (ok[j])
        check(lock && !lol, $sformatf("balance: %0d late of 16 is good (lock)", nl[j]));
      else
        check(!lock && !lol, $sformatf("balance: %0d late of 16 is bad (no lock, no lol before lock)", nl[j]));
    end
  endtask

  task automatic test_rails();
    time p0;
    // bottom rail: early decisions of one code from 1.0
    pat = 0;
    warm_start(5, 1, 0, 12, 12, 0, 2, 4, 1);
    wait_entry(p0);
    edges(12);
    check(dut.code == 18'd0, "rail: the code saturates at 0");
    check(lol && !lock, "rail: code at 0 sets lol");
    // top rail
    pat = 1;
    warm_start(5, 62, 4000, 12, 12, 0, 2, 4, 1);
    wait_entry(p0);
    edges(12);
    check(dut.code == 18'h3FFFF, "rail: the code saturates at 63 + 4095/4096");
    check(lol && !lock, "rail: code at 63 sets lol");
  endtask

  task automatic test_warm_reset();
    logic [15:0] d;
    int k_restart;
    check(w_at_edge1, "warm reset: after edge 1 ld, rep_en, pd_en high, ring held, band, N, int_sel, kp selects and code at the reset values");
    check(w_ld_fall_t == edge_t(2), $sformatf("warm reset: ld fell at %0t ps, expected edge 2 (P0) at %0t ps", w_ld_fall_t, edge_t(2)));
    check(w_osc_rise_t == edge_t(2) + T / 2 && w_osc_rise_lclk == 1'b0,
          $sformatf("warm reset: osc_en rose at %0t ps, expected T/2 after edge 2, lclk low", w_osc_rise_t));
    k_restart = int'((w_osc_rise_t + T / 2 + T / 2) / T);   // the first rising edge after osc_en rose
    check(w_osc_rise_t > 0 && k_restart == 3, $sformatf("warm reset: the restart edge (P1) is edge %0d, expected 3", k_restart));
    check(w_decok_t == edge_t(8), $sformatf("warm reset: the first accepted decision is taken at edge %0d, expected 8 (P6)",
                                            int'((w_decok_t + T / 2) / T)));
    // the decision at edge 8 (early, pat 0 at the time) moves the code at edge 9; those at 3..7 were ignored
    check(w_code_t == edge_t(9) && w_code_first == {6'(W_CODE_INT), 12'(W_CODE_FRAC)} - (18'(W_KI_MAN) << W_KI_ACQ),
          $sformatf("warm reset: the code first moved at edge %0d by one early step ki_man x 2^ki_acq, expected edge 9",
                    int'((w_code_t + T / 2) / T)));
    @(negedge lclk) addr_w = A_CTRL;      #10 d = rdata_w;
    check(d == 16'h0002, $sformatf("warm reset: CTRL reads mode warm (0x%h)", d));
    @(negedge lclk) addr_w = A_NSEL;      #10 d = rdata_w;
    check(d == 16'(W_NSEL), "warm reset: NSEL reset value");
    @(negedge lclk) addr_w = A_BAND;      #10 d = rdata_w;
    check(d == 16'(W_BAND), "warm reset: BAND reset value");
    @(negedge lclk) addr_w = A_CODE_INT;  #10 d = rdata_w;
    check(d == 16'(W_CODE_INT), "warm reset: CODE_INT reset value");
    @(negedge lclk) addr_w = A_CODE_FRAC; #10 d = rdata_w;
    check(d == 16'(W_CODE_FRAC), "warm reset: CODE_FRAC reset value");
    @(negedge lclk) addr_w = A_GAIN;      #10 d = rdata_w;
    check(d == 16'(W_KI_ACQ | (W_KI_TRK << 4) | (W_KP << 8) | (W_KI_MAN << 12)), $sformatf("warm reset: GAIN reset value (0x%h)", d));
    @(negedge lclk) addr_w = A_LOCKCFG;   #10 d = rdata_w;
    check(d == 16'(W_W_LOG2 | (W_L_CNT << 4)), $sformatf("warm reset: LOCKCFG reset value (0x%h)", d));
    @(negedge lclk) addr_w = A_FLAGS;     #10 d = rdata_w;
    check(d == 16'h0000, "warm reset: no clamp flags");
  endtask

  task automatic test_off();
    logic [17:0] c;
    wr(A_CTRL, 16'h0001);                     // start, mode off
    edges(2);
    #1 check(!osc_en && !rep_en && !ld && !pd_en && !lock, "off: ring held, counter, sampler off, no lock");
    check(osc_fall_lclk == 1'b0, "off: osc_en fell on a falling lclk edge");
    c = dut.code;
    pat = 1;
    edges(20);
    check(dut.code == c, "off: the filter is held");
  endtask

  // cold start out of reset
  // a third top with RST_MODE = 2, reset as dut_w: the cold start begins at the first edge after reset.
  logic        rst_c = 1'b1;
  logic [4:0]  addr_c = A_CTRL;
  wire  [15:0] rdata_c;
  alom_logic #(.RST_MODE (2)) dut_c (
    .lclk, .rst_n (rst_c), .bb, .dv, .sel_q, .addr (addr_c), .wdata (16'd0), .we (1'b0), .rdata (rdata_c),
    .band (), .int_sel (), .up_sel (), .dn_sel (), .nsel (), .rep_en (), .osc_en (), .ld (), .pd_en (),
    .lock (), .lol ()
  );
  initial begin
    #1 rst_c = 1'b0;
    #1 rst_c = 1'b1;
  end
  logic [3:0] c_st2 = 4'hF, c_st3 = 4'hF;
  logic [1:0] c_ph3 = 2'd0;
  logic       c_rep3 = 1'b1, c_osc4 = 1'b0;
  initial begin
    #(edge_t(2) + 10) c_st2 = dut_c.u_seq.state;
    #(T) begin
      c_st3  = dut_c.u_seq.state;
      c_ph3  = dut_c.u_srch.phase;
      c_rep3 = dut_c.rep_en || dut_c.pd_en || dut_c.ld;
    end
    #(T / 2) c_osc4 = dut_c.osc_en;
  end

  task automatic test_cold_reset();
    check(c_st2 == S_STOP && c_st3 == S_CNT && c_ph3 == 2'd1 && !c_rep3 && c_osc4,
          $sformatf("cold reset: count mode and the band search from the first edge after reset (state %0d, %0d, phase %0d, rep/pd/ld %0b, osc_en %0b)",
                    c_st2, c_st3, c_ph3, c_rep3, c_osc4));
    @(negedge lclk) addr_c = A_CTRL;
    #10 check(rdata_c == 16'h0004, $sformatf("cold reset: CTRL reads mode cold (0x%h)", rdata_c));
  endtask

  // new register fields
  task automatic test_regs2();
    logic [15:0] d;
    rd_check(A_SRCH, 16'h8989, "SRCH reset (g_band 9, g_code 12, settle 2, ref_n 4)");
    rd_check(A_MON, 16'h0000, "MON reset");
    rd_check(A_TALLY, 16'h0000, "TALLY reset");
    rd_check(A_EVENTS, 16'h0000, "EVENTS reset");
    wr(A_SRCH, 16'h0000); rd_check(A_SRCH, 16'h0021, "SRCH 0: gates 0 -> 1, settle 0, ref_n 0");
    rd_check(A_FLAGS, 16'h00C0, "flags g_band, g_code");
    wr(A_SRCH, 16'hFFFF); rd_check(A_SRCH, 16'hBFFF, "SRCH all ones: ref_n 7 -> 5");
    rd_check(A_FLAGS, 16'h01C0, "flag ref_n");
    wr(A_FLAGS, 16'h0040); rd_check(A_FLAGS, 16'h0180, "FLAGS W1C of bit 6");
    wr(A_FLAGS, 16'h01FF); rd_check(A_FLAGS, 16'h0000, "FLAGS W1C of the new flags");
    wr(A_SRCH, 16'h8989); rd_check(A_SRCH, 16'h8989, "SRCH back to its reset value");
    wr(A_CTRL, 16'h0004); rd_check(A_CTRL, 16'h0004, "CTRL mode cold without start");
    rd_check(A_FLAGS, 16'h0000, "mode cold is no clamp");
    wr(A_CTRL, 16'h0008); rd_check(A_CTRL, 16'h0004, "CTRL measure alone keeps mode");
    edges(3);
    rd(A_SEQ, d);
    check((d & 16'hFFEF) == 16'h0000, $sformatf("measure while off is ignored, no start without the start bit (SEQ 0x%h)", d));
    rd_check(A_MON, 16'h0000, "no reading while off");
    wr(A_CTRL, 16'h0000);
    wr(A_NSEL, 16'h0001);
    edges(2);
    rd(A_SEQ, d);
    check((d & 16'hFFEF) == 16'h0000, $sformatf("a change of N while off starts nothing (SEQ 0x%h)", d));
    wr(A_NSEL, 16'h0002);
  endtask

  // the dv counter alone
  task automatic set_dvu(input real per, input int ph);
    dvu_on = 1'b0;
    #(longint'(2.0 * dvu_per) + 100);         // the generator idles
    @(negedge lclk);                          // the next rising edge is T/2 away
    dvu_per = per;
    dvu_t   = real'($time) + real'(T / 2) + real'(ph) - per;
    dvu_on  = (per > 0.0);
  endtask

  // one count: returns the value, dead, the bench's count and the edges from the gate's fall to done
  task automatic u2_go(input bit mon, input int len, output int v, output bit dd, output int rc,
                       output int wc);
    int i;
    @(negedge lclk);
    ref2   = 0;
    u2_len = 11'(len);
    if (mon) u2_mgo = 1'b1;
    else     u2_sgo = 1'b1;
    @(negedge lclk);
    u2_sgo = 1'b0;
    u2_mgo = 1'b0;
    for (i = 0; i < 1100 && !u2_gate; i++) begin
      @(posedge lclk);
      #1;
    end
    for (i = 0; i < 1100 && u2_gate; i++) begin
      @(posedge lclk);
      #1;
    end
    wc = 0;
    while (!u2_done && wc < 40) begin
      @(posedge lclk);
      #1;
      wc++;
    end
    v  = int'(u2_val);
    dd = u2_dead;
    rc = ref2;
  endtask

  task automatic test_mon_unit();
    real pers[8] = '{2300.0, 2950.5, 3199.7, 3200.0, 3200.3, 3333.3, 3725.9, 4480.1};
    int  v, rc, wc, bad, badx, n, wmax;
    bit  dd, ev;
    real x, per;
    // search counts of 72 cycles: 22 phases at each of 8 periods
    foreach (pers[a]) begin
      bad = 0; badx = 0; n = 0; wmax = 0;
      for (int ph = 0; ph < 3200; ph += 150) begin
        set_dvu(pers[a], ph);
        u2_go(1'b0, 72, v, dd, rc, wc);
        x = 72.0 * 3200.0 / pers[a];
        if (v != rc || dd) bad++;
        if (absr(real'(v) - x) > 1.0) badx++;
        if (wc > wmax) wmax = wc;
        n++;
      end
      check(bad == 0 && badx == 0 && wmax <= 16,
            $sformatf("dv counter: period %.1f ps, %0d phases: %0d counts not the bench's count, %0d more than 1 off %.3f, handover within %0d cycles",
                      pers[a], n, bad, badx, x, wmax));
    end
    // monitor readings at the 1023/1024 boundary (11 bits flip): 12 phases
    per = 3200.0 * 1024.0 / 1023.5;
    bad = 0; n = 0;
    for (int ph = 0; ph < 3200; ph += 267) begin
      set_dvu(per, ph);
      u2_go(1'b1, 0, v, dd, rc, wc);
      if (v != rc || dd || !(v == 1023 || v == 1024) || u2_merr || int'(u2_mval) != v) bad++;
      n++;
    end
    check(bad == 0, $sformatf("dv counter: 1023.5 expected, %0d readings at %0d phases: %0d not 1023 or 1024, or not the bench's count, or flagged",
                              n, n, bad));
    // at lock, 1024 +- 1, no flag: 6 phases
    bad = 0;
    for (int ph = 0; ph < 3200; ph += 533) begin
      set_dvu(3200.0, ph);
      u2_go(1'b1, 0, v, dd, rc, wc);
      if (v != rc || dd || v < 1023 || v > 1025 || u2_merr) bad++;
    end
    check(bad == 0, $sformatf("monitor: at lock, 6 phases: %0d readings not 1024 +- 1 or flagged", bad));
    // 1 % slow and fast flagged, 0.3 % not; the free ring at lock 0, 0.1 and 0.2 % slow; centre 1023,
    // flag at 6 off: a flagged reading at least 9 off, an unflagged one at most 2
    begin
      real fr[10] = '{0.99, 1.01, 0.997, 1.003, 0.999, 0.998, 0.999 * 0.99, 0.999 * 1.01, 0.998 * 0.99, 0.998 * 1.01};
      bit  fl[10] = '{1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 1'b1};
      bit  mg[10] = '{1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 1'b1, 1'b1, 1'b1};
      int  dev, marg, marg_min;
      foreach (fr[j]) begin
        bad = 0;
        marg_min = 99;
        for (int ph = 100; ph < 3200; ph += 500) begin
          set_dvu(3200.0 / fr[j], ph);
          u2_go(1'b1, 0, v, dd, rc, wc);
          dev = (v > 1023) ? v - 1023 : 1023 - v;
          marg = fl[j] ? dev - 6 : 5 - dev;
          if (marg < marg_min) marg_min = marg;
          if (v != rc || u2_merr != fl[j]) bad++;
        end
        check(bad == 0 && (!mg[j] || marg_min >= 3),
              $sformatf("monitor: line at %.4f of N f_ref (count %0d), 7 phases: %0d readings with the flag not %0b, margin %0d counts",
                        fr[j], v, bad, fl[j], marg_min));
      end
    end
    // another centre moves the flag with it
    u2_ref = 12'd1013;
    set_dvu(3200.0 / 0.99, 700);
    u2_go(1'b1, 0, v, dd, rc, wc);
    check(!u2_merr, $sformatf("monitor: centre 1013, line at 0.99 reads %0d, not flagged", v));
    set_dvu(3200.0, 700);
    u2_go(1'b1, 0, v, dd, rc, wc);
    check(u2_merr, $sformatf("monitor: centre 1013, line at 1.00 reads %0d, flagged", v));
    u2_ref = 12'd1023;
    // dead line: no dv edge; done with dead 16 cycles after the gate fell, read as 0
    set_dvu(0.0, 0);
    u2_go(1'b1, 0, v, dd, rc, wc);
    ev = u2_evdead;
    check(dd && wc == 16 && v == 0 && u2_mdead && u2_merr && ev,
          $sformatf("dead line: dead %0b after %0d cycles (16), value %0d, monitor dead %0b err %0b, event %0b",
                    dd, wc, v, u2_mdead, u2_merr, ev));
    // the line back: the next reading is right
    set_dvu(3200.0, 500);
    u2_go(1'b1, 0, v, dd, rc, wc);
    check(!dd && v == rc && v >= 1023 && v <= 1025 && !u2_merr,
          $sformatf("dead line: the next reading after the line returns is %0d (dead %0b)", v, dd));
    // a slow line (a third of the reference) is counted, not dead
    set_dvu(9600.0, 1234);
    u2_go(1'b0, 72, v, dd, rc, wc);
    check(!dd && v == rc && (v == 24 || v == 23 || v == 25) && wc <= 16,
          $sformatf("dv counter: a line at a third of the reference counts %0d in 72 cycles, handover in %0d cycles", v, wc));
    set_dvu(0.0, 0);
  endtask

  // monitor reading in lock
  // a measure write in S_RUN; returns when the sequencer is back in S_RUN.
  int mr_gate, mr_bad_out, mr_cyc;
  bit mr_code_held, mr_lock_held;
  time mr_t0;
  task automatic mon_read();
    logic [17:0] c0;
    int i;
    bit seen_cnt, seen_stop;
    mr_gate = 0; mr_bad_out = 0; mr_code_held = 1'b1; mr_lock_held = 1'b1;
    seen_cnt = 1'b0; seen_stop = 1'b0;
    c0 = dut.code;
    mr_t0 = $time;
    wr(A_CTRL, 16'h0008);
    for (i = 0; i < 1400; i++) begin
      @(negedge lclk);
      #10;
      if (!seen_stop && dut.seq_state == S_STOP) begin
        seen_stop = 1'b1;
        c0 = dut.code;
      end
      if (dut.u_mon.gate) mr_gate++;
      if (dut.seq_state == S_CNT) begin
        if (seen_cnt && !(osc_en && !rep_en && !pd_en && !ld && !dut.acc_r)) mr_bad_out++;
        seen_cnt = 1'b1;
      end
      if (seen_stop && dut.code != c0) mr_code_held = 1'b0;
      if (!lock) mr_lock_held = 1'b0;
      if (seen_cnt && dut.seq_state == S_RUN) break;
    end
    mr_cyc = i;
  endtask

  task automatic test_mon_top();
    time p0;
    logic [15:0] d;
    real fr[6] = '{1.0, 0.99, 1.01, 0.997, 1.003, 0.999};
    bit  fl[6] = '{1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0};
    pat = 2; dv_src = 2; dv_per = 3200.0;
    warm_start(5, 20, 0, 8, 2, 0, 2, 4, 2);
    wait_entry(p0);
    after_edge(p0, 41);
    check(lock, "monitor: locked before the readings");
    foreach (fr[j]) begin
      wr(A_EVENTS, 16'h003F);
      dv_per = 3200.0 / fr[j];
      mon_read();
      rd(A_MON, d);
      if (j == 0) begin
        check(mr_gate == 1024, $sformatf("monitor: the gate is %0d reference cycles, expected 1024", mr_gate));
        check(mr_bad_out == 0, $sformatf("monitor: count mode (ring free, replacement paused, sampler stopped, no ld, no decision) broken in %0d cycles",
                                         mr_bad_out));
        check(mr_code_held, "monitor: the filter is held through the reading");
        check(mr_lock_held && !lol, "monitor: lock paused, not dropped, through the reading; no lol");
        check(p0_last > mr_t0 && dut.seq_state == S_RUN,
              "monitor: back to replacement through the aligned entry");
        check(mr_cyc < 1024 + 30, $sformatf("monitor: the reading took %0d cycles", mr_cyc));
      end
      check(d[15] && d[13] == fl[j] && !d[12],
            $sformatf("monitor: line at %.3f of N f_ref reads %0d, flag %0b (expected %0b)", fr[j], d[11:0], d[13], fl[j]));
      rd(A_EVENTS, d);
      check(d[1] == fl[j] && !d[0], $sformatf("monitor: line at %.3f: EVENTS mon_err %0b, dead %0b", fr[j], d[1], d[0]));
    end
    // a reference reading in lock written to MONREF: the free ring 0.15 % slow
    dv_per = 3200.0 / 0.9985;
    mon_read();
    rd(A_MON, d);
    wr(A_MONREF, {4'd0, d[11:0]});
    begin
      real fq[3] = '{0.9985, 0.9985 * 1.01, 0.9985 * 0.99};
      bit  fm[3] = '{1'b0, 1'b1, 1'b1};
      logic [15:0] r;
      foreach (fq[j]) begin
        dv_per = 3200.0 / fq[j];
        mon_read();
        rd(A_MON, r);
        check(r[13] == fm[j] && (fm[j] ? (r[11:0] >= d[11:0] + 9 || r[11:0] + 9 <= d[11:0])
                                       : (r[11:0] <= d[11:0] + 2 && r[11:0] + 2 >= d[11:0])),
              $sformatf("monitor: centre %0d from a reading in lock, line at %.4f reads %0d, flag %0b (expected %0b, 3 counts of margin)",
                        d[11:0], fq[j], r[11:0], r[13], fm[j]));
      end
    end
    wr(A_MONREF, 16'd1023);
    dv_per = 3200.0;
    // a dead line
    wr(A_EVENTS, 16'h003F);
    dv_src = 3;
    mon_read();
    rd(A_MON, d);
    check(d[15] && d[13] && d[12] && d[11:0] == 12'd0, $sformatf("monitor: dead line reads 0x%h (dead, err)", d));
    rd(A_EVENTS, d);
    check(d[0] && d[1], "monitor: dead line in EVENTS");
    check(dut.seq_state == S_RUN && mr_cyc < 1024 + 40, "monitor: back to replacement after a dead reading");
    wr(A_EVENTS, 16'h003F);
    rd_check(A_EVENTS, 16'h0000, "EVENTS W1C");
    dv_src = 0;
  endtask

  // in-lock tally
  task automatic test_tally();
    time p0;
    logic [15:0] d;
    int nl[5] = '{8, 7, 6, 9, 10};
    bit fl[5] = '{1'b0, 1'b0, 1'b1, 1'b0, 1'b1};
    int drops;
    pat = 2;
    warm_start(5, 30, 0, 4, 0, 0, 2, 4, 2);
    wait_entry(p0);
    after_edge(p0, 41);
    check(lock, "tally: locked");
    foreach (nl[j]) begin
      pat = 3; nlate = nl[j];
      wr(A_EVENTS, 16'h003F);
      drops = 0;
      for (int i = 0; i < 2 * 1024 + 8; i++) begin
        @(posedge lclk);
        #10 if (!lock) drops++;
      end
      rd(A_TALLY, d);
      check(d[15] && int'(d[10:0]) == nl[j] * 64 && drops == 0,
            $sformatf("tally: %0d late of 16 reads %0d late of 1024 (expected %0d), lock drops %0d", nl[j], d[10:0], nl[j] * 64, drops));
      rd(A_EVENTS, d);
      check(d[2] == fl[j], $sformatf("tally: %0d late of 16: imbalance flag %0b, expected %0b", nl[j], d[2], fl[j]));
    end
  endtask

  // cold start
  // trig 0: a start write with mode cold; 1: a write of NSEL (ns) that changes N.
  // from_band >= 0: first a warm start at that band, so that the search starts from it; -1: from off.
  logic [15:0] cr_gain = GAIN_RST;            // GAIN written before a cold start
  real cr_err2, cr_err3, cr_errb, cr_errbest;
  int  cr_band, cr_gb, cr_gc, cr_glen_b, cr_glen_c, cr_probes, cr_bad_probe, cr_bad_step, cr_bad_cnt;
  int  cr_cyc, cr_extra;
  bit  cr_locked, cr_osc_from_off_ok, cr_nsel_ok;
  time cr_t_lock;
  task automatic cold_run(input real s, input int ns, input int from_band, input int trig, input int max_cyc);
    logic [1:0]  ph, ph_prev;
    bit          g_prev, st_cnt_prev, probe_prev, searched, searched_extra;
    int          glen;
    logic [17:0] pc_before;
    int          step_exp;
    time         t0;
    line_s = s; dv_src = 1; pat = 5;
    if (trig == 0) begin
      wr(A_CTRL, 16'h0001);                   // off
      wr(A_NSEL, 16'(ns));
      wr(A_LOCKCFG, 16'h0016);                // reset values: W 64, L 1
      wr(A_GAIN, cr_gain);
      if (from_band >= 0) begin               // the band outputs at from_band
        wr(A_BAND, 16'(from_band));
        wr(A_CTRL, 16'h0003);
        edges(4);
        check(band == 4'(from_band), $sformatf("cold start: the search starts from band %0d", from_band));
      end
    end
    wr(A_EVENTS, 16'h003F);
    wr(A_STATUS, 16'h0002);
    cr_gb = 0; cr_gc = 0; cr_glen_b = 0; cr_glen_c = 0; cr_probes = 0; cr_bad_probe = 0;
    cr_bad_step = 0; cr_bad_cnt = 0; cr_band = -1; cr_err2 = 9.0; cr_err3 = 9.0; cr_locked = 1'b0;
    cr_osc_from_off_ok = 1'b1; cr_nsel_ok = 1'b1;
    cr_extra = 0;
    ph_prev = 2'd0; g_prev = 1'b0; glen = 0; st_cnt_prev = 1'b0; probe_prev = 1'b0; step_exp = 1 << 14;
    pc_before = 18'd0;
    searched = 1'b0;
    searched_extra = 1'b0;
    t0 = $time;
    cf_t0 = t0;
    if (trig == 0) wr(A_CTRL, 16'h0005);
    else           wr(A_NSEL, 16'(ns));
    for (cr_cyc = 0; cr_cyc < max_cyc; cr_cyc++) begin
      @(negedge lclk);
      #10;
      ph = dut.u_srch.phase;
      if (ph != 2'd0) searched = 1'b1;
      if (dut.u_srch.b_extra && !searched_extra) begin
        cr_extra = 1;
        searched_extra = 1'b1;
      end
      if (ph_prev == 2'd1 && ph == 2'd2) cr_band = int'(dut.u_srch.band);
      if (ph_prev == 2'd2 && ph != 2'd2) cr_err2 = line_err(cr_band, dut.u_srch.code, ns);
      if (ph_prev != 2'd0 && ph == 2'd0) cr_err3 = line_err(int'(dut.u_srch.band), dut.u_srch.code, ns);
      // count gates
      if (dut.u_mon.gate) glen++;
      if (g_prev && !dut.u_mon.gate) begin
        if (ph == 2'd1) begin
          cr_gb++;
          if (cr_glen_b == 0) cr_glen_b = glen;
          else if (cr_glen_b != glen) cr_glen_b = -1;
        end else begin
          cr_gc++;
          if (cr_glen_c == 0) cr_glen_c = glen;
          else if (cr_glen_c != glen) cr_glen_c = -1;
        end
        if (int'(nsel) != ns) cr_nsel_ok = 1'b0;
      end
      if (!dut.u_mon.gate) glen = 0;
      g_prev = dut.u_mon.gate;
      // count mode
      if (dut.seq_state == S_CNT) begin
        if (st_cnt_prev && !(osc_en && !rep_en && !pd_en && !ld && !dut.acc_r)) cr_bad_cnt++;
        st_cnt_prev = 1'b1;
      end else begin
        st_cnt_prev = 1'b0;
      end
      // refinement restarts: the decision of P6, registered at P7
      if (probe_prev) begin
        int d_now, d_exp;
        d_now = int'(dut.u_srch.code) - int'(pc_before);
        d_exp = dut.bb_r ? step_exp : -step_exp;
        if (d_now != d_exp && !(dut.u_srch.code == 18'd4096 || dut.u_srch.code == 18'h3EFFF)) cr_bad_step++;
        step_exp = step_exp / 2;
      end
      probe_prev = 1'b0;
      if (dut.u_seq.probe_done) begin
        cr_probes++;
        probe_prev = 1'b1;
        pc_before = dut.u_srch.code;
        if (dut.bb_r != (line_err(int'(band), dut.code, ns) < 0.0) || dut.bb_r != dec_hist[(k_p0 + 6) % 64] ||
            $time < p0_last + 7 * T || $time > p0_last + 8 * T)
          cr_bad_probe++;
      end
      ph_prev = ph;
      if (lock && searched) begin
        cr_locked = 1'b1;
        cr_t_lock = $time - t0;
        break;
      end
    end
    // the best band at mid code
    cr_errbest = 9.0;
    for (int b = 0; b < 16; b++) if (absr(line_err(b, 18'd32 << 12, ns)) < cr_errbest) cr_errbest = absr(line_err(b, 18'd32 << 12, ns));
    cr_errb = (cr_band >= 0) ? absr(line_err(cr_band, 18'd32 << 12, ns)) : 9.0;
  endtask

  task automatic cold_checks(input string name, input bit count_checks);
    logic [15:0] d;
    $display("%s: band %0d (best %.2f %%, found %.2f %% off at mid code; %0d band counts), code search %.3f %%, refined %.3f %%, lock %.2f us",
             name, cr_band, 100.0 * cr_errbest, 100.0 * cr_errb, cr_gb, 100.0 * cr_err2, 100.0 * cr_err3,
             real'(cr_t_lock) / 1.0e6);
    check(cr_band >= 0 && cr_errb <= cr_errbest + 2.0 / 72.0,
          $sformatf("%s: band %0d, %.2f %% off at mid code; the best band is %.2f %% off (within 2 counts of 72 allowed)",
                    name, cr_band, 100.0 * cr_errb, 100.0 * cr_errbest));
    check(absr(cr_err2) <= 0.015, $sformatf("%s: the code search ends %.3f %% off (within 1.5 %%)", name, 100.0 * cr_err2));
    check(absr(cr_err3) <= 0.005, $sformatf("%s: the refinement ends %.3f %% off (within 0.5 %%)", name, 100.0 * cr_err3));
    if (count_checks) begin
      check(cr_gb == 4 + cr_extra && cr_glen_b == 72 && cr_gc == 6 && cr_glen_c == 96 && cr_nsel_ok,
            $sformatf("%s: %0d band counts of 72 cycles and 6 code counts of 96 at the new N (%0d of %0d, %0d of %0d, N ok %0b)",
                      name, 4 + cr_extra, cr_gb, cr_glen_b, cr_gc, cr_glen_c, cr_nsel_ok));
      check(cr_probes == 4 && cr_bad_probe == 0 && cr_bad_step == 0,
            $sformatf("%s: 4 aligned restarts, each read by its P6 decision (%0d, %0d bad), steps 4, 2, 1, 1/2 code (%0d bad)",
                      name, cr_probes, cr_bad_probe, cr_bad_step));
      check(cr_bad_cnt == 0, $sformatf("%s: count mode: ring free, replacement paused, sampler stopped, no decision (%0d bad cycles)",
                                       name, cr_bad_cnt));
    end
    check(cr_locked && cr_t_lock <= 64'd6000000,
          $sformatf("%s: locked %.2f us after the start (6 us)", name, real'(cr_t_lock) / 1.0e6));
    rd(A_EVENTS, d);
    check(d[4:0] == 5'd0, $sformatf("%s: no event (0x%h)", name, d));
  endtask

  task automatic test_cold();
    logic [15:0] d;
    // target at the slowest band, the search from the fastest; N = 16
    cold_run(1.55, 2, 0, 0, 3000);
    cold_checks("cold start, target at band 15, from band 0", 1'b1);
    check(cr_band == 15, $sformatf("cold start: slowest band found (%0d)", cr_band));
    rd(A_SEQ, d);
    check(d[7] && d[6:5] == 2'd0 && d[3:0] == S_RUN, $sformatf("cold start: SEQ shows cold, search idle, run (0x%h)", d));
    // target at the fastest band, the search from the slowest
    cold_run(0.70, 2, 15, 0, 3000);
    cold_checks("cold start, target at band 0, from band 15", 1'b1);
    check(cr_band == 0, $sformatf("cold start: fastest band found (%0d)", cr_band));
    // between bands, N = 14 and N = 15, from off
    // the target 0.5 % under band 1, band 0 7.8 % over it: the binary search ends on band 0 and the
    // neighbour's count takes band 1
    cold_run(0.7486, 2, -1, 0, 3000);
    cold_checks("cold start from off, target just under band 1", 1'b1);
    check(cr_band == 1, $sformatf("cold start: the nearer neighbour, band 1, taken over band 0 (%0d)", cr_band));
    cold_run(1.0, 0, -1, 0, 3000);
    cold_checks("cold start from off, N = 14", 1'b1);
    cold_run(1.13, 1, -1, 0, 3000);
    cold_checks("cold start from off, N = 15", 1'b1);
    cold_run(0.93, 2, -1, 0, 3000);
    cold_checks("cold start from off, N = 16, corner 0.93", 1'b1);
    // change of N in a cold-started loop: a new search at the new N
    cold_run(0.93, 0, -1, 1, 3000);
    cold_checks("change of N to 14 (cold)", 1'b1);
  endtask

  // loop-gain calibration
  // a cold start at a known gain a code (kc) and code gate: the count difference of codes 32 and
  // 32 +- 16 within 2 of its exact value, the mantissa the nearest to the target for that count and
  // for the exact gain, ki_man set (or kept, with cal_ovr), and the loop's tracking steps at it.
  function automatic int man_for(input real dd, input int t);
    real e, e_min;
    int  m_min;
    m_min = 0;
    e_min = 1.0e9;
    for (int k = 1; k < 8; k++) begin
      e = absr(real'(k) * dd - real'(t));
      if (dd > 0.0 && e < e_min - 1.0e-9) begin
        e_min = e;
        m_min = k;
      end
    end
    return m_min;
  endfunction

  task automatic cal_case(input real kc_v, input int gate8, input int man_e, input bit ovr, input int man_w);
    logic [15:0] d, g;
    real dx;
    int  tgt, n_st, bad_st, man_use;
    logic [17:0] c_prev;
    kc = kc_v;
    tgt = int'(real'(man_e) * real'(gate8 * 8) * 16.0 * kc_v);
    wr(A_SRCH, 16'h8809 | 16'(gate8 << 5));
    wr(A_CAL, CAL_RST & 16'hFC00 | 16'(tgt));
    cr_gain = GAIN_RST & 16'h0FFF | 16'(man_w << 12) | (ovr ? 16'h8000 : 16'h0000);
    cold_run(1.0, 2, -1, 0, 6000);
    rd(A_CALRD, d);
    rd(A_GAIN, g);
    dx = real'(gate8 * 8) * (f_line(cr_band, 48.0) - f_line(cr_band, 32.0)) / f_tgt(2);
    man_use = ovr ? man_w : man_e;
    // the tracking steps: ki_man x 2^ki_trk
    n_st = 0; bad_st = 0;
    c_prev = dut.code;
    for (int i = 0; i < 200; i++) begin
      @(negedge lclk);
      if (dut.tracking && dut.code != c_prev) begin
        n_st++;
        if (dut.code != c_prev + (18'(man_use) << 3) && dut.code != c_prev - (18'(man_use) << 3)) bad_st++;
      end
      c_prev = dut.code;
    end
    $display("calibration, %.1f MHz a code at 5 GHz, gate %0d, band %0d: count difference %0d (exact %.2f), mantissa %0d for target %0d, GAIN's ki_man %0d, lock %.2f us",
             kc_v * 5000.0, gate8 * 8, cr_band, d[7:0], dx, d[10:8], tgt, g[14:12], real'(cr_t_lock) / 1.0e6);
    check(d[15] && absr(real'(d[7:0]) - dx) < 2.0 && int'(d[10:8]) == man_for(real'(d[7:0]), tgt) &&
          man_for(dx, tgt) == man_e && int'(d[10:8]) == man_e,
          $sformatf("calibration, %.1f MHz a code at 5 GHz, gate %0d: count difference %0d (exact %.2f), mantissa %0d for target %0d (expected %0d)",
                    kc_v * 5000.0, gate8 * 8, d[7:0], dx, d[10:8], tgt, man_e));
    check(int'(g[14:12]) == man_use && g[15] == ovr,
          $sformatf("calibration, %.1f MHz a code: GAIN's ki_man %0d (expected %0d, cal_ovr %0b)", kc_v * 5000.0, g[14:12], man_use, ovr));
    check(cr_locked && n_st > 20 && bad_st == 0,
          $sformatf("calibration, %.1f MHz a code: locked %0b, %0d of %0d tracking steps not ki_man %0d x 2^3",
                    kc_v * 5000.0, cr_locked, bad_st, n_st, man_use));
  endtask

  // the choice alone: every count difference 0..255 at targets 35, 100 and 1023, ties to the smaller,
  // 0 chooses nothing; with cal_ovr the choice shows in CALRD and ki_man stays
  task automatic test_cal_choice();
    int tg[3] = '{35, 100, 1023};
    int bad = 0, bad_ovr = 0, m_x, m_prev;
    foreach (tg[j]) begin
      @(negedge lclk);
      r_addr = A_CAL; r_wdata = 16'(tg[j]); r_we = 1'b1;
      @(negedge lclk);
      r_we = 1'b0; r_addr = A_CALRD;
      for (int dd = 0; dd < 256; dd++) begin
        m_prev = int'(r_man);
        @(negedge lclk);
        r_dcnt = 8'(dd); r_go = 1'b1;
        @(negedge lclk);
        r_go = 1'b0;
        repeat (8) @(negedge lclk);
        #10;
        m_x = man_for(real'(dd), tg[j]);
        if (int'(r_rdata[10:8]) != m_x || r_rdata[7:0] != 8'(dd) || !r_rdata[15] ||
            int'(r_man) != ((dd == 0) ? m_prev : m_x)) bad++;
      end
    end
    @(negedge lclk);
    r_addr = A_GAIN; r_wdata = 16'hA037; r_we = 1'b1;          // ki_man 2, cal_ovr
    @(negedge lclk);
    r_we = 1'b0; r_addr = A_CALRD;
    for (int dd = 1; dd < 40; dd++) begin
      @(negedge lclk);
      r_dcnt = 8'(dd); r_go = 1'b1;
      @(negedge lclk);
      r_go = 1'b0;
      repeat (8) @(negedge lclk);
      #10 if (r_man != 3'd2 || int'(r_rdata[10:8]) != man_for(real'(dd), 1023)) bad_ovr++;
    end
    check(bad == 0, $sformatf("calibration's choice: %0d of 768 count differences not the nearest mantissa", bad));
    check(bad_ovr == 0, $sformatf("calibration's choice with cal_ovr: ki_man left alone (%0d bad of 39)", bad_ovr));
  endtask

  task automatic test_cal();
    test_cal_choice();
    cal_case(0.0100, 12, 3, 1'b0, 5);         // 50 MHz a code, gate 96: about 15 counts
    cal_case(0.0160, 12, 5, 1'b0, 1);         // about 25 counts
    cal_case(0.0075, 31, 7, 1'b0, 1);         // gate 248: about 30 counts
    cal_case(0.0160, 12, 5, 1'b1, 2);         // cal_ovr: ki_man stays 2, CALRD shows the choice
    kc = KC0;
    cr_gain = GAIN_RST;
    wr(A_SRCH, 16'h8989);
    wr(A_CAL, CAL_RST);
  endtask

  // relock, and a calibration that cannot succeed
  // runs until cal_fail (or max_cyc): the cycles to it, the band searches begun, the limits seen.
  int cf_cyc, cf_searches, cf_limits;
  time cf_t0;                                 // the start write, or the line's change
  task automatic wait_fail(input int max_cyc);
    logic [1:0] ph_prev;
    ph_prev = dut.u_srch.phase;
    cf_searches = (ph_prev != 2'd0) ? 1 : 0;   // an attempt under way counts
    cf_limits = 0;
    for (cf_cyc = 0; cf_cyc < max_cyc && !dut.cal_fail; cf_cyc++) begin
      @(negedge lclk);
      if (dut.u_srch.phase == 2'd1 && ph_prev != 2'd1) cf_searches++;
      if (dut.s_limit) cf_limits++;
      ph_prev = dut.u_srch.phase;
    end
  endtask

  // the state left by a failed calibration, held for a while, and a start that clears it
  int cf_slow = -1, cf_fast = -1;             // cycles from the start to cal_fail, printed as figures
  task automatic fail_checks(input string name, input int searches_exp, input int limits_exp);
    logic [15:0] d;
    bit held;
    $display("%s: cal_fail %0d cycles (%.2f us) after the start, %0d searches, %0d limits",
             name, int'(($time - cf_t0) / T), real'($time - cf_t0) / 1.0e6, cf_searches, cf_limits);
    check(dut.cal_fail && cf_searches == searches_exp && cf_limits == limits_exp,
          $sformatf("%s: cal_fail after %0d searches (%0d) and %0d limits (%0d)", name, cf_searches, searches_exp,
                    cf_limits, limits_exp));
    held = 1'b1;
    for (int i = 0; i < 300; i++) begin
      @(negedge lclk);
      #10 if (!(dut.seq_state == S_FAIL && dut.u_srch.phase == 2'd0 && !osc_en && !rep_en && !ld && !pd_en &&
                !lock && lol && !dut.running)) held = 1'b0;
    end
    check(held, $sformatf("%s: ring held, replacement, sampler and search stopped, lock low, lol high for 300 cycles", name));
    rd(A_SEQ, d);
    check(d[8] && d[11:9] == 3'd3 && d[3:0] == S_FAIL, $sformatf("%s: SEQ shows cal_fail, 3 tries, state fail (0x%h)", name, d));
    rd(A_EVENTS, d);
    check(d[5], $sformatf("%s: EVENTS cal_fail (0x%h)", name, d));
    wr(A_STATUS, 16'h0002);
    edges(2);
    check(lol, $sformatf("%s: lol stays high while the calibration has failed", name));
  endtask

  task automatic test_relock();
    logic [15:0] d;
    int i;
    // too slow at every band (band 0, code 62): each attempt's code search ends on its limit
    cold_run(0.50, 2, -1, 0, 300);
    wait_fail(20000);
    cf_slow = int'(($time - cf_t0) / T);
    fail_checks("calibration fails, line too slow at every band", 3, 3);
    // a start clears it and starts over; with the line in reach it locks
    line_s = 1.0;
    wr(A_CTRL, 16'h0005);
    edges(2);
    check(!dut.cal_fail, "calibration fails: a start clears cal_fail");
    for (i = 0; i < 3000 && !lock; i++) @(negedge lclk);
    rd(A_SEQ, d);
    #10 check(lock && d[11:9] == 3'd0 && absr(line_err(int'(band), dut.code, 2)) < 0.005,
              $sformatf("calibration fails: locked again %0d cycles after the start, %.3f %% off, tries %0d", i,
                        100.0 * line_err(int'(band), dut.code, 2), d[11:9]));
    // too fast at every band (band 15, code 1)
    wr(A_STATUS, 16'h0002);
    cold_run(2.0, 2, -1, 0, 300);
    wait_fail(20000);
    cf_fast = int'(($time - cf_t0) / T);
    fail_checks("calibration fails, line too fast at every band", 3, 3);
    // lock never comes: the code held (ki_man 0, cal_ovr) and a quarter of the decisions late
    line_s = 1.0;
    cr_gain = GAIN_RST & 16'h0FFF | 16'h8000;
    cold_run(1.0, 2, -1, 0, 300);
    pat = 3; nlate = 4;
    wait_fail(20000);
    fail_checks("calibration fails, no lock within 32 windows", 3, 0);
    cr_gain = GAIN_RST;
    // relock from a rail in lock, the line then out of reach: the relock and two more attempts
    wr(A_STATUS, 16'h0002);
    cold_run(1.0, 2, -1, 0, 3000);
    check(lock, "relock, rail: locked");
    wr(A_EVENTS, 16'h003F);
    wr(A_STATUS, 16'h0002);
    line_s = 0.50;
    cf_t0 = $time;
    wait_fail(20000);
    rd(A_EVENTS, d);
    check(d[4] && d[3], $sformatf("relock, rail: a relock and the search's limit (EVENTS 0x%h)", d));
    fail_checks("relock, rail, the line out of reach", 3, 3);
    // a one-sided window in lock: all late; the relock locks again
    line_s = 1.0;
    wr(A_GAIN, GAIN_RST);
    cold_run(1.0, 2, -1, 0, 3000);
    check(lock, "relock, one-sided window: locked");
    wr(A_EVENTS, 16'h003F);
    wr(A_STATUS, 16'h0002);
    pat = 1;
    for (i = 0; i < 400 && !dut.relock; i++) @(negedge lclk);
    check(dut.relock && lol, $sformatf("relock, one-sided window: relock %0d cycles after an all-late stream began, lol %0b", i, lol));
    pat = 5;
    for (i = 0; i < 6000 && !lock; i++) @(negedge lclk);
    rd(A_EVENTS, d);
    check(lock && d[4] && !d[3] && !d[5], $sformatf("relock, one-sided window: locked again %0d cycles later (EVENTS 0x%h)", i, d));
  endtask

  // change of N, warm
  task automatic test_nchange_warm();
    time p0;
    bit  ok_at_ld;
    int  i;
    pat = 2; dv_src = 0;
    warm_start(5, 20, 0, 8, 2, 0, 2, 4, 2);
    wait_entry(p0);
    after_edge(p0, 41);
    check(lock && nsel == 2'd2, "change of N (warm): locked at N = 16");
    wr(A_BAND, 16'd6);
    wr(A_CODE_INT, 16'd25);
    edges(3);
    check(band == 4'd5 && nsel == 2'd2, "change of N (warm): band and code writes alone change nothing");
    wr(A_NSEL, 16'd1);
    ok_at_ld = 1'b0;
    for (i = 0; i < 10 && !ld; i++) begin
      @(posedge lclk);
      #1;
    end
    ok_at_ld = ld && !osc_en && nsel == 2'd1 && band == 4'd6 && dut.code == {6'd25, 12'd0};
    check(ok_at_ld, "change of N (warm): the ring held, ld, N 15, band and code from the registers");
    wait_entry(p0);
    after_edge(p0, 41);
    check(lock && nsel == 2'd1 && p0 > 0, "change of N (warm): locked again at N = 15 after the aligned entry");
    wr(A_NSEL, 16'd1);
    edges(3);
    check(dut.seq_state == S_RUN, "change of N (warm): a write of the same N starts nothing");
  endtask

  initial begin
    $display("alom_logic_tb: start");
    edges(4);
    @(negedge lclk) rst_n = 1'b1;
    edges(2);                                 // the synchroniser's release
    test_regs();
    test_warm_reset();
    test_mash();
    test_decode();
    test_dlf();
    test_entry();
    test_latency();
    test_lock();
    test_balance();
    test_rails();
    test_off();
    test_regs2();
    test_cold_reset();
    test_mon_unit();
    test_mon_top();
    test_tally();
    test_nchange_warm();
    test_cold();
    test_cal();
    test_relock();
    check(n_entries > 40 && bad_entry == 0,
          $sformatf("every aligned entry: ring held when ld rose, ld one period, osc_en T/2 after it fell (%0d bad of %0d)",
                    bad_entry, n_entries));
    check(n_decok > 20 && bad_decok == 0,
          $sformatf("every entry into run: first accepted decision at P6 (%0d bad of %0d)", bad_decok, n_decok));
    check(n_sel_cyc > 1000 && bad_onehot == 0,
          $sformatf("top: selects one-hot in every cycle (%0d bad of %0d)", bad_onehot, n_sel_cyc));
    check(bad_tap == 0, $sformatf("top: int_sel at the registered c + 1 + m (%0d bad of %0d)", bad_tap, n_sel_cyc));
    check(bad_kp == 0, $sformatf("top: up_sel, dn_sel at kp (%0d bad of %0d)", bad_kp, n_sel_cyc));
    check(osc_bad_edge == 0 && osc_rises > 0,
          $sformatf("top: osc_en changed only on falling lclk edges (%0d of %0d changes off)",
                    osc_bad_edge, osc_rises + osc_falls));
    $display("cal_fail_slow_cycles = %0d", cf_slow);
    $display("cal_fail_fast_cycles = %0d", cf_fast);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  // watchdog: a hung bench is a failure, and still prints its figures
  initial begin
    #(64'd3200 * 64'd400000);
    $display("FAIL: watchdog");
    $display("failures = %0d", failures + 1);
    $display("checks = %0d", checks + 1);
    $finish;
  end
endmodule
