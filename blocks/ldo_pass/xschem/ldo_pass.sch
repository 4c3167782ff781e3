v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_pass: hv NMOS pass device M_N of the regulator, sized by labs/01_sizing (394 fingers of 10 um, L 0.45 um).
Bulk on VSS: SG13G2 has no isolated p-well for the hv NMOS, so V_SB = VOUT.} -200 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN
l=0.45u
w=3940u
ng=394
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 20 30 0 1 {name=p3 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 20 0 0 1 {name=p4 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -200 -100 0 0 {name=p5 lab=VIN}
C {devices/ipin.sym} -200 -70 0 0 {name=p6 lab=VG}
C {devices/iopin.sym} -200 -40 0 0 {name=p7 lab=VOUT}
C {devices/iopin.sym} -200 -10 0 0 {name=p8 lab=VSS}
