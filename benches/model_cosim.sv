`timescale 1ps/1ps
`include "model.vh"
module alom_model_cosim (
  input  wire [3:0]  in,
  output wire [31:0] o0
);
  wire lclk  = in[3];
  wire bb    = in[2];
  wire dv    = in[1];
  wire sel_q = in[0];

  reg         rst_n = 1'b1;
  reg         started = 1'b0;
  reg         we = 1'b0;
  reg  [4:0]  addr = 5'h0C;         // MON, read while no write is under way
  reg  [15:0] wdata = 16'd0;
  wire [15:0] rdata;
  wire [3:0]  band;
  wire [66:0] int_sel;
  wire [15:0] up_sel, dn_sel;
  wire [1:0]  nsel;
  wire        rep_en, osc_en, ld, pd_en, lock, lol;

  // reset as tb/alom_cosim.sv: a pulse before the first edge, the outputs 0 until edge 1
  initial begin
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
  end
  always @(posedge lclk) started <= 1'b1;

  // WARM: the loop bench's run B, its warm start out of reset as in tb/alom_cosim.sv
  alom_logic #(
`ifdef WARM
    .RST_MODE (1), .RST_CODE_INT (`CODE_INT), .RST_CODE_FRAC (`CODE_FRAC),
`ifdef LOCK_W_LOG2
    .RST_W_LOG2 (`LOCK_W_LOG2),
`endif
`ifdef LOCK_L
    .RST_L_CNT (`LOCK_L),
`endif
`else
    .RST_MODE (2),
`endif
`ifdef KI_MAN
    .RST_KI_MAN (`KI_MAN), .RST_CAL_OVR (1),
`endif
`ifdef KI_ACQ
    .RST_KI_ACQ (`KI_ACQ),
`endif
    .RST_NSEL (`NSEL), .RST_BAND (`BAND)
  ) u_logic (
    .lclk, .rst_n, .bb, .dv, .sel_q, .addr, .wdata, .we, .rdata,
    .band, .int_sel, .up_sel, .dn_sel, .nsel, .rep_en, .osc_en, .ld, .pd_en, .lock, .lol
  );

  function automatic [6:0] index67(input [66:0] v);
    integer i;
    begin
      index67 = 7'd0;
      for (i = 0; i < 67; i = i + 1)
        if (v[i] === 1'b1) index67 = i[6:0];
    end
  endfunction

  function automatic [3:0] index16(input [15:0] v);
    integer i;
    begin
      index16 = 4'd0;
      for (i = 0; i < 16; i = i + 1)
        if (v[i] === 1'b1) index16 = i[3:0];
    end
  endfunction

  // the script
  localparam integer S_WAIT = 0, S_HOLD = 1, S_MEAS = 2, S_BACK = 3, S_IMB = 4, S_DONE = 5;
  integer cyc = 0;
  integer st = 0;
  integer n = 0;
  reg     moff = 1'b0;
  reg     disturb = 1'b0;
  reg     done = 1'b0;
  reg     lock_d = 1'b0;
  reg     valid_d = 1'b0;
  reg     fail_d = 1'b0;
  integer mon_dev, mon_tol;

  always @(posedge lclk) begin
    cyc    <= cyc + 1;
    lock_d <= lock;
    fail_d <= u_logic.cal_fail;
    if (u_logic.cal_fail === 1'b1 && fail_d !== 1'b1)   // strobed: lol rises at this edge
      $strobe("MODEL cal_fail cycle=%0d t=%0t tries=%0d band=%0d code=%0d lock=%0d lol=%0d", cyc, $time,
               u_logic.tries, band, u_logic.code[17:12], lock, lol);
    we     <= 1'b0;
    addr   <= 5'h0C;
    case (st)
      S_WAIT: begin
        if (lock === 1'b1 && lock_d !== 1'b1) begin
          $display("MODEL lock_rise cycle=%0d t=%0t band=%0d code=%0d ki_man=%0d dcnt=%0d", cyc, $time, band,
                   u_logic.code[17:12], u_logic.ki_man, u_logic.cal_dcnt);
          st <= S_HOLD;
          n  <= 0;
        end else if (u_logic.cal_fail === 1'b1) begin
          st <= S_DONE;
        end else if (cyc >= `MAX_CYCLES) begin
          $display("MODEL lock_none cycle=%0d t=%0t", cyc, $time);
          st <= S_DONE;
        end
      end
      S_HOLD: begin
        if (lock !== 1'b1) $display("MODEL hold_drop cycle=%0d t=%0t", cyc, $time);
        n <= n + 1;
        if (n + 1 >= `HOLD) begin
          $display("MODEL hold_end cycle=%0d t=%0t lock=%0d lol=%0d", cyc, $time, lock, lol);
          if (`MEASURE) begin
            we    <= 1'b1;
            addr  <= 5'h00;
            wdata <= 16'h0008;                // CTRL: measure alone (mode kept)
            st    <= S_MEAS;
          end else if (`IMB) begin
            st <= S_BACK;
          end else begin
            st <= S_DONE;
          end
          n <= 0;
        end
      end
      S_MEAS: begin
        valid_d <= rdata[15];
        if (rdata[15] === 1'b1 && valid_d !== 1'b1) begin
          $display("MODEL mon cycle=%0d t=%0t count=%0d err=%0d dead=%0d valid=%0d lock=%0d", cyc, $time,
                   rdata[11:0], rdata[13], rdata[12], rdata[15], lock);
          // margin: counts the reading may move towards the flag's edge and keep its flag
          mon_tol = u_logic.u_mon.MON_TOL;
          mon_dev = (rdata[11:0] > u_logic.mon_ref) ? rdata[11:0] - u_logic.mon_ref : u_logic.mon_ref - rdata[11:0];
          $display("MODEL mon_margin cycle=%0d t=%0t count=%0d centre=%0d tol=%0d dev=%0d err=%0d margin=%0d", cyc,
                   $time, rdata[11:0], u_logic.mon_ref, mon_tol, mon_dev, rdata[13],
                   rdata[13] ? mon_dev - mon_tol : mon_tol - 1 - mon_dev);
          st <= `IMB ? S_BACK : S_DONE;
          n  <= 0;
        end else if (n > 1400) begin
          $display("MODEL mon_none cycle=%0d t=%0t", cyc, $time);
          st <= S_DONE;
        end else begin
          n <= n + 1;
        end
      end
      S_BACK: begin
        n <= n + 1;
        if (n + 1 >= `WAIT) begin
          $display("MODEL lock_before cycle=%0d t=%0t lock=%0d lol=%0d", cyc, $time, lock, lol);
          st <= S_IMB;
          n  <= 0;
        end
      end
      S_IMB: begin
        n <= n + 1;
        if (lock !== 1'b1) begin
          $display("MODEL imb_fall cycle=%0d t=%0t after=%0d lol=%0d", cyc, $time, n, lol);
          st <= S_DONE;
        end else if (n >= `IMB_CYCLES) begin
          $display("MODEL imb_nofall cycle=%0d t=%0t", cyc, $time);
          st <= S_DONE;
        end
      end
      default: ;
    endcase
    moff <= (st == S_MEAS) && (u_logic.u_seq.state == 4'd9);
    disturb <= (st == S_IMB);
    done <= (st == S_DONE);
  end

  // CODES: the integral code after every rising edge, for run B
`ifdef CODES
  always @(posedge lclk) $strobe("MODEL code cycle=%0d t=%0t code=%0d", cyc, $time, u_logic.code);
`endif

  wire [31:0] ov = {3'd0, done, disturb, moff, lol, lock, ld, osc_en, rep_en, nsel, band,
                    index16(dn_sel), index16(up_sel), index67(int_sel)};
  genvar gi;
  generate
    for (gi = 0; gi < 32; gi = gi + 1) begin : g_clean
      assign o0[gi] = started && (ov[gi] === 1'b1);
    end
  endgenerate
endmodule
