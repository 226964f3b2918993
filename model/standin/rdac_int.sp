* rdac_int stand-in: one-hot switches to ideal taps through R_out
* switches, not B-sources: one B-source of 67 tanh terms cost 2.2 s of one core a simulated ns at tt
.subckt rdac_int
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26
+ s27 s28 s29 s30 s31 s32 s33 s34 s35 s36 s37 s38 s39 s40 s41 s42 s43 s44 s45 s46 s47 s48 s49 s50 s51 s52 s53
+ s54 s55 s56 s57 s58 s59 s60 s61 s62 s63 s64 s65 s66 out vdd vss
Rstr vdd vss {17k*rscale}
Et0 t0 vss vdd vss 0.0147058824
St0 t0 out s0 vss rdac_int_sw
Et1 t1 vss vdd vss 0.0294117647
St1 t1 out s1 vss rdac_int_sw
Et2 t2 vss vdd vss 0.0441176471
St2 t2 out s2 vss rdac_int_sw
Et3 t3 vss vdd vss 0.0588235294
St3 t3 out s3 vss rdac_int_sw
Et4 t4 vss vdd vss 0.0735294118
St4 t4 out s4 vss rdac_int_sw
Et5 t5 vss vdd vss 0.0882352941
St5 t5 out s5 vss rdac_int_sw
Et6 t6 vss vdd vss 0.1029411765
St6 t6 out s6 vss rdac_int_sw
Et7 t7 vss vdd vss 0.1176470588
St7 t7 out s7 vss rdac_int_sw
Et8 t8 vss vdd vss 0.1323529412
St8 t8 out s8 vss rdac_int_sw
Et9 t9 vss vdd vss 0.1470588235
St9 t9 out s9 vss rdac_int_sw
Et10 t10 vss vdd vss 0.1617647059
St10 t10 out s10 vss rdac_int_sw
Et11 t11 vss vdd vss 0.1764705882
St11 t11 out s11 vss rdac_int_sw
Et12 t12 vss vdd vss 0.1911764706
St12 t12 out s12 vss rdac_int_sw
Et13 t13 vss vdd vss 0.2058823529
St13 t13 out s13 vss rdac_int_sw
Et14 t14 vss vdd vss 0.2205882353
St14 t14 out s14 vss rdac_int_sw
Et15 t15 vss vdd vss 0.2352941176
St15 t15 out s15 vss rdac_int_sw
Et16 t16 vss vdd vss 0.2500000000
St16 t16 out s16 vss rdac_int_sw
Et17 t17 vss vdd vss 0.2647058824
St17 t17 out s17 vss rdac_int_sw
Et18 t18 vss vdd vss 0.2794117647
St18 t18 out s18 vss rdac_int_sw
Et19 t19 vss vdd vss 0.2941176471
St19 t19 out s19 vss rdac_int_sw
Et20 t20 vss vdd vss 0.3088235294
St20 t20 out s20 vss rdac_int_sw
Et21 t21 vss vdd vss 0.3235294118
St21 t21 out s21 vss rdac_int_sw
Et22 t22 vss vdd vss 0.3382352941
St22 t22 out s22 vss rdac_int_sw
Et23 t23 vss vdd vss 0.3529411765
St23 t23 out s23 vss rdac_int_sw
Et24 t24 vss vdd vss 0.3676470588
St24 t24 out s24 vss rdac_int_sw
Et25 t25 vss vdd vss 0.3823529412
St25 t25 out s25 vss rdac_int_sw
Et26 t26 vss vdd vss 0.3970588235
St26 t26 out s26 vss rdac_int_sw
Et27 t27 vss vdd vss 0.4117647059
St27 t27 out s27 vss rdac_int_sw
Et28 t28 vss vdd vss 0.4264705882
St28 t28 out s28 vss rdac_int_sw
Et29 t29 vss vdd vss 0.4411764706
St29 t29 out s29 vss rdac_int_sw
Et30 t30 vss vdd vss 0.4558823529
St30 t30 out s30 vss rdac_int_sw
Et31 t31 vss vdd vss 0.4705882353
St31 t31 out s31 vss rdac_int_sw
Et32 t32 vss vdd vss 0.4852941176
St32 t32 out s32 vss rdac_int_sw
Et33 t33 vss vdd vss 0.5000000000
St33 t33 out s33 vss rdac_int_sw
Et34 t34 vss vdd vss 0.5147058824
St34 t34 out s34 vss rdac_int_sw
Et35 t35 vss vdd vss 0.5294117647
St35 t35 out s35 vss rdac_int_sw
Et36 t36 vss vdd vss 0.5441176471
St36 t36 out s36 vss rdac_int_sw
Et37 t37 vss vdd vss 0.5588235294
St37 t37 out s37 vss rdac_int_sw
Et38 t38 vss vdd vss 0.5735294118
St38 t38 out s38 vss rdac_int_sw
Et39 t39 vss vdd vss 0.5882352941
St39 t39 out s39 vss rdac_int_sw
Et40 t40 vss vdd vss 0.6029411765
St40 t40 out s40 vss rdac_int_sw
Et41 t41 vss vdd vss 0.6176470588
St41 t41 out s41 vss rdac_int_sw
Et42 t42 vss vdd vss 0.6323529412
St42 t42 out s42 vss rdac_int_sw
Et43 t43 vss vdd vss 0.6470588235
St43 t43 out s43 vss rdac_int_sw
Et44 t44 vss vdd vss 0.6617647059
St44 t44 out s44 vss rdac_int_sw
Et45 t45 vss vdd vss 0.6764705882
St45 t45 out s45 vss rdac_int_sw
Et46 t46 vss vdd vss 0.6911764706
St46 t46 out s46 vss rdac_int_sw
Et47 t47 vss vdd vss 0.7058823529
St47 t47 out s47 vss rdac_int_sw
Et48 t48 vss vdd vss 0.7205882353
St48 t48 out s48 vss rdac_int_sw
Et49 t49 vss vdd vss 0.7352941176
St49 t49 out s49 vss rdac_int_sw
Et50 t50 vss vdd vss 0.7500000000
St50 t50 out s50 vss rdac_int_sw
Et51 t51 vss vdd vss 0.7647058824
St51 t51 out s51 vss rdac_int_sw
Et52 t52 vss vdd vss 0.7794117647
St52 t52 out s52 vss rdac_int_sw
Et53 t53 vss vdd vss 0.7941176471
St53 t53 out s53 vss rdac_int_sw
Et54 t54 vss vdd vss 0.8088235294
St54 t54 out s54 vss rdac_int_sw
Et55 t55 vss vdd vss 0.8235294118
St55 t55 out s55 vss rdac_int_sw
Et56 t56 vss vdd vss 0.8382352941
St56 t56 out s56 vss rdac_int_sw
Et57 t57 vss vdd vss 0.8529411765
St57 t57 out s57 vss rdac_int_sw
Et58 t58 vss vdd vss 0.8676470588
St58 t58 out s58 vss rdac_int_sw
Et59 t59 vss vdd vss 0.8823529412
St59 t59 out s59 vss rdac_int_sw
Et60 t60 vss vdd vss 0.8970588235
St60 t60 out s60 vss rdac_int_sw
Et61 t61 vss vdd vss 0.9117647059
St61 t61 out s61 vss rdac_int_sw
Et62 t62 vss vdd vss 0.9264705882
St62 t62 out s62 vss rdac_int_sw
Et63 t63 vss vdd vss 0.9411764706
St63 t63 out s63 vss rdac_int_sw
Et64 t64 vss vdd vss 0.9558823529
St64 t64 out s64 vss rdac_int_sw
Et65 t65 vss vdd vss 0.9705882353
St65 t65 out s65 vss rdac_int_sw
Et66 t66 vss vdd vss 0.9852941176
St66 t66 out s66 vss rdac_int_sw
Rfl out vhalf 1e9
Ehalf vhalf vss vdd vss 0.5
.ends rdac_int
.model rdac_int_sw sw vt={vdd/2} vh={0.05*vdd} ron={8.3k*rscale} roff=1e12
