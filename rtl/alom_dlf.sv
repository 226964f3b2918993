module alom_dlf #(
  parameter logic [17:0] CODE_RESET = 18'd32 << 12  // the code at reset: the warm-start registers' reset values
) (
  input  logic        lclk,
  input  logic        rst_n,
  input  logic        load,       // load load_code and restart the gear
  input  logic [17:0] load_code,  // warm-start code, 6.12
  input  logic        hold,       // freeze the code and the gear
  input  logic        dec_en,     // an accepted decision this cycle
  input  logic        dec_late,   // 1: ring late (code up), 0: early (code down)
  input  logic [2:0]  ki_man,     // gain mantissa, 0..7
  input  logic [3:0]  ki_acq,     // acquisition exponent: step ki_man x 2^ki_acq LSB
  input  logic [3:0]  ki_trk,     // tracking exponent: step ki_man x 2^ki_trk LSB
  output logic [17:0] code,       // integral code, 6.12
  output logic        tracking    // 0: acquiring (ki_acq), 1: tracking (ki_trk)
);
  // the gear leaves ki_acq on the first balanced window of 16 decisions, not on the first reversal,
  // which the proportional dither gives at once.
  localparam int unsigned GEAR_W = 16;
  localparam logic [4:0]  GEAR_LO = 5'(3 * GEAR_W / 8), GEAR_HI = 5'(5 * GEAR_W / 8);

  logic [3:0]  g_n;                // decisions so far in this gear window
  logic [4:0]  g_late;             // late decisions so far in this gear window
  logic [4:0]  g_tot;
  logic        g_last, balanced;
  logic [17:0] step;
  logic [18:0] up_sum;             // 19 bits: overflow on top

  assign step     = {15'd0, ki_man} << (tracking ? ki_trk : ki_acq);
  assign up_sum   = {1'b0, code} + {1'b0, step};
  assign g_tot    = g_late + {4'd0, dec_late};
  assign g_last   = (g_n == 4'(GEAR_W - 1));
  assign balanced = (g_tot >= GEAR_LO) && (g_tot <= GEAR_HI);

  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) begin
      code     <= CODE_RESET;
      tracking <= 1'b0;
      g_n      <= 4'd0;
      g_late   <= 5'd0;
    end else if (load) begin
      code     <= load_code;
      tracking <= 1'b0;
      g_n      <= 4'd0;
      g_late   <= 5'd0;
    end else if (!hold && dec_en) begin
      if (dec_late)
        code <= up_sum[18] ? 18'h3FFFF : up_sum[17:0];   // saturate at 63 + 4095/4096
      else
        code <= (code < step) ? 18'd0 : code - step;     // saturate at 0
      if (!tracking) begin
        g_n    <= g_n + 4'd1;
        g_late <= g_last ? 5'd0 : g_tot;
        if (g_last && balanced)
          tracking <= 1'b1;
      end
    end
  end
endmodule
