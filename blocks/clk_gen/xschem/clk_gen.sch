v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_gen: bias, ring oscillator, non-overlapping phases (paper Fig. 4), four boosters} -40 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {devices/ipin.sym} -200 30 0 0 {name=p1 lab=VREF}
C {devices/opin.sym} -200 60 0 0 {name=p2 lab=P1N}
C {devices/opin.sym} -200 90 0 0 {name=p3 lab=P2N}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=P1P}
C {devices/opin.sym} -200 150 0 0 {name=p5 lab=P2P}
C {devices/iopin.sym} -200 180 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_B
l=L_B
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=RB
model=rhigh
spiceprefix=X
b=0
m=1
w=0.5e-6
l=L_RB
body=VSS
}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP0
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_M
l=L_S
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l8 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l9 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_M
l=L_S
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l12 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 620 0 0 1 {name=l13 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN0
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_M
l=L_S
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CPB
model=cap_cmim
spiceprefix=X
m=1
w=W_CB
l=W_CB
}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l19 sig_type=std_logic lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CNB
model=cap_cmim
spiceprefix=X
m=1
w=W_CB
l=W_CB
}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l20 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPSO0
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SOP
l=L_S
}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l22 sig_type=std_logic lab=O0_ps}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l23 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l24 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l25 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPO0
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l26 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l27 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l28 sig_type=std_logic lab=O0_ps}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l29 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MNO0
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l30 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l31 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l32 sig_type=std_logic lab=O0_ns}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNSO0
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SO
l=L_S
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l34 sig_type=std_logic lab=O0_ns}
C {devices/lab_pin.sym} -20 200 0 0 {name=l35 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CO0
model=cap_cmim
spiceprefix=X
m=1
w=W_CO
l=W_CO
}
C {devices/lab_pin.sym} 200 170 0 0 {name=l38 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 200 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MPSO1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SOP
l=L_S
}
C {devices/lab_pin.sym} 420 230 0 1 {name=l40 sig_type=std_logic lab=O1_ps}
C {devices/lab_pin.sym} 380 200 0 0 {name=l41 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 170 0 1 {name=l42 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 200 0 1 {name=l43 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MPO1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 620 230 0 1 {name=l44 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l45 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l46 sig_type=std_logic lab=O1_ps}
C {devices/lab_pin.sym} 620 200 0 1 {name=l47 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MNO1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 820 170 0 1 {name=l48 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l49 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l50 sig_type=std_logic lab=O1_ns}
C {devices/lab_pin.sym} 820 200 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MNSO1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SO
l=L_S
}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l52 sig_type=std_logic lab=O1_ns}
C {devices/lab_pin.sym} 980 200 0 0 {name=l53 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CO1
model=cap_cmim
spiceprefix=X
m=1
w=W_CO
l=W_CO
}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l56 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MPSO2
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SOP
l=L_S
}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l58 sig_type=std_logic lab=O2_ps}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l59 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l60 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l61 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MPO2
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l62 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l63 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l64 sig_type=std_logic lab=O2_ps}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l65 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MNO2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l66 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l67 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l68 sig_type=std_logic lab=O2_ns}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNSO2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SO
l=L_S
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l70 sig_type=std_logic lab=O2_ns}
C {devices/lab_pin.sym} -20 400 0 0 {name=l71 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 430 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CO2
model=cap_cmim
spiceprefix=X
m=1
w=W_CO
l=W_CO
}
C {devices/lab_pin.sym} 200 370 0 0 {name=l74 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 200 430 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MPSO3
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SOP
l=L_S
}
C {devices/lab_pin.sym} 420 430 0 1 {name=l76 sig_type=std_logic lab=O3_ps}
C {devices/lab_pin.sym} 380 400 0 0 {name=l77 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 370 0 1 {name=l78 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 400 0 1 {name=l79 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MPO3
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 620 430 0 1 {name=l80 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 580 400 0 0 {name=l81 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 620 370 0 1 {name=l82 sig_type=std_logic lab=O3_ps}
C {devices/lab_pin.sym} 620 400 0 1 {name=l83 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MNO3
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 820 370 0 1 {name=l84 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 780 400 0 0 {name=l85 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 820 430 0 1 {name=l86 sig_type=std_logic lab=O3_ns}
C {devices/lab_pin.sym} 820 400 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MNSO3
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SO
l=L_S
}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l88 sig_type=std_logic lab=O3_ns}
C {devices/lab_pin.sym} 980 400 0 0 {name=l89 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CO3
model=cap_cmim
spiceprefix=X
m=1
w=W_CO
l=W_CO
}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l92 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MPSO4
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SOP
l=L_S
}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l94 sig_type=std_logic lab=O4_ps}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l95 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l96 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l97 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MPO4
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l98 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l99 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l100 sig_type=std_logic lab=O4_ps}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l101 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MNO4
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l102 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l103 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l104 sig_type=std_logic lab=O4_ns}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNSO4
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SO
l=L_S
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l106 sig_type=std_logic lab=O4_ns}
C {devices/lab_pin.sym} -20 600 0 0 {name=l107 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CO4
model=cap_cmim
spiceprefix=X
m=1
w=W_CO
l=W_CO
}
C {devices/lab_pin.sym} 200 570 0 0 {name=l110 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 200 630 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPOB1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 420 630 0 1 {name=l112 sig_type=std_logic lab=ckb0}
C {devices/lab_pin.sym} 380 600 0 0 {name=l113 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l114 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 600 0 1 {name=l115 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MNOB1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 620 570 0 1 {name=l116 sig_type=std_logic lab=ckb0}
C {devices/lab_pin.sym} 580 600 0 0 {name=l117 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 620 630 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MPOB2
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 820 630 0 1 {name=l120 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 780 600 0 0 {name=l121 sig_type=std_logic lab=ckb0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l122 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 600 0 1 {name=l123 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MNOB2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l124 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 980 600 0 0 {name=l125 sig_type=std_logic lab=ckb0}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MPCKI
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l128 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l129 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l130 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l131 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MNCKI
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l132 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l133 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MPAN1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l136 sig_type=std_logic lab=N1_m}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l137 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l138 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l139 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=MPBN1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l140 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l141 sig_type=std_logic lab=q2d}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l142 sig_type=std_logic lab=N1_m}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l143 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNAN1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l144 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l145 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 20 830 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MNBN1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 220 770 0 1 {name=l148 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 180 800 0 0 {name=l149 sig_type=std_logic lab=q2d}
C {devices/lab_pin.sym} 220 830 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 800 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MPAN2
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 420 830 0 1 {name=l152 sig_type=std_logic lab=N2_m}
C {devices/lab_pin.sym} 380 800 0 0 {name=l153 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 770 0 1 {name=l154 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 800 0 1 {name=l155 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=MPBN2
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 620 830 0 1 {name=l156 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 580 800 0 0 {name=l157 sig_type=std_logic lab=q1d}
C {devices/lab_pin.sym} 620 770 0 1 {name=l158 sig_type=std_logic lab=N2_m}
C {devices/lab_pin.sym} 620 800 0 1 {name=l159 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MNAN2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 820 770 0 1 {name=l160 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 780 800 0 0 {name=l161 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 820 830 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 800 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 800 0 0 {name=MNBN2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l164 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 980 800 0 0 {name=l165 sig_type=std_logic lab=q1d}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MPSq1A
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SDP
l=L_S
}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l168 sig_type=std_logic lab=q1A_ps}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l169 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l170 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l171 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=MPq1A
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l172 sig_type=std_logic lab=q1x}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l173 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l174 sig_type=std_logic lab=q1A_ps}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l175 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=MNq1A
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l176 sig_type=std_logic lab=q1x}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l177 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l178 sig_type=std_logic lab=q1A_ns}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=MNSq1A
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SD
l=L_S
}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l180 sig_type=std_logic lab=q1A_ns}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l181 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=Cq1A
model=cap_cmim
spiceprefix=X
m=1
w=W_CD
l=W_CD
}
C {devices/lab_pin.sym} 0 970 0 0 {name=l184 sig_type=std_logic lab=q1x}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MPSq1B
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SDP
l=L_S
}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l186 sig_type=std_logic lab=q1B_ps}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l187 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 970 0 1 {name=l188 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l189 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=MPq1B
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l190 sig_type=std_logic lab=q1d}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l191 sig_type=std_logic lab=q1x}
C {devices/lab_pin.sym} 420 970 0 1 {name=l192 sig_type=std_logic lab=q1B_ps}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l193 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MNq1B
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 620 970 0 1 {name=l194 sig_type=std_logic lab=q1d}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l195 sig_type=std_logic lab=q1x}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l196 sig_type=std_logic lab=q1B_ns}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MNSq1B
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SD
l=L_S
}
C {devices/lab_pin.sym} 820 970 0 1 {name=l198 sig_type=std_logic lab=q1B_ns}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l199 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=Cq1B
model=cap_cmim
spiceprefix=X
m=1
w=W_CD
l=W_CD
}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l202 sig_type=std_logic lab=q1d}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MPSq2A
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SDP
l=L_S
}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l204 sig_type=std_logic lab=q2A_ps}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l205 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l206 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l207 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1000 0 0 {name=MPq2A
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l208 sig_type=std_logic lab=q2x}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l209 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l210 sig_type=std_logic lab=q2A_ps}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l211 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1000 0 0 {name=MNq2A
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l212 sig_type=std_logic lab=q2x}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l213 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l214 sig_type=std_logic lab=q2A_ns}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=MNSq2A
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SD
l=L_S
}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l216 sig_type=std_logic lab=q2A_ns}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l217 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Cq2A
model=cap_cmim
spiceprefix=X
m=1
w=W_CD
l=W_CD
}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l220 sig_type=std_logic lab=q2x}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1200 0 0 {name=MPSq2B
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SDP
l=L_S
}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l222 sig_type=std_logic lab=q2B_ps}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l223 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l224 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l225 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MPq2B
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l226 sig_type=std_logic lab=q2d}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l227 sig_type=std_logic lab=q2x}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l228 sig_type=std_logic lab=q2B_ps}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l229 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MNq2B
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l230 sig_type=std_logic lab=q2d}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l231 sig_type=std_logic lab=q2x}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l232 sig_type=std_logic lab=q2B_ns}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MNSq2B
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SD
l=L_S
}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l234 sig_type=std_logic lab=q2B_ns}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l235 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=Cq2B
model=cap_cmim
spiceprefix=X
m=1
w=W_CD
l=W_CD
}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l238 sig_type=std_logic lab=q2d}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MPB1a
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l240 sig_type=std_logic lab=ph1x}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l241 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l242 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l243 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MNB1a
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l244 sig_type=std_logic lab=ph1x}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l245 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=MPB1b
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l248 sig_type=std_logic lab=ph1n}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l249 sig_type=std_logic lab=ph1x}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l250 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l251 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=MNB1b
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l252 sig_type=std_logic lab=ph1n}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l253 sig_type=std_logic lab=ph1x}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MPB1c
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l256 sig_type=std_logic lab=ph1p}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l257 sig_type=std_logic lab=ph1n}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l258 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l259 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 0 0 {name=MNB1c
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l260 sig_type=std_logic lab=ph1p}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l261 sig_type=std_logic lab=ph1n}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1400 0 0 {name=MPB2a
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l264 sig_type=std_logic lab=ph2x}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l265 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l266 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l267 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MNB2a
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l268 sig_type=std_logic lab=ph2x}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l269 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1400 0 0 {name=MPB2b
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l272 sig_type=std_logic lab=ph2n}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l273 sig_type=std_logic lab=ph2x}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l274 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l275 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1400 0 0 {name=MNB2b
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l276 sig_type=std_logic lab=ph2n}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l277 sig_type=std_logic lab=ph2x}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l278 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=MPB2c
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l280 sig_type=std_logic lab=ph2p}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l281 sig_type=std_logic lab=ph2n}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l282 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l283 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1400 0 0 {name=MNB2c
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l284 sig_type=std_logic lab=ph2p}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l285 sig_type=std_logic lab=ph2n}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l286 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {clk_booster.sym} 1600 1400 0 0 {name=XB1
}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l288 sig_type=std_logic lab=ph1n}
C {devices/lab_pin.sym} 1520 1440 0 0 {name=l289 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1680 1400 0 1 {name=l290 sig_type=std_logic lab=P1N}
C {devices/lab_pin.sym} 1680 1440 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {clk_booster.sym} 1800 1400 0 0 {name=XB2
}
C {devices/lab_pin.sym} 1720 1400 0 0 {name=l292 sig_type=std_logic lab=ph2n}
C {devices/lab_pin.sym} 1720 1440 0 0 {name=l293 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1880 1400 0 1 {name=l294 sig_type=std_logic lab=P2N}
C {devices/lab_pin.sym} 1880 1440 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {clk_booster.sym} 0 1600 0 0 {name=XB3
}
C {devices/lab_pin.sym} -80 1600 0 0 {name=l296 sig_type=std_logic lab=ph1p}
C {devices/lab_pin.sym} -80 1640 0 0 {name=l297 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 80 1600 0 1 {name=l298 sig_type=std_logic lab=P1P}
C {devices/lab_pin.sym} 80 1640 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {clk_booster.sym} 200 1600 0 0 {name=XB4
}
C {devices/lab_pin.sym} 120 1600 0 0 {name=l300 sig_type=std_logic lab=ph2p}
C {devices/lab_pin.sym} 120 1640 0 0 {name=l301 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 280 1600 0 1 {name=l302 sig_type=std_logic lab=P2P}
C {devices/lab_pin.sym} 280 1640 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {devices/code_shown.sym} 0 1800 0 0 {name=SIZES only_toplevel=false
value="
* BEGIN SOLUTION
.param W_B=2u L_B=2u L_RB=70u W_M=2u L_S=2u W_CB=10u
.param W_LN=0.5u W_LP=1u L_L=0.45u
.param W_SO=0.6u W_SOP=0.6u W_CO=5u
.param W_SD=1u W_SDP=1u W_CD=6u
* END SOLUTION
"}
