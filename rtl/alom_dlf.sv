// alom_dlf: the integral path of the loop filter.
//
// An 18-bit accumulator holds the integral code as 6.12 bits: code[17:12] is the integer part c
// (0..63, the string RDAC's coarse tap), code[11:0] the fraction that the MASH 1-1 dithers. Each
// accepted decision adds 2^ki LSB when the ring is late (speed up: a higher tap raises vti and the
// frequency) and subtracts 2^ki when it is early; the code saturates at 0 and at 63 + 4095/4096.
//
// Gear for acquisition: after a load the filter acquires with ki_acq until an accepted decision
// differs from the one before it (the decisions first reverse sign); that decision and all later ones
// step by ki_trk (tracking) until the next load. The proportional path is analog (bb steers the
// pmux) and has no state here.
//
// Priority: load (warm-start code from the registers, gear back to acquire) > hold (frozen: ignored
// decisions, count mode, off) > dec_en (one accepted decision this cycle).
module alom_dlf #(
  parameter logic [17:0] CODE_RESET = 18'd32 << 12  // the code at reset: the warm-start registers' reset values
) (
  input  logic        rclk,
  input  logic        rst_n,
  input  logic        load,       // load load_code and restart the gear
  input  logic [17:0] load_code,  // warm-start code, 6.12
  input  logic        hold,       // freeze the code and the gear
  input  logic        dec_en,     // an accepted decision this cycle
  input  logic        dec_late,   // 1: ring late (code up), 0: early (code down)
  input  logic [3:0]  ki_acq,     // acquisition gain: step 2^ki_acq LSB
  input  logic [3:0]  ki_trk,     // tracking gain: step 2^ki_trk LSB
  output logic [17:0] code,       // integral code, 6.12
  output logic        tracking    // 0: acquiring (ki_acq), 1: tracking (ki_trk)
);
  logic        have_last;          // a decision was accepted since the last load
  logic        last_late;          // the last accepted decision
  logic        reversal;           // this decision differs from the last one
  logic [3:0]  ki;                 // gain for this decision
  logic [17:0] step;
  logic [18:0] up_sum;             // 19 bits: overflow on top

  assign reversal = have_last && (dec_late != last_late);
  assign ki       = (tracking || reversal) ? ki_trk : ki_acq;
  assign step     = 18'd1 << ki;
  assign up_sum   = {1'b0, code} + {1'b0, step};

  always_ff @(posedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      code      <= CODE_RESET;
      tracking  <= 1'b0;
      have_last <= 1'b0;
      last_late <= 1'b0;
    end else if (load) begin
      code      <= load_code;
      tracking  <= 1'b0;
      have_last <= 1'b0;
      last_late <= 1'b0;
    end else if (!hold && dec_en) begin
      if (dec_late)
        code <= up_sum[18] ? 18'h3FFFF : up_sum[17:0];   // saturate at 63 + 4095/4096
      else
        code <= (code < step) ? 18'd0 : code - step;     // saturate at 0
      if (reversal)
        tracking <= 1'b1;
      have_last <= 1'b1;
      last_late <= dec_late;
    end
  end
endmodule
