v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -80 -100 0 0 0.3 0.3 {}
T {@name} -80 150 0 0 0.2 0.2 {}
L 4 -100 -80 100 -80 {}
L 4 -100 140 100 140 {}
L 4 -100 -80 -100 140 {}
L 4 100 -80 100 140 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vdd dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=vss dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=vbp dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=vbpc dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=vbn dir=out}
B 5 117.5 27.5 122.5 32.5 {name=vbnc dir=out}
B 5 117.5 57.5 122.5 62.5 {name=vbps dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=sense dir=in}
L 7 -120 -60 -100 -60 {}
L 7 -120 60 -100 60 {}
L 7 100 -60 120 -60 {}
L 7 100 -30 120 -30 {}
L 7 100 0 120 0 {}
L 7 100 30 120 30 {}
L 7 -120 0 -100 0 {}
T {vdd} -95 -65 0 0 0.2 0.2 {}
T {vss} -95 55 0 0 0.2 0.2 {}
T {sense} -95 -5 0 0 0.2 0.2 {}
T {vbp} 60 -65 0 0 0.2 0.2 {}
T {vbpc} 55 -35 0 0 0.2 0.2 {}
T {vbn} 60 -5 0 0 0.2 0.2 {}
T {vbnc} 55 25 0 0 0.2 0.2 {}
L 7 100 60 120 60 {}
T {vbps} 55 55 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=preset_n dir=in}
L 7 -120 30 -100 30 {}
T {preset_n} -95 25 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vbr dir=out}
L 7 -120 -30 -100 -30 {}
T {vbr} -95 -35 0 0 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=pd dir=in}
L 7 100 90 120 90 {}
T {pd} 70 85 0 0 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=pd_n dir=in}
L 7 100 120 120 120 {}
T {pd_n} 60 115 0 0 0.2 0.2 {}
