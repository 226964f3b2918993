// alom_search: the cold start's band search, code search and refinement [review R5; second review of
// the plan, case 1].
//
// A count (alom_monitor's dv counter, in count mode: ring free, replacement paused, sampler holding
// its decision, filter held) of g reference cycles reads g when the line runs at N f_ref, whatever N,
// since dv has one rising edge every N line cycles; more is a faster line. Before each count the
// search waits settle reference cycles (at least MIN_WAIT) for the integral RDAC's filter and the
// ring to follow the new band or code. A dead count (no acknowledge) reads 0: too slow.
//
// 1. Band search (phase 1): the integral code at mid-scale (32.0) for every count, binary over the 16
//    bands, MSB first: the trial band sets the next bit; a count of g_band or more (the line not
//    slower than the target; a larger band is slower) keeps the bit. The result b is the largest band
//    whose count reached the target, and the trials counted both b (the last kept trial) and b + 1
//    (the last cleared trial), which straddle the target: of the two the one whose count is nearer
//    g_band is taken (a tie keeps b). All kept: band 15. No bit kept: band 0 was never counted, so a
//    fifth count reads it and the nearer of bands 0 and 1 is taken. 4 counts (5 when the search ends
//    on band 0). The band before the search plays no part (the first trial is 8), so a cold start from
//    the slowest band and one from the fastest run the same search.
// 2. Code search (phase 2): at the band found, binary over the integer code (fraction 0) MSB first:
//    frequency rises with the code, a count of g_code or less (not faster than the target) keeps
//    the bit; c and c + 1 straddle the target and the nearer count is taken. 6 counts. The result is
//    kept off the rails (1..62: a rail is a fault of the lock detector); a result clamped there, or a
//    search that kept no bit or every bit, raises limit (the line may be out of the band's reach).
//    Within the count's quantisation, 1/g_code, and half a code of the target (about 1.1 % at the
//    reset g_code of 96 and 0.2 to 0.5 % a code).
//    Loop-gain reading [review R16]: the first two counts, at codes 32 and 32 +- 16 in the final band,
//    give the line's gain a tap as their count difference over 16 codes (cal_dcnt, with cal_go). A
//    count is G f / (N f_ref) at gate G, so the difference a code, G g_tap / (N f_ref), is proportional
//    to the plant's N-period change a code whatever N. The pair straddles every final code from 16 to
//    48 (32 with 48 above it, or 16 with 32). At the reset gate of 96 and 19 to 27 MHz a tap near
//    5.0 GHz the difference reads 6 to 8 counts, each count within one of its exact value (up to 0.7
//    count rms for the difference at random dv phases); a longer gate for the pair would cost lock
//    time the cold start does not have.
// 3. Refinement (phase 3): ref_n aligned restarts (alom_seq: ring held, settle, ld, restart edge
//    P1), each read by the sampler's first decision after its restart edge (taken at P2): the line ran
//    N cycles from the reference edge P1, so late means slower than N f_ref. Late steps the code up,
//    early down, by 2^(ref_n - 2) codes at the first restart, halving at each: after ref_n restarts
//    the code is within half a code of the target if it started within 2^(ref_n - 1) codes
//    (ref_n = 4: steps 4, 2, 1 and 1/2 code, from within 8 codes to within 1/2: 0.1 to 0.25 %). Kept
//    within 1.0 .. 62 + 4095/4096. ref_n = 0 skips the refinement.
// Then done: alom_seq loads the code into the filter and enters continuous replacement through the
// aligned entry.
//
// Lock time at the reset values (g_band 72, g_code 96, settle 16, ref_n 4), in reference cycles:
// band 4 x (16 + 2 + 72 + about 5 for the handover) = 380 (475 with the fifth count), code 6 x 115
// = 690, refinement 4 x (16 + 8) = 96, then the entry (about 24) and lock detection (2 windows of 64
// after 5 ignored decisions): about 1330 cycles, 4.3 us. The logic bench's behavioural line (ideal
// RDAC and filter, no noise) locks 4.37 to 4.69 us after the start (bash benches/logic.sh, its log).
// The reset gates and settle are first-cut figures for the model to set (register SRCH).
module alom_search #(
  parameter int unsigned MIN_WAIT = 2            // reference cycles before a count, at least
) (
  input  logic              rclk,
  input  logic              rst_n,
  input  logic              go,          // one-cycle pulse: start (or restart) from the band search
  input  logic              stop,        // one-cycle pulse: abandon the search
  input  logic [7:0]        g_band,      // band count gate, reference cycles (8..248)
  input  logic [7:0]        g_code,      // code count gate, reference cycles
  input  logic [5:0]        settle,      // reference cycles to wait after a change
  input  logic [2:0]        ref_n,       // aligned restarts of the refinement (0..5)
  // the dv counter (alom_monitor)
  output logic              cnt_go,      // one-cycle pulse: count
  output logic [10:0]       cnt_len,
  input  logic              cnt_done,    // one-cycle pulse: a search count's result
  input  logic [11:0]       cnt_val,     // the count (0 when dead)
  // aligned restarts (alom_seq)
  output logic              probe_go,    // one-cycle pulse: one aligned restart at band and code
  input  logic              probe_done,  // one-cycle pulse: its first decision is probe_late
  input  logic              probe_late,
  // results
  output logic              busy,        // the search runs: the filter follows code
  output logic [1:0]        phase,       // 0 idle, 1 band search, 2 code search, 3 refinement
  output logic [3:0]        band,
  output logic [17:0]       code,        // 6.12
  output logic              done,        // one-cycle pulse: band and code are final
  output logic              limit,       // one-cycle pulse: the code search ended on a limit
  output logic              cal_go,      // one-cycle pulse: cal_dcnt is new
  output logic [7:0]        cal_dcnt     // the count difference of codes 32 and 32 +- 16 (saturates)
);
  localparam logic [1:0] PH_IDLE = 2'd0, PH_BAND = 2'd1, PH_CODE = 2'd2, PH_REF = 2'd3;
  localparam logic [17:0] CODE_MID = 18'd32 << 12;
  localparam logic [17:0] CODE_LO  = 18'd1 << 12;          // 1.0
  localparam logic [17:0] CODE_HI  = (18'd63 << 12) - 18'd1; // 62 + 4095/4096

  logic [2:0]  bit_i;          // SAR: the bit under trial
  logic [5:0]  acc;            // SAR: bits kept so far (band: 3:0)
  logic [11:0] c_keep, c_clr;  // counts of the last kept and the last cleared trial
  logic        have_keep, have_clr;
  logic [5:0]  wait_n;         // cycles waited before the next count
  logic        waiting;        // waiting before a count (1) or for its result (0)
  logic        wait_probe;     // refinement: a restart is out
  logic        b_extra;        // band search: the fifth count, of band 0, is out
  logic [2:0]  probes_left;
  logic [17:0] step;

  logic [5:0]  trial;          // the trial value of this SAR step
  logic [11:0] target;
  logic        keep;           // this count keeps the trial bit
  logic [5:0]  wait_for;
  logic [18:0] up_sum;
  logic [17:0] dn_code;
  logic [5:0]  acc_n;          // the bits kept after this count
  logic        hk, hc;         // a trial was kept, cleared, after this count
  logic [11:0] ck, cc;         // counts of the last kept and cleared trial, after this count
  logic [6:0]  c_f;            // the code search's result before its clamp
  logic [11:0] c_first;        // the code search's first count (code 32)
  logic [11:0] c_diff;

  // the nearer of the straddling pair after a SAR, by their counts: 1 takes the cleared trial
  function automatic logic take_next(input logic [11:0] k_cnt, input logic [11:0] c_cnt,
                                     input logic [11:0] t);
    logic [11:0] d_keep, d_clr;
    d_keep = (k_cnt > t) ? k_cnt - t : t - k_cnt;    // the kept trial's distance from the target
    d_clr  = (c_cnt > t) ? c_cnt - t : t - c_cnt;    // the cleared trial's
    return d_clr < d_keep;
  endfunction

  assign target   = (phase == PH_BAND) ? {4'd0, g_band} : {4'd0, g_code};
  assign trial    = acc | (6'd1 << bit_i);
  assign keep     = (phase == PH_BAND) ? (cnt_val >= target) : (cnt_val <= target);
  assign wait_for = (settle < 6'(MIN_WAIT)) ? 6'(MIN_WAIT) : settle;
  assign cnt_len  = {3'd0, target[7:0]};
  assign up_sum   = {1'b0, code} + {1'b0, step};
  assign dn_code  = (code < CODE_LO + step) ? CODE_LO : code - step;
  assign acc_n    = keep ? trial : acc;
  assign hk       = have_keep || keep;
  assign hc       = have_clr || !keep;
  assign ck       = keep ? cnt_val : c_keep;
  assign cc       = keep ? c_clr : cnt_val;
  assign c_f      = (hk && hc && take_next(ck, cc, target)) ? {1'b0, acc_n} + 7'd1 : {1'b0, acc_n};
  assign c_diff   = (cnt_val > c_first) ? cnt_val - c_first : c_first - cnt_val;


  always_ff @(posedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= PH_IDLE;
      bit_i       <= 3'd0;
      acc         <= 6'd0;
      c_keep      <= 12'd0;
      c_clr       <= 12'd0;
      have_keep   <= 1'b0;
      have_clr    <= 1'b0;
      wait_n      <= 6'd0;
      waiting     <= 1'b0;
      wait_probe  <= 1'b0;
      b_extra     <= 1'b0;
      probes_left <= 3'd0;
      step        <= 18'd0;
      band        <= 4'd8;
      code        <= CODE_MID;
      cnt_go      <= 1'b0;
      probe_go    <= 1'b0;
      done        <= 1'b0;
      limit       <= 1'b0;
      c_first     <= 12'd0;
      cal_go      <= 1'b0;
      cal_dcnt    <= 8'd0;
    end else begin
      cnt_go   <= 1'b0;
      probe_go <= 1'b0;
      done     <= 1'b0;
      limit    <= 1'b0;
      cal_go   <= 1'b0;
      if (go) begin
        phase     <= PH_BAND;
        bit_i     <= 3'd3;
        acc       <= 6'd0;
        have_keep <= 1'b0;
        have_clr  <= 1'b0;
        band      <= 4'd8;                       // the first trial
        code      <= CODE_MID;
        wait_n    <= 6'd0;
        waiting   <= 1'b1;
        b_extra   <= 1'b0;
      end else if (stop) begin
        phase <= PH_IDLE;
      end else begin
        case (phase)
          PH_BAND, PH_CODE: begin
            if (waiting) begin
              wait_n <= wait_n + 6'd1;
              if (wait_n + 6'd1 >= wait_for) begin
                waiting <= 1'b0;
                cnt_go  <= 1'b1;
              end
            end else if (cnt_done && b_extra) begin     // band 0 against band 1
              band      <= take_next(cnt_val, c_clr, target) ? 4'd1 : 4'd0;
              b_extra   <= 1'b0;
              phase     <= PH_CODE;
              bit_i     <= 3'd5;
              acc       <= 6'd0;
              have_keep <= 1'b0;
              have_clr  <= 1'b0;
              code      <= CODE_MID;
              wait_n    <= 6'd0;
              waiting   <= 1'b1;
            end else if (cnt_done) begin
              if (phase == PH_CODE && bit_i == 3'd5)
                c_first <= cnt_val;
              if (phase == PH_CODE && bit_i == 3'd4) begin   // the loop-gain reading
                cal_go   <= 1'b1;
                cal_dcnt <= (c_diff > 12'd255) ? 8'd255 : c_diff[7:0];
              end
              acc       <= acc_n;
              have_keep <= hk;
              have_clr  <= hc;
              c_keep    <= ck;
              c_clr     <= cc;
              wait_n    <= 6'd0;
              waiting   <= 1'b1;
              if (bit_i != 3'd0) begin           // next trial
                bit_i <= bit_i - 3'd1;
                if (phase == PH_BAND)
                  band <= 4'(acc_n | (6'd1 << (bit_i - 3'd1)));
                else
                  code <= {acc_n | (6'd1 << (bit_i - 3'd1)), 12'd0};
              end else if (phase == PH_BAND && !hk) begin   // no bit kept: count band 0 too
                band    <= 4'd0;
                b_extra <= 1'b1;
              end else if (phase == PH_BAND) begin   // band found: on to the code search
                if (hk && hc && take_next(ck, cc, target))
                  band <= 4'(acc_n) + 4'd1;
                else
                  band <= 4'(acc_n);
                phase     <= PH_CODE;
                bit_i     <= 3'd5;
                acc       <= 6'd0;
                have_keep <= 1'b0;
                have_clr  <= 1'b0;
                code      <= CODE_MID;           // the first trial, 32
              end else begin                     // code found
                if (c_f == 7'd0) code <= CODE_LO;
                else if (c_f >= 7'd63) code <= {6'd62, 12'd0};
                else code <= {c_f[5:0], 12'd0};
                limit <= !hk || !hc || (c_f == 7'd0) || (c_f >= 7'd63);
                waiting <= 1'b0;
                if (ref_n == 3'd0) begin
                  phase <= PH_IDLE;
                  done  <= 1'b1;
                end else begin
                  phase       <= PH_REF;
                  probes_left <= (ref_n > 3'd5) ? 3'd5 : ref_n;
                  step        <= 18'd1 << (5'd10 + 5'((ref_n > 3'd5) ? 3'd5 : ref_n));
                  wait_probe  <= 1'b0;
                end
              end
            end
          end
          PH_REF: begin
            if (!wait_probe) begin
              probe_go   <= 1'b1;                // a restart at this code (alom_seq settles first)
              wait_probe <= 1'b1;
            end else if (probe_done) begin
              if (probe_late)                    // slower than the target: code up
                code <= (up_sum > {1'b0, CODE_HI}) ? CODE_HI : up_sum[17:0];
              else
                code <= dn_code;
              step        <= step >> 1;
              probes_left <= probes_left - 3'd1;
              wait_probe  <= 1'b0;
              if (probes_left == 3'd1) begin
                phase <= PH_IDLE;
                done  <= 1'b1;
              end
            end
          end
          default: ;
        endcase
      end
    end
  end

  assign busy = (phase != PH_IDLE);
endmodule
