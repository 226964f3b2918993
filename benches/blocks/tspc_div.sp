* tspc_div block deck: sel window against the ring's edges, dv period, ld restart, top clock, power
* An ideal quadrature clock stands in for the ring, held with ckp high until the replaced edge at
* tb = 0.5 ns. ckp falls T/4 after it, and the ring's later rising edges at the mux's a input (ap) come
* at tb + k T, with ckp high from T/4 before each to T/4 after it.
* The runs start from zero (uic), as with five counters the operating point does not converge at ff,
* -40 C. ld holds every flop at 1 from the start, and 0.5 ns of hold settles them.
.param tper=200p tb=0.5n
vdd vdd 0 {vdd}
vckp ckp 0 pulse({vdd} 0 {tb+tper/4-tper/20} {tper/10} {tper/10} {tper/2-tper/10} {tper})
vckn ckn 0 pulse(0 {vdd} {tb+tper/4-tper/20} {tper/10} {tper/10} {tper/2-tper/10} {tper})
vap ap 0 pulse(0 {vdd} {tb-tper/20} {tper/10} {tper/10} {tper/2-tper/10} {tper})
vld ld 0 pwl(0 {vdd} 0.29n {vdd} 0.31n 0)
ven en 0 {vdd}
cw_ckp ckp 0 {cwire}
cw_ckn ckn 0 {cwire}
cw_ld ld 0 {cwire}
* N = 14
vd14 vd14 0 {vdd}
x14 ckp ckn 0 0 en ld sel14 dv14 vd14 0 tspc_div
* N = 15
vd15 vd15 0 {vdd}
x15 ckp ckn vd15 0 en ld sel15 dv15 vd15 0 tspc_div
* N = 16
vd16 vd16 0 {vdd}
x16 ckp ckn 0 vd16 en ld sel16 dv16 vd16 0 tspc_div
* N = 16, code 11
vd17 vd17 0 {vdd}
x17 ckp ckn vd17 vd17 en ld sel17 dv17 vd17 0 tspc_div
* en = 0, code 10
vd18 vd18 0 {vdd}
x18 ckp ckn 0 vd18 0 ld sel18 dv18 vd18 0 tspc_div
cl14 sel14 0 2f
cl15 sel15 0 2f
cl16 sel16 0 2f
cl17 sel17 0 2f
cl18 sel18 0 2f
cd14 dv14 0 1f
cd15 dv15 0 1f
cd16 dv16 0 1f
cd17 dv17 0 1f
cd18 dv18 0 1f
.option method=trap
.control
* 5 GHz
tran 1p 7.3n 0 1p uic
let vh = v(vdd)[0]/2
let t = 200e-12
let tb = 0.5e-9
foreach n 14 15 16 17
  if $n eq 17
    let nn = 16
  else
    let nn = $n
  end
  meas tran hs$n find v(sel$n) at=0.45n
  meas tran rf$n when v(sel$n)=$&vh fall=1 td=0.35n
  let x = (rf$n - (tb + t/4))*1e12
  echo "d{$n}_restart_fall = $&x"
  meas tran sr1$n when v(sel$n)=$&vh rise=1 td=0.35n
  meas tran sf1$n when v(sel$n)=$&vh fall=2 td=0.35n
  meas tran sr2$n when v(sel$n)=$&vh rise=2 td=0.35n
  meas tran sf2$n when v(sel$n)=$&vh fall=3 td=0.35n
  let e1 = tb + nn*t
  let e2 = tb + 2*nn*t
  let x = (e1 - sr1$n)*1e12
  echo "d{$n}_win_rise_m = $&x"
  let x = (sf1$n - e1)*1e12
  echo "d{$n}_win_fall_m = $&x"
  let x = (e2 - sr2$n)*1e12
  echo "d{$n}_win2_rise_m = $&x"
  let x = (sf2$n - e2)*1e12
  echo "d{$n}_win2_fall_m = $&x"
  meas tran dva$n when v(dv$n)=$&vh rise=1 td=0.6n
  meas tran dvb$n when v(dv$n)=$&vh rise=2 td=0.6n
  let x = (dvb$n - dva$n)/t
  echo "d{$n}_dv_cycles = $&x"
  let x = hs$n
  echo "d{$n}_hold_sel = $&x"
  let tto = 1.3e-9 + nn*t
  meas tran ia$n avg i(vd$n) from=1.3n to=$&tto
  let x = -ia$n*v(vdd)[0]*1e6
  echo "d{$n}_power_uw = $&x"
end
meas tran s18max max v(sel18) from=0.2n to=7.3n
echo "den0_sel_max = $&s18max"
meas tran dva18 when v(dv18)=$&vh rise=1 td=0.6n
meas tran dvb18 when v(dv18)=$&vh rise=2 td=0.6n
let x = (dvb18 - dva18)/t
echo "den0_dv_cycles = $&x"
let tend = time[length(time)-1]
echo "div_tran_end = $&tend"
* long hold to the reference edge at 50.5 ns (the keepers against leakage, worst at ss, 125 C)
alterparam tper = 200p
alterparam tb = 50.5n
reset
tran 1p 54.1n 0 5p uic
let vh = v(vdd)[0]/2
let t = 200e-12
foreach n 14 16
  meas tran hl$n find v(sel$n) at=50.4n
  let x = hl$n
  echo "d{$n}_hold50_sel = $&x"
  meas tran hr$n when v(sel$n)=$&vh rise=1 td=50.4n
  let x = (50.5e-9 + $n*t - hr$n)*1e12
  echo "d{$n}_hold50_win_rise_m = $&x"
end
* top clock by bisection
alterparam tb = 0.5n
set flo = 6e9
set fhi = 22e9
set i = 0
while $i < 6
  let f = ($flo + $fhi)/2
  set f = "$&f"
  let tp = 1/$f
  set tp = "$&tp"
  let tstop = 0.5e-9 + 33*$tp
  set tstop = "$&tstop"
  let tmx = $tp/100
  set tmx = "$&tmx"
  alterparam tper = $tp
  reset
  tran $tmx $tstop 0 $tmx uic
  let vh = v(vdd)[0]/2
  let ok = 1
  let nt = length(time)
  let tt = time[1,nt-1]
  foreach n 14 15 16 17
    if $n eq 17
      let nn = 16
    else
      let nn = $n
    end
*   crossings from the waveforms themselves, to the time step (a counter that fails leaves no edge,
*   which reads as 1 s here instead of a failed measurement)
    let ab = v(sel$n) gt vh
    let ru = (ab[1,nt-1] - ab[0,nt-2]) gt 0.5
    let fa = (ab[0,nt-2] - ab[1,nt-1]) gt 0.5
    let sr1 = vecmin(tt*ru + (1 - ru) + (tt lt 0.35e-9))
    let sf1 = vecmin(tt*fa + (1 - fa) + (tt le sr1))
    let sr2 = vecmin(tt*ru + (1 - ru) + (tt le sf1))
    let sf2 = vecmin(tt*fa + (1 - fa) + (tt le sr2))
    let ab = v(dv$n) gt vh
    let ru = (ab[1,nt-1] - ab[0,nt-2]) gt 0.5
    let dva = vecmin(tt*ru + (1 - ru) + (tt lt 0.6e-9))
    let dvb = vecmin(tt*ru + (1 - ru) + (tt le dva))
    let e1 = 0.5e-9 + nn*$tp
    let e2 = 0.5e-9 + 2*nn*$tp
    let cnd = (sr1 lt e1) and (sf1 gt e1) and (sr2 lt e2) and (sf2 gt e2) and (sr1 gt e1 - $tp/2) and (sr2 gt e2 - $tp/2)
    let cnd = cnd and (abs((dvb - dva)/$tp - nn) lt 0.25)
    let ok = ok and cnd
  end
  if ok
    set flo = $f
  else
    set fhi = $f
  end
  let ii = $i + 1
  set i = "$&ii"
end
let fmax = $flo/1e9
echo "div_fmax_ghz = $&fmax"
quit
.endc
.end
