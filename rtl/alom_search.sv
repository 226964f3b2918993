module alom_search #(
  parameter int unsigned MIN_WAIT = 2            // reference cycles before a count, at least
) (
  input  logic              lclk,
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


  always_ff @(posedge lclk or negedge rst_n) begin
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
