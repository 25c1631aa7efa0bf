.subckt pangap vdd vss vref
+ trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0
+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 enable ready_n
xcore vdd vss vref
+ trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0
+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 enable ready_n
+ vbp vbp vbq vbq k1 k1 k2 k2 k3 k3 k4 k4 pangap_core
.ends
