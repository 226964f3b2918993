module alom_mash11 (
  input  logic              lclk,
  input  logic              rst_n,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [11:0]       frac,  // fraction of the 6.12 integral code (its LSB is replaced)
  /* verilator lint_on UNUSEDSIGNAL */
  output logic signed [2:0] m      // modulator output, -1..+2
);
  // the input's lsb is forced to 1, so the first accumulator always runs its full 4096-cycle period
  // and no fraction leaves a short limit cycle.
  logic [11:0] x;
  logic [11:0] acc1, acc2;         // accumulator states
  logic [12:0] sum1, sum2;         // 13 bits: carry out on top
  logic        c2_d;               // second carry, one cycle late

  assign x    = {frac[11:1], 1'b1};
  assign sum1 = {1'b0, acc1} + {1'b0, x};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[11:0]};
  assign m    = $signed({2'b00, sum1[12]}) + $signed({2'b00, sum2[12]}) - $signed({2'b00, c2_d});

  always_ff @(posedge lclk or negedge rst_n) begin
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
