// alom_seq: the start-up sequencer (first cut: off and warm start).
//
// After rst_n the loop is off: osc_en = 0 (ring held), rep_en = 0, ld = 0, pd_en = 0, and the filter
// follows the code registers (the RDAC shows the programmed code, so its filter has settled there
// by the time a warm start restarts the ring).
// A register write of start with mode warm runs the aligned entry into replacement (review R2):
//   S_LOAD  one cycle: the ring is held (osc_en falls on the next falling rclk edge), the filter loads
//           the warm-start code, the top latches band and N; rep_en and pd_en rise.
//   S_HOLD  HOLD_CYCLES (1) cycle: ld = 1, the counter loads its terminal state (sel high) while the
//           ring is held (tspc_div: ld pulls every flop's qb low statically and stops the flops' clock;
//           a reference period is many times what that takes).
//   S_REL   ld falls on this rising edge and osc_en rises on the falling edge half a period later,
//           while the reference is low; the next reference rising edge (the restart edge) restarts
//           the ring through the mux's b input.
//   S_IGN   the decision taken at the restart edge and the IGN_DECISIONS (4) after it are ignored
//           (filter held, lock detector off).
//   S_RUN   decisions accepted: the filter acquires with ki_acq until the decisions first reverse,
//           then tracks with ki_trk (alom_dlf's gear); lock detection runs.
// A start with mode off goes back to S_OFF. A start with mode warm from any state reruns the entry.
//
// Warm start out of reset (WARM_AT_RESET = 1: alom_logic's RST_MODE = 1, the control register's reset
// value mode warm): reset is S_LOAD's result, so the sequencer resets into S_HOLD with ld, rep_en and
// pd_en high and the ring held, the filter at the reset code (the warm-start registers' reset values),
// band and N at theirs. The first rising edge after rst_n rises ends S_HOLD: P0 is that edge, the
// restart edge P1 the next, P6 the first accepted decision. With rst_n low at the first edge only,
// P0 is edge 2, P1 edge 3 and P6 edge 8 from time 0 (tb/alom_cosim.sv).
//
// Edge by edge, with P0 the rising edge on which ld falls: osc_en rises at P0 + T/2, the restart edge
// is P1, the decisions taken at P1 .. P5 are ignored and P6's is the first accepted (dec_ok is set at
// edge k for the decision taken at edge k).
//
// Rules for the searches of the next issue (second review of the plan, case 1): after the counted code
// search, refine the code to within 0.5 % of the target with the sampler's first decision after each
// of a few aligned restarts, and only then enter continuous replacement; the model carries the sel
// window, so that a search ending outside it shows.
//
// Hooks for the next issue (band search, code search, the monitor and relock): the states 8..11 are
// reserved for them (count mode: osc_en = 1, rep_en = 0, filter held); fault from the lock detector
// (a rail, a one-sided window or a sel miss) sets relock_pend, which a start clears and which the
// relock sequence will act on.
module alom_seq #(
  parameter bit WARM_AT_RESET = 1'b0   // 1: reset into S_HOLD, the aligned entry of a warm start
) (
  input  logic       rclk,
  input  logic       rst_n,
  input  logic       start,        // register write of start (one-cycle pulse)
  input  logic [1:0] mode,         // mode written with start: 0 off, 1 warm
  input  logic       fault,        // lock detector fault pulse
  output logic       osc_en,       // the mux's en (falling-edge flop)
  output logic       rep_en,       // the counter's en
  output logic       ld,           // the counter's load of its terminal state
  output logic       pd_en,        // the sampler's enable
  output logic       dlf_load,     // load the warm-start code into the filter
  output logic       dlf_follow,   // off: the filter follows the code registers
  output logic       running,      // decisions are accepted this cycle (S_RUN)
  output logic       dec_ok,       // the decision taken at the last rising edge is to be accepted
  output logic       relock_pend,  // a fault was seen since the last start
  output logic [3:0] state
);
  localparam logic [1:0] MODE_WARM = 2'd1;  // any other mode is off (the register clamps 2, 3 to 0)

  localparam logic [3:0] S_OFF  = 4'd0;
  localparam logic [3:0] S_LOAD = 4'd1;
  localparam logic [3:0] S_HOLD = 4'd2;
  localparam logic [3:0] S_REL  = 4'd3;
  localparam logic [3:0] S_IGN  = 4'd4;
  localparam logic [3:0] S_RUN  = 4'd5;

  localparam logic [2:0] HOLD_CYCLES   = 3'd1;  // ld high for 1 rclk cycle with the ring held
  localparam logic [2:0] IGN_DECISIONS = 3'd4;  // decisions ignored after the restart edge's own

  logic [3:0] st_n;
  logic [2:0] cnt, cnt_n;
  logic       osc_req;                          // osc_en request, rising-edge flop

  always_comb begin
    st_n  = state;
    cnt_n = cnt;
    if (start) begin
      st_n  = (mode == MODE_WARM) ? S_LOAD : S_OFF;
      cnt_n = 3'd0;
    end else begin
      case (state)
        S_LOAD: begin
          st_n  = S_HOLD;
          cnt_n = 3'd0;
        end
        S_HOLD: begin
          cnt_n = cnt + 3'd1;
          if (cnt_n == HOLD_CYCLES) begin
            st_n  = S_REL;
            cnt_n = 3'd0;
          end
        end
        S_REL: begin
          st_n  = S_IGN;
          cnt_n = 3'd0;
        end
        S_IGN: begin
          cnt_n = cnt + 3'd1;
          if (cnt_n == IGN_DECISIONS) begin
            st_n  = S_RUN;
            cnt_n = 3'd0;
          end
        end
        S_RUN:   st_n = S_RUN;
        default: st_n = S_OFF;
      endcase
    end
  end

  always_ff @(posedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= WARM_AT_RESET ? S_HOLD : S_OFF;
      cnt         <= 3'd0;
      ld          <= WARM_AT_RESET;
      rep_en      <= WARM_AT_RESET;
      pd_en       <= WARM_AT_RESET;
      osc_req     <= 1'b0;
      dec_ok      <= 1'b0;
      relock_pend <= 1'b0;
    end else begin
      state       <= st_n;
      cnt         <= cnt_n;
      ld          <= (st_n == S_HOLD);
      rep_en      <= (st_n != S_OFF);
      pd_en       <= (st_n != S_OFF);
      osc_req     <= (st_n == S_REL) || (st_n == S_IGN) || (st_n == S_RUN);
      dec_ok      <= (state == S_RUN);
      relock_pend <= !start && (relock_pend || fault);
    end
  end

  // osc_en changes only on falling rclk edges, while the reference is low.
  always_ff @(negedge rclk or negedge rst_n) begin
    if (!rst_n)
      osc_en <= 1'b0;
    else
      osc_en <= osc_req;
  end

  assign dlf_load   = (state == S_LOAD);
  // While off the filter follows the code registers, so the RDAC and its filter settle on the
  // programmed code before a warm start restarts the ring.
  assign dlf_follow = (state == S_OFF);
  assign running  = (state == S_RUN);
endmodule
