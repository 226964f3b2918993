// alom_regs: the register block (rclk domain).
//
// Port: rst_n, addr[4:0], wdata[15:0], we (one write per rclk rising edge with we high), rdata[15:0]
// (combinational read of addr). Fields out of range are clamped on write and flagged in FLAGS (sticky,
// write 1 to clear); events of the loop (dead line, monitor error, imbalance, search limit, relock)
// are sticky in EVENTS.
//
// Reset values are parameters (RST_*), a synthesis-time configuration of the integrator's: the
// defaults are the column "reset" below. alom_logic clamps them as a write would (no flag) and passes
// them here in range. RST_MODE = 1 (warm) makes the sequencer run the aligned entry out of reset with
// the reset values as the warm-start registers, RST_MODE = 2 (cold) the cold start (alom_seq), with no
// register write.
//
// Register map (18 registers of 16 bits at 0x00 .. 0x11; unused bits and addresses read 0 and ignore
// writes; W: write only, reads 0; W1C: write 1 to clear):
//
// | addr | name      | access | bits  | field       | reset | meaning                                                    |
// |------|-----------|--------|-------|-------------|-------|------------------------------------------------------------|
// | 0x0  | CTRL      | W      | 0     | start       | -     | 1: start over in the mode of bits 2:1                      |
// |      |           | R/W    | 2:1   | mode        | 0     | 0 off, 1 warm start, 2 cold start (searches); 3 -> 0, flagged |
// |      |           | W      | 3     | measure     | -     | 1: a monitor reading (in acquire/track only); a write with measure and no start keeps mode |
// | 0x1  | NSEL      | R/W    | 1:0   | nsel        | 2     | N = 14 + nsel; 3 -> 2, flagged; a change while not off starts over (aligned entry) |
// | 0x2  | BAND      | R/W    | 4:0   | band        | 8     | warm-start band 0..15 (larger: slower); >15 -> 15, flagged |
// | 0x3  | CODE_INT  | R/W    | 6:0   | code_int    | 32    | warm-start integer code 0..63; >63 -> 63, flagged          |
// | 0x4  | CODE_FRAC | R/W    | 11:0  | code_frac   | 0     | warm-start fraction, /4096                                 |
// | 0x5  | GAIN      | R/W    | 3:0   | ki_acq      | 5     | acquisition exponent: step ki_man x 2^ki_acq LSB of the 6.12 code |
// |      |           | R/W    | 7:4   | ki_trk      | 3     | tracking exponent: step ki_man x 2^ki_trk LSB              |
// |      |           | R/W    | 11:8  | kp          | 1     | proportional RDAC taps 16 + kp / 15 - kp                   |
// |      |           | R/W    | 14:12 | ki_man      | 5     | integral gain mantissa 0..7 (0 holds the code); set by each loop-gain reading unless cal_ovr |
// |      |           | R/W    | 15    | cal_ovr     | 0     | 1: the loop-gain reading leaves ki_man as written          |
// | 0x6  | LOCKCFG   | R/W    | 3:0   | w_log2      | 6     | lock window W = 2^w_log2, 4..10 (16..1024); clamped, flagged |
// |      |           | R/W    | 7:4   | l_cnt       | 2     | good windows for lock, 1..15; 0 -> 1, flagged              |
// | 0x7  | STATUS    | R      | 0     | lock        | 0     | locked                                                     |
// |      |           | R, W1C | 1     | lol         | 0     | loss of lock, sticky; write 1 to bit 1 clears it           |
// |      |           | R      | 2     | tracking    | 0     | filter gear: 0 acquire, 1 track                            |
// |      |           | R      | 3     | running     | 0     | decisions accepted (acquire or track)                      |
// |      |           | R      | 7:4   | band        | 8     | band driven now                                            |
// |      |           | R      | 13:8  | code        | 32    | integer code now                                           |
// |      |           | R      | 15:14 | nsel        | 2     | nsel driven now                                            |
// | 0x8  | CODE_NOW  | R      | 11:0  | frac        | 0     | fraction of the integral code now                          |
// | 0x9  | SEQ       | R      | 3:0   | state       | 0     | sequencer state: 0 off, 1 load, 2 hold (ld), 3 release, 4 ignore, 5 run, 6 settle, 7 probe, 8 stop, 9 count, 10 probe wait |
// |      |           | R      | 4     | relock_pend | 0     | a lock-detector fault since the last start                 |
// |      |           | R      | 6:5   | phase       | 0     | search: 0 idle, 1 band, 2 code, 3 refinement               |
// |      |           | R      | 7     | cold        | 0     | the loop was started cold (band and code from the search)  |
// | 0xA  | FLAGS     | R, W1C | 8:0   | clamp flags | 0     | a write was clamped: 0 nsel, 1 band, 2 code_int, 3 w_log2, 4 l_cnt, 5 mode, 6 g_band, 7 g_code, 8 ref_n |
// | 0xB  | SRCH      | R/W    | 4:0   | g_band      | 9     | band count gate, 8 g_band reference cycles (72); 0 -> 1, flagged |
// |      |           | R/W    | 9:5   | g_code      | 12    | code count gate, 8 g_code reference cycles (96); 0 -> 1, flagged |
// |      |           | R/W    | 12:10 | settle      | 2     | wait after a band or code change, 8 settle reference cycles (16) |
// |      |           | R/W    | 15:13 | ref_n       | 4     | refinement restarts 0..5 (first step 2^(ref_n-2) codes); 6, 7 -> 5, flagged |
// | 0xC  | MON       | R      | 11:0  | count       | 0     | the last monitor reading: dv edges in 1024 reference cycles (1024 at lock; 0 when dead) |
// |      |           | R      | 12    | dead        | 0     | the last reading had no acknowledge within 16 cycles       |
// |      |           | R      | 13    | err         | 0     | the last reading was 9 or more off 1024 (0.88 %), or dead  |
// |      |           | R      | 15    | valid       | 0     | a reading has completed since reset                        |
// | 0xD  | TALLY     | R      | 10:0  | late        | 0     | late decisions in the last in-lock window of 1024          |
// |      |           | R      | 15    | valid       | 0     | a window has completed since reset                         |
// | 0xE  | EVENTS    | R, W1C | 0     | dead        | 0     | a count had no acknowledge (dead line)                     |
// |      |           | R, W1C | 1     | mon_err     | 0     | a monitor reading was 9 or more off 1024, or dead          |
// |      |           | R, W1C | 2     | imbalance   | 0     | an in-lock window's late count was more than 64 off 512    |
// |      |           | R, W1C | 3     | limit       | 0     | the code search ended on a limit (code clamped to 1..62)   |
// |      |           | R, W1C | 4     | relock      | 0     | a fault restarted a cold-started loop                      |
// | 0xF  | ID        | R      | 15:0  | id          | A703  | Alom, logic version 3                                      |
// | 0x10 | CAL       | R/W    | 9:0   | target      | 37    | loop-gain calibration: the reading sets ki_man to the 1..7 that brings ki_man x dcnt nearest target (a tie: the smaller) |
// | 0x11 | CALRD     | R      | 7:0   | dcnt        | 0     | the last loop-gain reading: count difference of codes 32 and 32 +- 16 (16 codes apart) over the code gate in the final band; 255 saturates |
// |      |           | R      | 10:8  | man         | 0     | the mantissa that reading chose, 7 cycles after it (0 until then, and when dcnt is 0: ki_man kept) |
// |      |           | R      | 15    | valid       | 0     | a reading has completed since reset (each cold start's code search makes one) |
//
// Lock window and count reset values [review R12], from the discrete-time loop model
// (python3 model/dloop.py --lockdet --runs 3000, seed 1; the budget's detector noise 0.78 ps rms and
// twice it, line gains 0.7 to 1.4 G, warm starts 0.1 and 0.3 tap off): at logic version 2's reset gains
// (steps 2^10 and 2^6 LSB, kp 0) a settled loop's window of 32 falls outside W/4 .. 3W/4 at 1.1e-2 a window, one of 64 never in
// 252 900 windows (< 1e-5 a window): w_log2 = 6. With W = 64 the flag never dropped in the 16 windows
// after it rose from any of 12 000 warm starts at L = 1, 2 or 4; l_cnt = 2 keeps one window's margin
// for what the model leaves out (MASH dither, the searches' end state) at 64 cycles (0.2 us) of lock
// time, inside the architecture's 4 x 64. The good (3W/8 .. 5W/8) and keep (W/4 .. 3W/4) bands stay.
module alom_regs #(
  parameter logic [1:0]  RST_MODE      = 2'd0,
  parameter logic [1:0]  RST_NSEL      = 2'd2,
  parameter logic [3:0]  RST_BAND      = 4'd8,
  parameter logic [5:0]  RST_CODE_INT  = 6'd32,
  parameter logic [11:0] RST_CODE_FRAC = 12'd0,
  parameter logic [3:0]  RST_KI_ACQ    = 4'd5,
  parameter logic [3:0]  RST_KI_TRK    = 4'd3,
  parameter logic [3:0]  RST_KP        = 4'd1,
  parameter logic [2:0]  RST_KI_MAN    = 3'd5,
  parameter logic        RST_CAL_OVR   = 1'b0,
  parameter logic [9:0]  RST_CAL_TGT   = 10'd37,
  parameter logic [3:0]  RST_W_LOG2    = 4'd6,
  parameter logic [3:0]  RST_L_CNT     = 4'd2,
  parameter logic [4:0]  RST_G_BAND    = 5'd9,
  parameter logic [4:0]  RST_G_CODE    = 5'd12,
  parameter logic [2:0]  RST_SETTLE    = 3'd2,
  parameter logic [2:0]  RST_REF_N     = 3'd4
) (
  input  logic        rclk,
  input  logic        rst_n,
  input  logic [4:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  // status from the logic
  input  logic        lock,
  input  logic        lol,
  input  logic        tracking,
  input  logic        running,
  input  logic        relock_pend,
  input  logic [3:0]  seq_state,
  input  logic        cold,
  input  logic [1:0]  srch_phase,
  input  logic [17:0] code_now,
  input  logic [3:0]  band_now,
  input  logic [1:0]  nsel_now,
  input  logic [11:0] mon_val,
  input  logic        mon_dead,
  input  logic        mon_err,
  input  logic        mon_valid,
  input  logic [10:0] tally,
  input  logic        tally_valid,
  input  logic        ev_dead,     // event pulses
  input  logic        ev_err,
  input  logic        ev_imb,
  input  logic        ev_limit,
  input  logic        ev_relock,
  input  logic        cal_go,      // a loop-gain reading (pulse)
  input  logic [7:0]  cal_dcnt,
  // fields to the logic
  output logic        start,      // one-cycle pulse
  output logic        measure,    // one-cycle pulse
  output logic        nsel_chg,   // one-cycle pulse: a write changed nsel
  output logic [1:0]  mode,
  output logic [1:0]  nsel,
  output logic [3:0]  band,
  output logic [5:0]  code_int,
  output logic [11:0] code_frac,
  output logic [3:0]  ki_acq,
  output logic [3:0]  ki_trk,
  output logic [3:0]  kp,
  output logic [2:0]  ki_man,
  output logic [3:0]  w_log2,
  output logic [3:0]  l_cnt,
  output logic [4:0]  g_band,     // band count gate / 8 (1..31)
  output logic [4:0]  g_code,     // code count gate / 8 (1..31)
  output logic [2:0]  settle,     // settle / 8 (0..7)
  output logic [2:0]  ref_n,      // refinement restarts (0..5)
  output logic        lol_clr     // one-cycle pulse
);
  localparam logic [4:0] A_CTRL = 5'h00, A_NSEL = 5'h01, A_BAND = 5'h02, A_CODE_INT = 5'h03,
                         A_CODE_FRAC = 5'h04, A_GAIN = 5'h05, A_LOCKCFG = 5'h06, A_STATUS = 5'h07,
                         A_CODE_NOW = 5'h08, A_SEQ = 5'h09, A_FLAGS = 5'h0A, A_SRCH = 5'h0B,
                         A_MON = 5'h0C, A_TALLY = 5'h0D, A_EVENTS = 5'h0E, A_ID = 5'h0F,
                         A_CAL = 5'h10, A_CALRD = 5'h11;
  localparam logic [15:0] ID = 16'hA703;


  logic [8:0]  flags;
  logic [4:0]  events;
  logic [5:0]  code_int_now;
  logic [11:0] code_frac_now;
  logic [1:0]  nsel_w;            // the value a write to NSEL leaves
  // loop-gain calibration: the mantissa 1..7 whose product with cal_d is nearest cal_tgt (a tie: the
  // smaller), one candidate a cycle over 7 cycles after cal_go
  logic        cal_ovr, cal_valid, cal_run, cal_better;
  logic [9:0]  cal_tgt;
  logic [7:0]  cal_d;
  logic [2:0]  cal_man, cal_k, cal_best, man_new;
  logic [10:0] cal_p, cal_p_n, cal_e, cal_emin;

  assign code_int_now  = code_now[17:12];
  assign code_frac_now = code_now[11:0];
  assign nsel_w        = (wdata[1:0] == 2'd3) ? 2'd2 : wdata[1:0];
  assign cal_p_n       = cal_p + {3'd0, cal_d};
  assign cal_e         = (cal_p_n > {1'b0, cal_tgt}) ? cal_p_n - {1'b0, cal_tgt} : {1'b0, cal_tgt} - cal_p_n;
  assign cal_better    = cal_e < cal_emin;
  assign man_new       = cal_better ? cal_k : cal_best;

  always_ff @(posedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      start     <= 1'b0;
      measure   <= 1'b0;
      nsel_chg  <= 1'b0;
      mode      <= RST_MODE;
      nsel      <= RST_NSEL;
      band      <= RST_BAND;
      code_int  <= RST_CODE_INT;
      code_frac <= RST_CODE_FRAC;
      ki_acq    <= RST_KI_ACQ;
      ki_trk    <= RST_KI_TRK;
      kp        <= RST_KP;
      ki_man    <= RST_KI_MAN;
      cal_ovr   <= RST_CAL_OVR;
      cal_tgt   <= RST_CAL_TGT;
      cal_d     <= 8'd0;
      cal_man   <= 3'd0;
      cal_valid <= 1'b0;
      cal_run   <= 1'b0;
      cal_k     <= 3'd1;
      cal_best  <= 3'd0;
      cal_p     <= 11'd0;
      cal_emin  <= 11'h7FF;
      w_log2    <= RST_W_LOG2;
      l_cnt     <= RST_L_CNT;
      g_band    <= RST_G_BAND;
      g_code    <= RST_G_CODE;
      settle    <= RST_SETTLE;
      ref_n     <= RST_REF_N;
      lol_clr   <= 1'b0;
      flags     <= 9'd0;
      events    <= 5'd0;
    end else begin
      start    <= 1'b0;
      measure  <= 1'b0;
      nsel_chg <= 1'b0;
      lol_clr  <= 1'b0;
      events   <= events | {ev_relock, ev_limit, ev_imb, ev_err, ev_dead};
      if (cal_go) begin                               // a loop-gain reading
        cal_d     <= cal_dcnt;
        cal_run   <= (cal_dcnt != 8'd0);
        if (cal_dcnt == 8'd0)                         // a zero difference chooses nothing
          cal_valid <= 1'b1;
        cal_man   <= 3'd0;
        cal_k     <= 3'd1;
        cal_best  <= 3'd0;
        cal_p     <= 11'd0;
        cal_emin  <= 11'h7FF;
      end else if (cal_run) begin
        cal_p <= cal_p_n;
        cal_k <= cal_k + 3'd1;
        if (cal_better) begin
          cal_emin <= cal_e;
          cal_best <= cal_k;
        end
        if (cal_k == 3'd7) begin
          cal_run   <= 1'b0;
          cal_man   <= man_new;
          cal_valid <= 1'b1;
          if (!cal_ovr)
            ki_man <= man_new;                        // a write of GAIN in the same cycle wins
        end
      end
      if (we) begin
        case (addr)
          A_CTRL: begin
            start   <= wdata[0];
            measure <= wdata[3];
            if (wdata[0] || !wdata[3]) begin          // measure alone keeps mode
              if (wdata[2:1] > 2'd2) begin
                mode     <= 2'd0;
                flags[5] <= 1'b1;
              end else begin
                mode <= wdata[2:1];
              end
            end
          end
          A_NSEL: begin
            nsel     <= nsel_w;
            nsel_chg <= (nsel_w != nsel);
            if (wdata[1:0] == 2'd3)
              flags[0] <= 1'b1;
          end
          A_BAND: begin
            if (wdata[4]) begin
              band     <= 4'd15;
              flags[1] <= 1'b1;
            end else begin
              band <= wdata[3:0];
            end
          end
          A_CODE_INT: begin
            if (wdata[6]) begin
              code_int <= 6'd63;
              flags[2] <= 1'b1;
            end else begin
              code_int <= wdata[5:0];
            end
          end
          A_CODE_FRAC: code_frac <= wdata[11:0];
          A_GAIN: begin
            ki_acq  <= wdata[3:0];
            ki_trk  <= wdata[7:4];
            kp      <= wdata[11:8];
            ki_man  <= wdata[14:12];
            cal_ovr <= wdata[15];
          end
          A_CAL: cal_tgt <= wdata[9:0];
          A_LOCKCFG: begin
            if (wdata[3:0] < 4'd4) begin
              w_log2   <= 4'd4;
              flags[3] <= 1'b1;
            end else if (wdata[3:0] > 4'd10) begin
              w_log2   <= 4'd10;
              flags[3] <= 1'b1;
            end else begin
              w_log2 <= wdata[3:0];
            end
            if (wdata[7:4] == 4'd0) begin
              l_cnt    <= 4'd1;
              flags[4] <= 1'b1;
            end else begin
              l_cnt <= wdata[7:4];
            end
          end
          A_STATUS: lol_clr <= wdata[1];
          A_FLAGS:  flags   <= flags & ~wdata[8:0];
          A_SRCH: begin
            if (wdata[4:0] == 5'd0) begin
              g_band   <= 5'd1;
              flags[6] <= 1'b1;
            end else begin
              g_band <= wdata[4:0];
            end
            if (wdata[9:5] == 5'd0) begin
              g_code   <= 5'd1;
              flags[7] <= 1'b1;
            end else begin
              g_code <= wdata[9:5];
            end
            settle <= wdata[12:10];
            if (wdata[15:13] > 3'd5) begin
              ref_n    <= 3'd5;
              flags[8] <= 1'b1;
            end else begin
              ref_n <= wdata[15:13];
            end
          end
          A_EVENTS: events <= (events & ~wdata[4:0]) | {ev_relock, ev_limit, ev_imb, ev_err, ev_dead};
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (addr)
      A_CTRL:      rdata = {13'd0, mode, 1'b0};
      A_NSEL:      rdata = {14'd0, nsel};
      A_BAND:      rdata = {12'd0, band};
      A_CODE_INT:  rdata = {10'd0, code_int};
      A_CODE_FRAC: rdata = {4'd0, code_frac};
      A_GAIN:      rdata = {cal_ovr, ki_man, kp, ki_trk, ki_acq};
      A_LOCKCFG:   rdata = {8'd0, l_cnt, w_log2};
      A_STATUS:    rdata = {nsel_now, code_int_now, band_now, running, tracking, lol, lock};
      A_CODE_NOW:  rdata = {4'd0, code_frac_now};
      A_SEQ:       rdata = {8'd0, cold, srch_phase, relock_pend, seq_state};
      A_FLAGS:     rdata = {7'd0, flags};
      A_SRCH:      rdata = {ref_n, settle, g_code, g_band};
      A_MON:       rdata = {mon_valid, 1'b0, mon_err, mon_dead, mon_val};
      A_TALLY:     rdata = {tally_valid, 4'd0, tally};
      A_EVENTS:    rdata = {11'd0, events};
      A_ID:        rdata = ID;
      A_CAL:       rdata = {6'd0, cal_tgt};
      A_CALRD:     rdata = {cal_valid, 4'd0, cal_man, cal_d};
      default:     rdata = 16'd0;
    endcase
  end
endmodule
