v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -920 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -880 0 0 {name=p4 lab=vbpc}
C {ipin.sym} -400 -840 0 0 {name=p5 lab=vbq}
C {ipin.sym} -400 -800 0 0 {name=p6 lab=vbqc}
C {ipin.sym} -400 -760 0 0 {name=p7 lab=trim_slope_4}
C {ipin.sym} -400 -720 0 0 {name=p8 lab=trim_slope_3}
C {ipin.sym} -400 -680 0 0 {name=p9 lab=trim_slope_2}
C {ipin.sym} -400 -640 0 0 {name=p10 lab=trim_slope_1}
C {ipin.sym} -400 -600 0 0 {name=p11 lab=trim_slope_0}
C {ipin.sym} -400 -560 0 0 {name=p12 lab=trim_curv_3}
C {ipin.sym} -400 -520 0 0 {name=p13 lab=trim_curv_2}
C {ipin.sym} -400 -480 0 0 {name=p14 lab=trim_curv_1}
C {ipin.sym} -400 -440 0 0 {name=p15 lab=trim_curv_0}
C {opin.sym} -400 -400 0 0 {name=p16 lab=vbe}
C {ipin.sym} -400 -360 0 0 {name=p17 lab=vbr}
C {opin.sym} -400 -320 0 0 {name=p18 lab=preset_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1000 0 0 {name=MI0P w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 sig_type=std_logic lab=trim_curv_0}
C {lab_pin.sym} 20 -970 0 1 {name=l3 sig_type=std_logic lab=curv_n0}
C {lab_pin.sym} 20 -1000 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {static inverter, no idle current} 40 -955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -1000 0 0 {name=MI0N w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -1030 0 1 {name=l5 sig_type=std_logic lab=curv_n0}
C {lab_pin.sym} 400 -1000 0 0 {name=l6 sig_type=std_logic lab=trim_curv_0}
C {lab_pin.sym} 440 -970 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -1000 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -1000 0 0 {name=MI1P w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -1030 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -1000 0 0 {name=l10 sig_type=std_logic lab=trim_curv_1}
C {lab_pin.sym} 860 -970 0 1 {name=l11 sig_type=std_logic lab=curv_n1}
C {lab_pin.sym} 860 -1000 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {static inverter, no idle current} 880 -955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -1000 0 0 {name=MI1N w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -1030 0 1 {name=l13 sig_type=std_logic lab=curv_n1}
C {lab_pin.sym} 1240 -1000 0 0 {name=l14 sig_type=std_logic lab=trim_curv_1}
C {lab_pin.sym} 1280 -970 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -1000 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -1000 0 0 {name=MI2P w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -1030 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -1000 0 0 {name=l18 sig_type=std_logic lab=trim_curv_2}
C {lab_pin.sym} 1700 -970 0 1 {name=l19 sig_type=std_logic lab=curv_n2}
C {lab_pin.sym} 1700 -1000 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {static inverter, no idle current} 1720 -955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -1000 0 0 {name=MI2N w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -1030 0 1 {name=l21 sig_type=std_logic lab=curv_n2}
C {lab_pin.sym} 2080 -1000 0 0 {name=l22 sig_type=std_logic lab=trim_curv_2}
C {lab_pin.sym} 2120 -970 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -1000 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -1000 0 0 {name=MI3P w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -1030 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 -1000 0 0 {name=l26 sig_type=std_logic lab=trim_curv_3}
C {lab_pin.sym} 2540 -970 0 1 {name=l27 sig_type=std_logic lab=curv_n3}
C {lab_pin.sym} 2540 -1000 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {static inverter, no idle current} 2560 -955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 -1000 0 0 {name=MI3N w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -1030 0 1 {name=l29 sig_type=std_logic lab=curv_n3}
C {lab_pin.sym} 2920 -1000 0 0 {name=l30 sig_type=std_logic lab=trim_curv_3}
C {lab_pin.sym} 2960 -970 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 -1000 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -1000 0 0 {name=MI4P w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -1030 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3340 -1000 0 0 {name=l34 sig_type=std_logic lab=trim_slope_2}
C {lab_pin.sym} 3380 -970 0 1 {name=l35 sig_type=std_logic lab=slope_n2}
C {lab_pin.sym} 3380 -1000 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {static inverter, no idle current} 3400 -955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 -1000 0 0 {name=MI4N w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 -1030 0 1 {name=l37 sig_type=std_logic lab=slope_n2}
C {lab_pin.sym} 3760 -1000 0 0 {name=l38 sig_type=std_logic lab=trim_slope_2}
C {lab_pin.sym} 3800 -970 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 -1000 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=RF1 w=0.5e-6 l=1540e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 1 {name=l41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 -770 0 1 {name=l42 sig_type=std_logic lab=vbp_f}
T {790k with 5 pF: 40 kHz pole on the ptat gates} 40 -755 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 420 -800 0 0 {name=CF1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l43 sig_type=std_logic lab=vbp_f}
C {lab_pin.sym} 420 -770 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {5 pF to vdd, the source of the gates it filters; preset from vbr} 460 -755 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 840 -800 0 0 {name=RF2 w=0.5e-6 l=1540e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -830 0 1 {name=l45 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 840 -770 0 1 {name=l46 sig_type=std_logic lab=vbq_f}
T {same pole on the iptat gates} 880 -755 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1260 -800 0 0 {name=CF2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -830 0 1 {name=l47 sig_type=std_logic lab=vbq_f}
C {lab_pin.sym} 1260 -770 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {5 pF to vdd, as CF1; preset from vbq} 1300 -755 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1680 -800 0 0 {name=RF3 w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -830 0 1 {name=l49 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1680 -770 0 1 {name=l50 sig_type=std_logic lab=p2g}
T {200k plus the 0.4M diode into 5 pF: 30 kHz} 1720 -755 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -800 0 0 {name=CF3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -830 0 1 {name=l51 sig_type=std_logic lab=p2g}
C {lab_pin.sym} 2100 -770 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {5 pF to vdd, as CF1; preset from p2d} 2140 -755 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MP17 w=34u l=20u ng=17 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l54 sig_type=std_logic lab=vbp_f}
C {lab_pin.sym} 20 -570 0 1 {name=l55 sig_type=std_logic lab=mps17}
C {lab_pin.sym} 20 -600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {17 ptat sub-units of 32, always on} 40 -555 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -600 0 0 {name=MP17C w=34u l=5u ng=17 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -630 0 1 {name=l57 sig_type=std_logic lab=mps17}
C {lab_pin.sym} 400 -600 0 0 {name=l58 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 440 -570 0 1 {name=l59 sig_type=std_logic lab=mix}
C {lab_pin.sym} 440 -600 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {cascode on the shared line, vds as in the unit} 460 -555 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -600 0 0 {name=MP1 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -630 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -600 0 0 {name=l62 sig_type=std_logic lab=vbp_f}
C {lab_pin.sym} 860 -570 0 1 {name=l63 sig_type=std_logic lab=mps1}
C {lab_pin.sym} 860 -600 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {1 ptat sub-units of 32} 880 -555 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -600 0 0 {name=MP1C w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -630 0 1 {name=l65 sig_type=std_logic lab=mps1}
C {lab_pin.sym} 1240 -600 0 0 {name=l66 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1280 -570 0 1 {name=l67 sig_type=std_logic lab=mpc1}
C {lab_pin.sym} 1280 -600 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -600 0 0 {name=MP1S w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -630 0 1 {name=l69 sig_type=std_logic lab=mpc1}
C {lab_pin.sym} 1660 -600 0 0 {name=l70 sig_type=std_logic lab=curv_n0}
C {lab_pin.sym} 1700 -570 0 1 {name=l71 sig_type=std_logic lab=mix}
C {lab_pin.sym} 1700 -600 0 1 {name=l72 sig_type=std_logic lab=vss}
T {on when trim_curv_0 = 0} 1720 -555 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -600 0 0 {name=MP2 w=4u l=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -600 0 0 {name=l74 sig_type=std_logic lab=vbp_f}
C {lab_pin.sym} 2120 -570 0 1 {name=l75 sig_type=std_logic lab=mps2}
C {lab_pin.sym} 2120 -600 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {2 ptat sub-units of 32} 2140 -555 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -600 0 0 {name=MP2C w=4u l=5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -630 0 1 {name=l77 sig_type=std_logic lab=mps2}
C {lab_pin.sym} 2500 -600 0 0 {name=l78 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2540 -570 0 1 {name=l79 sig_type=std_logic lab=mpc2}
C {lab_pin.sym} 2540 -600 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 -600 0 0 {name=MP2S w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -630 0 1 {name=l81 sig_type=std_logic lab=mpc2}
C {lab_pin.sym} 2920 -600 0 0 {name=l82 sig_type=std_logic lab=curv_n1}
C {lab_pin.sym} 2960 -570 0 1 {name=l83 sig_type=std_logic lab=mix}
C {lab_pin.sym} 2960 -600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {on when trim_curv_1 = 0} 2980 -555 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MP4 w=8u l=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l86 sig_type=std_logic lab=vbp_f}
C {lab_pin.sym} 20 -370 0 1 {name=l87 sig_type=std_logic lab=mps4}
C {lab_pin.sym} 20 -400 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {4 ptat sub-units of 32} 40 -355 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -400 0 0 {name=MP4C w=8u l=5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -430 0 1 {name=l89 sig_type=std_logic lab=mps4}
C {lab_pin.sym} 400 -400 0 0 {name=l90 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 440 -370 0 1 {name=l91 sig_type=std_logic lab=mpc4}
C {lab_pin.sym} 440 -400 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -400 0 0 {name=MP4S w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -430 0 1 {name=l93 sig_type=std_logic lab=mpc4}
C {lab_pin.sym} 820 -400 0 0 {name=l94 sig_type=std_logic lab=curv_n2}
C {lab_pin.sym} 860 -370 0 1 {name=l95 sig_type=std_logic lab=mix}
C {lab_pin.sym} 860 -400 0 1 {name=l96 sig_type=std_logic lab=vss}
T {on when trim_curv_2 = 0} 880 -355 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -400 0 0 {name=MP8 w=16u l=20u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -430 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 -400 0 0 {name=l98 sig_type=std_logic lab=vbp_f}
C {lab_pin.sym} 1280 -370 0 1 {name=l99 sig_type=std_logic lab=mps8}
C {lab_pin.sym} 1280 -400 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {8 ptat sub-units of 32} 1300 -355 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -400 0 0 {name=MP8C w=16u l=5u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -430 0 1 {name=l101 sig_type=std_logic lab=mps8}
C {lab_pin.sym} 1660 -400 0 0 {name=l102 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1700 -370 0 1 {name=l103 sig_type=std_logic lab=mpc8}
C {lab_pin.sym} 1700 -400 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {cascode on the shared line, vds as in the unit} 1720 -355 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -400 0 0 {name=MP8S w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 1 {name=l105 sig_type=std_logic lab=mpc8}
C {lab_pin.sym} 2080 -400 0 0 {name=l106 sig_type=std_logic lab=curv_n3}
C {lab_pin.sym} 2120 -370 0 1 {name=l107 sig_type=std_logic lab=mix}
C {lab_pin.sym} 2120 -400 0 1 {name=l108 sig_type=std_logic lab=vss}
T {on when trim_curv_3 = 0} 2140 -355 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MQ1 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l110 sig_type=std_logic lab=vbq_f}
C {lab_pin.sym} 20 -170 0 1 {name=l111 sig_type=std_logic lab=mqs1}
C {lab_pin.sym} 20 -200 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {1 iptat sub-units of 32} 40 -155 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -200 0 0 {name=MQ1C w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -230 0 1 {name=l113 sig_type=std_logic lab=mqs1}
C {lab_pin.sym} 400 -200 0 0 {name=l114 sig_type=std_logic lab=vbqc}
C {lab_pin.sym} 440 -170 0 1 {name=l115 sig_type=std_logic lab=mqc1}
C {lab_pin.sym} 440 -200 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -200 0 0 {name=MQ1S w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -230 0 1 {name=l117 sig_type=std_logic lab=mqc1}
C {lab_pin.sym} 820 -200 0 0 {name=l118 sig_type=std_logic lab=trim_curv_0}
C {lab_pin.sym} 860 -170 0 1 {name=l119 sig_type=std_logic lab=mix}
C {lab_pin.sym} 860 -200 0 1 {name=l120 sig_type=std_logic lab=vss}
T {on when trim_curv_0 = 1} 880 -155 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -200 0 0 {name=MQ2 w=4u l=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -230 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 -200 0 0 {name=l122 sig_type=std_logic lab=vbq_f}
C {lab_pin.sym} 1280 -170 0 1 {name=l123 sig_type=std_logic lab=mqs2}
C {lab_pin.sym} 1280 -200 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {2 iptat sub-units of 32} 1300 -155 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -200 0 0 {name=MQ2C w=4u l=5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 1 {name=l125 sig_type=std_logic lab=mqs2}
C {lab_pin.sym} 1660 -200 0 0 {name=l126 sig_type=std_logic lab=vbqc}
C {lab_pin.sym} 1700 -170 0 1 {name=l127 sig_type=std_logic lab=mqc2}
C {lab_pin.sym} 1700 -200 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -200 0 0 {name=MQ2S w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l129 sig_type=std_logic lab=mqc2}
C {lab_pin.sym} 2080 -200 0 0 {name=l130 sig_type=std_logic lab=trim_curv_1}
C {lab_pin.sym} 2120 -170 0 1 {name=l131 sig_type=std_logic lab=mix}
C {lab_pin.sym} 2120 -200 0 1 {name=l132 sig_type=std_logic lab=vss}
T {on when trim_curv_1 = 1} 2140 -155 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MQ4 w=8u l=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l134 sig_type=std_logic lab=vbq_f}
C {lab_pin.sym} 20 30 0 1 {name=l135 sig_type=std_logic lab=mqs4}
C {lab_pin.sym} 20 0 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {4 iptat sub-units of 32} 40 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MQ4C w=8u l=5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l137 sig_type=std_logic lab=mqs4}
C {lab_pin.sym} 400 0 0 0 {name=l138 sig_type=std_logic lab=vbqc}
C {lab_pin.sym} 440 30 0 1 {name=l139 sig_type=std_logic lab=mqc4}
C {lab_pin.sym} 440 0 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MQ4S w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l141 sig_type=std_logic lab=mqc4}
C {lab_pin.sym} 820 0 0 0 {name=l142 sig_type=std_logic lab=trim_curv_2}
C {lab_pin.sym} 860 30 0 1 {name=l143 sig_type=std_logic lab=mix}
C {lab_pin.sym} 860 0 0 1 {name=l144 sig_type=std_logic lab=vss}
T {on when trim_curv_2 = 1} 880 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MQ8 w=16u l=20u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l146 sig_type=std_logic lab=vbq_f}
C {lab_pin.sym} 1280 30 0 1 {name=l147 sig_type=std_logic lab=mqs8}
C {lab_pin.sym} 1280 0 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {8 iptat sub-units of 32} 1300 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MQ8C w=16u l=5u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l149 sig_type=std_logic lab=mqs8}
C {lab_pin.sym} 1660 0 0 0 {name=l150 sig_type=std_logic lab=vbqc}
C {lab_pin.sym} 1700 30 0 1 {name=l151 sig_type=std_logic lab=mqc8}
C {lab_pin.sym} 1700 0 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {cascode on the shared line, vds as in the unit} 1720 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MQ8S w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l153 sig_type=std_logic lab=mqc8}
C {lab_pin.sym} 2080 0 0 0 {name=l154 sig_type=std_logic lab=trim_curv_3}
C {lab_pin.sym} 2120 30 0 1 {name=l155 sig_type=std_logic lab=mix}
C {lab_pin.sym} 2120 0 0 1 {name=l156 sig_type=std_logic lab=vss}
T {on when trim_curv_3 = 1} 2140 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1 w=32u l=40u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l157 sig_type=std_logic lab=mix}
C {lab_pin.sym} -20 200 0 0 {name=l158 sig_type=std_logic lab=mix}
C {lab_pin.sym} 20 230 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l160 sig_type=std_logic lab=vss}
T {slope mirror diode, l=40u keeps gm low} 40 245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=MN1D w=13.48u l=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l161 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 400 200 0 0 {name=l162 sig_type=std_logic lab=mix}
C {lab_pin.sym} 440 230 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 200 0 1 {name=l164 sig_type=std_logic lab=vss}
T {+41.4 % diode with trim_slope_2 = 0, x 2^(1/2)} 460 245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=MN1S w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l165 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 820 200 0 0 {name=l166 sig_type=std_logic lab=slope_n2}
C {lab_pin.sym} 860 230 0 1 {name=l167 sig_type=std_logic lab=mix}
C {lab_pin.sym} 860 200 0 1 {name=l168 sig_type=std_logic lab=vss}
T {switch} 880 245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 200 0 0 {name=MN2 w=34.92u l=40u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l169 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1240 200 0 0 {name=l170 sig_type=std_logic lab=mix}
C {lab_pin.sym} 1280 230 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 200 0 1 {name=l172 sig_type=std_logic lab=vss}
T {sets I1 near 0.82 uA at code 16, the zero-TC point at trim_curv 12} 1300 245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=MN2B w=3.14u l=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l173 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 1660 200 0 0 {name=l174 sig_type=std_logic lab=mix}
C {lab_pin.sym} 1700 230 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 200 0 1 {name=l176 sig_type=std_logic lab=vss}
T {+9.05 % with trim_slope_0 = 1, x 2^(1/8); mn2b and mn1d hold every step under 2.3 mV} 1720 245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=MN2S w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l177 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 2080 200 0 0 {name=l178 sig_type=std_logic lab=trim_slope_0}
C {lab_pin.sym} 2120 230 0 1 {name=l179 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 2120 200 0 1 {name=l180 sig_type=std_logic lab=vss}
T {switch} 2140 245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MM1 w=8u l=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l182 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 20 430 0 1 {name=l183 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 20 400 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {diode of 8 output units} 40 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 400 0 0 {name=MM1E w=1.56u l=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 400 0 0 {name=l186 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 440 430 0 1 {name=l187 sig_type=std_logic lab=pe}
C {lab_pin.sym} 440 400 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {+18.9 % diode with trim_slope_1 = 0, x 2^(1/4)} 460 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 400 0 0 {name=MM1S w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l189 sig_type=std_logic lab=pe}
C {lab_pin.sym} 820 400 0 0 {name=l190 sig_type=std_logic lab=trim_slope_1}
C {lab_pin.sym} 860 430 0 1 {name=l191 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 860 400 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {switch, on at trim_slope_1 = 0} 880 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 400 0 0 {name=MO0 w=1u l=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 400 0 0 {name=l194 sig_type=std_logic lab=p2g}
C {lab_pin.sym} 1280 430 0 1 {name=l195 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 1280 400 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {output unit: 0.25 uA at 1.85 V vsg for low gm} 1300 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=MO3 w=1u l=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 400 0 0 {name=l198 sig_type=std_logic lab=p2g}
C {lab_pin.sym} 1700 430 0 1 {name=l199 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1700 400 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {one unit on bit 3, x 2} 1720 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=MO3S w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l201 sig_type=std_logic lab=o3}
C {lab_pin.sym} 2080 400 0 0 {name=l202 sig_type=std_logic lab=trim_slope_3}
C {lab_pin.sym} 2120 430 0 1 {name=l203 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 2120 400 0 1 {name=l204 sig_type=std_logic lab=vss}
T {switch} 2140 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MO4 w=3u l=80u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l206 sig_type=std_logic lab=p2g}
C {lab_pin.sym} 20 630 0 1 {name=l207 sig_type=std_logic lab=o4}
C {lab_pin.sym} 20 600 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {three units on bit 4, x 4} 40 645 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=MO4S w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l209 sig_type=std_logic lab=o4}
C {lab_pin.sym} 400 600 0 0 {name=l210 sig_type=std_logic lab=trim_slope_4}
C {lab_pin.sym} 440 630 0 1 {name=l211 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 440 600 0 1 {name=l212 sig_type=std_logic lab=vss}
T {switch} 460 645 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=MO34 w=3u l=80u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l214 sig_type=std_logic lab=p2g}
C {lab_pin.sym} 860 630 0 1 {name=l215 sig_type=std_logic lab=o34}
C {lab_pin.sym} 860 600 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {three units on bits 3 and 4 together} 880 645 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=MO34S w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l217 sig_type=std_logic lab=o34}
C {lab_pin.sym} 1240 600 0 0 {name=l218 sig_type=std_logic lab=trim_slope_3}
C {lab_pin.sym} 1280 630 0 1 {name=l219 sig_type=std_logic lab=o34m}
C {lab_pin.sym} 1280 600 0 1 {name=l220 sig_type=std_logic lab=vss}
T {series pair makes the and} 1300 645 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=MO34T w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l221 sig_type=std_logic lab=o34m}
C {lab_pin.sym} 1660 600 0 0 {name=l222 sig_type=std_logic lab=trim_slope_4}
C {lab_pin.sym} 1700 630 0 1 {name=l223 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 1700 600 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 770 0 1 {name=l225 sig_type=std_logic lab=vbe}
C {lab_pin.sym} -20 800 0 0 {name=l226 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 20 830 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l228 sig_type=std_logic lab=vss}
T {single diode, Nx=10, about 1 uA at code 16} 40 845 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 420 800 0 0 {name=CV1 model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l229 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 420 830 0 1 {name=l230 sig_type=std_logic lab=vss}
T {20 pF: pole with VT/I1 holds the code 0 noise} 460 845 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 840 800 0 0 {name=CV2 model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=l231 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 840 830 0 1 {name=l232 sig_type=std_logic lab=vss}
T {6 pF more to vss: against vdd it would set the 10 kHz supply rejection} 880 845 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=SP1 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l233 sig_type=std_logic lab=vbp_f}
C {lab_pin.sym} -20 1000 0 0 {name=l234 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 20 1030 0 1 {name=l235 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 20 1000 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {preset: vbp_f follows vbr while preset_n is low} 40 1045 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1000 0 0 {name=SP2 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 1 {name=l237 sig_type=std_logic lab=vbq_f}
C {lab_pin.sym} 400 1000 0 0 {name=l238 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 440 1030 0 1 {name=l239 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 440 1000 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {preset: vbq_f follows vbq} 460 1045 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1000 0 0 {name=SP3 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l241 sig_type=std_logic lab=p2g}
C {lab_pin.sym} 820 1000 0 0 {name=l242 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 860 1030 0 1 {name=l243 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 860 1000 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {preset: p2g follows p2d} 880 1045 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1000 0 0 {name=MH w=4.2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 970 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1000 0 0 {name=l246 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1280 1030 0 1 {name=l247 sig_type=std_logic lab=p2d_diode}
C {lab_pin.sym} 1280 1000 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {seven times the p2d diode, short l for speed} 1300 1045 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1000 0 0 {name=SH w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=l249 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1660 1000 0 0 {name=l250 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 1700 1030 0 1 {name=l251 sig_type=std_logic lab=p2d_diode}
C {lab_pin.sym} 1700 1000 0 1 {name=l252 sig_type=std_logic lab=vdd}
T {on during the preset only} 1720 1045 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1000 0 0 {name=MHN w=30.5u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l253 sig_type=std_logic lab=p2d_sink}
C {lab_pin.sym} 2080 1000 0 0 {name=l254 sig_type=std_logic lab=mix}
C {lab_pin.sym} 2120 1030 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1000 0 1 {name=l256 sig_type=std_logic lab=vss}
T {seven times mn2: p2d slews 8x faster during the preset} 2140 1045 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1000 0 0 {name=SHN w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 970 0 1 {name=l257 sig_type=std_logic lab=p2d_sink}
C {lab_pin.sym} 2500 1000 0 0 {name=l258 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 2540 1030 0 1 {name=l259 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 2540 1000 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {on during the preset only} 2560 1045 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=SU w=1u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l262 sig_type=std_logic lab=timer_p}
C {lab_pin.sym} 20 1230 0 1 {name=l263 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 20 1200 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {weak: holds vbr at vdd once released, so mb and the replica stay off} 40 1245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1200 0 0 {name=MB w=60u l=3u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1200 0 0 {name=l266 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 440 1230 0 1 {name=l267 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 440 1200 0 1 {name=l268 sig_type=std_logic lab=vdd}
T {about 4 iu from vbr charges the 26 pF on vbe during the preset} 460 1245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=MT w=3u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l269 sig_type=std_logic lab=timer}
C {lab_pin.sym} 820 1200 0 0 {name=l270 sig_type=std_logic lab=mix}
C {lab_pin.sym} 860 1230 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1200 0 1 {name=l272 sig_type=std_logic lab=vss}
T {preset timer: a small copy of the mix current discharges ct once the bias chain runs} 880 1245 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1200 0 0 {name=CT model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 1 {name=l273 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1260 1230 0 1 {name=l274 sig_type=std_logic lab=vdd}
T {to vdd: the supply ramp lifts timer, which holds the preset until mt discharges it} 1300 1245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1200 0 0 {name=MI5P w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1200 0 0 {name=l276 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1700 1230 0 1 {name=l277 sig_type=std_logic lab=timer_n}
C {lab_pin.sym} 1700 1200 0 1 {name=l278 sig_type=std_logic lab=vdd}
T {static inverter, no idle current once released} 1720 1245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=MI5N w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l279 sig_type=std_logic lab=timer_n}
C {lab_pin.sym} 2080 1200 0 0 {name=l280 sig_type=std_logic lab=timer}
C {lab_pin.sym} 2120 1230 0 1 {name=l281 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1200 0 1 {name=l282 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1200 0 0 {name=MI6P w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1170 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 1200 0 0 {name=l284 sig_type=std_logic lab=timer_n}
C {lab_pin.sym} 2540 1230 0 1 {name=l285 sig_type=std_logic lab=timer_p}
C {lab_pin.sym} 2540 1200 0 1 {name=l286 sig_type=std_logic lab=vdd}
T {static inverter, no idle current once released} 2560 1245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1200 0 0 {name=MI6N w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1170 0 1 {name=l287 sig_type=std_logic lab=timer_p}
C {lab_pin.sym} 2920 1200 0 0 {name=l288 sig_type=std_logic lab=timer_n}
C {lab_pin.sym} 2960 1230 0 1 {name=l289 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 1200 0 1 {name=l290 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 1200 0 0 {name=MI7P w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1170 0 1 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3340 1200 0 0 {name=l292 sig_type=std_logic lab=timer_p}
C {lab_pin.sym} 3380 1230 0 1 {name=l293 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 3380 1200 0 1 {name=l294 sig_type=std_logic lab=vdd}
T {static inverter, no idle current once released} 3400 1245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 1200 0 0 {name=MI7N w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 1170 0 1 {name=l295 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 3760 1200 0 0 {name=l296 sig_type=std_logic lab=timer_p}
C {lab_pin.sym} 3800 1230 0 1 {name=l297 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 1200 0 1 {name=l298 sig_type=std_logic lab=vss}
