// ring_phase: Alom's delay line (edge_mux + three line_stage) as a phase integrator (Alom architecture,
// "Model"). Continuous time only (OpenVAF): no cross, timer, transition, idtmod or absdelay. Every
// discrete act (the mux's hold) reaches it as a level on an input driven by XSPICE logic; the restart
// at the reference edge is timed in analog by the timer tc, so its instant does not depend on time steps.
//
// State, in cycles of the ring (1 V = 1 cycle):
//   ph  the phase of the ring; ap rises at every integer, falls at every half.
//       d ph/dt = f(band, vti, vtp)  while the mux passes the ring (sel = 0, hold = 0)
//   tc  the phase the ring would have gained since rp last rose through vdd/2 (zero while rp is low):
//       d tc/dt = f * g(rp)
// The tuning surface (Alom architecture, Loop: bands 3.2 to 7.2 GHz at tt, integral span 13 %):
//   f = fb(band) * (1 + kti*(vti - vdd/2) + kvtp*kti*(vtp - vdd/2))
//   fb(band) = f_hi * (f_lo/f_hi)^(band/15),  band = b0 + 2 b1 + 4 b2 + 8 b3 (a larger code is slower)
//   kti = span / ((66/68) vdd): f moves by span x fb from the string's tap 0 (vdd/68) to tap 66 (67/68 vdd)
// The mux (docs/interfaces.md, edge_mux): the ring's yp rises at ph = n + 1/8 (the mux is an eighth of
// the period after ap). While the mux is held (hold = 1) or passes the reference (sel = 1) yp cannot
// rise by itself: ph stops at n + 1/8 (clamp). With sel = 1 and hold = 0, yp rises from rp: once tc
// reaches 1/8 the phase is pulled onto n + tc, i.e. ap's phase 0 is placed at rp's mid-swing crossing;
// a late ring jumps forward, an early one waits at n + 1/8. The pull acts only while rp is high (after
// rp falls tc needs some 50 ps to clear, and a release then must not pull). The pull's target is a
// ramp of the ring's own slope, so the restarted phase is exact whatever instant the pull starts.
// n = round(ph): within the sel window (ph within -1/4..+1/4 of the Nth edge) it is the replaced edge.
// Outputs (0..vdd, 10-90 % edge t_edge): ap high for frac(ph) in (0, 1/2) (stage 3), k1p in (-1/4, 1/4)
// (stage 1, the counter's clock and the sel window), k2p in (3/8, 7/8) (stage 2, the output buffer's
// input); an, k1n, k2n their complements.
`include "constants.vams"
`include "disciplines.vams"

module ring_phase(rp, sel, hold, vti, vtp, b0, b1, b2, b3, ap, an, k1p, k1n, k2p, k2n, vdd, vss);
  input rp, sel, hold, vti, vtp, b0, b1, b2, b3;
  output ap, an, k1p, k1n, k2p, k2n;
  inout vdd, vss;
  electrical rp, sel, hold, vti, vtp, b0, b1, b2, b3, ap, an, k1p, k1n, k2p, k2n, vdd, vss;
  electrical ph, tc;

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

  real v, hv, band, fb, kti, f, run;
  real g_rp, lo_rp, s_sel, s_hold, rel, pull, clamp, n, x, k, zone, over;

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

    band = sig((V(b0, vss) - hv) / vw) + 2 * sig((V(b1, vss) - hv) / vw)
         + 4 * sig((V(b2, vss) - hv) / vw) + 8 * sig((V(b3, vss) - hv) / vw);
    fb = f_hi * pow(f_lo / f_hi, band / 15.0);
    kti = span / (66.0 / 68.0 * max(v, 0.1));   // guarded: Newton starts from vdd = 0
    f = fb * (1 + kti * (V(vti, vss) - hv) + kvtp * kti * (V(vtp, vss) - hv));
    if (f < 0.1 * f_lo) f = 0.1 * f_lo;

    // tc: cycles since rp's mid-swing crossing; g is odd about vdd/2, so on a straight edge the area
    // under it equals the time since the crossing exactly
    g_rp = sig((V(rp, vss) - hv) / (2 * vw));
    lo_rp = sig((0.2 * v - V(rp, vss)) / vw);
    I(tc, vss) <+ ddt(cn * V(tc, vss)) - run * cn * f * g_rp
                 + cn / tau_rst * lo_rp * V(tc, vss) + cn * gleak * V(tc, vss);

    // the mux: hold = 1 stops the ring at n + 1/8; sel = 1 stops it there until tc reaches 1/8,
    // then pulls it onto n + tc
    s_sel = sig((V(sel, vss) - hv) / vw);
    s_hold = sig((V(hold, vss) - hv) / vw);
    rel = sig((V(tc, vss) - 0.125) / 0.002) * g_rp;   // only while rp is high: tc takes ~50 ps to clear
    n = floor(V(ph, vss) + 0.5);
    x = V(ph, vss) - n;                                  // -1/2 .. 1/2
    zone = sig((0.25 - x) / 0.01);                       // the clamp acts only below stage 1's fall
    over = (x - 0.125) * sig((x - 0.125) / 0.002);       // one-sided: only past n + 1/8
    clamp = (s_hold + (1 - s_hold) * s_sel * (1 - rel)) * zone * over;
    pull = (1 - s_hold) * s_sel * rel * (V(ph, vss) - n - V(tc, vss));
    I(ph, vss) <+ ddt(cn * V(ph, vss)) - run * cn * f + cn / tau_clamp * clamp + cn / tau_pull * pull
                 + cn * gleak * (V(ph, vss) - 0.125);

    // outputs: edges of t_edge 10-90 % at the current frequency
    k = 2.197 / (`M_TWO_PI * f * t_edge);
    V(ap, vss) <+ v * 0.5 * (1 + tanh(k * sin(`M_TWO_PI * V(ph, vss))));
    V(an, vss) <+ v * 0.5 * (1 - tanh(k * sin(`M_TWO_PI * V(ph, vss))));
    V(k1p, vss) <+ v * 0.5 * (1 + tanh(k * cos(`M_TWO_PI * V(ph, vss))));
    V(k1n, vss) <+ v * 0.5 * (1 - tanh(k * cos(`M_TWO_PI * V(ph, vss))));
    V(k2p, vss) <+ v * 0.5 * (1 + tanh(k * sin(`M_TWO_PI * (V(ph, vss) - 0.375))));
    V(k2n, vss) <+ v * 0.5 * (1 - tanh(k * sin(`M_TWO_PI * (V(ph, vss) - 0.375))));
  end
endmodule
