v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delta vbe / r core} 0 -560 0 0 0.4 0.4 {}
T {nmos line and cascode gates} 1000 -560 0 0 0.4 0.4 {}
T {start-up} 2200 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=vss}
C {opin.sym} -300 -500 0 0 {name=p3 lab=vbp}
C {opin.sym} -300 -460 0 0 {name=p4 lab=vbpc}
C {opin.sym} -300 -420 0 0 {name=p5 lab=vbn}
C {opin.sym} -300 -380 0 0 {name=p6 lab=vbnc}
C {opin.sym} -300 -340 0 0 {name=p8 lab=vbps}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=sense}
C {ipin.sym} -400 -380 0 0 {name=p9 lab=preset_n}
C {opin.sym} -300 -300 0 0 {name=p10 lab=vbr}
C {ipin.sym} -400 -340 0 0 {name=p11 lab=pd}
C {ipin.sym} -400 -300 0 0 {name=p12 lab=pd_n}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M3 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=sense}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=s3}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {ptat unit, 0.25 v overdrive} 60 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -280 0 0 {name=M3c l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l5 lab=s3}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 20 -250 0 1 {name=l7 lab=d1}
C {lab_pin.sym} 20 -280 0 1 {name=l8 lab=vdd}
T {unit cascode} 60 -300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 -160 0 0 {name=M1 l=7u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l9 lab=d1}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=e1}
C {lab_pin.sym} 20 -160 0 1 {name=l12 lab=vss}
T {long l, matched to m2} 60 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 0 -40 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -70 0 1 {name=l13 lab=e1}
C {lab_pin.sym} -20 -40 0 0 {name=l14 lab=e1}
C {lab_pin.sym} 20 -10 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -40 0 1 {name=l16 lab=vss}
T {unit emitter} 60 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=M4 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 420 -370 0 1 {name=l19 lab=s4}
C {lab_pin.sym} 420 -400 0 1 {name=l20 lab=vdd}
T {ptat unit, diode of vbp} 460 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -280 0 0 {name=M4c l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -310 0 1 {name=l21 lab=s4}
C {lab_pin.sym} 380 -280 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 420 -250 0 1 {name=l23 lab=vbp}
C {lab_pin.sym} 420 -280 0 1 {name=l24 lab=vdd}
T {unit cascode} 460 -300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 -160 0 0 {name=M2 l=7u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l25 lab=vbp}
C {lab_pin.sym} 380 -160 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 420 -130 0 1 {name=l27 lab=r}
C {lab_pin.sym} 420 -160 0 1 {name=l28 lab=vss}
T {holds r at the q1 anode} 460 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 420 -40 0 0 {name=R1 w=2u l=19.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -70 0 1 {name=l29 lab=r}
C {lab_pin.sym} 420 -10 0 1 {name=l30 lab=e8}
T {nf vt ln 8 / iu, 13.7 k} 460 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 400 80 0 0 {name=Q8a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 50 0 1 {name=l31 lab=e8}
C {lab_pin.sym} 380 80 0 0 {name=l32 lab=e8}
C {lab_pin.sym} 420 110 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 420 80 0 1 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 80 0 0 {name=Q8b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 50 0 1 {name=l35 lab=e8}
C {lab_pin.sym} 480 80 0 0 {name=l36 lab=e8}
C {lab_pin.sym} 520 110 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 520 80 0 1 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 80 0 0 {name=Q8c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 50 0 1 {name=l39 lab=e8}
C {lab_pin.sym} 580 80 0 0 {name=l40 lab=e8}
C {lab_pin.sym} 620 110 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 620 80 0 1 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 80 0 0 {name=Q8d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 50 0 1 {name=l43 lab=e8}
C {lab_pin.sym} 680 80 0 0 {name=l44 lab=e8}
C {lab_pin.sym} 720 110 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 720 80 0 1 {name=l46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q8e model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 1 {name=l47 lab=e8}
C {lab_pin.sym} 380 200 0 0 {name=l48 lab=e8}
C {lab_pin.sym} 420 230 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 200 0 0 {name=Q8f model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 170 0 1 {name=l51 lab=e8}
C {lab_pin.sym} 480 200 0 0 {name=l52 lab=e8}
C {lab_pin.sym} 520 230 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Q8g model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 1 {name=l55 lab=e8}
C {lab_pin.sym} 580 200 0 0 {name=l56 lab=e8}
C {lab_pin.sym} 620 230 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 200 0 0 {name=Q8h model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 170 0 1 {name=l59 lab=e8}
C {lab_pin.sym} 680 200 0 0 {name=l60 lab=e8}
C {lab_pin.sym} 720 230 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l62 lab=vss}
T {eight separate unit emitters} 400 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=M5 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l64 lab=vbp}
C {lab_pin.sym} 1020 -370 0 1 {name=l65 lab=s5}
C {lab_pin.sym} 1020 -400 0 1 {name=l66 lab=vdd}
T {unit copy of iu into the vbn diode} 1060 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -280 0 0 {name=M5c l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -310 0 1 {name=l67 lab=s5}
C {lab_pin.sym} 980 -280 0 0 {name=l68 lab=vbpc}
C {lab_pin.sym} 1020 -250 0 1 {name=l69 lab=vbn}
C {lab_pin.sym} 1020 -280 0 1 {name=l70 lab=vdd}
T {unit cascode} 1060 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -40 0 0 {name=M6c l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l71 lab=vbn}
C {lab_pin.sym} 980 -40 0 0 {name=l72 lab=vbnc}
C {lab_pin.sym} 1020 -10 0 1 {name=l73 lab=s6}
C {lab_pin.sym} 1020 -40 0 1 {name=l74 lab=vss}
T {nmos unit cascode} 1060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 80 0 0 {name=M6 l=7u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 50 0 1 {name=l75 lab=s6}
C {lab_pin.sym} 980 80 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 1020 110 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1020 80 0 1 {name=l78 lab=vss}
T {nmos unit, diode of vbn} 1060 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=M7 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l80 lab=vbp}
C {lab_pin.sym} 1420 -370 0 1 {name=l81 lab=s7}
C {lab_pin.sym} 1420 -400 0 1 {name=l82 lab=vdd}
T {unit copy of iu into the vbnc diode} 1460 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -280 0 0 {name=M7c l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -310 0 1 {name=l83 lab=s7}
C {lab_pin.sym} 1380 -280 0 0 {name=l84 lab=vbpc}
C {lab_pin.sym} 1420 -250 0 1 {name=l85 lab=vbnc}
C {lab_pin.sym} 1420 -280 0 1 {name=l86 lab=vdd}
T {unit cascode} 1460 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -40 0 0 {name=M8 l=14u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 1 {name=l87 lab=vbnc}
C {lab_pin.sym} 1380 -40 0 0 {name=l88 lab=vbnc}
C {lab_pin.sym} 1420 -10 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1420 -40 0 1 {name=l90 lab=vss}
T {1/8 of the unit, wide-swing gate} 1460 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=M9 l=12u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l92 lab=vbpc}
C {lab_pin.sym} 1820 -370 0 1 {name=l93 lab=vbpc}
C {lab_pin.sym} 1820 -400 0 1 {name=l94 lab=vdd}
T {1/8 of the unit, wide-swing gate} 1860 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -40 0 0 {name=M10c l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 1 {name=l95 lab=vbpc}
C {lab_pin.sym} 1780 -40 0 0 {name=l96 lab=vbnc}
C {lab_pin.sym} 1820 -10 0 1 {name=l97 lab=s10}
C {lab_pin.sym} 1820 -40 0 1 {name=l98 lab=vss}
T {nmos unit cascode} 1860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 80 0 0 {name=M10 l=7u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 50 0 1 {name=l99 lab=s10}
C {lab_pin.sym} 1780 80 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 1820 110 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1820 80 0 1 {name=l102 lab=vss}
T {nmos unit sinks iu from the vbpc diode} 1860 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -400 0 0 {name=S1 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l103 lab=s1_top}
C {lab_pin.sym} 2180 -400 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 2220 -370 0 1 {name=l105 lab=st}
C {lab_pin.sym} 2220 -400 0 1 {name=l106 lab=vdd}
T {weak pull-up, about 0.2 ua} 2260 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -160 0 0 {name=S2 l=7u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -190 0 1 {name=l107 lab=st}
C {lab_pin.sym} 2180 -160 0 0 {name=l108 lab=vbn}
C {lab_pin.sym} 2220 -130 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2220 -160 0 1 {name=l110 lab=vss}
T {two nmos units: st falls once the core carries about half of s1's current. it senses current, because d1 can stay high with the core off} 2260 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -160 0 0 {name=S3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -190 0 1 {name=l111 lab=vbp}
C {lab_pin.sym} 2580 -160 0 0 {name=l112 lab=st}
C {lab_pin.sym} 2620 -130 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 2620 -160 0 1 {name=l114 lab=vss}
T {pulls vbp down from the zero state} 2660 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -40 0 0 {name=S4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -70 0 1 {name=l115 lab=vbpc}
C {lab_pin.sym} 2580 -40 0 0 {name=l116 lab=st}
C {lab_pin.sym} 2620 -10 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2620 -40 0 1 {name=l118 lab=vss}
T {opens the cascodes, which an idle vbpc keeps off} 2660 -60 0 0 0.2 0.2 {}

T {stage bias line} 2200 80 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2220 200 0 0 {name=RF w=0.5u l=584u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 170 0 1 {name=l119 lab=vbp}
C {lab_pin.sym} 2220 230 0 1 {name=l120 lab=vbps}
T {300 k: keeps the stage gates off the core loop and filters core noise above 30 khz} 2260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2620 200 0 0 {name=CF model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2620 230 0 1 {name=l122 lab=vbps}
T {5 pf to vdd, so the stage gates follow the supply} 2660 180 0 0 0.2 0.2 {}

T {preset line} 0 340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MR l=6u w=120u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l124 lab=vbr}
C {lab_pin.sym} 20 430 0 1 {name=l125 lab=replica_mid}
C {lab_pin.sym} 20 400 0 1 {name=l126 lab=vdd}
T {four units of m4 copy vbp onto vbr while preset_n is low} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MRc l=3u w=120u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l127 lab=replica_mid}
C {lab_pin.sym} -20 520 0 0 {name=l128 lab=vbpc}
C {lab_pin.sym} 20 550 0 1 {name=l129 lab=vbr}
C {lab_pin.sym} 20 520 0 1 {name=l130 lab=vdd}
T {unit cascodes, as m4c} 60 500 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=SR l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l131 lab=vbr}
C {lab_pin.sym} 580 400 0 0 {name=l132 lab=preset_n}
C {lab_pin.sym} 620 430 0 1 {name=l133 lab=replica_drain}
C {lab_pin.sym} 620 400 0 1 {name=l134 lab=vdd}
T {cuts the replica current after the preset} 660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=MRNc l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l135 lab=replica_drain}
C {lab_pin.sym} 580 520 0 0 {name=l136 lab=vbnc}
C {lab_pin.sym} 620 550 0 1 {name=l137 lab=replica_low}
C {lab_pin.sym} 620 520 0 1 {name=l138 lab=vss}
T {nmos unit cascodes} 660 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 640 0 0 {name=MRN l=7u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 1 {name=l139 lab=replica_low}
C {lab_pin.sym} 580 640 0 0 {name=l140 lab=vbn}
C {lab_pin.sym} 620 670 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 620 640 0 1 {name=l142 lab=vss}
T {four nmos units sink 4 iu} 660 620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=S5 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l143 lab=vbps}
C {lab_pin.sym} 1180 400 0 0 {name=l144 lab=preset_n}
C {lab_pin.sym} 1220 430 0 1 {name=l145 lab=vbr}
C {lab_pin.sym} 1220 400 0 1 {name=l146 lab=vdd}
T {presets vbps, which holds the stage gates off until cf charges} 1260 380 0 0 0.2 0.2 {}

T {power-down} 1800 340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=SDP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l148 lab=pd_n}
C {lab_pin.sym} 1820 430 0 1 {name=l149 lab=vbp}
C {lab_pin.sym} 1820 400 0 1 {name=l150 lab=vdd}
T {vbp to vdd in power-down; l=4u, a shorter switch stalls the step control} 1860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 520 0 0 {name=SDPC l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1780 520 0 0 {name=l152 lab=pd_n}
C {lab_pin.sym} 1820 550 0 1 {name=l153 lab=vbpc}
C {lab_pin.sym} 1820 520 0 1 {name=l154 lab=vdd}
T {vbpc to vdd} 1860 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 640 0 0 {name=SDPS l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 610 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1780 640 0 0 {name=l156 lab=pd_n}
C {lab_pin.sym} 1820 670 0 1 {name=l157 lab=vbps}
C {lab_pin.sym} 1820 640 0 1 {name=l158 lab=vdd}
T {vbps to vdd, cf discharged} 1860 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 760 0 0 {name=SDR l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 730 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1780 760 0 0 {name=l160 lab=pd_n}
C {lab_pin.sym} 1820 790 0 1 {name=l161 lab=vbr}
C {lab_pin.sym} 1820 760 0 1 {name=l162 lab=vdd}
T {vbr to vdd} 1860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 400 0 0 {name=SDN l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l163 lab=vbn}
C {lab_pin.sym} 2580 400 0 0 {name=l164 lab=pd}
C {lab_pin.sym} 2620 430 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 2620 400 0 1 {name=l166 lab=vss}
T {vbn to vss} 2660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 520 0 0 {name=SDNC l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 490 0 1 {name=l167 lab=vbnc}
C {lab_pin.sym} 2580 520 0 0 {name=l168 lab=pd}
C {lab_pin.sym} 2620 550 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 2620 520 0 1 {name=l170 lab=vss}
T {vbnc to vss} 2660 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 640 0 0 {name=SDST l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 610 0 1 {name=l171 lab=st}
C {lab_pin.sym} 2580 640 0 0 {name=l172 lab=pd}
C {lab_pin.sym} 2620 670 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 2620 640 0 1 {name=l174 lab=vss}
T {holds st low with s1 off, so s3 and s4 stay off} 2660 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -520 0 0 {name=S1S l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -550 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2180 -520 0 0 {name=l176 lab=pd}
C {lab_pin.sym} 2220 -490 0 1 {name=l177 lab=s1_top}
C {lab_pin.sym} 2220 -520 0 1 {name=l178 lab=vdd}
T {cuts s1 in power-down; at the source, because the long gate of s1 would kick st up as pd rises} 2260 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 760 0 0 {name=SDE1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 730 0 1 {name=l179 lab=e1}
C {lab_pin.sym} 2580 760 0 0 {name=l180 lab=pd}
C {lab_pin.sym} 2620 790 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 2620 760 0 1 {name=l182 lab=vss}
T {q1 anode to vss: the diodes are taken down, not left to decay, as the core switches off} 2660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 880 0 0 {name=SDD1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 850 0 1 {name=l183 lab=d1}
C {lab_pin.sym} 2580 880 0 0 {name=l184 lab=pd}
C {lab_pin.sym} 2620 910 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 2620 880 0 1 {name=l186 lab=vss}
T {m1 and m2 gates to vss} 2660 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1000 0 0 {name=SDE8 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l187 lab=e8}
C {lab_pin.sym} 2580 1000 0 0 {name=l188 lab=pd}
C {lab_pin.sym} 2620 1030 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 2620 1000 0 1 {name=l190 lab=vss}
T {q8 anodes to vss} 2660 980 0 0 0.2 0.2 {}
