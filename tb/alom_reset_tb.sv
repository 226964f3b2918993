`timescale 1ps/1ps
module alom_reset_tb;
  localparam time T = 64'd3200;
  localparam int  AFTER = 400;                // lclk cycles checked after each release

  logic        lclk = 1'b0, dv = 1'b0, bb = 1'b0, sel = 1'b1, rst_n = 1'b1;
  logic        sel_q;                         // the sel flop: unknown until the first rising edge
  logic [4:0]  addr = 5'd0;
  wire  [15:0] rdata [3];
  wire  [3:0]  band [3];
  wire  [66:0] int_sel [3];
  wire  [15:0] up_sel [3], dn_sel [3];
  wire  [1:0]  nsel [3];
  wire         rep_en [3], osc_en [3], ld [3], pd_en [3], lock [3], lol [3];

  // one instance a reset mode: off, warm, cold
  for (genvar g = 0; g < 3; g++) begin : g_dut
    alom_logic #(.RST_MODE (g)) u (
      .lclk, .rst_n, .bb, .dv, .sel_q, .addr, .wdata (16'd0), .we (1'b0), .rdata (rdata[g]),
      .band (band[g]), .int_sel (int_sel[g]), .up_sel (up_sel[g]), .dn_sel (dn_sel[g]), .nsel (nsel[g]),
      .rep_en (rep_en[g]), .osc_en (osc_en[g]), .ld (ld[g]), .pd_en (pd_en[g]), .lock (lock[g]), .lol (lol[g])
    );
  end

  always #(T / 2) lclk = ~lclk;

  // dv asynchronous to lclk; dv_per 0 stops it
  real dv_per = 3217.0;
  initial forever begin
    if (dv_per > 0.0) begin
      #(longint'(dv_per / 2.0)) dv = ~dv;
    end else begin
      #37;
    end
  end

  // sampler and sel: defined, changing
  always @(posedge lclk) begin
    #50 bb = $urandom_range(0, 1);
    addr = addr + 5'd1;                       // every register's read in turn
  end
  always @(negedge lclk) sel = $urandom_range(0, 7) != 0;
  always @(posedge lclk) sel_q <= #20 sel;   // held from the rising edge, 20 ps clock-to-q

  int  failures = 0;
  int  checks = 0;
  bit  watch = 1'b0;                          // check at every lclk edge
  int  n_bad [3];
  time t_bad [3];

  function automatic bit has_xz(input int g);
    logic [126:0] v;
    v = {rdata[g], band[g], int_sel[g], up_sel[g], dn_sel[g], nsel[g],
         rep_en[g], osc_en[g], ld[g], pd_en[g], lock[g], lol[g]};
    return $isunknown(v);
  endfunction

  always @(lclk) begin
    #1;
    if (watch)
      for (int g = 0; g < 3; g++)
        if (has_xz(g)) begin
          if (n_bad[g] == 0) t_bad[g] = $time;
          n_bad[g]++;
        end
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // the counter's handshake at the cold instance's first gate after a release
  bit  gate_seen;
  bit  hs_ok;
  always @(posedge g_dut[2].u.u_mon.gate) if (!gate_seen) begin
    gate_seen = 1'b1;
    hs_ok = !$isunknown({g_dut[2].u.u_mon.req, g_dut[2].u.u_mon.cnt_dv, g_dut[2].u.u_mon.g1,
                         g_dut[2].u.u_mon.g2, g_dut[2].u.u_mon.g3, g_dut[2].u.u_mon.r1,
                         g_dut[2].u.u_mon.r2, g_dut[2].u.u_mon.ack, g_dut[2].u.rst_dv_n});
  end

  // assert at a_ph after a rising edge (a_ph < 0: at once), hold, release at r_ph after a rising edge,
  // watch from the first edge after the assertion to AFTER cycles after the release.
  // dv_rel: dv's period across the release (0: stopped, started 20 cycles later at 3217 ps).
  task automatic run(input string name, input int a_ph, input int hold, input int r_ph, input real dv_rel);
    if (a_ph >= 0) begin
      @(posedge lclk);
      #(a_ph);
    end
    rst_n = 1'b0;
    @(lclk);
    foreach (n_bad[g]) n_bad[g] = 0;
    watch = 1'b1;
    dv_per = dv_rel;
    repeat (hold) @(posedge lclk);
    #(r_ph);
    rst_n = 1'b1;
    gate_seen = 1'b0;
    hs_ok = 1'b0;
    repeat (20) @(posedge lclk);
    if (dv_rel == 0.0) dv_per = 3217.0;
    repeat (AFTER - 20) @(posedge lclk);
    watch = 1'b0;
    for (int g = 0; g < 3; g++)
      check(n_bad[g] == 0, $sformatf("%s, mode %0d: X or Z on an output at %0d edges, the first at %0t ps",
                                     name, g, n_bad[g], t_bad[g]));
    check(gate_seen && hs_ok, $sformatf("%s: the counter's handshake defined at the first gate (gate %0b)",
                                        name, gate_seen));
  endtask

  int  r_ph [10] = '{0, 1, 7, 800, 1599, 1600, 1601, 2400, 3150, 3199};
  real dv_p [4] = '{3217.0, 2950.3, 4480.7, 9601.1};

  initial begin
    // power-up: every flop unknown, reset asserted before the first edge
    #1 run("power-up, release 1 ps after a rising edge", -1, 3, 1, 3217.0);
    foreach (r_ph[i])
      run($sformatf("release %0d ps after a rising edge, dv %.1f ps", r_ph[i], dv_p[i % 4]),
          (i * 977) % 3200, 2 + i % 3, r_ph[i], dv_p[i % 4]);
    // the dv domain released only once dv runs
    run("release with dv stopped", 500, 4, 900, 0.0);
    run("a reset shorter than half a cycle", 400, 0, 300, 3217.0);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end
endmodule
