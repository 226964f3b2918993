module alom_seq #(
  parameter bit WARM_AT_RESET = 1'b0,  // 1: reset into S_HOLD, the aligned entry of a warm start
  parameter bit COLD_AT_RESET = 1'b0   // 1: a cold start at the first edge after reset
) (
  input  logic       lclk,
  input  logic       rst_n,
  input  logic       start,        // register write of start (one-cycle pulse)
  input  logic [1:0] mode,         // mode written with start: 0 off, 1 warm, 2 cold
  input  logic       measure,      // register write of measure (one-cycle pulse)
  input  logic       nsel_chg,     // register write that changed NSEL (one-cycle pulse)
  input  logic [5:0] settle,       // reference cycles of S_SETL (0: none)
  input  logic       fault,        // lock detector fault pulse
  input  logic       lock,
  input  logic [3:0] w_log2,       // lock window, for the wait for lock
  input  logic [2:0] retry_max,    // cold attempts before giving up (1..7)
  input  logic       srch_limit,   // the code search ended on a limit (pulse)
  input  logic       srch_probe,   // the search asks for a refinement restart (pulse)
  input  logic       srch_done,    // the search is done (pulse)
  input  logic       mon_done,     // the monitor reading's count is done (pulse)
  output logic       osc_en,       // the mux's en (falling-edge flop)
  output logic       rep_en,       // the counter's en
  output logic       ld,           // the counter's load of its terminal state
  output logic       pd_en,        // the sampler's enable
  output logic       dlf_load,     // load the code into the filter (gear back to acquire)
  output logic       dlf_follow,   // off: the filter follows the code registers
  output logic       running,      // decisions are accepted this cycle (S_RUN)
  output logic       dec_ok,       // the decision taken at the last rising edge is to be accepted
  output logic       det_en,       // the lock detector runs (S_RUN) or is paused by a monitor reading
  output logic       relock_pend,  // a fault was seen since the last start
  output logic       cold,         // the loop was started cold: band and code come from the search
  output logic       srch_go,      // start the search (pulse)
  output logic       srch_stop,    // abandon the search (pulse)
  output logic       mon_go,       // start the monitor reading's count (pulse)
  output logic       probe_done,   // the refinement restart's first decision is in (one cycle)
  output logic       relock,       // a fault restarted a cold-started loop (pulse)
  output logic       cal_fail,     // the cold attempts ran out: ring held until a start
  output logic       ev_fail,      // cal_fail rose (pulse)
  output logic [2:0] tries,        // cold attempts since the start or the last lock
  output logic [3:0] state
);
  localparam logic [1:0] MODE_WARM = 2'd1, MODE_COLD = 2'd2;  // any other mode is off

  localparam logic [3:0] S_OFF   = 4'd0;
  localparam logic [3:0] S_LOAD  = 4'd1;
  localparam logic [3:0] S_HOLD  = 4'd2;
  localparam logic [3:0] S_REL   = 4'd3;
  localparam logic [3:0] S_IGN   = 4'd4;
  localparam logic [3:0] S_RUN   = 4'd5;
  localparam logic [3:0] S_SETL  = 4'd6;
  localparam logic [3:0] S_PROBE = 4'd7;
  localparam logic [3:0] S_STOP  = 4'd8;
  localparam logic [3:0] S_CNT   = 4'd9;
  localparam logic [3:0] S_PWAIT = 4'd10;
  localparam logic [3:0] S_FAIL  = 4'd11;

  localparam logic [5:0] HOLD_CYCLES   = 6'd1;  // ld high for 1 lclk cycle with the ring held
  localparam logic [5:0] IGN_DECISIONS = 6'd4;  // decisions ignored after the restart edge's own
  // the probe reads the first decision that S_IGN would accept (P6's, registered at P7): the earlier
  // ones still carry the restart's own error
  localparam logic [5:0] PROBE_READ    = IGN_DECISIONS + 6'd2;

  // what the entry under way leads to
  localparam logic [1:0] K_RUN = 2'd0, K_PROBE = 2'd1;

  logic [3:0] st_n;
  logic [5:0] cnt, cnt_n;
  logic       osc_req;                          // osc_en request, rising-edge flop
  logic       boot_go;                          // the cold start out of reset is due
  logic [1:0] kind, kind_n;                     // the entry under way: to S_RUN or a probe
  logic       ent_load, ent_load_n;             // S_LOAD loads the code
  logic       ent_setl, ent_setl_n;             // S_SETL after S_LOAD
  logic       mon, mon_n;                       // a monitor reading from S_RUN is under way
  logic       cold_n;
  logic       restart, go_cold, go_warm, relock_now, rep_n;
  logic       retry, give_up, wait_over, fresh;
  logic [15:0] wait_cnt;                        // cycles in S_RUN without lock

  // a cold attempt fails on a fault, a search limit or no lock within 32 windows
  assign wait_over  = (wait_cnt == (16'd1 << (w_log2 + 4'd5)) - 16'd1);
  assign relock_now = fault && cold && det_en;
  assign retry      = cold && !cal_fail && (relock_now || srch_limit || (running && !lock && wait_over));
  assign fresh      = start || boot_go || (nsel_chg && state != S_OFF);
  assign give_up    = retry && !fresh && (tries >= retry_max);
  assign restart    = fresh || (retry && !give_up);
  // the mode of a restart: a start's own; out of reset or a retry, cold; a change of N, the loop's
  assign go_cold = restart && (start ? (mode == MODE_COLD) : (boot_go || retry || cold));
  assign go_warm = restart && (start ? (mode == MODE_WARM) : !(boot_go || retry || cold));

  always_comb begin
    st_n       = state;
    cnt_n      = cnt;
    kind_n     = kind;
    ent_load_n = ent_load;
    ent_setl_n = ent_setl;
    mon_n      = mon;
    cold_n     = cold;
    if (restart) begin
      cnt_n  = 6'd0;
      mon_n  = 1'b0;
      kind_n = K_RUN;
      if (go_warm) begin
        st_n       = S_LOAD;
        ent_load_n = 1'b1;
        ent_setl_n = 1'b0;
        cold_n     = 1'b0;
      end else if (go_cold) begin
        st_n   = S_STOP;
        cold_n = 1'b1;
      end else begin
        st_n   = S_OFF;
        cold_n = 1'b0;
      end
    end else if (give_up) begin
      st_n  = S_FAIL;
      cnt_n = 6'd0;
      mon_n = 1'b0;
    end else begin
      case (state)
        S_LOAD: begin
          st_n  = (ent_setl && settle != 6'd0) ? S_SETL : S_HOLD;
          cnt_n = 6'd0;
        end
        S_SETL: begin
          cnt_n = cnt + 6'd1;
          if (cnt_n >= settle) begin
            st_n  = S_HOLD;
            cnt_n = 6'd0;
          end
        end
        S_HOLD: begin
          cnt_n = cnt + 6'd1;
          if (cnt_n == HOLD_CYCLES) begin
            st_n  = S_REL;
            cnt_n = 6'd0;
          end
        end
        S_REL: begin
          st_n  = (kind == K_PROBE) ? S_PROBE : S_IGN;
          cnt_n = 6'd0;
        end
        S_IGN: begin
          cnt_n = cnt + 6'd1;
          if (cnt_n == IGN_DECISIONS) begin
            st_n  = S_RUN;
            cnt_n = 6'd0;
            mon_n = 1'b0;
          end
        end
        S_PROBE: begin
          cnt_n = cnt + 6'd1;
          if (cnt == PROBE_READ) begin
            st_n  = S_PWAIT;
            cnt_n = 6'd0;
          end
        end
        S_RUN: begin
          if (measure) begin
            st_n  = S_STOP;
            mon_n = 1'b1;
          end
        end
        S_STOP: st_n = S_CNT;
        S_CNT, S_PWAIT: begin
          if (mon) begin
            if (mon_done) begin                 // back without reloading the code
              st_n       = S_LOAD;
              kind_n     = K_RUN;
              ent_load_n = 1'b0;
              ent_setl_n = 1'b0;
            end
          end else if (srch_probe) begin
            st_n       = S_LOAD;
            kind_n     = K_PROBE;
            ent_load_n = 1'b0;
            ent_setl_n = 1'b1;
          end else if (srch_done) begin
            st_n       = S_LOAD;
            kind_n     = K_RUN;
            ent_load_n = 1'b1;
            ent_setl_n = 1'b1;
          end
        end
        S_OFF, S_FAIL: ;
        default: st_n = S_OFF;
      endcase
    end
  end

  // rep_en and pd_en: off in S_OFF and count mode; kept through S_STOP, and through S_LOAD from count
  // mode (they rise once the ring is held)
  always_comb begin
    case (st_n)
      S_OFF, S_CNT, S_FAIL: rep_n = 1'b0;
      S_STOP:       rep_n = rep_en;
      S_LOAD:       rep_n = (state == S_CNT) ? rep_en : 1'b1;
      default:      rep_n = 1'b1;
    endcase
  end

  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= WARM_AT_RESET ? S_HOLD : S_OFF;
      cnt         <= 6'd0;
      ld          <= WARM_AT_RESET;
      rep_en      <= WARM_AT_RESET;
      pd_en       <= WARM_AT_RESET;
      osc_req     <= 1'b0;
      dec_ok      <= 1'b0;
      relock_pend <= 1'b0;
      boot_go     <= COLD_AT_RESET && !WARM_AT_RESET;
      kind        <= K_RUN;
      ent_load    <= 1'b0;
      ent_setl    <= 1'b0;
      mon         <= 1'b0;
      cold        <= 1'b0;
      srch_go     <= 1'b0;
      srch_stop   <= 1'b0;
      mon_go      <= 1'b0;
      relock      <= 1'b0;
      cal_fail    <= 1'b0;
      ev_fail     <= 1'b0;
      tries       <= 3'd0;
      wait_cnt    <= 16'd0;
    end else begin
      state       <= st_n;
      cnt         <= cnt_n;
      kind        <= kind_n;
      ent_load    <= ent_load_n;
      ent_setl    <= ent_setl_n;
      mon         <= mon_n;
      cold        <= cold_n;
      boot_go     <= 1'b0;
      ld          <= (st_n == S_HOLD);
      rep_en      <= rep_n;
      pd_en       <= rep_n;
      osc_req     <= (st_n == S_REL) || (st_n == S_IGN) || (st_n == S_RUN) || (st_n == S_PROBE) ||
                     (st_n == S_CNT);
      dec_ok      <= (state == S_RUN);
      relock_pend <= !start && (relock_pend || fault);
      srch_go     <= go_cold;
      srch_stop   <= (restart && !go_cold) || give_up;
      mon_go      <= mon_n && (state == S_STOP) && !restart;
      relock      <= relock_now && !give_up;
      cal_fail    <= give_up || (cal_fail && !restart);
      ev_fail     <= give_up;
      if (fresh)
        tries <= go_cold ? 3'd1 : 3'd0;
      else if (go_cold)
        tries <= tries + 3'd1;
      else if (lock)
        tries <= 3'd0;
      if (running && !lock && !wait_over)
        wait_cnt <= wait_cnt + 16'd1;
      else
        wait_cnt <= 16'd0;
    end
  end

  // osc_en changes only on falling lclk edges, while the reference is low.
  always_ff @(negedge lclk or negedge rst_n) begin
    if (!rst_n)
      osc_en <= 1'b0;
    else
      osc_en <= osc_req;
  end

  assign dlf_load   = (state == S_LOAD) && ent_load;
  // while off the filter follows the code registers, so the RDAC and its filter settle on the
  // programmed code before a warm start restarts the ring.
  assign dlf_follow = (state == S_OFF);
  assign running    = (state == S_RUN);
  assign det_en     = running || mon;
  assign probe_done = (state == S_PROBE) && (cnt == PROBE_READ);
endmodule
