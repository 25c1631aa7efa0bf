v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -280 120 -280 120 280 -120 280 -120 -280 {}
L 7 0 -300 0 -280 {}
T {vdd} 5 -278 0 0 0.2 0.2 {}
B 5 -2.5 -302.5 2.5 -297.5 {name=vdd dir=inout}
L 7 0 280 0 300 {}
T {vss} 5 258 0 0 0.2 0.2 {}
B 5 -2.5 297.5 2.5 302.5 {name=vss dir=inout}
L 7 -140 -260 -120 -260 {}
T {vbp} -115 -267 0 0 0.15 0.15 {}
B 5 -142.5 -262.5 -137.5 -257.5 {name=vbp dir=in}
L 7 -140 -240 -120 -240 {}
T {vbpc} -115 -247 0 0 0.15 0.15 {}
B 5 -142.5 -242.5 -137.5 -237.5 {name=vbpc dir=in}
L 7 -140 -220 -120 -220 {}
T {vbq} -115 -227 0 0 0.15 0.15 {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=vbq dir=in}
L 7 -140 -200 -120 -200 {}
T {vbqc} -115 -207 0 0 0.15 0.15 {}
B 5 -142.5 -202.5 -137.5 -197.5 {name=vbqc dir=in}
L 7 -140 -180 -120 -180 {}
T {trim_slope_4} -115 -187 0 0 0.15 0.15 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=trim_slope_4 dir=in}
L 7 -140 -160 -120 -160 {}
T {trim_slope_3} -115 -167 0 0 0.15 0.15 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=trim_slope_3 dir=in}
L 7 -140 -140 -120 -140 {}
T {trim_slope_2} -115 -147 0 0 0.15 0.15 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=trim_slope_2 dir=in}
L 7 -140 -120 -120 -120 {}
T {trim_slope_1} -115 -127 0 0 0.15 0.15 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=trim_slope_1 dir=in}
L 7 -140 -100 -120 -100 {}
T {trim_slope_0} -115 -107 0 0 0.15 0.15 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=trim_slope_0 dir=in}
L 7 -140 -80 -120 -80 {}
T {trim_curv_3} -115 -87 0 0 0.15 0.15 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=trim_curv_3 dir=in}
L 7 -140 -60 -120 -60 {}
T {trim_curv_2} -115 -67 0 0 0.15 0.15 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=trim_curv_2 dir=in}
L 7 -140 -40 -120 -40 {}
T {trim_curv_1} -115 -47 0 0 0.15 0.15 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=trim_curv_1 dir=in}
L 7 -140 -20 -120 -20 {}
T {trim_curv_0} -115 -27 0 0 0.15 0.15 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=trim_curv_0 dir=in}
L 7 120 0 140 0 {}
T {vbe} 115 -10 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=vbe dir=out}
L 7 -140 20 -120 20 {}
T {vbr} -115 13 0 0 0.15 0.15 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vbr dir=in}
L 7 120 20 140 20 {}
T {preset_n} 115 10 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=preset_n dir=out}
T {@symname} -60 -30 0 0 0.25 0.25 {}
T {@name} -60 -10 0 0 0.25 0.25 {}
L 7 -140 60 -120 60 {}
T {enable} -115 53 0 0 0.15 0.15 {}
B 5 -142.5 57.5 -137.5 62.5 {name=enable dir=in}
L 7 120 60 140 60 {}
T {ready_n} 115 50 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=ready_n dir=out}
L 7 120 100 140 100 {}
T {vref} 115 90 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=vref dir=inout}
L 7 120 140 140 140 {}
T {pd} 115 130 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=pd dir=out}
L 7 120 180 140 180 {}
T {pd_n} 115 170 0 1 0.2 0.2 {}
B 5 137.5 177.5 142.5 182.5 {name=pd_n dir=out}
