"""Authoring script of clk_booster.sch / .sym (the schematic is the design source). Clock booster after the
paper's Figs. 5-6, all hv devices from VIN:
  digital   phiA (net phi_dis) = PHI buffered; phiB (phi_pre) = PHI and not d1, a pulse of delta-tau;
            phiC (phi_lift) = PHI and d2, rising after phiB has fallen; d1, d2 = PHI delayed
            (net names differ in more than case: SPICE folds case, so phiB and phib would be one node)
  C1, D0    n1 is precharged to VIN - V_TH through D0 (MD0, a diode-connected hv NMOS) and to the full VIN by
            MPRE, an hv NMOS whose gate is the booster's own output: when OUT is boosted, MPRE tops n1 up with
            no diode drop. Reasons: with D0 alone n1 sits a threshold low, M0's gate reaches only 2 VIN - V_TH
            and, with its body effect, M0 no longer passes VIN to OUT at VIN = 1.35 V; and the kit's p+/n-well
            diode (dpantenna, the paper's D0) stopped the transient ("timestep too small" in its area
            diode at ff/-40 C once n1 rose above VIN), where the MOS diode does the same job.
  M0        gate n1 (2 VIN while phiB is high), between OUT and phiA: precharges C2 to VIN, then isolates OUT
            (V_GS = 0) while phiC lifts it, and discharges OUT into phiA = 0 at the end of the phase
  C2        OUT to phiC: OUT high = (1 + C2/(C2 + Cpar)) VIN, eq. (13)
  CL        OUT to VSS, 18 fF: a floor under Cpar, so that the lift stays below 2 VIN whatever the output drives.
            Reason (Lab 4, ff/-40 C/1.65 V): the regulator leaves P1P unused and loads the other phases with two
            switch gates; with Cpar of its own junctions alone (~2 fF) the lift was 0.99-1.0 VIN and P1P peaked
            at 3.3005 V, over the 3.3 V hv rating. With CL: C2/(C2 + CL + Cpar) = 216/(216 + 18 + 0..19 fF)
            = 0.92-0.85, so the unused phase settles near 1.92 VIN = 3.17 V and a phase with the Lab 1 switch
            load near 1.85 VIN (>= 1.8 VIN, inputs.yaml)
   python gen_clk_booster.py
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from igalo.xsch import Dev, inverter, nor2, schematic, symbol  # noqa: E402

N, C = "sg13g2_pr/sg13_hv_nmos.sym", "sg13g2_pr/cap_cmim.sym"
V, G = "VIN", "VSS"
LG = dict(wn="W_LN", ln="L_L", wp="W_LP", lp="L_L")       # logic gates
DEVICES = (
    inverter("I0", "PHI", "phi_n", V, G, **LG)
    + inverter("IA1", "phi_n", "pa1", V, G, **LG) + inverter("IA2", "pa1", "phi_dis_b", V, G, **LG)
    + inverter("IA3", "phi_dis_b", "phi_dis", V, G, wn="W_AN", ln="L_L", wp="W_AP", lp="L_L")
    + inverter("ID1", "PHI", "x1", V, G, **LG)
    + [Dev("CD1", C, {"c0": "x1", "c1": G}, {"w": "W_CD", "l": "W_CD"})]
    + inverter("ID2", "x1", "d1", V, G, **LG)
    + [Dev("CD2", C, {"c0": "d1", "c1": G}, {"w": "W_CD", "l": "W_CD"})]
    + inverter("ID3", "d1", "x2", V, G, **LG) + inverter("ID4", "x2", "d2", V, G, **LG)
    + inverter("ID5", "d2", "d2b", V, G, **LG)
    + nor2("NB", "phi_n", "d1", "pre_n", V, G, **LG)
    + inverter("IB1", "pre_n", "pre_b1", V, G, **LG)
    + inverter("IB2", "pre_b1", "phi_pre", V, G, wn="W_AN", ln="L_L", wp="W_AP", lp="L_L")
    + nor2("NC", "phi_n", "d2b", "lift_n", V, G, **LG)
    + inverter("IC1", "lift_n", "lift_b1", V, G, **LG)
    + inverter("IC2", "lift_b1", "phi_lift", V, G, wn="W_AN", ln="L_L", wp="W_AP", lp="L_L")
    + [Dev("C1", C, {"c0": "n1", "c1": "phi_pre"}, {"w": "W_C1", "l": "W_C1"}),
       Dev("MD0", N, {"D": V, "G": V, "S": "n1", "B": G}, {"w": "W_PRE", "l": "L_SW"}),
       Dev("MPRE", N, {"D": V, "G": "OUT", "S": "n1", "B": G}, {"w": "W_PRE", "l": "L_SW"}),
       Dev("M0", N, {"D": "OUT", "G": "n1", "S": "phi_dis", "B": G}, {"w": "W_M0", "l": "L_SW"}),
       Dev("C2", C, {"c0": "OUT", "c1": "phi_lift"}, {"w": "W_C2", "l": "W_C2"}),
       Dev("CL", C, {"c0": "OUT", "c1": G}, {"w": "W_CL", "l": "W_CL"})]
)
PINS = [("VIN", "inout"), ("PHI", "in"), ("OUT", "out"), ("VSS", "inout")]
SIZES = """* BEGIN SOLUTION
.param W_LN=0.5u W_LP=1u L_L=0.45u W_AN=2u W_AP=4u
.param W_CD=10u W_C1=8u W_C2=12u W_CL=3.5u
.param W_PRE=1u W_M0=4u L_SW=0.45u
* END SOLUTION"""

if __name__ == "__main__":
    here = Path(__file__).resolve().parent
    (here / "clk_booster.sch").write_text(schematic(
        DEVICES, PINS, "clk_booster: clock booster (paper Figs. 5-6), see gen_clk_booster.py", code=SIZES, cols=8))
    (here / "clk_booster.sym").write_text(symbol([("PHI", "in"), ("VIN", "inout")], [("OUT", "out"), ("VSS", "inout")]))
