module alom_lockdet (
  input  logic       lclk,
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
  input  logic       lol_hold,   // held high while a calibration has failed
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

  always_ff @(posedge lclk or negedge rst_n) begin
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
      lol   <= lol_set || lol_hold || (lol && !lol_clr);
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
