v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vbp dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vbpc dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=in dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=out dir=out}
B 5 117.5 17.5 122.5 22.5 {name=k dir=out}
B 5 -122.5 57.5 -117.5 62.5 {name=sense dir=in}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 0 -115 0 0 0.2 0.2 {}
T {vdd} 5 -78 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {vbp} -95 -56 0 0 0.15 0.15 {}
T {vbpc} -95 -36 0 0 0.15 0.15 {}
T {in} -95 34 0 0 0.15 0.15 {}
T {sense} -95 54 0 0 0.15 0.15 {}
T {out} 95 -26 0 1 0.15 0.15 {}
T {k} 95 14 0 1 0.15 0.15 {}
