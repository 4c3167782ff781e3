"""Authoring script of ea_miller.sch / ea_miller.sym (the schematic it writes is the design source: open it in
xschem). Two-stage Miller error amplifier on hv devices, supplied from VIN:
  bias   I_B = (VREF - V_GS(MB)) / R_B, mirrored by MP0/MP1 and MN0 (no ideal source inside the block)
  stage1 NMOS pair M1 (gate FB, diode side) / M2 (gate VREF), PMOS mirror M3/M4, tail MT
  stage2 PMOS common source M6 (output H), NMOS sink M7
  comp   Miller CC (cap_cmim) from H through the nulling resistor RZ (rppd) to the first-stage output O1
  fast   CF (cap_cmim) from FF (the regulator output VOUT) to O1: a step down of VOUT pulls O1 down at once, M6
         lifts H by ~(CF/CC) times the step. Reason (Lab 4, spec row load_step): the pass device's V_GS must
         rise by 0.14-0.23 V within the first ~30 ns of a 2 -> 20 mA edge (it is log-like in I at 2 mA), faster
         than the 1-3 MHz Miller loop; the no-load loop stays as stable (the output pole is unchanged).
Polarity: FB above VREF pulls H down, so G = H + V_B and VOUT fall: negative feedback.
Sizes are the parameters of the SIZES block (hidden in the student template).   python gen_ea_miller.py
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from igalo.xsch import Dev, schematic, symbol  # noqa: E402

N, P = "sg13g2_pr/sg13_hv_nmos.sym", "sg13g2_pr/sg13_hv_pmos.sym"
RH, RP, C = "sg13g2_pr/rhigh.sym", "sg13g2_pr/rppd.sym", "sg13g2_pr/cap_cmim.sym"

DEVICES = [
    Dev("MB", N, {"D": "pb", "G": "VREF", "S": "sb", "B": "VSS"}, {"w": "W_B", "l": "L_B"}),
    Dev("RB", RH, {"P": "sb", "M": "VSS"}, {"w": "0.5e-6", "l": "L_RB", "body": "VSS"}),
    Dev("MP0", P, {"D": "pb", "G": "pb", "S": "VIN", "B": "VIN"}, {"w": "W_MP", "l": "L_MP"}),
    Dev("MP1", P, {"D": "nb", "G": "pb", "S": "VIN", "B": "VIN"}, {"w": "W_MP", "l": "L_MP"}),
    Dev("MN0", N, {"D": "nb", "G": "nb", "S": "VSS", "B": "VSS"}, {"w": "W_MN", "l": "L_MN"}),
    Dev("MT", N, {"D": "tail", "G": "nb", "S": "VSS", "B": "VSS"}, {"w": "W_MN", "l": "L_MN", "m": "M_TAIL"}),
    Dev("M1", N, {"D": "d1", "G": "FB", "S": "tail", "B": "VSS"}, {"w": "W_IN", "l": "L_IN"}),
    Dev("M2", N, {"D": "o1", "G": "VREF", "S": "tail", "B": "VSS"}, {"w": "W_IN", "l": "L_IN"}),
    Dev("M3", P, {"D": "d1", "G": "d1", "S": "VIN", "B": "VIN"}, {"w": "W_LD", "l": "L_LD"}),
    Dev("M4", P, {"D": "o1", "G": "d1", "S": "VIN", "B": "VIN"}, {"w": "W_LD", "l": "L_LD"}),
    Dev("M6", P, {"D": "H", "G": "o1", "S": "VIN", "B": "VIN"}, {"w": "W_2", "l": "L_2"}),
    Dev("M7", N, {"D": "H", "G": "nb", "S": "VSS", "B": "VSS"}, {"w": "W_MN", "l": "L_MN", "m": "M_SINK"}),
    Dev("RZ", RP, {"P": "H", "M": "hz"}, {"w": "1e-6", "l": "L_RZ", "body": "VSS"}),
    Dev("CC", C, {"c0": "hz", "c1": "o1"}, {"w": "W_CC", "l": "W_CC"}),
    Dev("CF", C, {"c0": "FF", "c1": "o1"}, {"w": "W_CF", "l": "W_CF"}),
]
PINS = [("VIN", "inout"), ("VREF", "in"), ("FB", "in"), ("FF", "in"), ("H", "out"), ("VSS", "inout")]
SIZES = """* BEGIN SOLUTION
.param W_B=2u L_B=2u L_RB=30u
.param W_MP=4u L_MP=2u W_MN=4u L_MN=2u M_TAIL=2 M_SINK=24
.param W_IN=10u L_IN=2u W_LD=4u L_LD=2u
.param W_2=80u L_2=0.5u
.param W_CC=20u L_RZ=30u W_CF=44.7u
* END SOLUTION"""

if __name__ == "__main__":
    here = Path(__file__).resolve().parent
    (here / "ea_miller.sch").write_text(schematic(
        DEVICES, PINS, "ea_miller: two-stage Miller error amplifier, hv devices from VIN (see gen_ea_miller.py)",
        code=SIZES))
    (here / "ea_miller.sym").write_text(symbol([("VREF", "in"), ("FB", "in"), ("VIN", "inout"), ("FF", "in")],
                                               [("H", "out"), ("VSS", "inout")]))
