// the delay line and its counter as a phase integrator, in cycles of the ring (1 V = 1 cycle)
`include "constants.vams"
`include "disciplines.vams"

module ring_phase(rp, sel, hold, vti, vtp, b0, b1, b2, b3, ld, n0, n1, ren, fx, ap, an, k1p, k1n, k2p, k2n,
                  selo, dv, apg, vdd, vss);
  input rp, sel, hold, vti, vtp, b0, b1, b2, b3, ld, n0, n1, ren, fx;
  output ap, an, k1p, k1n, k2p, k2n, selo, dv, apg;
  inout vdd, vss;
  electrical rp, sel, hold, vti, vtp, b0, b1, b2, b3, ld, n0, n1, ren, fx, ap, an, k1p, k1n, k2p, k2n;
  electrical selo, dv, apg, vdd, vss;
  electrical ph, tc, nl, ex, mh;

  parameter real f_hi = 7.2e9 from (0:inf);      // band 0 at vti = vtp = vdd/2 (Hz)
  parameter real f_lo = 3.2e9 from (0:inf);      // band 15 at vti = vtp = vdd/2 (Hz)
  parameter real span = 0.13 from [0:1);         // integral span, tap 0 to tap 66, share of fb
  parameter real kvtp = 0.1 from [0:inf);        // vtp's gain as a share of vti's
  parameter real t_edge = 5e-12 from (0:inf);    // 10-90 % edge of every output (s)
  parameter real tau_pull = 2e-12 from (0:inf);  // restart pull: > half the largest step, no trap ringing
  parameter real tau_clamp = 2e-12 from (0:inf); // hold clamp: ph waits at n + 1/8 + f tau_clamp
  parameter real tau_rst = 5e-12 from (0:inf);   // tc's reset while rp is low
  parameter real vw = 0.01 from (0:inf);         // half-width of the input thresholds (V)
  parameter real cn = 1e-9 from (0:inf);         // integrators' scale: LTE tolerance 7e-5 cycle on tc
  parameter real gleak = 1.0 from (0:inf);       // DC anchor of ph and tc (1/s): 4 ppm of f at 20k cycles
  parameter integer fitted = 0 from [0:1];       // 1: the fitted polynomial a band below; 0: f_hi, f_lo, span
  parameter integer divider = 0 from [0:1];      // 1: the counter inside (sel from ph)
  parameter real tau_nl = 2e-12 from (0:inf);    // nl's tracking while ld is high
  parameter real gleak_nl = 1e-6 from (0:inf);   // nl's DC anchor (1/s): 1e-7 cycle over 25 000 cycles
  parameter real memory = 0.0 from [0:1);        // share of the ring's own error a restart keeps
  parameter real tau_mh = 2e-12 from (0:inf);    // mh's tracking of q
  // fitted surface: band K's frequency cK_0 + cK_1 x + ... + cK_5 x^5 (Hz; x = vti - vdd/2 in V)
  parameter real c0_0 = 0.0;
  parameter real c0_1 = 0.0;
  parameter real c0_2 = 0.0;
  parameter real c0_3 = 0.0;
  parameter real c0_4 = 0.0;
  parameter real c0_5 = 0.0;
  parameter real c1_0 = 0.0;
  parameter real c1_1 = 0.0;
  parameter real c1_2 = 0.0;
  parameter real c1_3 = 0.0;
  parameter real c1_4 = 0.0;
  parameter real c1_5 = 0.0;
  parameter real c2_0 = 0.0;
  parameter real c2_1 = 0.0;
  parameter real c2_2 = 0.0;
  parameter real c2_3 = 0.0;
  parameter real c2_4 = 0.0;
  parameter real c2_5 = 0.0;
  parameter real c3_0 = 0.0;
  parameter real c3_1 = 0.0;
  parameter real c3_2 = 0.0;
  parameter real c3_3 = 0.0;
  parameter real c3_4 = 0.0;
  parameter real c3_5 = 0.0;
  parameter real c4_0 = 0.0;
  parameter real c4_1 = 0.0;
  parameter real c4_2 = 0.0;
  parameter real c4_3 = 0.0;
  parameter real c4_4 = 0.0;
  parameter real c4_5 = 0.0;
  parameter real c5_0 = 0.0;
  parameter real c5_1 = 0.0;
  parameter real c5_2 = 0.0;
  parameter real c5_3 = 0.0;
  parameter real c5_4 = 0.0;
  parameter real c5_5 = 0.0;
  parameter real c6_0 = 0.0;
  parameter real c6_1 = 0.0;
  parameter real c6_2 = 0.0;
  parameter real c6_3 = 0.0;
  parameter real c6_4 = 0.0;
  parameter real c6_5 = 0.0;
  parameter real c7_0 = 0.0;
  parameter real c7_1 = 0.0;
  parameter real c7_2 = 0.0;
  parameter real c7_3 = 0.0;
  parameter real c7_4 = 0.0;
  parameter real c7_5 = 0.0;
  parameter real c8_0 = 0.0;
  parameter real c8_1 = 0.0;
  parameter real c8_2 = 0.0;
  parameter real c8_3 = 0.0;
  parameter real c8_4 = 0.0;
  parameter real c8_5 = 0.0;
  parameter real c9_0 = 0.0;
  parameter real c9_1 = 0.0;
  parameter real c9_2 = 0.0;
  parameter real c9_3 = 0.0;
  parameter real c9_4 = 0.0;
  parameter real c9_5 = 0.0;
  parameter real c10_0 = 0.0;
  parameter real c10_1 = 0.0;
  parameter real c10_2 = 0.0;
  parameter real c10_3 = 0.0;
  parameter real c10_4 = 0.0;
  parameter real c10_5 = 0.0;
  parameter real c11_0 = 0.0;
  parameter real c11_1 = 0.0;
  parameter real c11_2 = 0.0;
  parameter real c11_3 = 0.0;
  parameter real c11_4 = 0.0;
  parameter real c11_5 = 0.0;
  parameter real c12_0 = 0.0;
  parameter real c12_1 = 0.0;
  parameter real c12_2 = 0.0;
  parameter real c12_3 = 0.0;
  parameter real c12_4 = 0.0;
  parameter real c12_5 = 0.0;
  parameter real c13_0 = 0.0;
  parameter real c13_1 = 0.0;
  parameter real c13_2 = 0.0;
  parameter real c13_3 = 0.0;
  parameter real c13_4 = 0.0;
  parameter real c13_5 = 0.0;
  parameter real c14_0 = 0.0;
  parameter real c14_1 = 0.0;
  parameter real c14_2 = 0.0;
  parameter real c14_3 = 0.0;
  parameter real c14_4 = 0.0;
  parameter real c14_5 = 0.0;
  parameter real c15_0 = 0.0;
  parameter real c15_1 = 0.0;
  parameter real c15_2 = 0.0;
  parameter real c15_3 = 0.0;
  parameter real c15_4 = 0.0;
  parameter real c15_5 = 0.0;

  real v, hv, band, fb, kti, f, run;
  real g_rp, lo_rp, s_sel, s_hold, rel, pull, clamp, n, x, k, zone, over;
  real s0, s1, s2, s3, xv, w, fk, dfk, dfdv, nn, tt, u, kd, sw, s_ren, waiting, q, keep;

  analog function real sig;   // logistic 0..1
    input u;
    real u;
    begin
      if (u > 40) sig = 1.0;
      else if (u < -40) sig = 0.0;
      else sig = 1.0 / (1.0 + exp(-u));
    end
  endfunction

  analog begin
    v = V(vdd, vss);
    hv = 0.5 * v;
    run = ($abstime > 0) ? 1.0 : 0.0;    // the DC point holds ph at the held state 1/8, tc at 0

    s0 = sig((V(b0, vss) - hv) / vw);
    s1 = sig((V(b1, vss) - hv) / vw);
    s2 = sig((V(b2, vss) - hv) / vw);
    s3 = sig((V(b3, vss) - hv) / vw);
    if (fitted == 1) begin
      // the fitted polynomial of each band, mixed by the bits' levels; vtp acts through vti's local slope
      xv = V(vti, vss) - hv;
      fk = 0.0;
      dfk = 0.0;
      w = (1 - s0) * (1 - s1) * (1 - s2) * (1 - s3);
      fk = fk + w * (c0_0 + xv * (c0_1 + xv * (c0_2 + xv * (c0_3 + xv * (c0_4 + xv * c0_5)))));
      dfk = dfk + w * (c0_1 + xv * (2 * c0_2 + xv * (3 * c0_3 + xv * (4 * c0_4 + 5 * xv * c0_5))));
      w = s0 * (1 - s1) * (1 - s2) * (1 - s3);
      fk = fk + w * (c1_0 + xv * (c1_1 + xv * (c1_2 + xv * (c1_3 + xv * (c1_4 + xv * c1_5)))));
      dfk = dfk + w * (c1_1 + xv * (2 * c1_2 + xv * (3 * c1_3 + xv * (4 * c1_4 + 5 * xv * c1_5))));
      w = (1 - s0) * s1 * (1 - s2) * (1 - s3);
      fk = fk + w * (c2_0 + xv * (c2_1 + xv * (c2_2 + xv * (c2_3 + xv * (c2_4 + xv * c2_5)))));
      dfk = dfk + w * (c2_1 + xv * (2 * c2_2 + xv * (3 * c2_3 + xv * (4 * c2_4 + 5 * xv * c2_5))));
      w = s0 * s1 * (1 - s2) * (1 - s3);
      fk = fk + w * (c3_0 + xv * (c3_1 + xv * (c3_2 + xv * (c3_3 + xv * (c3_4 + xv * c3_5)))));
      dfk = dfk + w * (c3_1 + xv * (2 * c3_2 + xv * (3 * c3_3 + xv * (4 * c3_4 + 5 * xv * c3_5))));
      w = (1 - s0) * (1 - s1) * s2 * (1 - s3);
      fk = fk + w * (c4_0 + xv * (c4_1 + xv * (c4_2 + xv * (c4_3 + xv * (c4_4 + xv * c4_5)))));
      dfk = dfk + w * (c4_1 + xv * (2 * c4_2 + xv * (3 * c4_3 + xv * (4 * c4_4 + 5 * xv * c4_5))));
      w = s0 * (1 - s1) * s2 * (1 - s3);
      fk = fk + w * (c5_0 + xv * (c5_1 + xv * (c5_2 + xv * (c5_3 + xv * (c5_4 + xv * c5_5)))));
      dfk = dfk + w * (c5_1 + xv * (2 * c5_2 + xv * (3 * c5_3 + xv * (4 * c5_4 + 5 * xv * c5_5))));
      w = (1 - s0) * s1 * s2 * (1 - s3);
      fk = fk + w * (c6_0 + xv * (c6_1 + xv * (c6_2 + xv * (c6_3 + xv * (c6_4 + xv * c6_5)))));
      dfk = dfk + w * (c6_1 + xv * (2 * c6_2 + xv * (3 * c6_3 + xv * (4 * c6_4 + 5 * xv * c6_5))));
      w = s0 * s1 * s2 * (1 - s3);
      fk = fk + w * (c7_0 + xv * (c7_1 + xv * (c7_2 + xv * (c7_3 + xv * (c7_4 + xv * c7_5)))));
      dfk = dfk + w * (c7_1 + xv * (2 * c7_2 + xv * (3 * c7_3 + xv * (4 * c7_4 + 5 * xv * c7_5))));
      w = (1 - s0) * (1 - s1) * (1 - s2) * s3;
      fk = fk + w * (c8_0 + xv * (c8_1 + xv * (c8_2 + xv * (c8_3 + xv * (c8_4 + xv * c8_5)))));
      dfk = dfk + w * (c8_1 + xv * (2 * c8_2 + xv * (3 * c8_3 + xv * (4 * c8_4 + 5 * xv * c8_5))));
      w = s0 * (1 - s1) * (1 - s2) * s3;
      fk = fk + w * (c9_0 + xv * (c9_1 + xv * (c9_2 + xv * (c9_3 + xv * (c9_4 + xv * c9_5)))));
      dfk = dfk + w * (c9_1 + xv * (2 * c9_2 + xv * (3 * c9_3 + xv * (4 * c9_4 + 5 * xv * c9_5))));
      w = (1 - s0) * s1 * (1 - s2) * s3;
      fk = fk + w * (c10_0 + xv * (c10_1 + xv * (c10_2 + xv * (c10_3 + xv * (c10_4 + xv * c10_5)))));
      dfk = dfk + w * (c10_1 + xv * (2 * c10_2 + xv * (3 * c10_3 + xv * (4 * c10_4 + 5 * xv * c10_5))));
      w = s0 * s1 * (1 - s2) * s3;
      fk = fk + w * (c11_0 + xv * (c11_1 + xv * (c11_2 + xv * (c11_3 + xv * (c11_4 + xv * c11_5)))));
      dfk = dfk + w * (c11_1 + xv * (2 * c11_2 + xv * (3 * c11_3 + xv * (4 * c11_4 + 5 * xv * c11_5))));
      w = (1 - s0) * (1 - s1) * s2 * s3;
      fk = fk + w * (c12_0 + xv * (c12_1 + xv * (c12_2 + xv * (c12_3 + xv * (c12_4 + xv * c12_5)))));
      dfk = dfk + w * (c12_1 + xv * (2 * c12_2 + xv * (3 * c12_3 + xv * (4 * c12_4 + 5 * xv * c12_5))));
      w = s0 * (1 - s1) * s2 * s3;
      fk = fk + w * (c13_0 + xv * (c13_1 + xv * (c13_2 + xv * (c13_3 + xv * (c13_4 + xv * c13_5)))));
      dfk = dfk + w * (c13_1 + xv * (2 * c13_2 + xv * (3 * c13_3 + xv * (4 * c13_4 + 5 * xv * c13_5))));
      w = (1 - s0) * s1 * s2 * s3;
      fk = fk + w * (c14_0 + xv * (c14_1 + xv * (c14_2 + xv * (c14_3 + xv * (c14_4 + xv * c14_5)))));
      dfk = dfk + w * (c14_1 + xv * (2 * c14_2 + xv * (3 * c14_3 + xv * (4 * c14_4 + 5 * xv * c14_5))));
      w = s0 * s1 * s2 * s3;
      fk = fk + w * (c15_0 + xv * (c15_1 + xv * (c15_2 + xv * (c15_3 + xv * (c15_4 + xv * c15_5)))));
      dfk = dfk + w * (c15_1 + xv * (2 * c15_2 + xv * (3 * c15_3 + xv * (4 * c15_4 + 5 * xv * c15_5))));
      f = fk + kvtp * dfk * (V(vtp, vss) - hv);
      if (f < 1e8) f = 1e8;
    end else begin
      band = s0 + 2 * s1 + 4 * s2 + 8 * s3;
      fb = f_hi * pow(f_lo / f_hi, band / 15.0);
      kti = span / (66.0 / 68.0 * max(v, 0.1));   // guarded: Newton starts from vdd = 0
      f = fb * (1 + kti * (V(vti, vss) - hv) + kvtp * kti * (V(vtp, vss) - hv));
      if (f < 0.1 * f_lo) f = 0.1 * f_lo;
    end
    f = f * (1 + V(fx, vss));

    // tc: cycles since rp's mid-swing crossing; g is odd about vdd/2, so on a straight edge the area
    // under it equals the time since the crossing exactly
    g_rp = sig((V(rp, vss) - hv) / (2 * vw));
    lo_rp = sig((0.2 * v - V(rp, vss)) / vw);
    I(tc, vss) <+ ddt(cn * V(tc, vss)) - run * cn * f * g_rp
                 + cn / tau_rst * lo_rp * V(tc, vss) + cn * gleak * V(tc, vss);

    // the mux: hold = 1 stops the ring at n + 1/8; sel = 1 stops it there until tc reaches 1/8,
    // then pulls it onto n + tc
    // the counter (divider = 1): N, then the load's sample-and-hold nl and the windows in ph
    nn = 14 + sig((V(n0, vss) - hv) / vw) + 2 * sig((V(n1, vss) - hv) / vw);
    if (nn > 16) nn = 16;                                // code 3 is 16
    I(nl, vss) <+ ddt(cn * V(nl, vss)) - cn / tau_nl * sig((V(ld, vss) - hv) / vw)
                 * (floor(V(ph, vss) + 0.5) - V(nl, vss)) + cn * gleak_nl * V(nl, vss);
    u = V(ph, vss) - V(nl, vss);                          // cycles since the load's held state
    tt = t_edge * f;                                      // an edge's length in cycles
    kd = 2.197 / (`M_TWO_PI / nn * tt);                  // slope of cos(2 pi u / nn) at a window's edge ~ 2 pi/nn sin()
    s_ren = sig((V(ren, vss) - hv) / vw);
    sw = 0.5 * (1 + tanh(kd / sin(`M_PI / (2 * nn)) * (cos(`M_TWO_PI * u / nn) - cos(`M_PI / (2 * nn)))));
    if (divider == 1)
      s_sel = sw * s_ren;
    else
      s_sel = sig((V(sel, vss) - hv) / vw);
    s_hold = sig((V(hold, vss) - hv) / vw);
    rel = sig((V(tc, vss) - 0.125) / 0.002) * g_rp;   // only while rp is high: tc takes ~50 ps to clear
    n = floor(V(ph, vss) + 0.5);
    x = V(ph, vss) - n;                                  // -1/2 .. 1/2
    zone = sig((0.25 - x) / 0.01);                       // the clamp acts only below stage 1's fall
    over = (x - 0.125) * sig((x - 0.125) / 0.002);       // one-sided: only past n + 1/8
    clamp = (s_hold + (1 - s_hold) * s_sel * (1 - rel)) * zone * over;
    // memory: ex counts the phase that the sel clamp takes from the ring (cleared while sel is low or the
    // ring is held), so ph + ex runs on at f while the ring waits
    waiting = (1 - s_hold) * s_sel * (1 - rel) * zone * over;
    I(ex, vss) <+ ddt(cn * V(ex, vss)) - cn / tau_clamp * waiting
                 + cn / tau_rst * (1 - s_sel * (1 - s_hold)) * V(ex, vss) + cn * gleak * V(ex, vss);
    q = V(ph, vss) - n - V(tc, vss) + V(ex, vss);
    // tracking stops at tc = 0.11, before the pull starts at 1/8, so mh holds q untouched by the pull
    I(mh, vss) <+ ddt(cn * V(mh, vss)) - cn / tau_mh * g_rp * sig((0.11 - V(tc, vss)) / 0.002) * s_sel
                 * (q - V(mh, vss))
                 + cn * gleak_nl * V(mh, vss);
    keep = memory * V(mh, vss) * sig((0.2 - abs(V(mh, vss))) / 0.01);
    pull = (1 - s_hold) * s_sel * rel * (V(ph, vss) - n - V(tc, vss) - keep);
    I(ph, vss) <+ ddt(cn * V(ph, vss)) - run * cn * f + cn / tau_clamp * clamp + cn / tau_pull * pull
                 + cn * gleak * (V(ph, vss) - 0.125);

    // outputs: edges of t_edge 10-90 % at the current frequency
    k = 2.197 / (`M_TWO_PI * f * t_edge);
    if (divider == 1) begin
      // the ring's own outputs toggle at its rate and nothing reads them here: held low, so that no
      // 5 GHz edge sets the simulator's step (apg below is the sampler's input)
      V(ap, vss) <+ 0;
      V(an, vss) <+ 0;
      V(k1p, vss) <+ 0;
      V(k1n, vss) <+ 0;
      V(k2p, vss) <+ 0;
      V(k2n, vss) <+ 0;
    end else begin
      V(ap, vss) <+ v * 0.5 * (1 + tanh(k * sin(`M_TWO_PI * V(ph, vss))));
      V(an, vss) <+ v * 0.5 * (1 - tanh(k * sin(`M_TWO_PI * V(ph, vss))));
      V(k1p, vss) <+ v * 0.5 * (1 + tanh(k * cos(`M_TWO_PI * V(ph, vss))));
      V(k1n, vss) <+ v * 0.5 * (1 - tanh(k * cos(`M_TWO_PI * V(ph, vss))));
      V(k2p, vss) <+ v * 0.5 * (1 + tanh(k * sin(`M_TWO_PI * (V(ph, vss) - 0.375))));
      V(k2n, vss) <+ v * 0.5 * (1 - tanh(k * sin(`M_TWO_PI * (V(ph, vss) - 0.375))));
    end
    // the counter's outputs (divider = 1): sel, dv (c >= 8: u + 3/4 + T modulo N in (8, N)) and the gated ap
    V(selo, vss) <+ v * s_sel;
    V(dv, vss) <+ v * 0.5 * (1 + tanh(kd / sin(`M_PI * (nn - 8) / nn)
                   * (cos(`M_TWO_PI * (u + 0.75 + nn - 1 - (nn + 8) / 2) / nn) - cos(`M_PI * (nn - 8) / nn))));
    V(apg, vss) <+ v * 0.5 * (1 + tanh(k * sin(`M_TWO_PI * V(ph, vss))))
                   * 0.5 * (1 + tanh(kd / sin(`M_PI / nn) * (cos(`M_TWO_PI * (u + 0.25) / nn) - cos(`M_PI / nn))));
  end
endmodule
