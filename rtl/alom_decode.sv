module alom_decode #(
  parameter logic [5:0] RST_C  = 6'd32,  // the code at reset (m = 0 at reset)
  parameter logic [3:0] RST_KP = 4'd0    // kp at reset
) (
  input  logic              lclk,
  input  logic              rst_n,
  input  logic [5:0]        c,        // integer code
  input  logic signed [2:0] m,        // MASH output, -1..+2
  input  logic [3:0]        kp,       // proportional gain code
  output logic [66:0]       int_sel,
  output logic [15:0]       up_sel,
  output logic [15:0]       dn_sel
);
  logic [6:0] tap;                    // c + 1 + m, 0..66 (modulo 128 sum with m sign-extended)

  assign tap = {1'b0, c} + 7'd1 + {{4{m[2]}}, m};

  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) begin
      int_sel <= 67'd1 << ({1'b0, RST_C} + 7'd1);  // the filter's reset code, m = 0
      up_sel  <= 16'd1 << RST_KP;
      dn_sel  <= 16'd1 << RST_KP;
    end else begin
      int_sel <= 67'd1 << tap;
      up_sel  <= 16'd1 << kp;
      dn_sel  <= 16'd1 << kp;
    end
  end
endmodule
