* the placed logic's pin and route capacitance on the nets from the analog to the logic (lclk: the clock
* tree's root buffer and its route), the flow bench's in_*_total_ff in its design run of 2026-12-23
.param c_lclk=4.546f c_bb=0.790f c_dv=2.113f c_selq=0.760f

* alom_analog: every analog block of Alom. Ports: ref in; band and selects from the logic; bb, dv, lclk
* and sel_q to the logic; rclk and sel brought out to be read. Each block's supply runs through its own
* 0 V source (vm_*), so a bench reads every block's power.
.subckt alom_analog ref b0 b1 b2 b3 is0 is1 is2 is3 is4 is5 is6 is7 is8 is9 is10 is11 is12 is13 is14 is15 is16 is17 is18 is19 is20 is21 is22 is23 is24 is25 is26 is27 is28 is29 is30 is31 is32 is33 is34 is35 is36 is37 is38 is39 is40 is41 is42 is43 is44 is45 is46 is47 is48 is49 is50 is51 is52 is53 is54 is55 is56 is57 is58 is59 is60 is61 is62 is63 is64 is65 is66
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15
+ n0 n1 rep_en osc_en ld bb dv rclk lclk sel sel_q outp outn vdd vss
vm_rx   vdd vd_rx   0
vm_line vdd vd_line 0
vm_div  vdd vd_div  0
vm_pd   vdd vd_pd   0
vm_ob   vdd vd_ob   0
vm_bias vdd vd_bias 0
vm_dac  vdd vd_dac  0
vm_sf   vdd vd_sf   0
xrx   ref rp rn rclk lclk vd_rx vss ref_rx
xsf   sel lclk sel_q vd_sf vss sel_ff
xbias nbias vd_bias vss bias
xline rp rn sel osc_en vti vtp b0 b1 b2 b3 nbias ap an k1p k1n k2p k2n vd_line vss line
xdiv  k1p k1n n0 n1 rep_en ld sel dv vd_div vss tspc_div
xpd   rclk ap an bb bbn vd_pd vss bbpd
xob   k2p k2n outp outn vd_ob vss outbuf
xri   is0 is1 is2 is3 is4 is5 is6 is7 is8 is9 is10 is11 is12 is13 is14 is15 is16 is17 is18 is19 is20 is21 is22 is23 is24 is25 is26 is27 is28 is29 is30 is31 is32 is33 is34 is35 is36 is37 is38 is39 is40 is41 is42 is43 is44 is45 is46 is47 is48 is49 is50 is51 is52 is53 is54 is55 is56 is57 is58 is59 is60 is61 is62 is63 is64 is65 is66 vint vd_dac vss rdac_int
xli   vint vti vss lpf_int
xrp   up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15
+     dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 vup vdn vd_dac vss rdac_prop
xlpu  vup vupf vss lpf_prop
xlpd  vdn vdnf vss lpf_prop
xpm   vupf vdnf bb vtp vd_dac vss pmux
* the wire load of the parent's own nets
cw_rp rp vss {cwire}
cw_rn rn vss {cwire}
cw_vti vti vss {cwire}
cw_vtp vtp vss {cwire}
cw_nbias nbias vss {cwire}
cw_ap ap vss {cwire}
cw_an an vss {cwire}
cw_k1p k1p vss {cwire}
cw_k1n k1n vss {cwire}
cw_k2p k2p vss {cwire}
cw_k2n k2n vss {cwire}
cw_bbn bbn vss {cwire}
cw_vint vint vss {cwire}
cw_vup vup vss {cwire}
cw_vdn vdn vss {cwire}
cw_vupf vupf vss {cwire}
cw_vdnf vdnf vss {cwire}
cw_rclk rclk vss {cwire}
cw_sel sel vss {cwire}
* the nets to the logic: wire, and the placed logic's pins and route
cw_lclk lclk vss {cwire}
cw_bb bb vss {cwire}
cw_dv dv vss {cwire}
cw_selq sel_q vss {cwire}
cl_lclk lclk vss {c_lclk}
cl_bb bb vss {c_bb}
cl_dv dv vss {c_dv}
cl_selq sel_q vss {c_selq}
.ends alom_analog
