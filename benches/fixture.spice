.param slope=16 curv=12
.func pin_r(bit) {1k + (1 - bit)*1e12}

* logic supply at the corner's level; trim pins, each tied to it or to vss through 1 k
vlogic_supply logic 0 {vlogic}
.param ts4={floor(slope/16)} ts3={floor(slope/8) - 2*floor(slope/16)}
.param ts2={floor(slope/4) - 2*floor(slope/8)} ts1={floor(slope/2) - 2*floor(slope/4)}
.param ts0={slope - 2*floor(slope/2)}
.param tc3={floor(curv/8)} tc2={floor(curv/4) - 2*floor(curv/8)}
.param tc1={floor(curv/2) - 2*floor(curv/4)} tc0={curv - 2*floor(curv/2)}
rts4h trim_slope_4 logic {pin_r(ts4)}
rts4l trim_slope_4 0 {pin_r(1 - ts4)}
rts3h trim_slope_3 logic {pin_r(ts3)}
rts3l trim_slope_3 0 {pin_r(1 - ts3)}
rts2h trim_slope_2 logic {pin_r(ts2)}
rts2l trim_slope_2 0 {pin_r(1 - ts2)}
rts1h trim_slope_1 logic {pin_r(ts1)}
rts1l trim_slope_1 0 {pin_r(1 - ts1)}
rts0h trim_slope_0 logic {pin_r(ts0)}
rts0l trim_slope_0 0 {pin_r(1 - ts0)}
rtc3h trim_curv_3 logic {pin_r(tc3)}
rtc3l trim_curv_3 0 {pin_r(1 - tc3)}
rtc2h trim_curv_2 logic {pin_r(tc2)}
rtc2l trim_curv_2 0 {pin_r(1 - tc2)}
rtc1h trim_curv_1 logic {pin_r(tc1)}
rtc1l trim_curv_1 0 {pin_r(1 - tc1)}
rtc0h trim_curv_0 logic {pin_r(tc0)}
rtc0l trim_curv_0 0 {pin_r(1 - tc0)}

* vref load
cload vref 0 2p
