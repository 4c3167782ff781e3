"""Authoring script of clk_gen.sch / .sym (the schematic is the design source). The regulator's clocking, all hv
devices from VIN, no ideal clock:
  bias      I_B = (VREF - V_GS(MB)) / R_B (rhigh), mirrored as PB/NB to every starved inverter
  osc       five current-starved inverters in a ring, each node loaded with a cap_cmim: the master clock CK,
            T = 2 * 5 * t_d with t_d ~ C * VIN/2 / I_starve; two plain inverters square it up
  phases    paper Fig. 4: phi1 = NOR(CK', phi2 delayed), phi2 = NOR(CK, phi1 delayed); the delays are two
            starved inverters with cap loads, and set the non-overlap; phi1n, phi2n and their complements
            phi1p, phi2p are buffered
  boosters  four clk_booster cells lift phi1n, phi2n, phi1p, phi2p to (1 + C2/(C2 + Cpar)) VIN: P1N P2N P1P P2P
   python gen_clk_gen.py
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from igalo.xsch import Dev, inverter, nor2, register_symbol, schematic, symbol  # noqa: E402

N, P = "sg13g2_pr/sg13_hv_nmos.sym", "sg13g2_pr/sg13_hv_pmos.sym"
RH, C = "sg13g2_pr/rhigh.sym", "sg13g2_pr/cap_cmim.sym"
BST = "clk_booster.sym"
register_symbol(BST, [("PHI", "in"), ("VIN", "inout")], [("OUT", "out"), ("VSS", "inout")])
V, G = "VIN", "VSS"
LG = dict(wn="W_LN", ln="L_L", wp="W_LP", lp="L_L")
OSC = ("pb", "nb", "W_SO", "L_S", "W_SOP", "L_S")      # oscillator starving
DLY = ("pb", "nb", "W_SD", "L_S", "W_SDP", "L_S")      # non-overlap delay starving

dev = [
    Dev("MB", N, {"D": "pb", "G": "VREF", "S": "sb", "B": G}, {"w": "W_B", "l": "L_B"}),
    Dev("RB", RH, {"P": "sb", "M": G}, {"w": "0.5e-6", "l": "L_RB", "body": G}),
    Dev("MP0", P, {"D": "pb", "G": "pb", "S": V, "B": V}, {"w": "W_M", "l": "L_S"}),
    Dev("MP1", P, {"D": "nb", "G": "pb", "S": V, "B": V}, {"w": "W_M", "l": "L_S"}),
    Dev("MN0", N, {"D": "nb", "G": "nb", "S": G, "B": G}, {"w": "W_M", "l": "L_S"}),
    # bias lines decoupled: the ring's edges kick PB/NB through the starving devices' overlap capacitance
    Dev("CPB", C, {"c0": "pb", "c1": V}, {"w": "W_CB", "l": "W_CB"}),
    Dev("CNB", C, {"c0": "nb", "c1": G}, {"w": "W_CB", "l": "W_CB"}),
]
ring = [f"r{k}" for k in range(5)]
for k in range(5):
    dev += inverter(f"O{k}", ring[k], ring[(k + 1) % 5], V, G, **LG, starve=OSC)
    dev.append(Dev(f"CO{k}", C, {"c0": ring[(k + 1) % 5], "c1": G}, {"w": "W_CO", "l": "W_CO"}))
dev += inverter("OB1", "r0", "ckb0", V, G, **LG) + inverter("OB2", "ckb0", "ck", V, G, **LG)
dev += inverter("CKI", "ck", "ckn", V, G, **LG)
dev += nor2("N1", "ckn", "q2d", "q1", V, G, **LG) + nor2("N2", "ck", "q1d", "q2", V, G, **LG)
for a, b in (("q1", "q1d"), ("q2", "q2d")):
    dev += inverter(f"{a}A", a, f"{a}x", V, G, **LG, starve=DLY)
    dev.append(Dev(f"C{a}A", C, {"c0": f"{a}x", "c1": G}, {"w": "W_CD", "l": "W_CD"}))
    dev += inverter(f"{a}B", f"{a}x", b, V, G, **LG, starve=DLY)
    dev.append(Dev(f"C{a}B", C, {"c0": b, "c1": G}, {"w": "W_CD", "l": "W_CD"}))
for q, k in (("q1", "1"), ("q2", "2")):
    dev += inverter(f"B{k}a", q, f"ph{k}x", V, G, **LG) + inverter(f"B{k}b", f"ph{k}x", f"ph{k}n", V, G, **LG)
    dev += inverter(f"B{k}c", f"ph{k}n", f"ph{k}p", V, G, **LG)
dev += [Dev("XB1", BST, {"PHI": "ph1n", "VIN": V, "OUT": "P1N", "VSS": G}),
        Dev("XB2", BST, {"PHI": "ph2n", "VIN": V, "OUT": "P2N", "VSS": G}),
        Dev("XB3", BST, {"PHI": "ph1p", "VIN": V, "OUT": "P1P", "VSS": G}),
        Dev("XB4", BST, {"PHI": "ph2p", "VIN": V, "OUT": "P2P", "VSS": G})]
DEVICES = dev
PINS = [("VIN", "inout"), ("VREF", "in"), ("P1N", "out"), ("P2N", "out"), ("P1P", "out"), ("P2P", "out"),
        ("VSS", "inout")]
SIZES = """* BEGIN SOLUTION
.param W_B=2u L_B=2u L_RB=70u W_M=2u L_S=2u W_CB=10u
.param W_LN=0.5u W_LP=1u L_L=0.45u
.param W_SO=0.6u W_SOP=0.6u W_CO=5u
.param W_SD=1u W_SDP=1u W_CD=6u
* END SOLUTION"""

if __name__ == "__main__":
    here = Path(__file__).resolve().parent
    (here / "clk_gen.sch").write_text(schematic(
        DEVICES, PINS, "clk_gen: bias, ring oscillator, non-overlapping phases (paper Fig. 4), four boosters",
        code=SIZES, cols=10))
    (here / "clk_gen.sym").write_text(symbol([("VREF", "in"), ("VIN", "inout"), ("VSS", "inout")],
                                             [("P1N", "out"), ("P2N", "out"), ("P1P", "out"), ("P2P", "out")]))
