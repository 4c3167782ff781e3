v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_pass_tb-off: M_N with its gate at the lowest level V_B + V_DSsat(H) and VIN maximum;
its drain current must stay below the bleeder so VOUT cannot rise at no load. Ideal sources: bench only.} -260 -200 0 0 0.3 0.3 {}
C {ldo_pass.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -30 0 0 {name=p1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -80 0 0 0 {name=p2 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 80 -30 0 1 {name=p3 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 80 30 0 1 {name=p4 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} -260 80 0 0 {name=BENCH only_toplevel=true
value="
.include CACE\{DUT_path\}
.lib cornerMOShv.lib mos_CACE\{corner\}
.temp CACE\{temperature\}
VD vin 0 CACE\{vin\}
VG vg 0 'min(CACE\{vb\}, CACE\{vin\}) + CACE\{vdsat_h\}'
VO vout 0 CACE\{vout\}
.control
op
let ioff = -i(VD)
echo $&ioff > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
