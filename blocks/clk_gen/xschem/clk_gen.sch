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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MB_D sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MB_G sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MB_S sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MB_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=RB
model=rhigh
spiceprefix=X
b=0
m=1
w=0.5e-6
l=L_RB
body=VSS
}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l_RB_P sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 200 30 0 0 {name=l_RB_M sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP0
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_M
l=L_S
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_MP0_D sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_MP0_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_MP0_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_MP0_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_M
l=L_S
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_MP1_D sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MP1_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_MP1_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_MP1_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN0
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_M
l=L_S
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_MN0_D sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_MN0_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_MN0_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_MN0_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CPB
model=cap_cmim
spiceprefix=X
m=1
w=W_CB
l=W_CB
}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l_CPB_c0 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l_CPB_c1 sig_type=std_logic lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CNB
model=cap_cmim
spiceprefix=X
m=1
w=W_CB
l=W_CB
}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l_CNB_c0 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l_CNB_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPSO0
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SOP
l=L_S
}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l_MPSO0_D sig_type=std_logic lab=O0_ps}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l_MPSO0_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l_MPSO0_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l_MPSO0_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPO0
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l_MPO0_D sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_MPO0_G sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l_MPO0_S sig_type=std_logic lab=O0_ps}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l_MPO0_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MNO0
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l_MNO0_D sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l_MNO0_G sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l_MNO0_S sig_type=std_logic lab=O0_ns}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l_MNO0_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNSO0
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SO
l=L_S
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l_MNSO0_D sig_type=std_logic lab=O0_ns}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_MNSO0_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_MNSO0_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l_MNSO0_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CO0
model=cap_cmim
spiceprefix=X
m=1
w=W_CO
l=W_CO
}
C {devices/lab_pin.sym} 200 170 0 0 {name=l_CO0_c0 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 200 230 0 0 {name=l_CO0_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MPSO1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SOP
l=L_S
}
C {devices/lab_pin.sym} 420 230 0 1 {name=l_MPSO1_D sig_type=std_logic lab=O1_ps}
C {devices/lab_pin.sym} 380 200 0 0 {name=l_MPSO1_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 170 0 1 {name=l_MPSO1_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 200 0 1 {name=l_MPSO1_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MPO1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 620 230 0 1 {name=l_MPO1_D sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l_MPO1_G sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l_MPO1_S sig_type=std_logic lab=O1_ps}
C {devices/lab_pin.sym} 620 200 0 1 {name=l_MPO1_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MNO1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 820 170 0 1 {name=l_MNO1_D sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l_MNO1_G sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l_MNO1_S sig_type=std_logic lab=O1_ns}
C {devices/lab_pin.sym} 820 200 0 1 {name=l_MNO1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MNSO1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SO
l=L_S
}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l_MNSO1_D sig_type=std_logic lab=O1_ns}
C {devices/lab_pin.sym} 980 200 0 0 {name=l_MNSO1_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l_MNSO1_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l_MNSO1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CO1
model=cap_cmim
spiceprefix=X
m=1
w=W_CO
l=W_CO
}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l_CO1_c0 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l_CO1_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MPSO2
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SOP
l=L_S
}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l_MPSO2_D sig_type=std_logic lab=O2_ps}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l_MPSO2_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l_MPSO2_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l_MPSO2_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MPO2
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l_MPO2_D sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l_MPO2_G sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l_MPO2_S sig_type=std_logic lab=O2_ps}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l_MPO2_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MNO2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l_MNO2_D sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l_MNO2_G sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l_MNO2_S sig_type=std_logic lab=O2_ns}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l_MNO2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNSO2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SO
l=L_S
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_MNSO2_D sig_type=std_logic lab=O2_ns}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_MNSO2_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 430 0 1 {name=l_MNSO2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l_MNSO2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CO2
model=cap_cmim
spiceprefix=X
m=1
w=W_CO
l=W_CO
}
C {devices/lab_pin.sym} 200 370 0 0 {name=l_CO2_c0 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 200 430 0 0 {name=l_CO2_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MPSO3
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SOP
l=L_S
}
C {devices/lab_pin.sym} 420 430 0 1 {name=l_MPSO3_D sig_type=std_logic lab=O3_ps}
C {devices/lab_pin.sym} 380 400 0 0 {name=l_MPSO3_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 370 0 1 {name=l_MPSO3_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 400 0 1 {name=l_MPSO3_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MPO3
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 620 430 0 1 {name=l_MPO3_D sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 580 400 0 0 {name=l_MPO3_G sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 620 370 0 1 {name=l_MPO3_S sig_type=std_logic lab=O3_ps}
C {devices/lab_pin.sym} 620 400 0 1 {name=l_MPO3_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MNO3
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 820 370 0 1 {name=l_MNO3_D sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 780 400 0 0 {name=l_MNO3_G sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 820 430 0 1 {name=l_MNO3_S sig_type=std_logic lab=O3_ns}
C {devices/lab_pin.sym} 820 400 0 1 {name=l_MNO3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MNSO3
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SO
l=L_S
}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l_MNSO3_D sig_type=std_logic lab=O3_ns}
C {devices/lab_pin.sym} 980 400 0 0 {name=l_MNSO3_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l_MNSO3_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l_MNSO3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CO3
model=cap_cmim
spiceprefix=X
m=1
w=W_CO
l=W_CO
}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l_CO3_c0 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l_CO3_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MPSO4
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SOP
l=L_S
}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l_MPSO4_D sig_type=std_logic lab=O4_ps}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l_MPSO4_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l_MPSO4_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l_MPSO4_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MPO4
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l_MPO4_D sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l_MPO4_G sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l_MPO4_S sig_type=std_logic lab=O4_ps}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l_MPO4_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MNO4
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l_MNO4_D sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l_MNO4_G sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l_MNO4_S sig_type=std_logic lab=O4_ns}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l_MNO4_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNSO4
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SO
l=L_S
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l_MNSO4_D sig_type=std_logic lab=O4_ns}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_MNSO4_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l_MNSO4_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l_MNSO4_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CO4
model=cap_cmim
spiceprefix=X
m=1
w=W_CO
l=W_CO
}
C {devices/lab_pin.sym} 200 570 0 0 {name=l_CO4_c0 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 200 630 0 0 {name=l_CO4_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPOB1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 420 630 0 1 {name=l_MPOB1_D sig_type=std_logic lab=ckb0}
C {devices/lab_pin.sym} 380 600 0 0 {name=l_MPOB1_G sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l_MPOB1_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 600 0 1 {name=l_MPOB1_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MNOB1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 620 570 0 1 {name=l_MNOB1_D sig_type=std_logic lab=ckb0}
C {devices/lab_pin.sym} 580 600 0 0 {name=l_MNOB1_G sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 620 630 0 1 {name=l_MNOB1_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l_MNOB1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MPOB2
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 820 630 0 1 {name=l_MPOB2_D sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 780 600 0 0 {name=l_MPOB2_G sig_type=std_logic lab=ckb0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l_MPOB2_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 600 0 1 {name=l_MPOB2_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MNOB2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l_MNOB2_D sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 980 600 0 0 {name=l_MNOB2_G sig_type=std_logic lab=ckb0}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l_MNOB2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l_MNOB2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MPCKI
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l_MPCKI_D sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l_MPCKI_G sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l_MPCKI_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l_MPCKI_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MNCKI
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l_MNCKI_D sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l_MNCKI_G sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l_MNCKI_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l_MNCKI_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MPAN1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l_MPAN1_D sig_type=std_logic lab=N1_m}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l_MPAN1_G sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l_MPAN1_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l_MPAN1_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=MPBN1
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l_MPBN1_D sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l_MPBN1_G sig_type=std_logic lab=q2d}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l_MPBN1_S sig_type=std_logic lab=N1_m}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l_MPBN1_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNAN1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l_MNAN1_D sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l_MNAN1_G sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 20 830 0 1 {name=l_MNAN1_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l_MNAN1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MNBN1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 220 770 0 1 {name=l_MNBN1_D sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 180 800 0 0 {name=l_MNBN1_G sig_type=std_logic lab=q2d}
C {devices/lab_pin.sym} 220 830 0 1 {name=l_MNBN1_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 800 0 1 {name=l_MNBN1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MPAN2
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 420 830 0 1 {name=l_MPAN2_D sig_type=std_logic lab=N2_m}
C {devices/lab_pin.sym} 380 800 0 0 {name=l_MPAN2_G sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 770 0 1 {name=l_MPAN2_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 800 0 1 {name=l_MPAN2_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=MPBN2
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 620 830 0 1 {name=l_MPBN2_D sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 580 800 0 0 {name=l_MPBN2_G sig_type=std_logic lab=q1d}
C {devices/lab_pin.sym} 620 770 0 1 {name=l_MPBN2_S sig_type=std_logic lab=N2_m}
C {devices/lab_pin.sym} 620 800 0 1 {name=l_MPBN2_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MNAN2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 820 770 0 1 {name=l_MNAN2_D sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 780 800 0 0 {name=l_MNAN2_G sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 820 830 0 1 {name=l_MNAN2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 800 0 1 {name=l_MNAN2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 800 0 0 {name=MNBN2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l_MNBN2_D sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 980 800 0 0 {name=l_MNBN2_G sig_type=std_logic lab=q1d}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l_MNBN2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l_MNBN2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MPSq1A
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SDP
l=L_S
}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l_MPSq1A_D sig_type=std_logic lab=q1A_ps}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l_MPSq1A_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l_MPSq1A_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l_MPSq1A_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=MPq1A
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l_MPq1A_D sig_type=std_logic lab=q1x}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l_MPq1A_G sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l_MPq1A_S sig_type=std_logic lab=q1A_ps}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l_MPq1A_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=MNq1A
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l_MNq1A_D sig_type=std_logic lab=q1x}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l_MNq1A_G sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l_MNq1A_S sig_type=std_logic lab=q1A_ns}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l_MNq1A_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=MNSq1A
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SD
l=L_S
}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l_MNSq1A_D sig_type=std_logic lab=q1A_ns}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l_MNSq1A_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l_MNSq1A_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l_MNSq1A_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=Cq1A
model=cap_cmim
spiceprefix=X
m=1
w=W_CD
l=W_CD
}
C {devices/lab_pin.sym} 0 970 0 0 {name=l_Cq1A_c0 sig_type=std_logic lab=q1x}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l_Cq1A_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MPSq1B
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SDP
l=L_S
}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l_MPSq1B_D sig_type=std_logic lab=q1B_ps}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l_MPSq1B_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 970 0 1 {name=l_MPSq1B_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l_MPSq1B_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=MPq1B
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l_MPq1B_D sig_type=std_logic lab=q1d}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l_MPq1B_G sig_type=std_logic lab=q1x}
C {devices/lab_pin.sym} 420 970 0 1 {name=l_MPq1B_S sig_type=std_logic lab=q1B_ps}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l_MPq1B_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MNq1B
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 620 970 0 1 {name=l_MNq1B_D sig_type=std_logic lab=q1d}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l_MNq1B_G sig_type=std_logic lab=q1x}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l_MNq1B_S sig_type=std_logic lab=q1B_ns}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l_MNq1B_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MNSq1B
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SD
l=L_S
}
C {devices/lab_pin.sym} 820 970 0 1 {name=l_MNSq1B_D sig_type=std_logic lab=q1B_ns}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l_MNSq1B_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l_MNSq1B_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l_MNSq1B_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=Cq1B
model=cap_cmim
spiceprefix=X
m=1
w=W_CD
l=W_CD
}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l_Cq1B_c0 sig_type=std_logic lab=q1d}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l_Cq1B_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MPSq2A
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SDP
l=L_S
}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l_MPSq2A_D sig_type=std_logic lab=q2A_ps}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l_MPSq2A_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l_MPSq2A_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l_MPSq2A_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1000 0 0 {name=MPq2A
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l_MPq2A_D sig_type=std_logic lab=q2x}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l_MPq2A_G sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l_MPq2A_S sig_type=std_logic lab=q2A_ps}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l_MPq2A_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1000 0 0 {name=MNq2A
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l_MNq2A_D sig_type=std_logic lab=q2x}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l_MNq2A_G sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l_MNq2A_S sig_type=std_logic lab=q2A_ns}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l_MNq2A_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=MNSq2A
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SD
l=L_S
}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l_MNSq2A_D sig_type=std_logic lab=q2A_ns}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l_MNSq2A_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l_MNSq2A_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l_MNSq2A_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Cq2A
model=cap_cmim
spiceprefix=X
m=1
w=W_CD
l=W_CD
}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l_Cq2A_c0 sig_type=std_logic lab=q2x}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l_Cq2A_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1200 0 0 {name=MPSq2B
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SDP
l=L_S
}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l_MPSq2B_D sig_type=std_logic lab=q2B_ps}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l_MPSq2B_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l_MPSq2B_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l_MPSq2B_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MPq2B
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l_MPq2B_D sig_type=std_logic lab=q2d}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l_MPq2B_G sig_type=std_logic lab=q2x}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l_MPq2B_S sig_type=std_logic lab=q2B_ps}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l_MPq2B_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MNq2B
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l_MNq2B_D sig_type=std_logic lab=q2d}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l_MNq2B_G sig_type=std_logic lab=q2x}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l_MNq2B_S sig_type=std_logic lab=q2B_ns}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l_MNq2B_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MNSq2B
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SD
l=L_S
}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l_MNSq2B_D sig_type=std_logic lab=q2B_ns}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l_MNSq2B_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l_MNSq2B_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l_MNSq2B_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=Cq2B
model=cap_cmim
spiceprefix=X
m=1
w=W_CD
l=W_CD
}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l_Cq2B_c0 sig_type=std_logic lab=q2d}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l_Cq2B_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MPB1a
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l_MPB1a_D sig_type=std_logic lab=ph1x}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l_MPB1a_G sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l_MPB1a_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l_MPB1a_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MNB1a
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l_MNB1a_D sig_type=std_logic lab=ph1x}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l_MNB1a_G sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l_MNB1a_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l_MNB1a_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=MPB1b
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l_MPB1b_D sig_type=std_logic lab=ph1n}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l_MPB1b_G sig_type=std_logic lab=ph1x}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l_MPB1b_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l_MPB1b_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=MNB1b
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l_MNB1b_D sig_type=std_logic lab=ph1n}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l_MNB1b_G sig_type=std_logic lab=ph1x}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l_MNB1b_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l_MNB1b_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MPB1c
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l_MPB1c_D sig_type=std_logic lab=ph1p}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l_MPB1c_G sig_type=std_logic lab=ph1n}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l_MPB1c_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l_MPB1c_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 0 0 {name=MNB1c
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l_MNB1c_D sig_type=std_logic lab=ph1p}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l_MNB1c_G sig_type=std_logic lab=ph1n}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l_MNB1c_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l_MNB1c_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1400 0 0 {name=MPB2a
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l_MPB2a_D sig_type=std_logic lab=ph2x}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l_MPB2a_G sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l_MPB2a_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l_MPB2a_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MNB2a
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l_MNB2a_D sig_type=std_logic lab=ph2x}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l_MNB2a_G sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l_MNB2a_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l_MNB2a_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1400 0 0 {name=MPB2b
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l_MPB2b_D sig_type=std_logic lab=ph2n}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l_MPB2b_G sig_type=std_logic lab=ph2x}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l_MPB2b_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l_MPB2b_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1400 0 0 {name=MNB2b
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l_MNB2b_D sig_type=std_logic lab=ph2n}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l_MNB2b_G sig_type=std_logic lab=ph2x}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l_MNB2b_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l_MNB2b_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=MPB2c
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LP
l=L_L
}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l_MPB2c_D sig_type=std_logic lab=ph2p}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l_MPB2c_G sig_type=std_logic lab=ph2n}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l_MPB2c_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l_MPB2c_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1400 0 0 {name=MNB2c
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_LN
l=L_L
}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l_MNB2c_D sig_type=std_logic lab=ph2p}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l_MNB2c_G sig_type=std_logic lab=ph2n}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l_MNB2c_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l_MNB2c_B sig_type=std_logic lab=VSS}
C {clk_booster.sym} 1600 1400 0 0 {name=XB1
}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l_XB1_PHI sig_type=std_logic lab=ph1n}
C {devices/lab_pin.sym} 1520 1440 0 0 {name=l_XB1_VIN sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1680 1400 0 1 {name=l_XB1_OUT sig_type=std_logic lab=P1N}
C {devices/lab_pin.sym} 1680 1440 0 1 {name=l_XB1_VSS sig_type=std_logic lab=VSS}
C {clk_booster.sym} 1800 1400 0 0 {name=XB2
}
C {devices/lab_pin.sym} 1720 1400 0 0 {name=l_XB2_PHI sig_type=std_logic lab=ph2n}
C {devices/lab_pin.sym} 1720 1440 0 0 {name=l_XB2_VIN sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1880 1400 0 1 {name=l_XB2_OUT sig_type=std_logic lab=P2N}
C {devices/lab_pin.sym} 1880 1440 0 1 {name=l_XB2_VSS sig_type=std_logic lab=VSS}
C {clk_booster.sym} 0 1600 0 0 {name=XB3
}
C {devices/lab_pin.sym} -80 1600 0 0 {name=l_XB3_PHI sig_type=std_logic lab=ph1p}
C {devices/lab_pin.sym} -80 1640 0 0 {name=l_XB3_VIN sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 80 1600 0 1 {name=l_XB3_OUT sig_type=std_logic lab=P1P}
C {devices/lab_pin.sym} 80 1640 0 1 {name=l_XB3_VSS sig_type=std_logic lab=VSS}
C {clk_booster.sym} 200 1600 0 0 {name=XB4
}
C {devices/lab_pin.sym} 120 1600 0 0 {name=l_XB4_PHI sig_type=std_logic lab=ph2p}
C {devices/lab_pin.sym} 120 1640 0 0 {name=l_XB4_VIN sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 280 1600 0 1 {name=l_XB4_OUT sig_type=std_logic lab=P2P}
C {devices/lab_pin.sym} 280 1640 0 1 {name=l_XB4_VSS sig_type=std_logic lab=VSS}
C {devices/code_shown.sym} 0 1800 0 0 {name=SIZES only_toplevel=false
value="
* BEGIN SOLUTION
.param W_B=2u L_B=2u L_RB=70u W_M=2u L_S=2u W_CB=10u
.param W_LN=0.5u W_LP=1u L_L=0.45u
.param W_SO=0.6u W_SOP=0.6u W_CO=5u
.param W_SD=1u W_SDP=1u W_CD=6u
* END SOLUTION
"}
