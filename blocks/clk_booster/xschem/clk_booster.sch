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
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MPI0_D sig_type=std_logic lab=phi_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MPI0_G sig_type=std_logic lab=PHI}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MPI0_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MPI0_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MNI0
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_MNI0_D sig_type=std_logic lab=phi_n}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_MNI0_G sig_type=std_logic lab=PHI}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_MNI0_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_MNI0_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPIA1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_MPIA1_D sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_MPIA1_G sig_type=std_logic lab=phi_n}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_MPIA1_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_MPIA1_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNIA1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_MNIA1_D sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MNIA1_G sig_type=std_logic lab=phi_n}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_MNIA1_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_MNIA1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPIA2
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_MPIA2_D sig_type=std_logic lab=phi_dis_b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_MPIA2_G sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_MPIA2_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_MPIA2_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MNIA2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l_MNIA2_D sig_type=std_logic lab=phi_dis_b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l_MNIA2_G sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l_MNIA2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_MNIA2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPIA3
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_AP
l=L_L
}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l_MPIA3_D sig_type=std_logic lab=phi_dis}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_MPIA3_G sig_type=std_logic lab=phi_dis_b}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l_MPIA3_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l_MPIA3_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MNIA3
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_AN
l=L_L
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l_MNIA3_D sig_type=std_logic lab=phi_dis}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l_MNIA3_G sig_type=std_logic lab=phi_dis_b}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l_MNIA3_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l_MNIA3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPID1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_MPID1_D sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_MPID1_G sig_type=std_logic lab=PHI}
C {devices/lab_pin.sym} 20 170 0 1 {name=l_MPID1_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 200 0 1 {name=l_MPID1_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MNID1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 220 170 0 1 {name=l_MNID1_D sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l_MNID1_G sig_type=std_logic lab=PHI}
C {devices/lab_pin.sym} 220 230 0 1 {name=l_MNID1_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l_MNID1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CD1
model=cap_cmim
spiceprefix=X
m=1
w=W_CD
l=W_CD
}
C {devices/lab_pin.sym} 400 170 0 0 {name=l_CD1_c0 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 400 230 0 0 {name=l_CD1_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MPID2
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 620 230 0 1 {name=l_MPID2_D sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l_MPID2_G sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l_MPID2_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 620 200 0 1 {name=l_MPID2_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MNID2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 820 170 0 1 {name=l_MNID2_D sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l_MNID2_G sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l_MNID2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l_MNID2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CD2
model=cap_cmim
spiceprefix=X
m=1
w=W_CD
l=W_CD
}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l_CD2_c0 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l_CD2_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MPID3
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l_MPID3_D sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l_MPID3_G sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l_MPID3_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l_MPID3_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MNID3
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l_MNID3_D sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l_MNID3_G sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l_MNID3_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l_MNID3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPID4
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 20 430 0 1 {name=l_MPID4_D sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_MPID4_G sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_MPID4_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 400 0 1 {name=l_MPID4_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MNID4
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 220 370 0 1 {name=l_MNID4_D sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 180 400 0 0 {name=l_MNID4_G sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 220 430 0 1 {name=l_MNID4_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l_MNID4_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MPID5
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 420 430 0 1 {name=l_MPID5_D sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 380 400 0 0 {name=l_MPID5_G sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 420 370 0 1 {name=l_MPID5_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 400 0 1 {name=l_MPID5_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MNID5
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l_MNID5_D sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 580 400 0 0 {name=l_MNID5_G sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 620 430 0 1 {name=l_MNID5_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l_MNID5_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MPANB
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 820 430 0 1 {name=l_MPANB_D sig_type=std_logic lab=NB_m}
C {devices/lab_pin.sym} 780 400 0 0 {name=l_MPANB_G sig_type=std_logic lab=phi_n}
C {devices/lab_pin.sym} 820 370 0 1 {name=l_MPANB_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 400 0 1 {name=l_MPANB_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MPBNB
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l_MPBNB_D sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 980 400 0 0 {name=l_MPBNB_G sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l_MPBNB_S sig_type=std_logic lab=NB_m}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l_MPBNB_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MNANB
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l_MNANB_D sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l_MNANB_G sig_type=std_logic lab=phi_n}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l_MNANB_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l_MNANB_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MNBNB
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l_MNBNB_D sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l_MNBNB_G sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l_MNBNB_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l_MNBNB_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPIB1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 20 630 0 1 {name=l_MPIB1_D sig_type=std_logic lab=pre_b1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_MPIB1_G sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 20 570 0 1 {name=l_MPIB1_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 600 0 1 {name=l_MPIB1_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MNIB1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 220 570 0 1 {name=l_MNIB1_D sig_type=std_logic lab=pre_b1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l_MNIB1_G sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 220 630 0 1 {name=l_MNIB1_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l_MNIB1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPIB2
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_AP
l=L_L
}
C {devices/lab_pin.sym} 420 630 0 1 {name=l_MPIB2_D sig_type=std_logic lab=phi_pre}
C {devices/lab_pin.sym} 380 600 0 0 {name=l_MPIB2_G sig_type=std_logic lab=pre_b1}
C {devices/lab_pin.sym} 420 570 0 1 {name=l_MPIB2_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 600 0 1 {name=l_MPIB2_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MNIB2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_AN
l=L_L
}
C {devices/lab_pin.sym} 620 570 0 1 {name=l_MNIB2_D sig_type=std_logic lab=phi_pre}
C {devices/lab_pin.sym} 580 600 0 0 {name=l_MNIB2_G sig_type=std_logic lab=pre_b1}
C {devices/lab_pin.sym} 620 630 0 1 {name=l_MNIB2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l_MNIB2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MPANC
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 820 630 0 1 {name=l_MPANC_D sig_type=std_logic lab=NC_m}
C {devices/lab_pin.sym} 780 600 0 0 {name=l_MPANC_G sig_type=std_logic lab=phi_n}
C {devices/lab_pin.sym} 820 570 0 1 {name=l_MPANC_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 600 0 1 {name=l_MPANC_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MPBNC
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l_MPBNC_D sig_type=std_logic lab=lift_n}
C {devices/lab_pin.sym} 980 600 0 0 {name=l_MPBNC_G sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l_MPBNC_S sig_type=std_logic lab=NC_m}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l_MPBNC_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MNANC
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l_MNANC_D sig_type=std_logic lab=lift_n}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l_MNANC_G sig_type=std_logic lab=phi_n}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l_MNANC_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l_MNANC_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MNBNC
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l_MNBNC_D sig_type=std_logic lab=lift_n}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l_MNBNC_G sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l_MNBNC_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l_MNBNC_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPIC1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 20 830 0 1 {name=l_MPIC1_D sig_type=std_logic lab=lift_b1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l_MPIC1_G sig_type=std_logic lab=lift_n}
C {devices/lab_pin.sym} 20 770 0 1 {name=l_MPIC1_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 800 0 1 {name=l_MPIC1_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MNIC1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 220 770 0 1 {name=l_MNIC1_D sig_type=std_logic lab=lift_b1}
C {devices/lab_pin.sym} 180 800 0 0 {name=l_MNIC1_G sig_type=std_logic lab=lift_n}
C {devices/lab_pin.sym} 220 830 0 1 {name=l_MNIC1_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 800 0 1 {name=l_MNIC1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MPIC2
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_AP
l=L_L
}
C {devices/lab_pin.sym} 420 830 0 1 {name=l_MPIC2_D sig_type=std_logic lab=phi_lift}
C {devices/lab_pin.sym} 380 800 0 0 {name=l_MPIC2_G sig_type=std_logic lab=lift_b1}
C {devices/lab_pin.sym} 420 770 0 1 {name=l_MPIC2_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 800 0 1 {name=l_MPIC2_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MNIC2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_AN
l=L_L
}
C {devices/lab_pin.sym} 620 770 0 1 {name=l_MNIC2_D sig_type=std_logic lab=phi_lift}
C {devices/lab_pin.sym} 580 800 0 0 {name=l_MNIC2_G sig_type=std_logic lab=lift_b1}
C {devices/lab_pin.sym} 620 830 0 1 {name=l_MNIC2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 800 0 1 {name=l_MNIC2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=C1
model=cap_cmim
spiceprefix=X
m=1
w=W_C1
l=W_C1
}
C {devices/lab_pin.sym} 800 770 0 0 {name=l_C1_c0 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 800 830 0 0 {name=l_C1_c1 sig_type=std_logic lab=phi_pre}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 800 0 0 {name=MD0
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_PRE
l=L_SW
}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l_MD0_D sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 980 800 0 0 {name=l_MD0_G sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l_MD0_S sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l_MD0_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MPRE
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_PRE
l=L_SW
}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l_MPRE_D sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l_MPRE_G sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l_MPRE_S sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l_MPRE_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=M0
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_M0
l=L_SW
}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l_M0_D sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l_M0_G sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l_M0_S sig_type=std_logic lab=phi_dis}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l_M0_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C2
model=cap_cmim
spiceprefix=X
m=1
w=W_C2
l=W_C2
}
C {devices/lab_pin.sym} 0 970 0 0 {name=l_C2_c0 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l_C2_c1 sig_type=std_logic lab=phi_lift}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=CL
model=cap_cmim
spiceprefix=X
m=1
w=W_CL
l=W_CL
}
C {devices/lab_pin.sym} 200 970 0 0 {name=l_CL_c0 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l_CL_c1 sig_type=std_logic lab=VSS}
C {devices/code_shown.sym} 0 1200 0 0 {name=SIZES only_toplevel=false
value="
* BEGIN SOLUTION
.param W_LN=0.5u W_LP=1u L_L=0.45u W_AN=2u W_AP=4u
.param W_CD=10u W_C1=8u W_C2=12u W_CL=3.5u
.param W_PRE=1u W_M0=4u L_SW=0.45u
* END SOLUTION
"}
