v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ea_miller_tb-loopgain: the ideal regulator of paper Fig. 2 (pass device 394 x 10/0.45 um, rppd divider 1:5,
V_B ideal battery, 100 pF) with double injection at the pass device's gate (every loop crosses it). Ideal sources: bench only.} -260 -220 0 0 0.3 0.3 {}
C {ea_miller.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 0 0 0 {name=p1 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -80 40 0 0 {name=p2 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -80 80 0 0 {name=p3 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -80 120 0 0 {name=p6 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 80 0 0 1 {name=p4 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 80 40 0 1 {name=p5 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} -260 140 0 0 {name=BENCH only_toplevel=true
value="
.include CACE\{DUT_path\}
.lib cornerMOShv.lib mos_CACE\{corner\}
.lib cornerMOSlv.lib mos_CACE\{corner\}
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp CACE\{temperature\}
VIN vin 0 CACE\{vin\}
VREF vref 0 CACE\{vref\}
VB fbd h 'min(CACE\{vb\}, CACE\{vin\})'
XMN vin gp vout 0 sg13_hv_nmos w=3940u l=0.45u ng=394
XR1 vout fb 0 rppd w=1e-6 l=15e-6
XR2a fb r1 0 rppd w=1e-6 l=15e-6
XR2b r1 r2 0 rppd w=1e-6 l=15e-6
XR2c r2 r3 0 rppd w=1e-6 l=15e-6
XR2d r3 r4 0 rppd w=1e-6 l=15e-6
XR2e r4 0 0 rppd w=1e-6 l=15e-6
Vi fbd gp dc 0 ac 0
Ii 0 gp dc 0 ac 0
CL vout 0 100p
IL vout 0 CACE\{iload\}
.control
op
let iq = -i(VIN) - CACE\{iload\}
let vo = v(vout)
alter @Vi[acmag]=1
ac dec 40 100 1e9
alter @Vi[acmag]=0
alter @Ii[acmag]=1
ac dec 40 100 1e9
let tv = -ac1.v(fbd)/ac1.v(gp)
let ti = -ac2.i(Vi)/(ac2.i(Vi)+1)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 cross=1
meas ac phu find tph when tdb=0 cross=1
let pm = 180 + phu
echo $&ugf $&pm $&op1.iq $&op1.vo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
