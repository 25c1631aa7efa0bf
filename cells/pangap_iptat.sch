v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vbe copied onto rppd} 0 -560 0 0 0.4 0.4 {}
T {cascode gate} 1000 -560 0 0 0.4 0.4 {}
T {start trickle} 1800 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=sense}
C {opin.sym} -300 -500 0 0 {name=p5 lab=vbq}
C {opin.sym} -300 -460 0 0 {name=p6 lab=vbqc}
C {ipin.sym} -400 -340 0 0 {name=p7 lab=pd_n}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M4 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=sense}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=s4}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {unit, closes the loop onto m1} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -280 0 0 {name=M4c l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l5 lab=s4}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=vbqc}
C {lab_pin.sym} 20 -250 0 1 {name=l7 lab=g1}
C {lab_pin.sym} 20 -280 0 1 {name=l8 lab=vdd}
T {unit cascode} 60 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -160 0 0 {name=M1 l=7u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l9 lab=g1}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=g1}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=ed}
C {lab_pin.sym} 20 -160 0 1 {name=l12 lab=vss}
T {same current as m2, so vgs cancels} 60 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -40 0 0 {name=Qd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -70 0 1 {name=l13 lab=ed}
C {lab_pin.sym} -20 -40 0 0 {name=l14 lab=ed}
C {lab_pin.sym} 20 -10 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -40 0 1 {name=l16 lab=vss}
T {unit emitter} 60 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=M3 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l18 lab=vbq}
C {lab_pin.sym} 420 -370 0 1 {name=l19 lab=s3}
C {lab_pin.sym} 420 -400 0 1 {name=l20 lab=vdd}
T {unit, diode of vbq} 460 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -280 0 0 {name=M3c l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -310 0 1 {name=l21 lab=s3}
C {lab_pin.sym} 380 -280 0 0 {name=l22 lab=vbqc}
C {lab_pin.sym} 420 -250 0 1 {name=l23 lab=vbq}
C {lab_pin.sym} 420 -280 0 1 {name=l24 lab=vdd}
T {unit cascode} 460 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -160 0 0 {name=M2 l=7u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l25 lab=vbq}
C {lab_pin.sym} 380 -160 0 0 {name=l26 lab=g1}
C {lab_pin.sym} 420 -130 0 1 {name=l27 lab=fb}
C {lab_pin.sym} 420 -160 0 1 {name=l28 lab=vss}
T {follower, matched to m1} 460 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -40 0 0 {name=R1 w=1u l=170u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -70 0 1 {name=l29 lab=fb}
C {lab_pin.sym} 420 -10 0 1 {name=l30 lab=n1}
C {sg13g2_pr/rppd.sym} 520 -40 0 0 {name=R2 w=1u l=170u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -70 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 520 -10 0 1 {name=l32 lab=n2}
C {sg13g2_pr/rppd.sym} 620 -40 0 0 {name=R3 w=1u l=170u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -70 0 1 {name=l33 lab=n2}
C {lab_pin.sym} 620 -10 0 1 {name=l34 lab=n3}
C {sg13g2_pr/rppd.sym} 720 -40 0 0 {name=R4 w=1u l=170u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -70 0 1 {name=l35 lab=n3}
C {lab_pin.sym} 720 -10 0 1 {name=l36 lab=vss}
T {four segments, 176 k: iq = iu at 27 c} 420 20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=M5 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l38 lab=vbq}
C {lab_pin.sym} 1020 -370 0 1 {name=l39 lab=s5}
C {lab_pin.sym} 1020 -400 0 1 {name=l40 lab=vdd}
T {unit copy of iq for the cascode gate} 1060 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -280 0 0 {name=M5c l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -310 0 1 {name=l41 lab=s5}
C {lab_pin.sym} 980 -280 0 0 {name=l42 lab=vbqc}
C {lab_pin.sym} 1020 -250 0 1 {name=l43 lab=d5}
C {lab_pin.sym} 1020 -280 0 1 {name=l44 lab=vdd}
T {unit cascode} 1060 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -40 0 0 {name=M6 l=7u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l45 lab=d5}
C {lab_pin.sym} 980 -40 0 0 {name=l46 lab=d5}
C {lab_pin.sym} 1020 -10 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1020 -40 0 1 {name=l48 lab=vss}
T {nmos unit diode} 1060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -40 0 0 {name=M7 l=7u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 1 {name=l49 lab=vbqc}
C {lab_pin.sym} 1380 -40 0 0 {name=l50 lab=d5}
C {lab_pin.sym} 1420 -10 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1420 -40 0 1 {name=l52 lab=vss}
T {copies iq} 1460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=M8 l=12u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l54 lab=vbqc}
C {lab_pin.sym} 1420 -370 0 1 {name=l55 lab=vbqc}
C {lab_pin.sym} 1420 -400 0 1 {name=l56 lab=vdd}
T {1/8 of the unit, wide-swing gate} 1460 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=M9 l=6u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 1820 -370 0 1 {name=l59 lab=g1}
C {lab_pin.sym} 1820 -400 0 1 {name=l60 lab=vdd}
T {1/10 of iu: no zero state, and the loop is up within 2 us} 1860 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -280 0 0 {name=M10 l=6u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -310 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1780 -280 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 1820 -250 0 1 {name=l63 lab=d5}
C {lab_pin.sym} 1820 -280 0 1 {name=l64 lab=vdd}
T {1/10 of iu pulls vbqc away from vdd within a microsecond of power-up} 1860 -300 0 0 0.2 0.2 {}

T {power-down} 2200 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -400 0 0 {name=SDQ l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2180 -400 0 0 {name=l66 lab=pd_n}
C {lab_pin.sym} 2220 -370 0 1 {name=l67 lab=vbq}
C {lab_pin.sym} 2220 -400 0 1 {name=l68 lab=vdd}
T {vbq to vdd in power-down} 2260 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -280 0 0 {name=SDQC l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -310 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2180 -280 0 0 {name=l70 lab=pd_n}
C {lab_pin.sym} 2220 -250 0 1 {name=l71 lab=vbqc}
C {lab_pin.sym} 2220 -280 0 1 {name=l72 lab=vdd}
T {vbqc to vdd} 2260 -300 0 0 0.2 0.2 {}
