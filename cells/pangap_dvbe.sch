v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {anode source, 9 Iu into A} 0 -160 0 0 0.3 0.3 {}
T {unit source, 180 um2 for
the 8:1 split} -20 -15 0 0 0.2 0.2 {}
T {unit cascode} -20 165 0 0 0.2 0.2 {}
T {unit source} 200 -15 0 0 0.2 0.2 {}
T {unit source} 420 -15 0 0 0.2 0.2 {}
T {unit source} 640 -15 0 0 0.2 0.2 {}
T {unit source} 860 -15 0 0 0.2 0.2 {}
T {unit source} 1080 -15 0 0 0.2 0.2 {}
T {unit source} 1300 -15 0 0 0.2 0.2 {}
T {unit source} 1520 -15 0 0 0.2 0.2 {}
T {unit source} 1740 -15 0 0 0.2 0.2 {}
T {ratio pair, density 64} 0 280 0 0 0.3 0.3 {}
T {one emitter, 8 Iu} -20 425 0 0 0.2 0.2 {}
T {Q8, Iu/8 each} 200 425 0 0 0.2 0.2 {}
T {output sink, Iu from a tenth unit} 2100 -160 0 0 0.3 0.3 {}
T {tenth unit, sets the
sink} 2080 -15 0 0 0.2 0.2 {}
T {unit cascode} 2080 165 0 0 0.2 0.2 {}
T {wide cascode, low VDSsat
for stage 1 at ff 85 C} 2080 405 0 0 0.2 0.2 {}
T {700 um2 for the 8:1
split, W/L 3.9 for
headroom} 2080 605 0 0 0.2 0.2 {}
T {matches MNRC} 2380 405 0 0 0.2 0.2 {}
T {matches MNR} 2380 605 0 0 0.2 0.2 {}
T {75 kohm: Iu x RB sets the
sink VDS, a ratio to the
rhigh ptat core} 1940 410 0 0 0.2 0.2 {}
T {the cascode gate is made
here, so that the sink keeps
its cascode in saturation
with stage 1 at ff 85 C} 1940 700 0 0 0.2 0.2 {}
T {sink-only buffer, tail 4 Iu} 2800 -160 0 0 0.3 0.3 {}
T {unit source} 2780 -15 0 0 0.2 0.2 {}
T {unit cascode} 2780 165 0 0 0.2 0.2 {}
T {large gm for white
noise, 480 um2 for
offset} 2780 405 0 0 0.2 0.2 {}
T {matches MP1} 3080 405 0 0 0.2 0.2 {}
T {W/L 4: drain low enough
for 0.45 V in at ff 85 C} 3080 605 0 0 0.2 0.2 {}
T {matches ML1} 2780 605 0 0 0.2 0.2 {}
T {shunt, 8 Iu at the load
current density, short
for a small gate} 3430 605 0 0 0.2 0.2 {}
T {Miller, about 22 pF for 1
MHz unity gain, four 60 um
squares (MIM.g: at most
5625 um2 a device)} 3680 410 0 0 0.2 0.2 {}
T {3.6 kohm, near 1/gm of MS:
cancels the right-half-plane
zero} 3680 610 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=vbpc}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=in}
C {opin.sym} -400 -120 0 0 {name=p8 lab=out}
C {opin.sym} -400 -80 0 0 {name=p9 lab=k}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MA1 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=anode_mid}
C {lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MAC1 l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=anode_mid}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -60 0 0 {name=MA2 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -90 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -60 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 -30 0 1 {name=l11 sig_type=std_logic lab=anode_mid}
C {lab_pin.sym} 240 -60 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 120 0 0 {name=MAC2 l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 90 0 1 {name=l13 sig_type=std_logic lab=anode_mid}
C {lab_pin.sym} 200 120 0 0 {name=l14 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 240 150 0 1 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 240 120 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -60 0 0 {name=MA3 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -90 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -60 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 460 -30 0 1 {name=l19 sig_type=std_logic lab=anode_mid}
C {lab_pin.sym} 460 -60 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 120 0 0 {name=MAC3 l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 90 0 1 {name=l21 sig_type=std_logic lab=anode_mid}
C {lab_pin.sym} 420 120 0 0 {name=l22 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 460 150 0 1 {name=l23 sig_type=std_logic lab=a}
C {lab_pin.sym} 460 120 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -60 0 0 {name=MA4 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -90 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -60 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 -30 0 1 {name=l27 sig_type=std_logic lab=anode_mid}
C {lab_pin.sym} 680 -60 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 120 0 0 {name=MAC4 l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 90 0 1 {name=l29 sig_type=std_logic lab=anode_mid}
C {lab_pin.sym} 640 120 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 680 150 0 1 {name=l31 sig_type=std_logic lab=a}
C {lab_pin.sym} 680 120 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -60 0 0 {name=MA5 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -90 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -60 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 900 -30 0 1 {name=l35 sig_type=std_logic lab=anode_mid}
C {lab_pin.sym} 900 -60 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 120 0 0 {name=MAC5 l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 90 0 1 {name=l37 sig_type=std_logic lab=anode_mid}
C {lab_pin.sym} 860 120 0 0 {name=l38 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 900 150 0 1 {name=l39 sig_type=std_logic lab=a}
C {lab_pin.sym} 900 120 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -60 0 0 {name=MA6 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -60 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1120 -30 0 1 {name=l43 sig_type=std_logic lab=anode_mid}
C {lab_pin.sym} 1120 -60 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 120 0 0 {name=MAC6 l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 90 0 1 {name=l45 sig_type=std_logic lab=anode_mid}
C {lab_pin.sym} 1080 120 0 0 {name=l46 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1120 150 0 1 {name=l47 sig_type=std_logic lab=a}
C {lab_pin.sym} 1120 120 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -60 0 0 {name=MA7 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -90 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -60 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1340 -30 0 1 {name=l51 sig_type=std_logic lab=anode_mid}
C {lab_pin.sym} 1340 -60 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 120 0 0 {name=MAC7 l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 90 0 1 {name=l53 sig_type=std_logic lab=anode_mid}
C {lab_pin.sym} 1300 120 0 0 {name=l54 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1340 150 0 1 {name=l55 sig_type=std_logic lab=a}
C {lab_pin.sym} 1340 120 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -60 0 0 {name=MA8 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -90 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -60 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1560 -30 0 1 {name=l59 sig_type=std_logic lab=anode_mid}
C {lab_pin.sym} 1560 -60 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 120 0 0 {name=MAC8 l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 90 0 1 {name=l61 sig_type=std_logic lab=anode_mid}
C {lab_pin.sym} 1520 120 0 0 {name=l62 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1560 150 0 1 {name=l63 sig_type=std_logic lab=a}
C {lab_pin.sym} 1560 120 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -60 0 0 {name=MA9 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -90 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 -60 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1780 -30 0 1 {name=l67 sig_type=std_logic lab=anode_mid}
C {lab_pin.sym} 1780 -60 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 120 0 0 {name=MAC9 l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 90 0 1 {name=l69 sig_type=std_logic lab=anode_mid}
C {lab_pin.sym} 1740 120 0 0 {name=l70 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1780 150 0 1 {name=l71 sig_type=std_logic lab=a}
C {lab_pin.sym} 1780 120 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/npn13G2.sym} 0 380 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 350 0 1 {name=l73 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 380 0 0 {name=l74 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 410 0 1 {name=l75 sig_type=std_logic lab=k}
C {lab_pin.sym} 20 380 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 220 380 0 0 {name=Q8_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240 350 0 1 {name=l77 sig_type=std_logic lab=a}
C {lab_pin.sym} 200 380 0 0 {name=l78 sig_type=std_logic lab=a}
C {lab_pin.sym} 240 410 0 1 {name=l79 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 380 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 380 0 0 {name=Q8_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460 350 0 1 {name=l81 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 380 0 0 {name=l82 sig_type=std_logic lab=a}
C {lab_pin.sym} 460 410 0 1 {name=l83 sig_type=std_logic lab=out}
C {lab_pin.sym} 460 380 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 380 0 0 {name=Q8_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 350 0 1 {name=l85 sig_type=std_logic lab=a}
C {lab_pin.sym} 640 380 0 0 {name=l86 sig_type=std_logic lab=a}
C {lab_pin.sym} 680 410 0 1 {name=l87 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 380 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 880 380 0 0 {name=Q8_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900 350 0 1 {name=l89 sig_type=std_logic lab=a}
C {lab_pin.sym} 860 380 0 0 {name=l90 sig_type=std_logic lab=a}
C {lab_pin.sym} 900 410 0 1 {name=l91 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 380 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 380 0 0 {name=Q8_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 350 0 1 {name=l93 sig_type=std_logic lab=a}
C {lab_pin.sym} 1080 380 0 0 {name=l94 sig_type=std_logic lab=a}
C {lab_pin.sym} 1120 410 0 1 {name=l95 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 380 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 380 0 0 {name=Q8_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 350 0 1 {name=l97 sig_type=std_logic lab=a}
C {lab_pin.sym} 1300 380 0 0 {name=l98 sig_type=std_logic lab=a}
C {lab_pin.sym} 1340 410 0 1 {name=l99 sig_type=std_logic lab=out}
C {lab_pin.sym} 1340 380 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1540 380 0 0 {name=Q8_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560 350 0 1 {name=l101 sig_type=std_logic lab=a}
C {lab_pin.sym} 1520 380 0 0 {name=l102 sig_type=std_logic lab=a}
C {lab_pin.sym} 1560 410 0 1 {name=l103 sig_type=std_logic lab=out}
C {lab_pin.sym} 1560 380 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1760 380 0 0 {name=Q8_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 350 0 1 {name=l105 sig_type=std_logic lab=a}
C {lab_pin.sym} 1740 380 0 0 {name=l106 sig_type=std_logic lab=a}
C {lab_pin.sym} 1780 410 0 1 {name=l107 sig_type=std_logic lab=out}
C {lab_pin.sym} 1780 380 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -60 0 0 {name=MR l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -90 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -60 0 0 {name=l110 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 -30 0 1 {name=l111 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 2120 -60 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 120 0 0 {name=MRC l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 90 0 1 {name=l113 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 2080 120 0 0 {name=l114 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2120 150 0 1 {name=l115 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2120 120 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 360 0 0 {name=MNRC l=2u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 1 {name=l117 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 2080 360 0 0 {name=l118 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2120 390 0 1 {name=l119 sig_type=std_logic lab=ref_low}
C {lab_pin.sym} 2120 360 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 560 0 0 {name=MNR l=13.5u w=52u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 530 0 1 {name=l121 sig_type=std_logic lab=ref_low}
C {lab_pin.sym} 2080 560 0 0 {name=l122 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 2120 590 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 560 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 360 0 0 {name=MNSC l=2u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 1 {name=l125 sig_type=std_logic lab=out}
C {lab_pin.sym} 2380 360 0 0 {name=l126 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2420 390 0 1 {name=l127 sig_type=std_logic lab=sink_low}
C {lab_pin.sym} 2420 360 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 560 0 0 {name=MNS l=13.5u w=52u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 1 {name=l129 sig_type=std_logic lab=sink_low}
C {lab_pin.sym} 2380 560 0 0 {name=l130 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 2420 590 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 560 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1960 360 0 0 {name=RB w=1e-6 l=51e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 330 0 1 {name=l133 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1960 390 0 1 {name=l134 sig_type=std_logic lab=ref_gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -60 0 0 {name=MT1 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -90 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 -60 0 0 {name=l136 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2820 -30 0 1 {name=l137 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} 2820 -60 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 120 0 0 {name=MTC1 l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 90 0 1 {name=l139 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} 2780 120 0 0 {name=l140 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2820 150 0 1 {name=l141 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2820 120 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3020 -60 0 0 {name=MT2 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3040 -90 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3000 -60 0 0 {name=l144 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3040 -30 0 1 {name=l145 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} 3040 -60 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3020 120 0 0 {name=MTC2 l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3040 90 0 1 {name=l147 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} 3000 120 0 0 {name=l148 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3040 150 0 1 {name=l149 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3040 120 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 -60 0 0 {name=MT3 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 -90 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -60 0 0 {name=l152 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3260 -30 0 1 {name=l153 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} 3260 -60 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 120 0 0 {name=MTC3 l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 90 0 1 {name=l155 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} 3220 120 0 0 {name=l156 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3260 150 0 1 {name=l157 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3260 120 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 -60 0 0 {name=MT4 l=6u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -90 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3440 -60 0 0 {name=l160 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3480 -30 0 1 {name=l161 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} 3480 -60 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 120 0 0 {name=MTC4 l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 90 0 1 {name=l163 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} 3440 120 0 0 {name=l164 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3480 150 0 1 {name=l165 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3480 120 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 360 0 0 {name=MP1 l=2u w=240u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l167 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2780 360 0 0 {name=l168 sig_type=std_logic lab=in}
C {lab_pin.sym} 2820 390 0 1 {name=l169 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2820 360 0 1 {name=l170 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 360 0 0 {name=MP2 l=2u w=240u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 330 0 1 {name=l171 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3080 360 0 0 {name=l172 sig_type=std_logic lab=sense}
C {lab_pin.sym} 3120 390 0 1 {name=l173 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 3120 360 0 1 {name=l174 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 560 0 0 {name=ML1 l=7u w=28u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 530 0 1 {name=l175 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 3080 560 0 0 {name=l176 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 3120 590 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 560 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 560 0 0 {name=ML2 l=7u w=28u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 530 0 1 {name=l179 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2780 560 0 0 {name=l180 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2820 590 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 560 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3450 560 0 0 {name=MS l=3.5u w=56u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 530 0 1 {name=l183 sig_type=std_logic lab=k}
C {lab_pin.sym} 3430 560 0 0 {name=l184 sig_type=std_logic lab=gate}
C {lab_pin.sym} 3470 590 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3470 560 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3700 360 0 0 {name=C1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 330 0 1 {name=l187 sig_type=std_logic lab=k}
C {lab_pin.sym} 3700 390 0 1 {name=l188 sig_type=std_logic lab=zero}
C {sg13g2_pr/rppd.sym} 3700 560 0 0 {name=R1 w=1e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 530 0 1 {name=l189 sig_type=std_logic lab=zero}
C {lab_pin.sym} 3700 590 0 1 {name=l190 sig_type=std_logic lab=gate}
C {sg13g2_pr/cap_cmim.sym} 3780 360 0 0 {name=C2 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3780 330 0 1 {name=l191 sig_type=std_logic lab=k}
C {lab_pin.sym} 3780 390 0 1 {name=l192 sig_type=std_logic lab=zero}
C {sg13g2_pr/cap_cmim.sym} 3860 360 0 0 {name=C3 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3860 330 0 1 {name=l193 sig_type=std_logic lab=k}
C {lab_pin.sym} 3860 390 0 1 {name=l194 sig_type=std_logic lab=zero}
C {sg13g2_pr/cap_cmim.sym} 3940 360 0 0 {name=C4 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3940 330 0 1 {name=l195 sig_type=std_logic lab=k}
C {lab_pin.sym} 3940 390 0 1 {name=l196 sig_type=std_logic lab=zero}
