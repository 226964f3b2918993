// alom_seq: the start-up sequencer.
//
// Modes (architecture, "Modes"): off, count (band and code search, monitor reading), acquire and track
// (S_RUN: alom_dlf's gear), warm start. A register write of start runs the mode written with it:
//   off   S_OFF: the ring held (osc_en = 0), rep_en = ld = pd_en = 0; the filter follows the code
//         registers (the RDAC and its filter settle on the programmed code before a warm start).
//   warm  the aligned entry with the warm-start registers (band, code, N), then acquire and track.
//   cold  count mode and the searches (alom_search: band, code, refinement by aligned restarts), then
//         the aligned entry with the code found, then acquire and track.
// A start in any state abandons what runs and starts over.
//
// Aligned entry into replacement [review R2], used by every entry (warm start, the end of the
// searches, each refinement restart, the end of a monitor reading, relock, a change of N):
//   S_LOAD  one cycle: the ring is held (osc_en falls on the next falling rclk edge); a warm start or
//           the searches' end loads the code into the filter (gear back to acquire) and the top
//           latches band and N. rep_en and pd_en rise (from count mode, one cycle later: the ring is
//           held first).
//   S_SETL  after a code change by the searches only: settle reference cycles (register SRCH) with the
//           ring held, for the integral RDAC's filter.
//   S_HOLD  HOLD_CYCLES (1) cycle: ld = 1, the counter loads its terminal state (sel high) while the
//           ring is held (tspc_div: ld pulls every flop's qb low statically and stops the flops' clock).
//   S_REL   ld falls on this rising edge (P0) and osc_en rises on the falling edge half a period later,
//           while the reference is low; the next reference rising edge, the restart edge P1, restarts
//           the ring through the mux's b input.
//   S_IGN   the decision taken at the restart edge and the IGN_DECISIONS (4) after it are ignored
//           (filter held, lock detector paused).
//   S_RUN   decisions accepted: the filter acquires with ki_acq until a balanced window of
//           decisions, then tracks with ki_trk (alom_dlf's gear); lock detection runs.
// Edge by edge, with P0 the rising edge on which ld falls: osc_en rises at P0 + T/2, the restart edge
// is P1, the decisions taken at P1 .. P5 are ignored and P6's is the first accepted (dec_ok is set at
// edge k for the decision taken at edge k).
//
// Refinement restart (second review of the plan, case 1): S_LOAD, S_SETL, S_HOLD, S_REL as above, then
// S_PROBE: the decision taken at P2, the first after the restart edge (the line ran N cycles from P1),
// is registered at P3 and handed to the search (probe_done, one cycle); then S_PWAIT, the ring held,
// until the search asks for the next restart or is done.
//
// Count mode (S_CNT): osc_en = 1 (the ring runs free), rep_en = 0 (sel low, replacement paused),
// pd_en = 0 (the sampler stops and holds its decision, so vtp sits on one half), ld = 0, filter held.
// It is entered through S_STOP, one cycle with the ring held (osc_en falls on a falling edge), so
// that the ring restarts free on the falling edge after S_CNT begins and no replacement is paused
// while the ring runs.
//
// Monitor reading: a write of measure in S_RUN pauses replacement for one count of 1024 reference
// cycles (alom_monitor), the filter held, then returns through the aligned entry without reloading
// the code (S_LOAD, S_HOLD, S_REL, S_IGN, S_RUN). The lock detector is paused, not cleared, from
// the measure to S_RUN (det_en stays high and no decision is accepted), so lock and the in-lock tally
// carry over a reading. A measure outside S_RUN is ignored.
//
// Relock: a lock-detector fault (a code at a rail, an armed one-sided window, a sel miss) in a loop
// started cold starts the cold start over (band search first; relock pulse). A loop started warm keeps
// its code and raises lol; the fault sets relock_pend, which a start clears, and the host decides
// (a warm start is itself the fast relock).
// A change of N (nsel_chg, a write of NSEL that changes it) while not off starts over in the mode the
// loop was started in: cold, a new search at the new N; warm, the warm start with the registers' band,
// code and the new N. Both end through the aligned entry.
//
// Out of reset: WARM_AT_RESET = 1 (alom_logic's RST_MODE = 1, the control register's reset mode warm):
// reset is S_LOAD's result, so the sequencer resets into S_HOLD with ld, rep_en and pd_en high and the
// ring held, the filter at the reset code (the warm-start registers' reset values), band and N at
// theirs. The first rising edge after rst_n rises ends S_HOLD: P0 is that edge, the restart edge P1 the
// next, P6 the first accepted decision. With rst_n low at the first edge only, P0 is edge 2, P1 edge 3
// and P6 edge 8 from time 0 (tb/alom_cosim.sv). COLD_AT_RESET = 1 (RST_MODE = 2): reset into S_OFF,
// and the first rising edge after rst_n rises starts the cold start, as a start write would.
module alom_seq #(
  parameter bit WARM_AT_RESET = 1'b0,  // 1: reset into S_HOLD, the aligned entry of a warm start
  parameter bit COLD_AT_RESET = 1'b0   // 1: a cold start at the first edge after reset
) (
  input  logic       rclk,
  input  logic       rst_n,
  input  logic       start,        // register write of start (one-cycle pulse)
  input  logic [1:0] mode,         // mode written with start: 0 off, 1 warm, 2 cold
  input  logic       measure,      // register write of measure (one-cycle pulse)
  input  logic       nsel_chg,     // register write that changed NSEL (one-cycle pulse)
  input  logic [5:0] settle,       // reference cycles of S_SETL (0: none)
  input  logic       fault,        // lock detector fault pulse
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

  localparam logic [5:0] HOLD_CYCLES   = 6'd1;  // ld high for 1 rclk cycle with the ring held
  localparam logic [5:0] IGN_DECISIONS = 6'd4;  // decisions ignored after the restart edge's own
  localparam logic [5:0] PROBE_READ    = 6'd2;  // P2's decision is registered at P3 (S_PROBE's cnt 2)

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

  assign relock_now = fault && cold && det_en;
  assign restart    = start || boot_go || relock_now || (nsel_chg && state != S_OFF);
  // the mode of a restart: a start's own; out of reset or a relock, cold; a change of N, the loop's
  assign go_cold = restart && (start ? (mode == MODE_COLD) : (boot_go || relock_now || cold));
  assign go_warm = restart && (start ? (mode == MODE_WARM) : !(boot_go || relock_now || cold));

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
        default: st_n = S_OFF;
      endcase
    end
  end

  // rep_en and pd_en: off in S_OFF and count mode; kept through S_STOP, and through S_LOAD from count
  // mode (they rise once the ring is held)
  always_comb begin
    case (st_n)
      S_OFF, S_CNT: rep_n = 1'b0;
      S_STOP:       rep_n = rep_en;
      S_LOAD:       rep_n = (state == S_CNT) ? rep_en : 1'b1;
      default:      rep_n = 1'b1;
    endcase
  end

  always_ff @(posedge rclk or negedge rst_n) begin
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
      srch_stop   <= restart && !go_cold;
      mon_go      <= mon_n && (state == S_STOP) && !restart;
      relock      <= relock_now;
    end
  end

  // osc_en changes only on falling rclk edges, while the reference is low.
  always_ff @(negedge rclk or negedge rst_n) begin
    if (!rst_n)
      osc_en <= 1'b0;
    else
      osc_en <= osc_req;
  end

  assign dlf_load   = (state == S_LOAD) && ent_load;
  // While off the filter follows the code registers, so the RDAC and its filter settle on the
  // programmed code before a warm start restarts the ring.
  assign dlf_follow = (state == S_OFF);
  assign running    = (state == S_RUN);
  assign det_en     = running || mon;
  assign probe_done = (state == S_PROBE) && (cnt == PROBE_READ);
endmodule
