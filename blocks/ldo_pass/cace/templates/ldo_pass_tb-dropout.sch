v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_pass_tb-dropout: drain swept with VOUT held and the gate at its highest level 2*VIN - V_DSsat(H);
dropout = V_DS at which M_N carries the maximum load. Ideal sources: bench only.} -260 -200 0 0 0.3 0.3 {}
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
VD vin 0 CACE\{vout\}
VG vg 0 CACE[2*CACE\{vin\} - CACE\{vdsat_h\}]
VO vout 0 CACE\{vout\}
.control
dc VD CACE\{vout\} CACE[CACE\{vout\} + 1.0] 0.5m
let id = -i(VD)
let idmax = id[length(id)-1]
* a device that cannot carry the load within the 1 V sweep reports the sweep span: dropout > 1 V
let vdo = 1.0
if idmax > CACE\{iload\}
  meas dc vdx when id=CACE\{iload\} cross=1
  let vdo = vdx - CACE\{vout\}
end
echo $&vdo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
