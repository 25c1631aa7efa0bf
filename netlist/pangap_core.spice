.subckt pangap_core vdd vss vref
+ trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0
+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 enable ready_n
+ vbp ptat_sense vbq iptat_sense k1 sense1 k2 sense2 k3 sense3 k4 sense4

* bias
xptat vdd vss vbp vbpc vbn vbnc vbps ptat_sense preset_n vbr pd pd_n pangap_ptat
xiptat vdd vss vbp vbq vbqc iptat_sense pd_n pangap_iptat

* vbe1
xvbe1 vdd vss vbp vbpc vbq vbqc
+ trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0
+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 vbe vbr preset_n enable ready_n vref pd pd_n
+ pangap_vbe1

* summing stack
xstage1 vdd vss vbps vbpc vbe out1 k1 sense1 pangap_dvbe
xstage2 vdd vss vbps vbpc out1 out2 k2 sense2 pangap_dvbe
xstage3 vdd vss vbps vbpc out2 out3 k3 sense3 pangap_dvbe
xstage4 vdd vss vbps vbpc out3 vref k4 sense4 pangap_dvbe

* wire loads of the bias lines between the cells, estimated for about 300 um of metal2
* until the macro is drawn; the nets between stages are wired inside the drawn stages
cwire_vbp vbp vss 20f
cwire_vbps vbps vss 40f
cwire_vbpc vbpc vss 50f
cwire_vbn vbn vss 50f
cwire_vbnc vbnc vss 50f
cwire_vbq vbq vss 30f
cwire_vbqc vbqc vss 30f
cwire_vbr vbr vss 20f
cwire_preset_n preset_n vss 20f
cwire_vbe vbe vss 15f
cwire_pd pd vss 30f
cwire_pd_n pd_n vss 30f
.ends
