v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_booster: clock booster (paper Figs. 5-6), see gen_clk_booster.py} -40 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {devices/ipin.sym} -200 30 0 0 {name=p1 lab=PHI}
C {devices/opin.sym} -200 60 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 90 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPI0
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0 sig_type=std_logic lab=phi_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=PHI}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MNI0
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l4 sig_type=std_logic lab=phi_n}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=PHI}
C {devices/lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPIA1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l8 sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=phi_n}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l11 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNIA1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l12 sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=phi_n}
C {devices/lab_pin.sym} 620 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPIA2
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 820 30 0 1 {name=l16 sig_type=std_logic lab=phi_dis_b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l18 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 0 0 1 {name=l19 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MNIA2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l20 sig_type=std_logic lab=phi_dis_b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPIA3
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_AP
l=L_L
}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l24 sig_type=std_logic lab=phi_dis}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l25 sig_type=std_logic lab=phi_dis_b}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l26 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l27 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MNIA3
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_AN
l=L_L
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l28 sig_type=std_logic lab=phi_dis}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l29 sig_type=std_logic lab=phi_dis_b}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPID1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l32 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l33 sig_type=std_logic lab=PHI}
C {devices/lab_pin.sym} 20 170 0 1 {name=l34 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 200 0 1 {name=l35 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MNID1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 220 170 0 1 {name=l36 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l37 sig_type=std_logic lab=PHI}
C {devices/lab_pin.sym} 220 230 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CD1
model=cap_cmim
spiceprefix=X
m=1
w=W_CD
l=W_CD
}
C {devices/lab_pin.sym} 400 170 0 0 {name=l40 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 400 230 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MPID2
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 620 230 0 1 {name=l42 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l43 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l44 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 620 200 0 1 {name=l45 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MNID2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 820 170 0 1 {name=l46 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l47 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CD2
model=cap_cmim
spiceprefix=X
m=1
w=W_CD
l=W_CD
}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l50 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MPID3
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l52 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l53 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l54 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l55 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MNID3
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l56 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l57 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPID4
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 20 430 0 1 {name=l60 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l61 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 20 370 0 1 {name=l62 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 400 0 1 {name=l63 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MNID4
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 220 370 0 1 {name=l64 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 180 400 0 0 {name=l65 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 220 430 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MPID5
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 420 430 0 1 {name=l68 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 380 400 0 0 {name=l69 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 420 370 0 1 {name=l70 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 400 0 1 {name=l71 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MNID5
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l72 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 580 400 0 0 {name=l73 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 620 430 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MPANB
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 820 430 0 1 {name=l76 sig_type=std_logic lab=NB_m}
C {devices/lab_pin.sym} 780 400 0 0 {name=l77 sig_type=std_logic lab=phi_n}
C {devices/lab_pin.sym} 820 370 0 1 {name=l78 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 400 0 1 {name=l79 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MPBNB
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l80 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 980 400 0 0 {name=l81 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l82 sig_type=std_logic lab=NB_m}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l83 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MNANB
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l84 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l85 sig_type=std_logic lab=phi_n}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MNBNB
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l88 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l89 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPIB1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 20 630 0 1 {name=l92 sig_type=std_logic lab=pre_b1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l93 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 20 570 0 1 {name=l94 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 600 0 1 {name=l95 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MNIB1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 220 570 0 1 {name=l96 sig_type=std_logic lab=pre_b1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l97 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 220 630 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPIB2
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_AP
l=L_L
}
C {devices/lab_pin.sym} 420 630 0 1 {name=l100 sig_type=std_logic lab=phi_pre}
C {devices/lab_pin.sym} 380 600 0 0 {name=l101 sig_type=std_logic lab=pre_b1}
C {devices/lab_pin.sym} 420 570 0 1 {name=l102 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 600 0 1 {name=l103 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MNIB2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_AN
l=L_L
}
C {devices/lab_pin.sym} 620 570 0 1 {name=l104 sig_type=std_logic lab=phi_pre}
C {devices/lab_pin.sym} 580 600 0 0 {name=l105 sig_type=std_logic lab=pre_b1}
C {devices/lab_pin.sym} 620 630 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MPANC
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 820 630 0 1 {name=l108 sig_type=std_logic lab=NC_m}
C {devices/lab_pin.sym} 780 600 0 0 {name=l109 sig_type=std_logic lab=phi_n}
C {devices/lab_pin.sym} 820 570 0 1 {name=l110 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 600 0 1 {name=l111 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MPBNC
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l112 sig_type=std_logic lab=lift_n}
C {devices/lab_pin.sym} 980 600 0 0 {name=l113 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l114 sig_type=std_logic lab=NC_m}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l115 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MNANC
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l116 sig_type=std_logic lab=lift_n}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l117 sig_type=std_logic lab=phi_n}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MNBNC
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l120 sig_type=std_logic lab=lift_n}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l121 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPIC1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 20 830 0 1 {name=l124 sig_type=std_logic lab=lift_b1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l125 sig_type=std_logic lab=lift_n}
C {devices/lab_pin.sym} 20 770 0 1 {name=l126 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 800 0 1 {name=l127 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MNIC1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 220 770 0 1 {name=l128 sig_type=std_logic lab=lift_b1}
C {devices/lab_pin.sym} 180 800 0 0 {name=l129 sig_type=std_logic lab=lift_n}
C {devices/lab_pin.sym} 220 830 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 800 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MPIC2
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_AP
l=L_L
}
C {devices/lab_pin.sym} 420 830 0 1 {name=l132 sig_type=std_logic lab=phi_lift}
C {devices/lab_pin.sym} 380 800 0 0 {name=l133 sig_type=std_logic lab=lift_b1}
C {devices/lab_pin.sym} 420 770 0 1 {name=l134 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 800 0 1 {name=l135 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MNIC2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_AN
l=L_L
}
C {devices/lab_pin.sym} 620 770 0 1 {name=l136 sig_type=std_logic lab=phi_lift}
C {devices/lab_pin.sym} 580 800 0 0 {name=l137 sig_type=std_logic lab=lift_b1}
C {devices/lab_pin.sym} 620 830 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 800 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=C1
model=cap_cmim
spiceprefix=X
m=1
w=W_C1
l=W_C1
}
C {devices/lab_pin.sym} 800 770 0 0 {name=l140 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 800 830 0 0 {name=l141 sig_type=std_logic lab=phi_pre}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 800 0 0 {name=MD0
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_PRE
l=L_SW
}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l142 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 980 800 0 0 {name=l143 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l144 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MPRE
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_PRE
l=L_SW
}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l146 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l147 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l148 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=M0
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_M0
l=L_SW
}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l150 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l151 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l152 sig_type=std_logic lab=phi_dis}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C2
model=cap_cmim
spiceprefix=X
m=1
w=W_C2
l=W_C2
}
C {devices/lab_pin.sym} 0 970 0 0 {name=l154 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l155 sig_type=std_logic lab=phi_lift}
C {devices/code_shown.sym} 0 1200 0 0 {name=SIZES only_toplevel=false
value="
* BEGIN SOLUTION
.param W_LN=0.5u W_LP=1u L_L=0.45u W_AN=2u W_AP=4u
.param W_CD=10u W_C1=8u W_C2=12u
.param W_PRE=1u W_M0=4u L_SW=0.45u
* END SOLUTION
"}
