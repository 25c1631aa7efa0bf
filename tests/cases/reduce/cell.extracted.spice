* cell, extracted by Magic
.subckt cell vdd vss a b out
X0 out a mid vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.2p ps=1.4u w=2u l=1u pre_layout=0
X1 mid a out vss sg13_hv_nmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=2u l=1u pre_layout=0
X2 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=9n ps=9m w=2u l=1u pre_layout=0
X3 mid b vss vss sg13_hv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=4u l=1u pre_layout=0
X4 out n1 vss rppd l=10u w=0.5u
X5 n1 n2 vss rppd l=30u w=0.5u
X6 n2 vdd vss rppd l=60u w=0.5u
X7 out b cap_cmim l=20u w=20u
XQ1 vss vss vss vss npn13g2 nx=1
C0 n1 vss 10f
C1 n2 vss 20f
C2 n1 a 4f
C3 out vss 1f
C4 mid out 2f
Rfloat0 island 0 1e15
C5 island vss 3f
.ends cell
