Alom block deck: rdac_prop and lpf_prop (levels at kp = 0, 7, 15, string current, filter poles, settling after a change of kp)
.option method=trap
.param kp=-1 tmode=1
* lpf_prop's load: one side of pmux (two 2-fin junctions) and the wire
.param cload=0.5f
Vdd vdd 0 DC {vdd} AC {acv}
* one-hot selects: DC from kp for the operating points; in the transient (kp = -1, tmode = 1) kp = 7 until
* 5 ns, then kp = 8 on both halves
Vu0 up0 0 {vdd*(kp==0)}
Vu1 up1 0 {vdd*(kp==1)}
Vu2 up2 0 {vdd*(kp==2)}
Vu3 up3 0 {vdd*(kp==3)}
Vu4 up4 0 {vdd*(kp==4)}
Vu5 up5 0 {vdd*(kp==5)}
Vu6 up6 0 {vdd*(kp==6)}
Vu7 up7 nu7 {vdd*(kp==7)}
Vu7t nu7 0 PWL(0 {vdd*tmode} 5n {vdd*tmode} 5.02n 0)
Vu8 up8 nu8 {vdd*(kp==8)}
Vu8t nu8 0 PWL(0 0 5n 0 5.02n {vdd*tmode})
Vu9 up9 0 {vdd*(kp==9)}
Vu10 up10 0 {vdd*(kp==10)}
Vu11 up11 0 {vdd*(kp==11)}
Vu12 up12 0 {vdd*(kp==12)}
Vu13 up13 0 {vdd*(kp==13)}
Vu14 up14 0 {vdd*(kp==14)}
Vu15 up15 0 {vdd*(kp==15)}
Vd0 dn0 0 {vdd*(kp==0)}
Vd1 dn1 0 {vdd*(kp==1)}
Vd2 dn2 0 {vdd*(kp==2)}
Vd3 dn3 0 {vdd*(kp==3)}
Vd4 dn4 0 {vdd*(kp==4)}
Vd5 dn5 0 {vdd*(kp==5)}
Vd6 dn6 0 {vdd*(kp==6)}
Vd7 dn7 nd7 {vdd*(kp==7)}
Vd7t nd7 0 PWL(0 {vdd*tmode} 5n {vdd*tmode} 5.02n 0)
Vd8 dn8 nd8 {vdd*(kp==8)}
Vd8t nd8 0 PWL(0 0 5n 0 5.02n {vdd*tmode})
Vd9 dn9 0 {vdd*(kp==9)}
Vd10 dn10 0 {vdd*(kp==10)}
Vd11 dn11 0 {vdd*(kp==11)}
Vd12 dn12 0 {vdd*(kp==12)}
Vd13 dn13 0 {vdd*(kp==13)}
Vd14 dn14 0 {vdd*(kp==14)}
Vd15 dn15 0 {vdd*(kp==15)}
Xdac up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 oup odn vdd 0 rdac_prop
Xfu oup fa 0 lpf_prop
Xfd odn fb 0 lpf_prop
Cla fa 0 {cload}
Clb fb 0 {cload}
* test currents into oup and odn for the output resistance (0 except in that measurement)
.param itst=0 itsd=0 acv=0 aci=0
Itu 0 oup DC {itst} AC {aci}
Itd 0 odn DC {itsd} AC {-aci}
.control
set noaskquit
* levels, string current, output resistance (1 uA into oup and odn; lpf_prop has no DC path)
alterparam tmode=0
foreach k 0 7 15
  alterparam kp=$k
  alterparam itst=0
  reset
  op
  let eu = (v(oup) - (113 + $k)/225*v(vdd))*1000
  let ed = (v(odn) - (112 - $k)/225*v(vdd))*1000
  let st = (v(oup) - v(odn))*1000
  let istr = -i(vdd)*1e6
  let vu = v(oup)
  let vd = v(odn)
  set vu0 = $&vu
  set vd0 = $&vd
  echo "prop_oup_err_kp{$k}_mv = $&eu"
  echo "prop_odn_err_kp{$k}_mv = $&ed"
  echo "prop_step_kp{$k}_mv = $&st"
  if $k = 0
    echo "prop_istring_ua = $&istr"
  end
  alterparam itst=1u
  reset
  op
  let ru = (v(oup) - $vu0)/1u/1000
  echo "prop_rsrc_up{$k}_kohm = $&ru"
  alterparam itst=0
  alterparam itsd=1u
  reset
  op
  let rd = (v(odn) - $vd0)/1u/1000
  echo "prop_rsrc_dn{$k}_kohm = $&rd"
  alterparam itsd=0
end
* the supply's path: vdd's AC drives both halves alike (their share of vdd)
foreach k 0 15
  alterparam kp=$k
  alterparam acv=1
  reset
  ac dec 100 1meg 30g
  foreach nd fa fb
    if $nd = fa
      set side = up
    else
      set side = dn
    end
    let h = mag(v($nd))/mag(v($nd)[0])
    meas ac lpf_prop_cm_f3db_{$side}{$k}_hz when h=0.70710678 fall=1
    meas ac lpf_prop_cm_gain5g_{$side}{$k} find h at=5e9
    let att = -20*log10(lpf_prop_cm_gain5g_{$side}{$k})
    echo "lpf_prop_cm_att5g_{$side}{$k}_db = $&att"
  end
end
alterparam acv=0
* transient: kp 7 -> 8 at 5 ns on both halves
alterparam kp=-1
alterparam tmode=1
reset
save v(fa) v(fb) v(vdd)
tran 2p 40n 0 2p
let tend = time[length(time)-1]*1e9
echo "prop_tran_end_ns = $&tend"
foreach nd fa fb
  if $nd = fa
    set side = up
  else
    set side = dn
  end
  meas tran prop_v0_{$side} find v($nd) at=4.9n
  meas tran prop_v1_{$side} find v($nd) at=39n
  let stp = prop_v1_{$side} - prop_v0_{$side}
  let lo = prop_v1_{$side} - 0.01*stp
  set lov = $&lo
  meas tran prop_t1pct_{$side} when v($nd)=$lov cross=last from=5n to=39n
  let l63 = prop_v0_{$side} + 0.63212*stp
  set l63v = $&l63
  meas tran prop_t63_{$side} when v($nd)=$l63v cross=last from=5n to=39n
  let tau = (prop_t63_{$side} - 5.01e-9)*1e9
  let pdm = 1e3/(2*3.14159265*tau)
  echo "prop_tau_{$side}_ns = $&tau"
  echo "lpf_prop_dm_p1_{$side}_mhz = $&pdm"
  meas tran prop_v32_{$side} find v($nd) at=8.2n
  let tset = (prop_t1pct_{$side} - 5e-9)*1e9
  let res = (prop_v1_{$side} - prop_v32_{$side})/stp*100
  let stpmv = stp*1000
  echo "prop_kpstep_{$side}_mv = $&stpmv"
  echo "prop_settle_1pct_{$side}_ns = $&tset"
  echo "prop_resid_1ref_{$side}_pct = $&res"
end
.endc
.end
