module alom_monitor #(
  parameter int unsigned MON_LEN    = 1024,  // monitor reading: gate length, reference cycles
  // the flag is taken about mon_ref, the locked line's own reading (1023 at reset: the free ring at the
  // locked code runs about 0.1 % slow), not about 1024. Then a 1 % error reads 9 or more off and a
  // locked line at most 2, so 6 leaves 3 counts each side; about 1024 the margin was 0.24.
  parameter int unsigned MON_TOL    = 6,
  parameter int unsigned TIMEOUT    = 16,    // reference cycles to wait for the acknowledge
  parameter int unsigned PRE_CYCLES = 2,     // reference cycles from a request to the gate's rise
  parameter int unsigned TALLY_W    = 1024,  // tally window, decisions
  parameter int unsigned TALLY_TOL  = 64     // tally: flag a late count more than this off TALLY_W/2
) (
  input  logic        lclk,
  input  logic        rst_n,
  input  logic        dv,           // the divided line: the counter's clock
  input  logic        rst_dv_n,     // reset released on dv
  input  logic [11:0] mon_ref,      // the reading's centre
  // count requests (one-cycle pulses, while no count runs)
  input  logic        s_go,         // a search count of s_len reference cycles
  input  logic [10:0] s_len,
  input  logic        m_go,         // a monitor reading of MON_LEN reference cycles
  output logic        busy,         // a count runs (request to result)
  output logic        gate,         // the gate (lclk domain, registered)
  output logic        done,         // one-cycle pulse: a count's result is in val
  output logic        done_mon,     // the count that is done was a monitor reading
  output logic [11:0] val,          // the count (0 when dead); held until the next result
  output logic        dead,         // the count that is done timed out (dead line); held
  output logic [11:0] mon_val,      // the last monitor reading (0 when dead)
  output logic        mon_dead,     // the last monitor reading timed out
  output logic        mon_err,      // the last monitor reading was MON_TOL or more off mon_ref, or dead
  output logic        mon_valid,    // a monitor reading has completed since reset
  output logic        ev_dead,      // one-cycle pulse with done when dead
  output logic        ev_err,       // one-cycle pulse with a monitor reading's done when err
  // tally
  input  logic        lock,
  input  logic        dec_en,       // an accepted decision this cycle
  input  logic        dec_late,     // the decision: 1 late
  output logic [10:0] tally,        // late decisions in the last complete in-lock window
  output logic        tally_valid,  // a window has completed since reset
  output logic        ev_imb        // one-cycle pulse: the window that completed is imbalanced
);
  localparam logic [1:0] R_IDLE = 2'd0, R_PRE = 2'd1, R_GATE = 2'd2, R_WAIT = 2'd3;

  // dv domain
  logic        g1, g2, g3;           // gate synchroniser, and its last value
  logic [11:0] cnt_dv;               // the count, frozen while the synchronised gate is low
  logic        req;                  // toggles one dv edge after the synchronised gate falls

  always_ff @(posedge dv or negedge rst_dv_n) begin
    if (!rst_dv_n) begin
      g1     <= 1'b0;
      g2     <= 1'b0;
      g3     <= 1'b0;
      cnt_dv <= 12'd0;
      req    <= 1'b0;
    end else begin
      g1 <= gate;
      g2 <= g1;
      g3 <= g2;
      if (g2 && !g3)
        cnt_dv <= 12'd1;                                  // the first edge inside the gate
      else if (g2 && cnt_dv != 12'hFFF)
        cnt_dv <= cnt_dv + 12'd1;                          // saturating
      if (!g2 && g3)
        req <= !req;                                       // frozen since the last edge: hand over
    end
  end

  // lclk domain
  logic [1:0]  rst_st;
  logic        r1, r2, ack;          // req synchroniser, last req value taken
  logic [10:0] len, tcnt;            // gate length; cycles in this phase
  logic        is_mon;               // the running count is a monitor reading
  logic        err_now;

  assign busy = (rst_st != R_IDLE);
  assign err_now = (r2 != ack) &&
                   ({1'b0, cnt_dv} >= {1'b0, mon_ref} + 13'(MON_TOL) ||
                    {1'b0, cnt_dv} + 13'(MON_TOL) <= {1'b0, mon_ref});

  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) begin
      rst_st   <= R_IDLE;
      r1       <= 1'b0;
      r2       <= 1'b0;
      ack      <= 1'b0;
      gate     <= 1'b0;
      len      <= 11'd0;
      tcnt     <= 11'd0;
      is_mon   <= 1'b0;
      done     <= 1'b0;
      done_mon <= 1'b0;
      val      <= 12'd0;
      dead     <= 1'b0;
      mon_val   <= 12'd0;
      mon_dead  <= 1'b0;
      mon_err   <= 1'b0;
      mon_valid <= 1'b0;
      ev_dead  <= 1'b0;
      ev_err   <= 1'b0;
    end else begin
      r1      <= req;
      r2      <= r1;
      done    <= 1'b0;
      ev_dead <= 1'b0;
      ev_err  <= 1'b0;
      case (rst_st)
        R_IDLE: begin
          ack <= r2;                                       // drop a late acknowledge
          if (m_go || s_go) begin
            rst_st <= R_PRE;
            is_mon <= m_go;
            len    <= m_go ? 11'(MON_LEN) : s_len;
            tcnt   <= 11'd0;
          end
        end
        R_PRE: begin
          ack  <= r2;
          tcnt <= tcnt + 11'd1;
          if (tcnt + 11'd1 >= 11'(PRE_CYCLES)) begin
            rst_st <= R_GATE;
            gate   <= 1'b1;
            tcnt   <= 11'd0;
          end
        end
        R_GATE: begin
          ack  <= r2;
          tcnt <= tcnt + 11'd1;
          if (tcnt + 11'd1 >= len) begin                   // high for len cycles
            rst_st <= R_WAIT;
            gate   <= 1'b0;
            tcnt   <= 11'd0;
          end
        end
        R_WAIT: begin
          tcnt <= tcnt + 11'd1;
          if (r2 != ack) begin                             // the acknowledge: take the frozen count
            ack      <= r2;
            val      <= cnt_dv;
            dead     <= 1'b0;
            done     <= 1'b1;
            done_mon <= is_mon;
            if (is_mon) begin
              mon_val   <= cnt_dv;
              mon_dead  <= 1'b0;
              mon_err   <= err_now;
              mon_valid <= 1'b1;
              ev_err    <= err_now;
            end
            rst_st   <= R_IDLE;
          end else if (tcnt + 11'd1 >= 11'(TIMEOUT)) begin // no acknowledge: dead line
            val      <= 12'd0;
            dead     <= 1'b1;
            done     <= 1'b1;
            done_mon <= is_mon;
            ev_dead  <= 1'b1;
            if (is_mon) begin
              mon_val   <= 12'd0;
              mon_dead  <= 1'b1;
              mon_err   <= 1'b1;
              mon_valid <= 1'b1;
              ev_err    <= 1'b1;
            end
            rst_st   <= R_IDLE;
          end
        end
        default: rst_st <= R_IDLE;
      endcase
    end
  end

  // in-lock tally
  logic [10:0] n_dec, n_late, late_tot;
  logic        t_last;

  assign late_tot = n_late + {10'd0, dec_late};
  assign t_last   = (n_dec == 11'(TALLY_W - 1));

  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) begin
      n_dec       <= 11'd0;
      n_late      <= 11'd0;
      tally       <= 11'd0;
      tally_valid <= 1'b0;
      ev_imb      <= 1'b0;
    end else begin
      ev_imb <= 1'b0;
      if (!lock) begin
        n_dec  <= 11'd0;
        n_late <= 11'd0;
      end else if (dec_en) begin
        if (t_last) begin
          n_dec       <= 11'd0;
          n_late      <= 11'd0;
          tally       <= late_tot;
          tally_valid <= 1'b1;
          ev_imb      <= (late_tot > 11'(TALLY_W / 2 + TALLY_TOL)) ||
                         (late_tot < 11'(TALLY_W / 2 - TALLY_TOL));
        end else begin
          n_dec  <= n_dec + 11'd1;
          n_late <= late_tot;
        end
      end
    end
  end
endmodule
