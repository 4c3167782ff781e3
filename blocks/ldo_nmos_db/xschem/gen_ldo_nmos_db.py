"""Authoring script of ldo_nmos_db.sch / .sym: the whole regulator as one signed-off block (paper Fig. 3), every
device a kit device, no ideal element inside:
  XEA  ea_miller     two-stage Miller error amplifier (Lab 2), output H, fast path FF from VOUT
  XCK  clk_gen       bias, 1 MHz ring oscillator, non-overlapping phases, four clock boosters (Lab 3)
  XSC  sc_shifter    V_B source, switches S1-S4, C_R and C_S: G = H + V_B (this lab)
  XMN  ldo_pass      hv NMOS pass device, 394 x 10 um / 0.45 um (Lab 1)
  R1, R2             rppd divider, 1 : 5 units of the same size, VOUT = (1 + R1/R2) VREF = 1.2 VREF; its current
                     (~45-60 uA over the corners) is the minimum load the no-load loop needs (spec row iload_min),
                     so no separate bleeder is drawn
The 100 pF on-chip output capacitance of the loop row belongs in this block (spec row area); it is not drawn yet
and sits in the benches as an ideal capacitor until it is (spec/unmet.yaml, output_cap.min).
P1P (the boosted complement of phase 1) has no switch to drive in this design; its booster runs unloaded, and
the booster's own CL keeps that phase below the hv rating (3.17 V at 1.65 V, not 3.30 V: blocks/clk_booster).
   python gen_ldo_nmos_db.py
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from igalo import xsch  # noqa: E402
from igalo.xsch import Dev, register_symbol, schematic, symbol  # noqa: E402

RP = "sg13g2_pr/rppd.sym"
EA, CK, SC, MN = "ea_miller.sym", "clk_gen.sym", "sc_shifter.sym", "ldo_pass.sym"
register_symbol(EA, [("VREF", "in"), ("FB", "in"), ("VIN", "inout"), ("FF", "in")], [("H", "out"), ("VSS", "inout")])
register_symbol(CK, [("VREF", "in"), ("VIN", "inout"), ("VSS", "inout")],
                [("P1N", "out"), ("P2N", "out"), ("P1P", "out"), ("P2P", "out")])
register_symbol(SC, [("VIN", "inout"), ("H", "in"), ("P1N", "in"), ("P2N", "in"),
                     ("P2P", "in")], [("G", "out"), ("VB", "out"), ("VSS", "inout")])
xsch.PINS[MN] = {"VIN": (-80, -30), "VG": (-80, 0), "VOUT": (80, -30), "VSS": (80, 30)}
DIV = {"w": "W_DIV", "l": "L_DIV", "body": "VSS"}

DEVICES = [
    Dev("XEA", EA, {"VREF": "VREF", "FB": "FB", "VIN": "VIN", "FF": "VOUT", "H": "H", "VSS": "VSS"}),
    Dev("XCK", CK, {"VREF": "VREF", "VIN": "VIN", "VSS": "VSS", "P1N": "P1N", "P2N": "P2N", "P1P": "P1P",
                    "P2P": "P2P"}),
    Dev("XSC", SC, {"VIN": "VIN", "H": "H", "P1N": "P1N", "P2N": "P2N",
                    "P2P": "P2P", "G": "G", "VB": "VB", "VSS": "VSS"}),
    Dev("XMN", MN, {"VIN": "VIN", "VG": "G", "VOUT": "VOUT", "VSS": "VSS"}),
    Dev("R1", RP, {"P": "VOUT", "M": "FB"}, DIV),
] + [Dev(f"R2{k}", RP, {"P": "FB" if k == 0 else f"d{k}", "M": "VSS" if k == 4 else f"d{k + 1}"}, DIV)
     for k in range(5)]
PINS = [("VIN", "inout"), ("VREF", "in"), ("VOUT", "inout"), ("VSS", "inout")]
SIZES = """* BEGIN SOLUTION
.param W_DIV=1u L_DIV=15u
* END SOLUTION"""

if __name__ == "__main__":
    here = Path(__file__).resolve().parent
    (here / "ldo_nmos_db.sch").write_text(schematic(
        DEVICES, PINS, "ldo_nmos_db: NMOS LDO with SC dynamic gate bias (paper Fig. 3), see gen_ldo_nmos_db.py",
        code=SIZES))
    (here / "ldo_nmos_db.sym").write_text(symbol([("VIN", "inout"), ("VREF", "in")],
                                                 [("VOUT", "inout"), ("VSS", "inout")]))
