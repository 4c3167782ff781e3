"""Authoring script of ea_miller.sch / ea_miller.sym (the schematic it writes is the design source: open it in
xschem). Two-stage Miller error amplifier on hv devices, supplied from VIN, whose output H is referred to ground:
  bias   I_B = (VREF - V_GS(MB)) / R_B, mirrored by MP0/MP1 and MN0 (no ideal source inside the block);
         MNC/MPC0 make the cascode gate PC = VIN - V_SG(MPC0), MPC0 a quarter as wide (V_SG + ~V_ov)
  stage1 folded cascode: NMOS pair M1 (gate FB) / M2 (gate VREF), tail MT (2 I_B); PMOS sources MPA/MPB
         (2 I_B each) and cascodes MCA/MCB fold the signal down into the NMOS mirror MNA (diode) / MNB (output O1)
  stage2 NMOS common source M7 (gate O1, output H), PMOS current source M6 (gate PB, M_SRC I_B)
  comp   Miller CC (cap_cmim) from H through the nulling resistor RZ (rppd) to O1
  fast   CF (cap_cmim) from FF (the regulator output VOUT) to O1: a step down of VOUT pulls O1 down at once, M7
         lets go of H and M6 lifts it. Reason (Lab 4, spec row load_step): the pass device's V_GS must rise by
         0.14-0.23 V within the first ~30 ns of a 2 -> 20 mA edge, faster than the Miller loop.
Why this topology (Lab 4, spec row psrr): G = H + V_CS, and the NMOS follower copies G to VOUT, so whatever VIN
  puts on H reaches VOUT, divided only by the loop gain. With the earlier PMOS common-source output (gate on a
  PMOS-mirror node that tracks VIN) H followed VIN above the dominant pole: the quasi-static regulator gave
  39 dB at 10 kHz and 3 dB at 1 MHz, and 57 / 33 dB with the amplifier on an ideal supply. Here O1 and H hang
  from NMOS devices to ground and see VIN only through current sources (MPA/MPB/MCB, M6: gates tied to VIN by
  the diodes MP0/MPC0), so H is referred to ground: 56 / 33 dB at tt with the real supply.
  The price is a class-A pull-up of H (M6 alone lifts the gate in a load step): M_SRC sets the undershoot.
Polarity: FB above VREF takes current from MNA's side and gives it to O1's side, O1 rises, M7 pulls H down, so
G = H + V_B and VOUT fall: negative feedback.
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
    # PB holds the sources of 35 unit PMOS (M6 alone 30): decoupled to VIN, so that the clock's kicks on H
    # (through M6's C_gd) do not move it, and M6's current stays put when VIN moves (PSRR)
    Dev("CPB", C, {"c0": "pb", "c1": "VIN"}, {"w": "W_CPB", "l": "W_CPB"}),
    Dev("MNC", N, {"D": "pc", "G": "nb", "S": "VSS", "B": "VSS"}, {"w": "W_MN", "l": "L_MN"}),
    Dev("MPC0", P, {"D": "pc", "G": "pc", "S": "VIN", "B": "VIN"}, {"w": "W_PC", "l": "L_MP"}),
    Dev("MT", N, {"D": "tail", "G": "nb", "S": "VSS", "B": "VSS"}, {"w": "W_MN", "l": "L_MN", "m": "M_TAIL"}),
    Dev("M1", N, {"D": "fla", "G": "FB", "S": "tail", "B": "VSS"}, {"w": "W_IN", "l": "L_IN"}),
    Dev("M2", N, {"D": "flb", "G": "VREF", "S": "tail", "B": "VSS"}, {"w": "W_IN", "l": "L_IN"}),
    Dev("MPA", P, {"D": "fla", "G": "pb", "S": "VIN", "B": "VIN"}, {"w": "W_MP", "l": "L_MP", "m": "M_FOLD"}),
    Dev("MPB", P, {"D": "flb", "G": "pb", "S": "VIN", "B": "VIN"}, {"w": "W_MP", "l": "L_MP", "m": "M_FOLD"}),
    Dev("MCA", P, {"D": "da", "G": "pc", "S": "fla", "B": "VIN"}, {"w": "W_CAS", "l": "L_CAS", "m": "M_FOLD"}),
    Dev("MCB", P, {"D": "o1", "G": "pc", "S": "flb", "B": "VIN"}, {"w": "W_CAS", "l": "L_CAS", "m": "M_FOLD"}),
    Dev("MNA", N, {"D": "da", "G": "da", "S": "VSS", "B": "VSS"}, {"w": "W_M2", "l": "L_M2"}),
    Dev("MNB", N, {"D": "o1", "G": "da", "S": "VSS", "B": "VSS"}, {"w": "W_M2", "l": "L_M2"}),
    Dev("M6", P, {"D": "H", "G": "pb", "S": "VIN", "B": "VIN"}, {"w": "W_MP", "l": "L_MP", "m": "M_SRC"}),
    Dev("M7", N, {"D": "H", "G": "o1", "S": "VSS", "B": "VSS"}, {"w": "W_M2", "l": "L_M2", "m": "M_SINK"}),
    Dev("RZ", RP, {"P": "H", "M": "hz"}, {"w": "1e-6", "l": "L_RZ", "body": "VSS"}),
    Dev("CC", C, {"c0": "hz", "c1": "o1"}, {"w": "W_CC", "l": "W_CC"}),
    Dev("CF", C, {"c0": "FF", "c1": "o1"}, {"w": "W_CF", "l": "W_CF"}),
]
PINS = [("VIN", "inout"), ("VREF", "in"), ("FB", "in"), ("FF", "in"), ("H", "out"), ("VSS", "inout")]
SIZES = """* BEGIN SOLUTION
.param W_B=2u L_B=2u L_RB=30u
.param W_MP=4u L_MP=2u W_MN=4u L_MN=2u M_TAIL=2 M_FOLD=2 W_PC=1u
.param W_IN=10u L_IN=2u W_CAS=4u L_CAS=1u W_M2=4u L_M2=1u
.param M_SRC=30 M_SINK=30
.param W_CC=20u L_RZ=30u W_CF=44.7u W_CPB=20u
* END SOLUTION"""

if __name__ == "__main__":
    here = Path(__file__).resolve().parent
    (here / "ea_miller.sch").write_text(schematic(
        DEVICES, PINS, "ea_miller: two-stage Miller error amplifier, hv devices from VIN (see gen_ea_miller.py)",
        code=SIZES))
    (here / "ea_miller.sym").write_text(symbol([("VREF", "in"), ("FB", "in"), ("VIN", "inout"), ("FF", "in")],
                                               [("H", "out"), ("VSS", "inout")]))
