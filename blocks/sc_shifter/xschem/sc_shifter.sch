v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sc_shifter: SC level shifter with V_B source (paper Fig. 3), hv devices (see gen_sc_shifter.py)} -40 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {devices/ipin.sym} -200 30 0 0 {name=p1 lab=P1N}
C {devices/ipin.sym} -200 60 0 0 {name=p2 lab=P2N}
C {devices/ipin.sym} -200 90 0 0 {name=p3 lab=P2P}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=H}
C {devices/opin.sym} -200 150 0 0 {name=p5 lab=G}
C {devices/opin.sym} -200 180 0 0 {name=p6 lab=VB}
C {devices/iopin.sym} -200 210 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RTA
model=rhigh
spiceprefix=X
b=0
m=1
w=0.5e-6
l=L_TA
body=VSS
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l_RTA_P sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 0 30 0 0 {name=l_RTA_M sig_type=std_logic lab=VB}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=RTB
model=rhigh
spiceprefix=X
b=0
m=1
w=0.5e-6
l=L_TB
body=VSS
}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l_RTB_P sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 200 30 0 0 {name=l_RTB_M sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CVB
model=cap_cmim
spiceprefix=X
m=1
w=W_CVB
l=W_CVB
}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l_CVB_c0 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 400 30 0 0 {name=l_CVB_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=S1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SW
l=L_SW
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_S1_D sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_S1_G sig_type=std_logic lab=P1N}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_S1_S sig_type=std_logic lab=crt}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_S1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=S2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SW
l=L_SW
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_S2_D sig_type=std_logic lab=crb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_S2_G sig_type=std_logic lab=P1N}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_S2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_S2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=S3N
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SW
l=L_SW
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l_S3N_D sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 980 0 0 0 {name=l_S3N_G sig_type=std_logic lab=P2N}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l_S3N_S sig_type=std_logic lab=crt}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_S3N_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=S3P
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_SWP
l=L_SW
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_S3P_D sig_type=std_logic lab=crt}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_S3P_G sig_type=std_logic lab=P2P}
C {devices/lab_pin.sym} 20 170 0 1 {name=l_S3P_S sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 200 0 1 {name=l_S3P_B sig_type=std_logic lab=G}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=S4
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_SW
l=L_SW
}
C {devices/lab_pin.sym} 220 170 0 1 {name=l_S4_D sig_type=std_logic lab=crb}
C {devices/lab_pin.sym} 180 200 0 0 {name=l_S4_G sig_type=std_logic lab=P2N}
C {devices/lab_pin.sym} 220 230 0 1 {name=l_S4_S sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 220 200 0 1 {name=l_S4_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CR
model=cap_cmim
spiceprefix=X
m=1
w=W_CR
l=W_CR
}
C {devices/lab_pin.sym} 400 170 0 0 {name=l_CR_c0 sig_type=std_logic lab=crt}
C {devices/lab_pin.sym} 400 230 0 0 {name=l_CR_c1 sig_type=std_logic lab=crb}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CS
model=cap_cmim
spiceprefix=X
m=M_CS
w=W_CS
l=W_CS
}
C {devices/lab_pin.sym} 600 170 0 0 {name=l_CS_c0 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 600 230 0 0 {name=l_CS_c1 sig_type=std_logic lab=H}
C {devices/code_shown.sym} 0 400 0 0 {name=SIZES only_toplevel=false
value="
* BEGIN SOLUTION
.param L_TA=10u L_TB=240u W_CVB=30u
.param W_SW=1u W_SWP=2u L_SW=0.45u
.param W_CR=35.5u W_CS=62.7u M_CS=4
* END SOLUTION
"}
