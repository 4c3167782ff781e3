"""Authoring script of sram16x16.spice, the transistor-level schematic of the 16x16 SRAM macro (SPICE is the
design source here: 2000 devices in a regular array are clearer as generated subcircuits than as a drawing).
All devices are sg13_lv_nmos / sg13_lv_pmos at VDD = 1.2 V; nothing from the kit but the device models.

Organisation: 16 rows x 16 columns, 32 words x 8 bits: a 2:1 column multiplexer puts the two columns of each
pair (2b, 2b+1) on one sense amplifier, write driver and output latch (colio). A4 selects the column (A4 = 0:
even column), A0..A3 the row. Why A4, why transmission gates, hand estimates and measured cost/benefit:
../docs/design.md, "Organisation and pins" and "Column multiplexer".

Leaf cells (their pin order is the interface igalo/sram.py assembles the array from):
  bitcell  BL BLB WL VDD VSS                6T: PD (MN1/MN2), PG (MN3/MN4), PU (MP1/MP2); storage nodes q, qb
                                            (q is on the BL side: a stored 1 reads as BL high)
  colio    BL BLB D Q PCHB SAE WDEN VDD VSS precharge + equalize (3 PMOS, on while PCHB low), write driver (two
                                            NMOS stacks pull BL low for D=0 / BLB low for D=1 while WDEN),
                                            latch sense amplifier (isolation PMOS off while SAE, cross-coupled
                                            pair with an SAE tail), NAND set/reset latch holding Q between reads
  colmux   BL0 BLB0 BL1 BLB1 DL DLB SEL SELB PCHB VDD VSS
                                            per column precharge + equalize (3 PMOS each: every column of the
                                            row is opened by the word line, so each needs its own precharge);
                                            a transmission gate per bitline joins column 0 (SEL low) or
                                            column 1 (SEL high) to the data lines DL/DLB (the colio's BL/BLB)
  coldec   A4 SEL SELB VDD VSS              column select: two inverters (SELB = not A4, SEL = A4), static
                                            (set with the address while CLK is low, like the row address)
  rowdec   A0 A1 A2 A3 WLEN WL0..WL15 VDD VSS  two 2->4 predecoders (NAND2 + INV), per row NAND3(P0,P1,WLEN)
                                            and a word-line driver inverter
  ctrl     CLK WE PCHB WLEN SAE WDEN VDD VSS  CLK low: precharge; CLK high: precharge off, WLEN after two
                                            gates; a read fires SAE after a delay chain (DLY_N inverters);
                                            a write enables the drivers (WDEN = CLK and WE)
Sizes are the SIZES parameters (hand analysis in ../docs/design.md).
   python gen_sram16x16.py          writes sram16x16.spice beside this script
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from igalo import sram  # noqa: E402

SIZES = """* BEGIN SOLUTION
.param W_PD=0.40u L_PD=0.13u W_PG=0.20u L_PG=0.13u W_PU=0.15u L_PU=0.13u
.param W_PRE=0.50u W_EQ=0.30u W_WD=1.00u W_SAN=0.50u W_SAP=0.30u W_SAT=1.00u W_ISO=0.50u
.param W_MN=0.50u W_MP=1.00u
.param W_LN=0.30u W_LP=0.60u W_WLN=0.50u W_WLP=1.00u W_BN=1.00u W_BP=2.00u L_L=0.13u L_DLY=0.20u
* END SOLUTION"""


N, P = "sg13_lv_nmos", "sg13_lv_pmos"


def m(name, d, g, s, b, typ, w, l):
    return f"XM{name} {d} {g} {s} {b} {typ} w={{{w}}} l={{{l}}}"


def inv(name, a, y, wn="W_LN", wp="W_LP", l="L_L"):
    return [m(f"P{name}", y, a, "VDD", "VDD", P, wp, l), m(f"N{name}", y, a, "VSS", "VSS", N, wn, l)]


def nand(name, ins, y, wn="W_BN", wp="W_LP"):
    """NAND of len(ins) inputs: parallel PMOS, series NMOS (the first input nearest the output)."""
    out = [m(f"P{name}{k}", y, a, "VDD", "VDD", P, wp, "L_L") for k, a in enumerate(ins)]
    nodes = [y] + [f"{name}_s{k}" for k in range(len(ins) - 1)] + ["VSS"]
    out += [m(f"N{name}{k}", nodes[k], a, nodes[k + 1], "VSS", N, wn, "L_L") for k, a in enumerate(ins)]
    return out


def nor2(name, a, b, y):
    return [m(f"P{name}a", f"{name}_m", a, "VDD", "VDD", P, "W_BP", "L_L"),
            m(f"P{name}b", y, b, f"{name}_m", "VDD", P, "W_BP", "L_L"),
            m(f"N{name}a", y, a, "VSS", "VSS", N, "W_LN", "L_L"), m(f"N{name}b", y, b, "VSS", "VSS", N, "W_LN", "L_L")]


def sub(name, pins, devs):
    return "\n".join([f".subckt {name} {pins}"] + devs + [f".ends {name}"]) + "\n"


def bitcell():
    return sub("bitcell", "BL BLB WL VDD VSS", [
        m("PD1", "q", "qb", "VSS", "VSS", N, "W_PD", "L_PD"), m("PD2", "qb", "q", "VSS", "VSS", N, "W_PD", "L_PD"),
        m("PU1", "q", "qb", "VDD", "VDD", P, "W_PU", "L_PU"), m("PU2", "qb", "q", "VDD", "VDD", P, "W_PU", "L_PU"),
        m("PG1", "BL", "WL", "q", "VSS", N, "W_PG", "L_PG"), m("PG2", "BLB", "WL", "qb", "VSS", N, "W_PG", "L_PG")])


def colio():
    return sub("colio", "BL BLB D Q PCHB SAE ISO WDEN VDD VSS", [
        # precharge and equalize
        m("PRE1", "BL", "PCHB", "VDD", "VDD", P, "W_PRE", "L_L"), m("PRE2", "BLB", "PCHB", "VDD", "VDD", P, "W_PRE", "L_L"),
        m("EQ", "BL", "PCHB", "BLB", "VDD", P, "W_EQ", "L_L"),
        # write driver: D=0 pulls BL low, D=1 pulls BLB low
        *inv("DI", "D", "db"),
        m("WD1", "BL", "WDEN", "w1", "VSS", N, "W_WD", "L_L"), m("WD2", "w1", "db", "VSS", "VSS", N, "W_WD", "L_L"),
        m("WD3", "BLB", "WDEN", "w2", "VSS", N, "W_WD", "L_L"), m("WD4", "w2", "D", "VSS", "VSS", N, "W_WD", "L_L"),
        # latch sense amplifier, isolated from the bitlines while it fires (and during writes)
        m("ISO1", "BL", "ISO", "sa", "VDD", P, "W_ISO", "L_L"), m("ISO2", "BLB", "ISO", "sab", "VDD", P, "W_ISO", "L_L"),
        m("SAP1", "sa", "sab", "VDD", "VDD", P, "W_SAP", "L_L"), m("SAP2", "sab", "sa", "VDD", "VDD", P, "W_SAP", "L_L"),
        m("SAN1", "sa", "sab", "tail", "VSS", N, "W_SAN", "L_L"), m("SAN2", "sab", "sa", "tail", "VSS", N, "W_SAN", "L_L"),
        m("SAT", "tail", "SAE", "VSS", "VSS", N, "W_SAT", "L_L"),
        # set/reset latch: Q = NAND(sab, qn), qn = NAND(sa, Q); holds while sa = sab = 1
        *nand("LQ", ["sab", "qn"], "Q", wn="W_LP"), *nand("LN", ["sa", "Q"], "qn", wn="W_LP")])


def colmux():
    devs = []
    for k, (bl, blb) in enumerate((("BL0", "BLB0"), ("BL1", "BLB1"))):
        devs += [m(f"PRE{k}a", bl, "PCHB", "VDD", "VDD", P, "W_PRE", "L_L"),
                 m(f"PRE{k}b", blb, "PCHB", "VDD", "VDD", P, "W_PRE", "L_L"),
                 m(f"EQ{k}", bl, "PCHB", blb, "VDD", P, "W_EQ", "L_L")]
        on, off = ("SELB", "SEL") if k == 0 else ("SEL", "SELB")     # NMOS gate, PMOS gate of column k's gates
        devs += [m(f"TN{k}a", bl, on, "DL", "VSS", N, "W_MN", "L_L"), m(f"TP{k}a", bl, off, "DL", "VDD", P, "W_MP", "L_L"),
                 m(f"TN{k}b", blb, on, "DLB", "VSS", N, "W_MN", "L_L"),
                 m(f"TP{k}b", blb, off, "DLB", "VDD", P, "W_MP", "L_L")]
    return sub("colmux", "BL0 BLB0 BL1 BLB1 DL DLB SEL SELB PCHB VDD VSS", devs)


def coldec():
    return sub("coldec", "A4 SEL SELB VDD VSS", inv("S0", "A4", "SELB", wn="W_BN", wp="W_BP")
               + inv("S1", "SELB", "SEL", wn="W_BN", wp="W_BP"))


def rowdec():
    wl = " ".join(f"WL{r}" for r in range(16))
    devs = []
    for i in range(4):
        devs += inv(f"A{i}", f"A{i}", f"a{i}b")
    lit = lambda i, bit: f"A{i}" if bit else f"a{i}b"
    for k in range(4):  # predecoders: p0k from A1A0, p1k from A3A2
        devs += nand(f"PA{k}", [lit(0, k & 1), lit(1, k >> 1 & 1)], f"p0{k}b") + inv(f"PA{k}", f"p0{k}b", f"p0{k}")
        devs += nand(f"PB{k}", [lit(2, k & 1), lit(3, k >> 1 & 1)], f"p1{k}b") + inv(f"PB{k}", f"p1{k}b", f"p1{k}")
    for r in range(16):
        devs += nand(f"R{r}", ["WLEN", f"p0{r % 4}", f"p1{r // 4}"], f"wlb{r}")
        devs += inv(f"W{r}", f"wlb{r}", f"WL{r}", wn="W_WLN", wp="W_WLP")
    return sub("rowdec", f"A0 A1 A2 A3 WLEN {wl} VDD VSS", devs)


def ctrl():
    devs = inv("C1", "CLK", "clkb") + inv("C2", "clkb", "PCHB", wn="W_BN", wp="W_BP")
    devs += inv("C3", "clkb", "w1") + inv("C4", "w1", "wlenb") + inv("C6", "wlenb", "WLEN", wn="W_BN", wp="W_BP")
    # sense delay: three slow inverters from WLEN (the bitline split grows meanwhile), then SAE = dly and not WE
    chain = ["WLEN", "d1", "d2", "dlyb"]
    for k in range(3):
        devs += inv(f"D{k}", chain[k], chain[k + 1], l="L_DLY")
    devs += inv("WE", "WE", "web") + nor2("SE", "dlyb", "WE", "saen") + inv("S1", "saen", "saeb") \
        + inv("S2", "saeb", "SAE", wn="W_BN", wp="W_BP")
    devs += nor2("WR", "clkb", "web", "wdenb_n") + inv("R1", "wdenb_n", "wdenb") \
        + inv("R2", "wdenb", "WDEN", wn="W_BN", wp="W_BP")
    # ISO = SAE or WDEN: the sense amplifier sees the bitlines only while a read develops
    devs += nor2("IS", "saen", "wdenb_n", "ison") + inv("I1", "ison", "ISO", wn="W_BN", wp="W_BP")
    return sub("ctrl", "CLK WE PCHB WLEN SAE ISO WDEN VDD VSS", devs)


def main() -> None:
    out = Path(__file__).resolve().parent / "sram16x16.spice"
    out.write_text("* sram16x16: 16x16 SRAM macro, sg13_lv devices at 1.2 V (written by gen_sram16x16.py)\n"
                   + SIZES + "\n" + bitcell() + colio() + colmux() + coldec() + rowdec() + ctrl() + sram.top(16, "sram16x16"))
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
