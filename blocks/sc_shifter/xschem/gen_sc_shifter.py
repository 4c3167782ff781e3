"""Authoring script of sc_shifter.sch / .sym (the schematic is the design source). The switched-capacitor level
shifter of the paper's Fig. 3 with its own V_B source, all hv devices:
  V_B source  an rhigh divider from VIN, V_B = k VIN with k = RTB/(RTA + RTB) = 0.96 (CVB holds it while S1
              charges C_R). Eq. (4) asks V_B = min(V_OUT + V_THN - V_DSsat, VIN); over the corners the first
              term is >= 1.58 V (Lab 1), so below VIN = 1.58 V eq. (4) is VIN itself and k VIN stays within
              4 % of it (the amplifier's H absorbs the difference), while at VIN = 1.65 V k VIN = 1.584 V is
              the Lab 1 target, which keeps H >= V_DSsat at no load at the fast/hot corner. A replica of the
              pass device (VOUT + V_GS) cannot do this here: it would need its drain above VIN.
  phase 1     S1 (NMOS, gate P1N) and S2 (NMOS, gate P1N) charge the flying capacitor C_R to V_B
  phase 2     S3 (transmission gate: NMOS gate P2N, PMOS gate P2P with its n-well on G, the highest node) and
              S4 (NMOS, gate P2N, onto H) put C_R across C_S, which is charged to V_B in t_s = 4 T_S C_S / C_R
  Why S3 is a transmission gate: its NMOS half would need a gate at V_G + V_TH(body) ~ 2.9-3.1 V, above the
              boosted level at VIN 1.35 V (2.62 V), so in steady state only the PMOS half conducts (V_SG = V_G
              >= 1.8 V); the NMOS half conducts at start-up while G is still low, where the PMOS is weak. The well
              on G keeps every junction of S3 reverse biased (cr_top <= V_G in both phases).
Sizes are the parameters of the SIZES block (hidden in the student template).   python gen_sc_shifter.py
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from igalo.xsch import Dev, schematic, symbol  # noqa: E402

N, P = "sg13g2_pr/sg13_hv_nmos.sym", "sg13g2_pr/sg13_hv_pmos.sym"
RH, C = "sg13g2_pr/rhigh.sym", "sg13g2_pr/cap_cmim.sym"
V, G = "VIN", "VSS"
SW = {"w": "W_SW", "l": "L_SW"}

DEVICES = [
    # V_B source
    Dev("RTA", RH, {"P": V, "M": "VB"}, {"w": "0.5e-6", "l": "L_TA", "body": G}),
    Dev("RTB", RH, {"P": "VB", "M": G}, {"w": "0.5e-6", "l": "L_TB", "body": G}),
    Dev("CVB", C, {"c0": "VB", "c1": G}, {"w": "W_CVB", "l": "W_CVB"}),
    # switches and capacitors (paper Fig. 3)
    Dev("S1", N, {"D": "VB", "G": "P1N", "S": "crt", "B": G}, SW),
    Dev("S2", N, {"D": "crb", "G": "P1N", "S": G, "B": G}, SW),
    Dev("S3N", N, {"D": "G", "G": "P2N", "S": "crt", "B": G}, SW),
    Dev("S3P", P, {"D": "crt", "G": "P2P", "S": "G", "B": "G"}, {"w": "W_SWP", "l": "L_SW"}),
    Dev("S4", N, {"D": "crb", "G": "P2N", "S": "H", "B": G}, SW),
    Dev("CR", C, {"c0": "crt", "c1": "crb"}, {"w": "W_CR", "l": "W_CR"}),
    # C_S as M_CS equal units: one MIM plate may hold at most 5625 um^2 (kit DRC rule MIM.g, Lab 5 layout)
    Dev("CS", C, {"c0": "G", "c1": "H"}, {"w": "W_CS", "l": "W_CS", "m": "M_CS"}),
]
PINS = [("VIN", "inout"), ("P1N", "in"), ("P2N", "in"), ("P2P", "in"),
        ("H", "in"), ("G", "out"), ("VB", "out"), ("VSS", "inout")]
SIZES = """* BEGIN SOLUTION
.param L_TA=10u L_TB=240u W_CVB=30u
.param W_SW=1u W_SWP=2u L_SW=0.45u
.param W_CR=35.5u W_CS=62.7u M_CS=4
* END SOLUTION"""

if __name__ == "__main__":
    here = Path(__file__).resolve().parent
    (here / "sc_shifter.sch").write_text(schematic(
        DEVICES, PINS, "sc_shifter: SC level shifter with V_B source (paper Fig. 3), hv devices (see gen_sc_shifter.py)",
        code=SIZES))
    (here / "sc_shifter.sym").write_text(symbol(
        [("VIN", "inout"), ("H", "in"), ("P1N", "in"), ("P2N", "in"),
         ("P2P", "in")], [("G", "out"), ("VB", "out"), ("VSS", "inout")]))
