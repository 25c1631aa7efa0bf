v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -80 -100 0 0 0.3 0.3 {}
T {@name} -80 90 0 0 0.2 0.2 {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vdd dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=vss dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vbp dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=vbq dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=vbqc dir=out}
B 5 -122.5 27.5 -117.5 32.5 {name=sense dir=in}
L 7 -120 -60 -100 -60 {}
L 7 -120 60 -100 60 {}
L 7 -120 -30 -100 -30 {}
L 7 100 -60 120 -60 {}
L 7 100 -30 120 -30 {}
L 7 -120 30 -100 30 {}
T {vdd} -95 -65 0 0 0.2 0.2 {}
T {vss} -95 55 0 0 0.2 0.2 {}
T {vbp} -95 -35 0 0 0.2 0.2 {}
T {sense} -95 25 0 0 0.2 0.2 {}
T {vbq} 60 -65 0 0 0.2 0.2 {}
T {vbqc} 55 -35 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=pd_n dir=in}
L 7 -120 0 -100 0 {}
T {pd_n} -95 -5 0 0 0.2 0.2 {}
