// alom_mash11: 12-bit MASH 1-1 delta-sigma modulator on the fraction of the integral code.
//
// Two 12-bit accumulators in cascade, clocked by rclk. The first adds the input x, the second adds
// the first's new sum (its quantisation residue), so with c1, c2 their carries
//     y[n] = c1[n] + c2[n] - c2[n-1] = x/4096 - (1 - z^-1)^2 e2     (e2: second residue / 4096)
// and y takes the values -1, 0, +1, +2. The input's LSB is forced to 1 (LSB dither): x is odd, so the
// first accumulator's cycle is always the full 4096 and no fraction gives a short limit cycle; the mean
// of y over any 4096 consecutive cycles is x/4096 within 1/4096 (the second stage telescopes).
// Latency: m is combinational from the state and the fraction now; the state moves at each rclk edge,
// the edge at which the decoder registers m (one sample).
module alom_mash11 (
  input  logic              rclk,
  input  logic              rst_n,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [11:0]       frac,  // fraction of the 6.12 integral code (its LSB is replaced)
  /* verilator lint_on UNUSEDSIGNAL */
  output logic signed [2:0] m      // modulator output, -1..+2
);
  logic [11:0] x;                  // dithered input: LSB forced to 1
  logic [11:0] acc1, acc2;         // accumulator states
  logic [12:0] sum1, sum2;         // 13 bits: carry out on top
  logic        c2_d;               // second carry, one cycle late

  assign x    = {frac[11:1], 1'b1};
  assign sum1 = {1'b0, acc1} + {1'b0, x};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[11:0]};
  assign m    = $signed({2'b00, sum1[12]}) + $signed({2'b00, sum2[12]}) - $signed({2'b00, c2_d});

  always_ff @(posedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      acc1 <= 12'd0;
      acc2 <= 12'd0;
      c2_d <= 1'b0;
    end else begin
      acc1 <= sum1[11:0];
      acc2 <= sum2[11:0];
      c2_d <= sum2[12];
    end
  end
endmodule
