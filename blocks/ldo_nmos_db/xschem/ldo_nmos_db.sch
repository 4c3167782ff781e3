v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_nmos_db: NMOS LDO with SC dynamic gate bias (paper Fig. 3), see gen_ldo_nmos_db.py} -40 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {devices/ipin.sym} -200 30 0 0 {name=p1 lab=VREF}
C {devices/iopin.sym} -200 60 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -200 90 0 0 {name=p3 lab=VSS}
C {ea_miller.sym} 0 0 0 0 {name=XEA
}
C {devices/lab_pin.sym} -80 0 0 0 {name=l_XEA_VREF sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -80 40 0 0 {name=l_XEA_FB sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} -80 80 0 0 {name=l_XEA_VIN sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -80 120 0 0 {name=l_XEA_FF sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 80 0 0 1 {name=l_XEA_H sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 80 40 0 1 {name=l_XEA_VSS sig_type=std_logic lab=VSS}
C {clk_gen.sym} 200 0 0 0 {name=XCK
}
C {devices/lab_pin.sym} 120 0 0 0 {name=l_XCK_VREF sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 120 40 0 0 {name=l_XCK_VIN sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 120 80 0 0 {name=l_XCK_VSS sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 0 0 1 {name=l_XCK_P1N sig_type=std_logic lab=P1N}
C {devices/lab_pin.sym} 280 40 0 1 {name=l_XCK_P2N sig_type=std_logic lab=P2N}
C {devices/lab_pin.sym} 280 80 0 1 {name=l_XCK_P1P sig_type=std_logic lab=P1P}
C {devices/lab_pin.sym} 280 120 0 1 {name=l_XCK_P2P sig_type=std_logic lab=P2P}
C {sc_shifter.sym} 400 0 0 0 {name=XSC
}
C {devices/lab_pin.sym} 320 0 0 0 {name=l_XSC_VIN sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 320 40 0 0 {name=l_XSC_H sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 320 80 0 0 {name=l_XSC_P1N sig_type=std_logic lab=P1N}
C {devices/lab_pin.sym} 320 120 0 0 {name=l_XSC_P2N sig_type=std_logic lab=P2N}
C {devices/lab_pin.sym} 320 160 0 0 {name=l_XSC_P2P sig_type=std_logic lab=P2P}
C {devices/lab_pin.sym} 480 0 0 1 {name=l_XSC_G sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 480 40 0 1 {name=l_XSC_VB sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 480 80 0 1 {name=l_XSC_VSS sig_type=std_logic lab=VSS}
C {ldo_pass.sym} 600 0 0 0 {name=XMN
}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l_XMN_VIN sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 520 0 0 0 {name=l_XMN_VG sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l_XMN_VOUT sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 680 30 0 1 {name=l_XMN_VSS sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1
model=rppd
spiceprefix=X
b=0
m=1
w=W_DIV
l=L_DIV
body=VSS
}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l_R1_P sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 800 30 0 0 {name=l_R1_M sig_type=std_logic lab=FB}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R20
model=rppd
spiceprefix=X
b=0
m=1
w=W_DIV
l=L_DIV
body=VSS
}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l_R20_P sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l_R20_M sig_type=std_logic lab=d1}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R21
model=rppd
spiceprefix=X
b=0
m=1
w=W_DIV
l=L_DIV
body=VSS
}
C {devices/lab_pin.sym} 0 170 0 0 {name=l_R21_P sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l_R21_M sig_type=std_logic lab=d2}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R22
model=rppd
spiceprefix=X
b=0
m=1
w=W_DIV
l=L_DIV
body=VSS
}
C {devices/lab_pin.sym} 200 170 0 0 {name=l_R22_P sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 200 230 0 0 {name=l_R22_M sig_type=std_logic lab=d3}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R23
model=rppd
spiceprefix=X
b=0
m=1
w=W_DIV
l=L_DIV
body=VSS
}
C {devices/lab_pin.sym} 400 170 0 0 {name=l_R23_P sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 400 230 0 0 {name=l_R23_M sig_type=std_logic lab=d4}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R24
model=rppd
spiceprefix=X
b=0
m=1
w=W_DIV
l=L_DIV
body=VSS
}
C {devices/lab_pin.sym} 600 170 0 0 {name=l_R24_P sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 600 230 0 0 {name=l_R24_M sig_type=std_logic lab=VSS}
C {devices/code_shown.sym} 0 400 0 0 {name=SIZES only_toplevel=false
value="
* BEGIN SOLUTION
.param W_DIV=1u L_DIV=15u
* END SOLUTION
"}
