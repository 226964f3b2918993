Alom block deck: rdac_int and lpf_int (tap levels, string current, filter poles, one-tap settling, select ripple)
.option method=trap
.param ksel=-1 tmode=1
* vti load: the vti gates of three line stages (a few fF) and the wire
.param cload=5f
Vdd vdd 0 DC {vdd} AC 1
* one-hot selects: DC from ksel for the operating points; in the transient (ksel = -1, tmode = 1) tap 32
* until 10 ns, then tap 33, then from 400 ns taps 34 and 33 alternately for 3.2 ns each
Vs0 s0 0 {vdd*(ksel==0)}
Vs1 s1 0 {vdd*(ksel==1)}
Vs2 s2 0 {vdd*(ksel==2)}
Vs3 s3 0 {vdd*(ksel==3)}
Vs4 s4 0 {vdd*(ksel==4)}
Vs5 s5 0 {vdd*(ksel==5)}
Vs6 s6 0 {vdd*(ksel==6)}
Vs7 s7 0 {vdd*(ksel==7)}
Vs8 s8 0 {vdd*(ksel==8)}
Vs9 s9 0 {vdd*(ksel==9)}
Vs10 s10 0 {vdd*(ksel==10)}
Vs11 s11 0 {vdd*(ksel==11)}
Vs12 s12 0 {vdd*(ksel==12)}
Vs13 s13 0 {vdd*(ksel==13)}
Vs14 s14 0 {vdd*(ksel==14)}
Vs15 s15 0 {vdd*(ksel==15)}
Vs16 s16 0 {vdd*(ksel==16)}
Vs17 s17 0 {vdd*(ksel==17)}
Vs18 s18 0 {vdd*(ksel==18)}
Vs19 s19 0 {vdd*(ksel==19)}
Vs20 s20 0 {vdd*(ksel==20)}
Vs21 s21 0 {vdd*(ksel==21)}
Vs22 s22 0 {vdd*(ksel==22)}
Vs23 s23 0 {vdd*(ksel==23)}
Vs24 s24 0 {vdd*(ksel==24)}
Vs25 s25 0 {vdd*(ksel==25)}
Vs26 s26 0 {vdd*(ksel==26)}
Vs27 s27 0 {vdd*(ksel==27)}
Vs28 s28 0 {vdd*(ksel==28)}
Vs29 s29 0 {vdd*(ksel==29)}
Vs30 s30 0 {vdd*(ksel==30)}
Vs31 s31 0 {vdd*(ksel==31)}
Vd32 s32 n32a {vdd*(ksel==32)}
Vp32 n32a 0 PWL(0 {vdd*tmode} 10n {vdd*tmode} 10.02n 0)
Vd33 s33 n33a {vdd*(ksel==33)}
Vp33 n33a n33b PWL(0 0 10n 0 10.02n {vdd*tmode})
Vt33 n33b 0 PULSE(0 {-vdd*tmode} 400n 20p 20p 3.18n 6.4n)
Vd34 s34 n34a {vdd*(ksel==34)}
Vt34 n34a 0 PULSE(0 {vdd*tmode} 400n 20p 20p 3.18n 6.4n)
Vs35 s35 0 {vdd*(ksel==35)}
Vs36 s36 0 {vdd*(ksel==36)}
Vs37 s37 0 {vdd*(ksel==37)}
Vs38 s38 0 {vdd*(ksel==38)}
Vs39 s39 0 {vdd*(ksel==39)}
Vs40 s40 0 {vdd*(ksel==40)}
Vs41 s41 0 {vdd*(ksel==41)}
Vs42 s42 0 {vdd*(ksel==42)}
Vs43 s43 0 {vdd*(ksel==43)}
Vs44 s44 0 {vdd*(ksel==44)}
Vs45 s45 0 {vdd*(ksel==45)}
Vs46 s46 0 {vdd*(ksel==46)}
Vs47 s47 0 {vdd*(ksel==47)}
Vs48 s48 0 {vdd*(ksel==48)}
Vs49 s49 0 {vdd*(ksel==49)}
Vs50 s50 0 {vdd*(ksel==50)}
Vs51 s51 0 {vdd*(ksel==51)}
Vs52 s52 0 {vdd*(ksel==52)}
Vs53 s53 0 {vdd*(ksel==53)}
Vs54 s54 0 {vdd*(ksel==54)}
Vs55 s55 0 {vdd*(ksel==55)}
Vs56 s56 0 {vdd*(ksel==56)}
Vs57 s57 0 {vdd*(ksel==57)}
Vs58 s58 0 {vdd*(ksel==58)}
Vs59 s59 0 {vdd*(ksel==59)}
Vs60 s60 0 {vdd*(ksel==60)}
Vs61 s61 0 {vdd*(ksel==61)}
Vs62 s62 0 {vdd*(ksel==62)}
Vs63 s63 0 {vdd*(ksel==63)}
Vs64 s64 0 {vdd*(ksel==64)}
Vs65 s65 0 {vdd*(ksel==65)}
Vs66 s66 0 {vdd*(ksel==66)}
Xdac s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 s33 s34 s35 s36 s37 s38 s39 s40 s41 s42 s43 s44 s45 s46 s47 s48 s49 s50 s51 s52 s53 s54 s55 s56 s57 s58 s59 s60 s61 s62 s63 s64 s65 s66
+ dac vdd 0 rdac_int
Xlpf dac vti 0 lpf_int
Cload vti 0 {cload}
* test current into out for the RDAC's output resistance (0 except in that measurement)
.param itst=0
Itst 0 dac DC {itst}
.control
set noaskquit
* tap levels, supply and string current, output resistance (1 uA into out; lpf_int has no DC path)
alterparam tmode=0
foreach k 0 1 32 33 34 65 66
  alterparam ksel=$k
  alterparam itst=0
  reset
  op
  let err = (v(dac) - ($k + 1)/68*v(vdd))*1000
  let isup = -i(vdd)*1e6
  let istr = abs(@r.xdac.rs67[i])*1e6
  let vd = v(dac)
  set vd0 = $&vd
  echo "int_err_tap{$k}_mv = $&err"
  echo "int_isupply_tap{$k}_ua = $&isup"
  if $k = 32
    echo "int_istring_ua = $&istr"
  end
  alterparam itst=1u
  reset
  op
  let rs = (v(dac) - $vd0)/1u/1000
  echo "int_rsrc_tap{$k}_kohm = $&rs"
end
alterparam itst=0
* poles of RDAC + lpf_int + load at the end, centre and boundary taps (vdd's AC drives tap k by (k+1)/68)
foreach k 0 32 34 66
  alterparam ksel=$k
  reset
  ac dec 50 10k 1g
  let h = mag(v(vti))/mag(v(vti)[0])
  meas ac lpf_int_f3db_tap{$k}_hz when h=0.70710678 fall=1
  meas ac lpf_int_gain150m_tap{$k} find h at=150e6
  * |H|^2 = 1/((1 + f^2/a)(1 + f^2/b)): linear in u = 1/a + 1/b and v = 1/(ab) at f3 and at 150 MHz
  let x3 = lpf_int_f3db_tap{$k}_hz^2
  let xh = 150e6^2
  let gh = 1/lpf_int_gain150m_tap{$k}^2 - 1
  let vv = (gh*x3 - xh)/(xh^2*x3 - x3^2*xh)
  let uu = (1 - vv*x3^2)/x3
  let disc = sqrt(uu^2 - 4*vv)
  let p1 = 1e-6/sqrt((uu + disc)/2)
  let p2 = 1e-6/sqrt((uu - disc)/2)
  let pg = sqrt(p1*p2)
  echo "lpf_int_p1_tap{$k}_mhz = $&p1"
  echo "lpf_int_p2_tap{$k}_mhz = $&p2"
  echo "lpf_int_pg_tap{$k}_mhz = $&pg"
end
* transient: one-tap step 32 -> 33 at 10 ns, then taps 34 / 33 alternately every 3.2 ns from 400 ns
alterparam ksel=-1
alterparam tmode=1
reset
save v(vti) v(dac) v(vdd)
tran 20p 700n 0 20p
let tend = time[length(time)-1]*1e9
echo "int_tran_end_ns = $&tend"
meas tran int_vti_before find v(vti) at=9n
meas tran int_vti_after find v(vti) at=399n
let stp = int_vti_after - int_vti_before
let lo = int_vti_after - 0.01*stp
set lov = $&lo
meas tran int_t1pct when v(vti)=$lov cross=last from=10n to=400n
meas tran int_vti_peak max v(vti) from=10n to=400n
let tset = (int_t1pct - 10e-9)*1e9
let ovs = (int_vti_peak - int_vti_after)/stp*100
let stpmv = stp*1000
echo "int_step_mv = $&stpmv"
echo "int_settle_1pct_ns = $&tset"
echo "int_settle_overshoot_pct = $&ovs"
meas tran int_rip_max max v(vti) from=600n to=700n
meas tran int_rip_min min v(vti) from=600n to=700n
meas tran int_rip_avg avg v(vti) from=600n to=700n
meas tran int_dac_max max v(dac) from=600n to=700n
meas tran int_dac_min min v(dac) from=600n to=700n
let rpp = (int_rip_max - int_rip_min)*1e6
let ravg = (int_rip_avg - 34.5/68*v(vdd)[0])*1000
let dpp = (int_dac_max - int_dac_min)*1000
echo "int_ripple_uvpp = $&rpp"
echo "int_ripple_mean_err_mv = $&ravg"
echo "int_dac_toggle_mvpp = $&dpp"
.endc
.end
