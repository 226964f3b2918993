// alom_lockdet: lock and loss-of-lock detection from the early/late balance.
//
// While en is high the detector cuts the accepted decisions into windows of W = 2^w_log2 (16..1024,
// the register clamps w_log2 to 4..10) and counts the late ones. A window is good when
//   - its late count is within W/2 +- W/8 (3W/8 .. 5W/8, both ends good),
//   - sel was high at every reference edge of the window (sel_ok: a reference edge that finds sel low
//     never entered the ring, the false lock of review R2), and
//   - the integer code stayed off its rails (1..62).
// lock rises after L (l_cnt, 1..15) consecutive good windows. Once locked the balance has hysteresis:
// lock holds while each window's late count stays within W/2 +- W/4 (W/4 .. 3W/4) with sel high at
// every reference edge; a bang-bang loop's dither and slow limit cycles move a short window's count by
// more than W/8 without any loss of lock. A window outside that drops lock. Loss of lock (lol, sticky
// until lol_clr) is set by
//   - a window that drops lock;
//   - at any time while en: the integer code at a rail (0 or 63: checked every cycle, restarts the
//     window) or a sel miss;
//   - once armed: a one-sided window (all early or all late).
// The rail, the sel miss and the armed one-sided window are the faults from which the loop cannot
// lock (fault pulses for one cycle: the relock hook of alom_seq).
//
// Arming [review R12]: acquisition is one-sided by nature (from a warm start 0.1 tap off the first
// window is 15 or 16 late of 16), and so is the first stretch of tracking, while the smaller tracking
// step unwinds the acquisition's overshoot (the integral path's delay of about 13 cycles at the
// acquisition step). The one-sided check is armed once the loop has settled -- the filter's gear has
// shifted (tracking) and a good window has ended since -- or is locked; en low disarms it. The
// discrete-time model (python3 model/dloop.py --lockdet --runs 3000) gives lol in 1.3 % of warm
// starts 0.3 tap off at the loop bench's gains (W 16) with the check armed at the gear shift alone, and
// in 28 % (0.1 tap off) to 99 % (0.3) at the reset gains (W 64); armed once settled, none beyond the
// windows that drop lock. The rail check stays armed: a
// code at a rail is no part of a warm start's acquisition (the code search leaves it within +-1.5 %),
// the loop cannot lock from there, and with the check disarmed the fault would show neither lock nor
// lol. Window and count defaults: the register map (alom_regs), from the same model.
//
// en low (mode off, aligned entry, ignored decisions) clears the window, lock and the arming, and
// keeps lol.
module alom_lockdet (
  input  logic       rclk,
  input  logic       rst_n,
  input  logic       en,         // detector running
  input  logic       dec_en,     // an accepted decision this cycle
  input  logic       dec_late,   // the decision: 1 late, 0 early
  input  logic       sel_ok,     // sel was high at this decision's reference edge
  input  logic       tracking,   // the filter's gear has shifted (alom_dlf)
  input  logic [5:0] code_int,   // integer part of the integral code
  input  logic [3:0] w_log2,     // window length, log2 (4..10)
  input  logic [3:0] l_cnt,      // good windows needed for lock (1..15)
  input  logic       lol_clr,    // register write: clear lol
  output logic       lock,
  output logic       lol,
  output logic       fault       // one-cycle pulse: rail, one-sided window or sel miss
);
  logic [10:0] n_dec;            // decisions so far in this window, 0..W-1
  logic [10:0] n_late;           // late decisions so far in this window
  logic        sel_all;          // sel high at every reference edge so far in this window
  logic [3:0]  n_good;           // consecutive good windows, saturating
  logic        settled;          // a good window has ended while tracking (since en rose)

  logic [10:0] w_len, lo, hi, late_tot;
  logic [10:0] keep_lo, keep_hi;
  logic        last, rail, sel_tot, one_sided, good, keep, armed, fatal, lol_set;

  assign w_len     = 11'd1 << w_log2;
  assign lo        = 11'd3 << (w_log2 - 4'd3);            // 3W/8
  assign hi        = 11'd5 << (w_log2 - 4'd3);            // 5W/8
  assign keep_lo   = 11'd1 << (w_log2 - 4'd2);            // W/4: hold lock (hysteresis)
  assign keep_hi   = 11'd3 << (w_log2 - 4'd2);            // 3W/4
  assign late_tot  = n_late + {10'd0, dec_late};
  assign last      = (n_dec == w_len - 11'd1);
  assign rail      = (code_int == 6'd0) || (code_int == 6'd63);
  assign sel_tot   = sel_all && sel_ok;
  assign one_sided = (late_tot == 11'd0) || (late_tot == w_len);
  assign good      = (late_tot >= lo) && (late_tot <= hi) && sel_tot;
  assign keep      = (late_tot >= keep_lo) && (late_tot <= keep_hi) && sel_tot;
  assign armed     = settled || lock;
  assign fatal     = en && (rail || (dec_en && last && ((armed && one_sided) || !sel_tot)));
  assign lol_set   = fatal || (en && !rail && dec_en && last && lock && !keep);

  always_ff @(posedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      n_dec   <= 11'd0;
      n_late  <= 11'd0;
      sel_all <= 1'b1;
      n_good  <= 4'd0;
      settled <= 1'b0;
      lock    <= 1'b0;
      lol     <= 1'b0;
      fault   <= 1'b0;
    end else begin
      fault <= fatal;
      lol   <= lol_set || (lol && !lol_clr);
      if (!en)
        settled <= 1'b0;
      else if (dec_en && last && good && tracking && !rail)
        settled <= 1'b1;
      if (!en || rail) begin
        n_dec   <= 11'd0;
        n_late  <= 11'd0;
        sel_all <= 1'b1;
        n_good  <= 4'd0;
        lock    <= 1'b0;
      end else if (dec_en) begin
        if (last) begin
          n_dec   <= 11'd0;
          n_late  <= 11'd0;
          sel_all <= 1'b1;
          if (lock && keep) begin
            if (good && n_good != 4'd15)
              n_good <= n_good + 4'd1;
          end else if (!lock && good) begin
            if (n_good != 4'd15)
              n_good <= n_good + 4'd1;
            if ({1'b0, n_good} + 5'd1 >= {1'b0, l_cnt})
              lock <= 1'b1;
          end else begin
            n_good <= 4'd0;
            lock   <= 1'b0;
          end
        end else begin
          n_dec   <= n_dec + 11'd1;
          n_late  <= late_tot;
          sel_all <= sel_tot;
        end
      end
    end
  end
endmodule
