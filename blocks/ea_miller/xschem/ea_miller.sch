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
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MT
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=M_TAIL
w=W_MN
l=L_MN
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l_MT_D sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 0 0 0 {name=l_MT_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l_MT_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_MT_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_IN
l=L_IN
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l_M1_D sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_M1_G sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_M1_S sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 200 0 1 {name=l_M1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=W_IN
l=L_IN
}
C {devices/lab_pin.sym} 220 170 0 1 {name=l_M2_D sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l_M2_G sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 220 230 0 1 {name=l_M2_S sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 200 0 1 {name=l_M2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=M3
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LD
l=L_LD
}
C {devices/lab_pin.sym} 420 230 0 1 {name=l_M3_D sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l_M3_G sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l_M3_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 200 0 1 {name=l_M3_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=M4
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_LD
l=L_LD
}
C {devices/lab_pin.sym} 620 230 0 1 {name=l_M4_D sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l_M4_G sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l_M4_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 620 200 0 1 {name=l_M4_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=M6
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=W_2
l=L_2
}
C {devices/lab_pin.sym} 820 230 0 1 {name=l_M6_D sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 780 200 0 0 {name=l_M6_G sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 820 170 0 1 {name=l_M6_S sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 200 0 1 {name=l_M6_B sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M7
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=M_SINK
w=W_MN
l=L_MN
}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l_M7_D sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 980 200 0 0 {name=l_M7_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l_M7_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l_M7_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RZ
model=rppd
spiceprefix=X
b=0
m=1
w=1e-6
l=L_RZ
body=VSS
}
C {devices/lab_pin.sym} 0 370 0 0 {name=l_RZ_P sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 0 430 0 0 {name=l_RZ_M sig_type=std_logic lab=hz}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CC
model=cap_cmim
spiceprefix=X
m=1
w=W_CC
l=W_CC
}
C {devices/lab_pin.sym} 200 370 0 0 {name=l_CC_c0 sig_type=std_logic lab=hz}
C {devices/lab_pin.sym} 200 430 0 0 {name=l_CC_c1 sig_type=std_logic lab=o1}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CF
model=cap_cmim
spiceprefix=X
m=1
w=W_CF
l=W_CF
}
C {devices/lab_pin.sym} 400 370 0 0 {name=l_CF_c0 sig_type=std_logic lab=FF}
C {devices/lab_pin.sym} 400 430 0 0 {name=l_CF_c1 sig_type=std_logic lab=o1}
C {devices/code_shown.sym} 0 600 0 0 {name=SIZES only_toplevel=false
value="
* BEGIN SOLUTION
.param W_B=2u L_B=2u L_RB=30u
.param W_MP=4u L_MP=2u W_MN=4u L_MN=2u M_TAIL=2 M_SINK=24
.param W_IN=10u L_IN=2u W_LD=4u L_LD=2u
.param W_2=80u L_2=0.5u
.param W_CC=20u L_RZ=30u W_CF=44.7u
* END SOLUTION
"}
