v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ea_miller: two-stage Miller error amplifier, hv devices from VIN (see gen_ea_miller.py)} -40 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {devices/ipin.sym} -200 30 0 0 {name=p1 lab=VREF}
C {devices/ipin.sym} -200 60 0 0 {name=p2 lab=FB}
C {devices/ipin.sym} -200 90 0 0 {name=p3 lab=FF}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=H}
C {devices/iopin.sym} -200 150 0 0 {name=p5 lab=VSS}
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
w=W_MP
l=L_MP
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
w=W_MP
l=L_MP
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
w=W_MN
l=L_MN
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_MN0_D sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_MN0_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_MN0_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_MN0_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CPB
model=cap_cmim
spiceprefix=X
m=1
w=W_CPB
l=W_CPB
}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l_CPB_c0 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l_CPB_c1 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNC
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_MN
l=L_MN
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l_MNC_D sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_MNC_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_MNC_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l_MNC_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MPC0
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_PC
l=L_MP
}
C {devices/lab_pin.sym} 220 230 0 1 {name=l_MPC0_D sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 180 200 0 0 {name=l_MPC0_G sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 220 170 0 1 {name=l_MPC0_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 220 200 0 1 {name=l_MPC0_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MT
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=M_TAIL
w=W_MN
l=L_MN
}
C {devices/lab_pin.sym} 420 170 0 1 {name=l_MT_D sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 200 0 0 {name=l_MT_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 230 0 1 {name=l_MT_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l_MT_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_IN
l=L_IN
}
C {devices/lab_pin.sym} 620 170 0 1 {name=l_M1_D sig_type=std_logic lab=fla}
C {devices/lab_pin.sym} 580 200 0 0 {name=l_M1_G sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 620 230 0 1 {name=l_M1_S sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 200 0 1 {name=l_M1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_IN
l=L_IN
}
C {devices/lab_pin.sym} 820 170 0 1 {name=l_M2_D sig_type=std_logic lab=flb}
C {devices/lab_pin.sym} 780 200 0 0 {name=l_M2_G sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 820 230 0 1 {name=l_M2_S sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 200 0 1 {name=l_M2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MPA
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=M_FOLD
w=W_MP
l=L_MP
}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l_MPA_D sig_type=std_logic lab=fla}
C {devices/lab_pin.sym} 980 200 0 0 {name=l_MPA_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l_MPA_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l_MPA_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPB
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=M_FOLD
w=W_MP
l=L_MP
}
C {devices/lab_pin.sym} 20 430 0 1 {name=l_MPB_D sig_type=std_logic lab=flb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_MPB_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_MPB_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 400 0 1 {name=l_MPB_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MCA
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=M_FOLD
w=W_CAS
l=L_CAS
}
C {devices/lab_pin.sym} 220 430 0 1 {name=l_MCA_D sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 180 400 0 0 {name=l_MCA_G sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 220 370 0 1 {name=l_MCA_S sig_type=std_logic lab=fla}
C {devices/lab_pin.sym} 220 400 0 1 {name=l_MCA_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MCB
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=M_FOLD
w=W_CAS
l=L_CAS
}
C {devices/lab_pin.sym} 420 430 0 1 {name=l_MCB_D sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 380 400 0 0 {name=l_MCB_G sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 420 370 0 1 {name=l_MCB_S sig_type=std_logic lab=flb}
C {devices/lab_pin.sym} 420 400 0 1 {name=l_MCB_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MNA
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_M2
l=L_M2
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l_MNA_D sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 580 400 0 0 {name=l_MNA_G sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 620 430 0 1 {name=l_MNA_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l_MNA_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MNB
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_M2
l=L_M2
}
C {devices/lab_pin.sym} 820 370 0 1 {name=l_MNB_D sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 780 400 0 0 {name=l_MNB_G sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 820 430 0 1 {name=l_MNB_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l_MNB_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=M6
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=M_SRC
w=W_MP
l=L_MP
}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l_M6_D sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 980 400 0 0 {name=l_M6_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l_M6_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l_M6_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M7
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=M_SINK
w=W_M2
l=L_M2
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l_M7_D sig_type=std_logic lab=H}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_M7_G sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l_M7_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l_M7_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RZ
model=rppd
spiceprefix=X
b=0
m=1
w=1e-6
l=L_RZ
body=VSS
}
C {devices/lab_pin.sym} 200 570 0 0 {name=l_RZ_P sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 200 630 0 0 {name=l_RZ_M sig_type=std_logic lab=hz}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CC
model=cap_cmim
spiceprefix=X
m=1
w=W_CC
l=W_CC
}
C {devices/lab_pin.sym} 400 570 0 0 {name=l_CC_c0 sig_type=std_logic lab=hz}
C {devices/lab_pin.sym} 400 630 0 0 {name=l_CC_c1 sig_type=std_logic lab=o1}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CF
model=cap_cmim
spiceprefix=X
m=1
w=W_CF
l=W_CF
}
C {devices/lab_pin.sym} 600 570 0 0 {name=l_CF_c0 sig_type=std_logic lab=FF}
C {devices/lab_pin.sym} 600 630 0 0 {name=l_CF_c1 sig_type=std_logic lab=o1}
C {devices/code_shown.sym} 0 800 0 0 {name=SIZES only_toplevel=false
value="
* BEGIN SOLUTION
.param W_B=2u L_B=2u L_RB=30u
.param W_MP=4u L_MP=2u W_MN=4u L_MN=2u M_TAIL=2 M_FOLD=2 W_PC=1u
.param W_IN=10u L_IN=2u W_CAS=4u L_CAS=1u W_M2=4u L_M2=1u
.param M_SRC=30 M_SINK=30
.param W_CC=20u L_RZ=30u W_CF=44.7u W_CPB=20u
* END SOLUTION
"}
