// alom_logic_tb: self-checking bench of the loop's logic (Verilator --binary --timing).
//
// Deterministic: decision streams are patterns or a fixed-seed LFSR. Every check counts; a failed
// check prints a FAIL line. The last two lines are "failures = N" and "checks = M"; the bench
// finishes with exit code 0 whatever N is (the sign-off judges the figure).
//
// Checks: registers (write, read back, clamp and flag, W1C); MASH 1-1 (mean over 4096 cycles, range
// -1..+2, no short cycle); decoder (one-hot, tap = c + 1 + m, kp selects); integral filter (step
// sizes, saturation, hold, gear); at the top: every cycle's selects one-hot and int_sel at the
// registered c + 1 + m; the aligned entry (ld, osc_en on a falling edge, ignored decisions, first
// accepted decision); bb captured on the falling edge [R8]; lock and lol on balanced, one-sided,
// sel-miss, rail and balance-limit decision streams, and the one-sided check's arming [R12]: not in
// acquisition nor while tracking unwinds the overshoot, armed once settled or locked; mode off; a
// second instance with parameterised reset values and a warm start out of reset [R13]: its register
// reads, outputs from the first edge, ld falling at edge 2 (P0), the restart edge 3 (P1) and the
// first accepted decision at edge 8 (P6), from time 0.
`timescale 1ps/1ps
module alom_logic_tb;
  localparam time T = 64'd3200;  // rclk period, ps (312.5 MHz)

  localparam logic [3:0] A_CTRL = 4'h0, A_NSEL = 4'h1, A_BAND = 4'h2, A_CODE_INT = 4'h3,
                         A_CODE_FRAC = 4'h4, A_GAIN = 4'h5, A_LOCKCFG = 4'h6, A_STATUS = 4'h7,
                         A_CODE_NOW = 4'h8, A_SEQ = 4'h9, A_FLAGS = 4'hA, A_ID = 4'hF;

  // ---------------------------------------------------------------- top and its stimulus
  logic        rclk = 1'b0, rst_n = 1'b0, bb = 1'b0, dv = 1'b0, sel = 1'b1, we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'd0;
  wire  [15:0] rdata;
  wire  [3:0]  band;
  wire  [66:0] int_sel;
  wire  [15:0] up_sel, dn_sel;
  wire  [1:0]  nsel;
  wire         rep_en, osc_en, ld, pd_en, lock, lol;

  alom_logic dut (.*);

  always #(T / 2) rclk = ~rclk;

  int failures = 0;
  int checks   = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // ---------------------------------------------------------------- decision stream
  // pat: 0 all early, 1 all late, 2 alternate, 3 nlate late of every 16 (periodic), 4 LFSR
  int   pat    = 0;
  int   nlate  = 8;
  bit   glitch = 1'b0;     // invert bb after each falling edge (capture must be on the falling edge)
  int   kedge  = 0;        // rising edges of rclk so far
  logic [15:0] lfsr = 16'hACE1;
  int   sel_miss_every = 0;  // sel low at every such reference edge (0: never)
  int   sel_miss_at    = -1; // sel low at this one reference edge

  function automatic bit decide(input int k);
    case (pat)
      0: return 1'b0;
      1: return 1'b1;
      2: return k[0];
      3: return (k % 16) < nlate;
      default: return lfsr[0];
    endcase
  endfunction

  always @(posedge rclk) begin
    kedge++;
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    #50 bb = decide(kedge);                   // the sampler resolves about 50 ps after the edge
  end

  always @(negedge rclk) begin
    #100 if (glitch) bb = ~bb;                // a late change that only a rising-edge capture sees
  end

  always @(negedge rclk) begin                // sel for the next rising edge (kedge + 1)
    if (sel_miss_at == kedge + 1)
      sel = 1'b0;
    else if (sel_miss_every != 0 && ((kedge + 1) % sel_miss_every) == 0)
      sel = 1'b0;
    else
      sel = 1'b1;
  end

  // ---------------------------------------------------------------- event records
  time ld_rise_t = 0, ld_fall_t = 0, osc_rise_t = 0, osc_fall_t = 0, lock_rise_t = 0, lol_rise_t = 0;
  logic osc_rise_rclk = 1'b1, osc_fall_rclk = 1'b1;
  int   osc_rises = 0, osc_falls = 0, osc_bad_edge = 0;

  always @(posedge ld)  ld_rise_t = $time;
  always @(negedge ld)  ld_fall_t = $time;
  always @(posedge lock) lock_rise_t = $time;
  always @(posedge lol)  lol_rise_t = $time;
  always @(posedge osc_en) begin
    osc_rise_t = $time;
    osc_rise_rclk = rclk;
    osc_rises++;
    if (($time % T) != 0) osc_bad_edge++;     // falling edges are at multiples of T
  end
  always @(negedge osc_en) begin
    osc_fall_t = $time;
    osc_fall_rclk = rclk;
    osc_falls++;
    if (($time % T) != 0) osc_bad_edge++;
  end

  // code changes of the integral filter after a load
  bit   rec = 1'b0;
  time  code_t[$];
  logic [17:0] code_v[$];
  always @(dut.code) if (rec) begin
    code_t.push_back($time);
    code_v.push_back(dut.code);
  end

  // ---------------------------------------------------------------- every-cycle select checks
  int   n_sel_cyc = 0, bad_onehot = 0, bad_tap = 0, bad_kp = 0;
  int   exp_tap = 33;
  logic [3:0] exp_kp = 4'd0;

  function automatic int tap_of(input logic [66:0] v);
    for (int i = 0; i < 67; i++) if (v[i]) return i;
    return -1;
  endfunction

  always @(negedge rclk) begin                // registered values, stable mid-cycle
    exp_tap = int'(dut.c_d) + 1 + int'(dut.m);
    exp_kp  = dut.kp;
  end
  always @(posedge rclk) begin
    #10;
    if (rst_n) begin
      n_sel_cyc++;
      if (!$onehot(int_sel) || !$onehot(up_sel) || !$onehot(dn_sel)) bad_onehot++;
      if (tap_of(int_sel) != exp_tap) bad_tap++;
      if (up_sel != (16'd1 << exp_kp) || dn_sel != (16'd1 << exp_kp)) bad_kp++;
    end
  end

  // ---------------------------------------------------------------- register access
  task automatic wr(input logic [3:0] a, input logic [15:0] d);
    @(negedge rclk);
    addr = a; wdata = d; we = 1'b1;
    @(negedge rclk);
    we = 1'b0;
  endtask

  task automatic rd(input logic [3:0] a, output logic [15:0] d);
    @(negedge rclk);
    addr = a;
    #10 d = rdata;
  endtask

  task automatic rd_check(input logic [3:0] a, input logic [15:0] exp, input string what);
    logic [15:0] d;
    rd(a, d);
    check(d === exp, $sformatf("%s: read 0x%h at 0x%h, expected 0x%h", what, d, a, exp));
  endtask

  task automatic edges(input int n);
    repeat (n) @(posedge rclk);
  endtask

  // wait until 100 ps after rising edge P0 + n
  task automatic after_edge(input time p0, input int n);
    time t;
    t = p0 + n * T + 100;
    /* verilator lint_off ZERODLY */
    if (t > $time) #(t - $time);
    /* verilator lint_on ZERODLY */
  endtask

  // Stop the loop (mode off), program the warm-start registers, clear lol and write start (mode
  // warm); returns at the start write.
  task automatic warm_start(input int b, input int ci, input int cf, input int kia, input int kit,
                            input int kpv, input int ns, input int wl, input int lc);
    wr(A_CTRL, 16'h0001);
    wr(A_BAND, 16'(b));
    wr(A_CODE_INT, 16'(ci));
    wr(A_CODE_FRAC, 16'(cf));
    wr(A_GAIN, 16'(kia | (kit << 4) | (kpv << 8)));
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

  // Wait (bounded) for ld to fall after a start; returns the time of P0, the rising edge it fell on.
  task automatic wait_entry(output time p0);
    int i;
    for (i = 0; i < 20 && !ld; i++) begin
      @(posedge rclk);
      #1;
    end
    for (i = 0; i < 20 && ld; i++) begin
      @(posedge rclk);
      #1;
    end
    #1 p0 = ld_fall_t;
  endtask

  // ---------------------------------------------------------------- warm start out of reset [R13]
  // A second top with parameterised reset values and RST_MODE = 1, reset as tb/alom_cosim.sv resets it:
  // rst_n low at the first rising edge only, no register writes. It sees the same bb and sel.
  localparam int W_BAND = 5, W_CODE_INT = 20, W_CODE_FRAC = 2048, W_KI_ACQ = 8, W_KI_TRK = 2, W_KP = 3,
                 W_NSEL = 1, W_W_LOG2 = 4, W_L_CNT = 2;
  logic        rst_w = 1'b0;
  logic [3:0]  addr_w = 4'd0;
  wire  [15:0] rdata_w;
  wire  [3:0]  band_w;
  wire  [66:0] int_sel_w;
  wire  [15:0] up_sel_w, dn_sel_w;
  wire  [1:0]  nsel_w;
  wire         rep_en_w, osc_en_w, ld_w, pd_en_w, lock_w, lol_w;
  alom_logic #(
    .RST_MODE (1), .RST_NSEL (W_NSEL), .RST_BAND (W_BAND), .RST_CODE_INT (W_CODE_INT),
    .RST_CODE_FRAC (W_CODE_FRAC), .RST_KI_ACQ (W_KI_ACQ), .RST_KI_TRK (W_KI_TRK), .RST_KP (W_KP),
    .RST_W_LOG2 (W_W_LOG2), .RST_L_CNT (W_L_CNT)
  ) dut_w (
    .rclk, .rst_n (rst_w), .bb, .dv, .sel, .addr (addr_w), .wdata (16'd0), .we (1'b0), .rdata (rdata_w),
    .band (band_w), .int_sel (int_sel_w), .up_sel (up_sel_w), .dn_sel (dn_sel_w), .nsel (nsel_w),
    .rep_en (rep_en_w), .osc_en (osc_en_w), .ld (ld_w), .pd_en (pd_en_w), .lock (lock_w), .lol (lol_w)
  );
  always @(posedge rclk) rst_w <= 1'b1;

  // edge k (from time 0, the first is 1) is at (k - 1/2) T
  function automatic time edge_t(input int k);
    return T * k - T / 2;
  endfunction

  time  w_ld_fall_t = 0, w_osc_rise_t = 0, w_decok_t = 0, w_code_t = 0;
  logic w_osc_rise_rclk = 1'b1;
  logic [17:0] w_code_first = 18'd0;
  bit   w_at_edge1 = 1'b0;
  always @(negedge ld_w) if (w_ld_fall_t == 0) w_ld_fall_t = $time;
  always @(posedge osc_en_w) if (w_osc_rise_t == 0) begin
    w_osc_rise_t = $time;
    w_osc_rise_rclk = rclk;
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

  // ---------------------------------------------------------------- unit instances
  logic [11:0]       u_frac = 12'd0;
  logic signed [2:0] u_m;
  alom_mash11 u_mash (.rclk, .rst_n, .frac (u_frac), .m (u_m));

  logic        d_load = 1'b0, d_hold = 1'b0, d_en = 1'b0, d_late = 1'b0;
  logic [17:0] d_lcode = 18'd0;
  logic [3:0]  d_kia = 4'd0, d_kit = 4'd0;
  wire  [17:0] d_code;
  wire         d_trk;
  alom_dlf u_dlf (.rclk, .rst_n, .load (d_load), .load_code (d_lcode), .hold (d_hold),
                  .dec_en (d_en), .dec_late (d_late), .ki_acq (d_kia), .ki_trk (d_kit),
                  .code (d_code), .tracking (d_trk));

  logic [5:0]        x_c = 6'd0;
  logic signed [2:0] x_m = 3'sd0;
  logic [3:0]        x_kp = 4'd0;
  wire  [66:0]       x_int;
  wire  [15:0]       x_up, x_dn;
  alom_decode u_dec (.rclk, .rst_n, .c (x_c), .m (x_m), .kp (x_kp),
                     .int_sel (x_int), .up_sel (x_up), .dn_sel (x_dn));

  // one filter cycle: apply inputs after a falling edge, look after the next rising edge
  task automatic dlf_cycle(input bit load, input logic [17:0] lc, input bit hold, input bit en,
                           input bit late);
    @(negedge rclk);
    d_load = load; d_lcode = lc; d_hold = hold; d_en = en; d_late = late;
    @(negedge rclk);
    d_load = 1'b0; d_en = 1'b0;
  endtask

  // ---------------------------------------------------------------- tests
  task automatic test_regs();
    logic [15:0] d;
    rd_check(A_ID, 16'hA701, "ID");
    rd_check(A_CTRL, 16'h0000, "CTRL reset");
    rd_check(A_NSEL, 16'h0002, "NSEL reset");
    rd_check(A_BAND, 16'h0008, "BAND reset");
    rd_check(A_CODE_INT, 16'h0020, "CODE_INT reset");
    rd_check(A_CODE_FRAC, 16'h0000, "CODE_FRAC reset");
    rd_check(A_GAIN, 16'h006A, "GAIN reset");
    rd_check(A_LOCKCFG, 16'h0026, "LOCKCFG reset");
    rd_check(A_STATUS, 16'hA080, "STATUS reset");
    rd_check(A_SEQ, 16'h0000, "SEQ reset");
    rd_check(A_FLAGS, 16'h0000, "FLAGS reset");
    rd_check(4'hB, 16'h0000, "unmapped address");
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
    wr(A_ID, 16'h1234); rd_check(A_ID, 16'hA701, "ID read-only");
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
      @(negedge rclk);
      u_frac = 12'(fr[j]);
      repeat (3) @(negedge rclk);
      for (int i = 0; i < 4096; i++) begin
        @(negedge rclk);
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
        @(negedge rclk);
        x_c = 6'(c); x_m = 3'(m); x_kp = 4'((c + m + 1) % 16);
        @(negedge rclk);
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
    logic [17:0] mid = 18'd32 << 12, c0;
    // load, hold, no decision
    dlf_cycle(1, 18'h2A5A5, 0, 0, 0);
    check(d_code == 18'h2A5A5 && !d_trk, "dlf: load");
    dlf_cycle(0, 0, 1, 1, 1);
    check(d_code == 18'h2A5A5, "dlf: hold freezes the code");
    dlf_cycle(0, 0, 0, 0, 1);
    check(d_code == 18'h2A5A5, "dlf: no decision, no step");
    // step sizes: ki_acq = ki_trk = ki
    for (int ki = 0; ki < 16; ki++) begin
      d_kia = 4'(ki); d_kit = 4'(ki);
      dlf_cycle(1, mid, 0, 0, 0);
      dlf_cycle(0, 0, 0, 1, 1);
      check(d_code == mid + (18'd1 << ki), $sformatf("dlf: late step 2^%0d", ki));
      dlf_cycle(0, 0, 0, 1, 0);
      dlf_cycle(0, 0, 0, 1, 0);
      check(d_code == mid - (18'd1 << ki), $sformatf("dlf: early step 2^%0d", ki));
    end
    // saturation
    d_kia = 4'd4; d_kit = 4'd4;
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
    d_kia = 4'd15; d_kit = 4'd15;
    dlf_cycle(1, 18'h3C000, 0, 0, 0);
    dlf_cycle(0, 0, 0, 1, 1);
    check(d_code == 18'h3FFFF, "dlf: largest step saturates");
    // gear: acquire with 2^9 until the first reversal, which and after which steps are 2^3
    d_kia = 4'd9; d_kit = 4'd3;
    c0 = mid;
    dlf_cycle(1, c0, 0, 0, 0);
    dlf_cycle(0, 0, 0, 1, 1); dlf_cycle(0, 0, 0, 1, 1); dlf_cycle(0, 0, 0, 1, 1);
    check(d_code == c0 + 18'd1536 && !d_trk, "dlf gear: three late steps of 2^9 in acquisition");
    dlf_cycle(0, 0, 1, 1, 0);
    check(d_code == c0 + 18'd1536 && !d_trk, "dlf gear: hold keeps the gear");
    dlf_cycle(0, 0, 0, 1, 0);
    check(d_code == c0 + 18'd1528 && d_trk, "dlf gear: the reversal steps 2^3 and shifts to track");
    dlf_cycle(0, 0, 0, 1, 0);
    dlf_cycle(0, 0, 0, 1, 1);
    check(d_code == c0 + 18'd1528 && d_trk, "dlf gear: tracking steps 2^3 both ways");
    dlf_cycle(1, c0, 0, 0, 0);
    check(!d_trk, "dlf gear: a load restarts acquisition");
    dlf_cycle(0, 0, 0, 1, 0);
    check(d_code == c0 - 18'd512, "dlf gear: acquisition step after a load");
  endtask

  // aligned entry: ld, osc_en on a falling edge, the ignored decisions, the gear, and [R8]
  task automatic test_entry();
    time p0;
    int  n_up;
    bit  steps_ok;
    pat = 1; glitch = 1'b1;
    warm_start(5, 20, 2048, 8, 2, 3, 1, 4, 2);
    for (int i = 0; i < 20 && !ld; i++) begin
      @(posedge rclk);
      #1;                                     // ld (one period) is updated at this edge
    end
    check(ld && !osc_en && rep_en && pd_en, "entry: ld high with the ring held, rep_en and pd_en on");
    check(dut.code == {6'd20, 12'd2048}, "entry: warm-start code loaded");
    check(band == 4'd5 && nsel == 2'd1, "entry: band and nsel from the registers");
    wait_entry(p0);
    check(p0 - ld_rise_t == T, $sformatf("entry: ld high for %0t ps, expected 1 period", p0 - ld_rise_t));
    check(((p0 - T / 2) % T) == 0, "entry: ld falls on a rising rclk edge");
    edges(2);
    check(osc_rise_t - p0 == T / 2, $sformatf("entry: osc_en rose %0t ps after ld fell, expected T/2", osc_rise_t - p0));
    check(osc_rise_rclk == 1'b0, "entry: rclk low when osc_en rose (a falling edge)");
    check(up_sel == 16'd1 << 3 && dn_sel == 16'd1 << 3, "entry: kp selects");
    edges(12);
    // code_v[0] is the code at the start; the first accepted decision (edge P6) moves it at P8
    check(code_v.size() >= 3, "entry: the code moved");
    if (code_v.size() >= 3) begin
      check(code_v[0] == {6'd20, 12'd2048}, "entry: the code at the start is the warm-start code");
      check(code_t[1] == p0 + 8 * T, $sformatf("entry: first step at P0 + %0d T, expected P0 + 8 T (decisions at P1..P5 ignored)",
                                                 (code_t[1] - p0) / T));
      check(code_v[1] == code_v[0] + 18'd256, "entry: first step 2^ki_acq up (bb captured on the falling edge)");
      check(code_t[2] == code_t[1] + T && code_v[2] == code_v[1] + 18'd256, "entry: acquisition steps every decision");
    end
    // reversal: the first early decision steps by 2^ki_trk
    pat = 0;
    edges(10);
    n_up = -1;
    for (int i = 1; i < code_v.size() && n_up < 0; i++) if (code_v[i] < code_v[i - 1]) n_up = i;
    steps_ok = n_up > 2;
    for (int i = 1; i < n_up; i++) if (code_v[i] != code_v[i - 1] + 18'd256) steps_ok = 1'b0;
    check(steps_ok, "entry: every late decision stepped 2^8 in acquisition");
    check(n_up > 0 && n_up + 1 < code_v.size() && code_v[n_up] == code_v[n_up - 1] - 18'd4 &&
          code_v[n_up + 1] == code_v[n_up] - 18'd4 && dut.tracking,
          "entry: the first reversal and after step 2^ki_trk (gear shift)");
    glitch = 1'b0;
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
      @(posedge rclk);
      #10 if (!lock) lock_drops++;
    end
    check(lock_drops == 0 && !lol, "lock: holds on a balanced stream for 10 windows, lol low");
    rd(A_STATUS, d);
    check(d[0] && !d[1] && d[2] && d[3], "lock: STATUS shows lock, tracking, running");
    // hysteresis: once locked, 5 late of 16 (within W/4 .. 3W/4, outside 3W/8 .. 5W/8) holds lock
    pat = 3; nlate = 5; lock_drops = 0;
    for (int i = 0; i < 16 * 4; i++) begin
      @(posedge rclk);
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

    // one-sided from the start (acquisition, the gear never shifts): no lol, no fault, no lock [R12]
    pat = 1;
    warm_start(5, 20, 0, 8, 2, 0, 2, 4, 1);
    wait_entry(p0);
    check(!lol, "one-sided: lol clear at the start");
    after_edge(p0, 6 + 16 * 8 + 2);
    rd(A_SEQ, d);
    check(!lol && !lock && !dut.tracking && !d[4],
          $sformatf("one-sided in acquisition: 8 all-late windows set no lol and no fault (lol %0b lock %0b tracking %0b fault seen %0b)",
                    lol, lock, dut.tracking, d[4]));
    // the gear shifts, then one-sided windows while tracking unwinds the overshoot: still no lol
    pat = 1;
    warm_start(5, 20, 0, 8, 2, 0, 2, 4, 3);
    wait_entry(p0);
    after_edge(p0, 10);                       // decisions P6 .. P10 late
    pat = 0;                                  // P11 on early: the reversal at P11 shifts the gear
    after_edge(p0, 6 + 16 * 5 + 2);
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
    check(osc_fall_t < ld_rise_t && osc_fall_rclk == 1'b0 && ld_rise_t - osc_fall_t == T / 2,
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
    check(w_osc_rise_t == edge_t(2) + T / 2 && w_osc_rise_rclk == 1'b0,
          $sformatf("warm reset: osc_en rose at %0t ps, expected T/2 after edge 2, rclk low", w_osc_rise_t));
    k_restart = int'((w_osc_rise_t + T / 2 + T / 2) / T);   // the first rising edge after osc_en rose
    check(w_osc_rise_t > 0 && k_restart == 3, $sformatf("warm reset: the restart edge (P1) is edge %0d, expected 3", k_restart));
    check(w_decok_t == edge_t(8), $sformatf("warm reset: the first accepted decision is taken at edge %0d, expected 8 (P6)",
                                            int'((w_decok_t + T / 2) / T)));
    // the decision at edge 8 (early, pat 0 at the time) moves the code at edge 10; those at 3..7 were ignored
    check(w_code_t == edge_t(10) && w_code_first == {6'(W_CODE_INT), 12'(W_CODE_FRAC)} - (18'd1 << W_KI_ACQ),
          $sformatf("warm reset: the code first moved at edge %0d by one early step 2^ki_acq, expected edge 10",
                    int'((w_code_t + T / 2) / T)));
    @(negedge rclk) addr_w = A_CTRL;      #10 d = rdata_w;
    check(d == 16'h0002, $sformatf("warm reset: CTRL reads mode warm (0x%h)", d));
    @(negedge rclk) addr_w = A_NSEL;      #10 d = rdata_w;
    check(d == 16'(W_NSEL), "warm reset: NSEL reset value");
    @(negedge rclk) addr_w = A_BAND;      #10 d = rdata_w;
    check(d == 16'(W_BAND), "warm reset: BAND reset value");
    @(negedge rclk) addr_w = A_CODE_INT;  #10 d = rdata_w;
    check(d == 16'(W_CODE_INT), "warm reset: CODE_INT reset value");
    @(negedge rclk) addr_w = A_CODE_FRAC; #10 d = rdata_w;
    check(d == 16'(W_CODE_FRAC), "warm reset: CODE_FRAC reset value");
    @(negedge rclk) addr_w = A_GAIN;      #10 d = rdata_w;
    check(d == 16'(W_KI_ACQ | (W_KI_TRK << 4) | (W_KP << 8)), $sformatf("warm reset: GAIN reset value (0x%h)", d));
    @(negedge rclk) addr_w = A_LOCKCFG;   #10 d = rdata_w;
    check(d == 16'(W_W_LOG2 | (W_L_CNT << 4)), $sformatf("warm reset: LOCKCFG reset value (0x%h)", d));
    @(negedge rclk) addr_w = A_FLAGS;     #10 d = rdata_w;
    check(d == 16'h0000, "warm reset: no clamp flags");
  endtask

  task automatic test_off();
    logic [17:0] c;
    wr(A_CTRL, 16'h0001);                     // start, mode off
    edges(2);
    #1 check(!osc_en && !rep_en && !ld && !pd_en && !lock, "off: ring held, counter, sampler off, no lock");
    check(osc_fall_rclk == 1'b0, "off: osc_en fell on a falling rclk edge");
    c = dut.code;
    pat = 1;
    edges(20);
    check(dut.code == c, "off: the filter is held");
  endtask

  initial begin
    $display("alom_logic_tb: start");
    edges(4);
    @(negedge rclk) rst_n = 1'b1;
    test_regs();
    test_warm_reset();
    test_mash();
    test_decode();
    test_dlf();
    test_entry();
    test_lock();
    test_balance();
    test_rails();
    test_off();
    check(n_sel_cyc > 1000 && bad_onehot == 0,
          $sformatf("top: selects one-hot in every cycle (%0d bad of %0d)", bad_onehot, n_sel_cyc));
    check(bad_tap == 0, $sformatf("top: int_sel at the registered c + 1 + m (%0d bad of %0d)", bad_tap, n_sel_cyc));
    check(bad_kp == 0, $sformatf("top: up_sel, dn_sel at kp (%0d bad of %0d)", bad_kp, n_sel_cyc));
    check(osc_bad_edge == 0 && osc_rises > 0,
          $sformatf("top: osc_en changed only on falling rclk edges (%0d of %0d changes off)",
                    osc_bad_edge, osc_rises + osc_falls));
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
