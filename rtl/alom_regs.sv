// alom_regs: the register block (rclk domain).
//
// Port: rst_n, addr[3:0], wdata[15:0], we (one write per rclk rising edge with we high), rdata[15:0]
// (combinational read of addr). Fields out of range are clamped on write and flagged in FLAGS.
//
// Reset values are parameters (RST_*), a synthesis-time configuration of the integrator's: the
// defaults are the column "reset" below. alom_logic clamps them as a write would (no flag) and passes
// them here in range. RST_MODE = 1 (warm) makes the sequencer run the aligned entry out of reset with
// the reset values as the warm-start registers (alom_seq), with no register write.
//
// | addr | name      | access | bits    | field       | reset | meaning                                      |
// |------|-----------|--------|---------|-------------|-------|----------------------------------------------|
// | 0x0  | CTRL      | W      | 0       | start       | -     | write 1: start in the mode of bits 2:1       |
// |      |           | R/W    | 2:1     | mode        | 0     | 0 off, 1 warm; 2, 3 (reserved) -> 0, flagged; reset 1: warm start out of reset |
// | 0x1  | NSEL      | R/W    | 1:0     | nsel        | 2     | N = 14 + nsel; 3 (also 16 in the counter) -> 2, flagged |
// | 0x2  | BAND      | R/W    | 4:0     | band        | 8     | capacitor code 0..15 (larger: slower); >15 -> 15, flagged |
// | 0x3  | CODE_INT  | R/W    | 6:0     | code_int    | 32    | warm-start integer code 0..63; >63 -> 63, flagged |
// | 0x4  | CODE_FRAC | R/W    | 11:0    | code_frac   | 0     | warm-start fraction, /4096                   |
// | 0x5  | GAIN      | R/W    | 3:0     | ki_acq      | 10    | acquisition step 2^ki_acq LSB of the 6.12 code |
// |      |           | R/W    | 7:4     | ki_trk      | 6     | tracking step 2^ki_trk LSB                   |
// |      |           | R/W    | 11:8    | kp          | 0     | proportional RDAC taps 16 + kp / 15 - kp     |
// | 0x6  | LOCKCFG   | R/W    | 3:0     | w_log2      | 6     | lock window W = 2^w_log2, 4..10 (16..1024); clamped, flagged |
// |      |           | R/W    | 7:4     | l_cnt       | 2     | good windows for lock, 1..15; 0 -> 1, flagged |
// | 0x7  | STATUS    | R      | 0       | lock        | 0     | locked                                       |
// |      |           | R, W1C | 1       | lol         | 0     | loss of lock, sticky; write 1 to bit 1 clears it |
// |      |           | R      | 2       | tracking    | 0     | filter gear: 0 acquire, 1 track              |
// |      |           | R      | 3       | running     | 0     | decisions accepted (sequencer in run)        |
// |      |           | R      | 7:4     | band        | 8     | band driven now                              |
// |      |           | R      | 13:8    | code        | 32    | integer code now                             |
// |      |           | R      | 15:14   | nsel        | 2     | nsel driven now                              |
// | 0x8  | CODE_NOW  | R      | 11:0    | frac        | 0     | fraction of the integral code now            |
// | 0x9  | SEQ       | R      | 3:0     | state       | 0     | sequencer state (alom_seq)                   |
// |      |           | R      | 4       | relock_pend | 0     | a lock-detector fault since the last start   |
// | 0xA  | FLAGS     | R, W1C | 5:0     | clamp flags | 0     | 0 nsel, 1 band, 2 code_int, 3 w_log2, 4 l_cnt, 5 mode |
// | 0xF  | ID        | R      | 15:0    | id          | A701  | Alom, logic version 1                        |
// Other addresses read 0 and ignore writes. Unused bits read 0.
//
// Lock window and count reset values [review R12], from the discrete-time loop model
// (python3 model/dloop.py --lockdet --runs 3000, seed 1; the budget's detector noise 0.78 ps rms and
// twice it, line gains 0.7 to 1.4 G, warm starts 0.1 and 0.3 tap off): at the reset gains (10, 6, 0)
// a settled loop's window of 32 falls outside W/4 .. 3W/4 at 1.1e-2 a window, one of 64 never in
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
  parameter logic [3:0]  RST_KI_ACQ    = 4'd10,
  parameter logic [3:0]  RST_KI_TRK    = 4'd6,
  parameter logic [3:0]  RST_KP        = 4'd0,
  parameter logic [3:0]  RST_W_LOG2    = 4'd6,
  parameter logic [3:0]  RST_L_CNT     = 4'd2
) (
  input  logic        rclk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] wdata,      // bits 15:12 are written by no field
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        we,
  output logic [15:0] rdata,
  // status from the logic
  input  logic        lock,
  input  logic        lol,
  input  logic        tracking,
  input  logic        running,
  input  logic        relock_pend,
  input  logic [3:0]  seq_state,
  input  logic [17:0] code_now,
  input  logic [3:0]  band_now,
  input  logic [1:0]  nsel_now,
  // fields to the logic
  output logic        start,      // one-cycle pulse
  output logic [1:0]  mode,
  output logic [1:0]  nsel,
  output logic [3:0]  band,
  output logic [5:0]  code_int,
  output logic [11:0] code_frac,
  output logic [3:0]  ki_acq,
  output logic [3:0]  ki_trk,
  output logic [3:0]  kp,
  output logic [3:0]  w_log2,
  output logic [3:0]  l_cnt,
  output logic        lol_clr     // one-cycle pulse
);
  localparam logic [3:0] A_CTRL = 4'h0, A_NSEL = 4'h1, A_BAND = 4'h2, A_CODE_INT = 4'h3,
                         A_CODE_FRAC = 4'h4, A_GAIN = 4'h5, A_LOCKCFG = 4'h6, A_STATUS = 4'h7,
                         A_CODE_NOW = 4'h8, A_SEQ = 4'h9, A_FLAGS = 4'hA, A_ID = 4'hF;
  localparam logic [15:0] ID = 16'hA701;

  logic [5:0]  flags;
  logic [5:0]  code_int_now;
  logic [11:0] code_frac_now;

  assign code_int_now  = code_now[17:12];
  assign code_frac_now = code_now[11:0];

  always_ff @(posedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      start     <= 1'b0;
      mode      <= RST_MODE;
      nsel      <= RST_NSEL;
      band      <= RST_BAND;
      code_int  <= RST_CODE_INT;
      code_frac <= RST_CODE_FRAC;
      ki_acq    <= RST_KI_ACQ;
      ki_trk    <= RST_KI_TRK;
      kp        <= RST_KP;
      w_log2    <= RST_W_LOG2;
      l_cnt     <= RST_L_CNT;
      lol_clr   <= 1'b0;
      flags     <= 6'd0;
    end else begin
      start   <= 1'b0;
      lol_clr <= 1'b0;
      if (we) begin
        case (addr)
          A_CTRL: begin
            start <= wdata[0];
            if (wdata[2:1] > 2'd1) begin
              mode     <= 2'd0;
              flags[5] <= 1'b1;
            end else begin
              mode <= wdata[2:1];
            end
          end
          A_NSEL: begin
            if (wdata[1:0] == 2'd3) begin
              nsel     <= 2'd2;
              flags[0] <= 1'b1;
            end else begin
              nsel <= wdata[1:0];
            end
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
            ki_acq <= wdata[3:0];
            ki_trk <= wdata[7:4];
            kp     <= wdata[11:8];
          end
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
          A_FLAGS:  flags   <= flags & ~wdata[5:0];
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
      A_GAIN:      rdata = {4'd0, kp, ki_trk, ki_acq};
      A_LOCKCFG:   rdata = {8'd0, l_cnt, w_log2};
      A_STATUS:    rdata = {nsel_now, code_int_now, band_now, running, tracking, lol, lock};
      A_CODE_NOW:  rdata = {4'd0, code_frac_now};
      A_SEQ:       rdata = {11'd0, relock_pend, seq_state};
      A_FLAGS:     rdata = {10'd0, flags};
      A_ID:        rdata = ID;
      default:     rdata = 16'd0;
    endcase
  end
endmodule
