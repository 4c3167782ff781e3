"""RC extraction of a block's layout with Magic, and its post-layout netlist in the schematic's form (for the
benches of igalo/reg_benches.py). Output in build/pex/<block>/ (never committed).

  python -m igalo.pex extract [BLOCK]     GDS (igalo.layout) -> Magic RC extraction -> <block>_pex.spice
  python -m igalo.pex lvs [BLOCK]         the extracted netlist (devices and nets, no parasitics) against the
                                          schematic with netgen: the extraction saw the circuit KLayout's LVS saw

Why Magic and not klayout-pex (labs/05_layout/README.md, section Extraction, has the numbers): kpex's 2.5D engine
took 45 s on ea_miller alone and had not finished the pass device (394 fingers) after 20 min on one core; Magic
extracts the whole regulator, R and C, in about a minute, and keeps the block hierarchy, which the quasi-static
benches need (they replace the clock generator and cut the pass device's gate, by instance).

Steps:
  1. a copy of the GDS in which every cell that is not a block (device wrappers, kit PCells, the pass device's
     half arrays) is flattened into its block: each block is then one Magic cell, and extresist sees the wiring of
     the device terminals with the block's own
  2. Magic: extract all (coupling and area/fringe capacitance, cthresh 0), extresist (resistor networks on every
     net whose wire resistance is not negligible, tolerance 10), ext2spice with the resistors
  2b. the capacitance of a C-only extraction put into the RC netlist (igalo/pexcouple.py): Magic's extresist moves a
     coupling capacitor that touches a net it turns into a network onto that net's capacitance to ground, and
     either drops the card (clk_gen lost 391 of its 421 fF of net-to-net coupling, the top level a clock phase's
     21 fF to FB) or keeps it as well (counted twice: P2N in sc_shifter 127 fF in all against 64.5 fF); a second
     extraction without resistance (~20 s) gives each networked net its ground capacitance and the lost
     couplings back, so the netlist carries Magic's capacitance rules as they are, with extresist's resistors
  3. the netlist in the schematic's form: every block's ports in the schematic's pin order (extra ports Magic needs
     for coupling to internal nets follow), the top cell's nets named as in the schematic (G, H, VB, P1N, ... at
     the pins of the instances), so that a bench written for the schematic runs on it unchanged
The devices keep the layout's form: one transistor per finger with its drawn junction areas (as/ad/ps/pd), one
capacitor per MIM plate.

Runs: every step runs in a folder of its own (igalo/runs.py: Magic's cwd and HOME, netgen's, the flattening's),
holding a simulator slot. The products later steps read (build/pex/<block>/: <block>_pex.spice, <block>_blocks.gds,
pex.json) are published from the run folder by renaming each file into place under the block's lock
(layout.publish): never removed, never seen half written. The run folder stays (`extract` returns it as run_dir:
Magic's .ext files are there).
"""
from __future__ import annotations

import json
import re
import time
from pathlib import Path

from . import env, layout, pexcouple, runs
from .pexcouple import cards as _cards, value as _value

MAGICRC = env.KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
NETGEN_SETUP = env.KIT / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"
TOLERANCE = 10          # extresist: nets whose resistance matters at this ratio of driver to wire resistance

_FLATTEN = """
import sys
import klayout.db as pya
src, dst, keep = sys.argv[1], sys.argv[2], set(sys.argv[3].split(","))
ly = pya.Layout()
ly.read(src)
for c in list(ly.each_cell()):
    if c.name in keep:
        for inst in list(c.each_inst()):
            if ly.cell(inst.cell_index).name not in keep:
                inst.flatten()
for ci in [c.cell_index() for c in ly.each_cell() if c.name not in keep]:
    ly.delete_cell(ci)
ly.write(dst)
"""


def pex_dir(block: str) -> Path:
    """The product folder of a block's extraction (read by igalo/postlayout.py); written only by `extract`'s
    publication."""
    return env.BUILD / "pex" / block


def prepare(gds: Path, out: Path, keep: list) -> Path:
    """The GDS with every non-block cell flattened into its block (step 1), written in out's folder (the caller's
    run folder, where the flattening runs)."""
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    script = out.parent / "flatten.py"
    script.write_text(_FLATTEN)
    p = runs.tool([layout._python(), str(script), str(Path(gds).resolve()), str(out), ",".join(keep)], out.parent,
                  hung_after=runs.HUNG_SHORT, what="flattening the device cells (klayout.db)")
    if p.returncode != 0 or not out.exists():
        raise layout.LayoutError(f"flattening the device cells failed: {p.stderr[-800:]}")
    return out


def magic(gds: Path, top: str, run_dir: Path, spice: str, rc: bool | str = True,
          hung_after: float = runs.HUNG_LONG) -> Path:
    """Magic extraction of the top cell of gds into run_dir/spice; rc=False: devices and nets only (for LVS);
    rc="c": capacitance with every coupling capacitor, no resistance (igalo/pexcouple.py, step 2b). run_dir: a
    folder of this run alone (a subfolder of a runs.new_dir folder): Magic's cwd and HOME."""
    run_dir = Path(run_dir).resolve()
    gds = Path(gds).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for f in run_dir.glob("*.ext"):
        f.unlink()
    lines = [f"gds read {gds}", f"load {top}", "select top cell"]
    if rc == "c":
        lines += ["extract all", "ext2spice lvs", "ext2spice cthresh 0", "ext2spice rthresh 0"]
    elif rc:
        lines += ["extract do resistance", "extract all", "ext2sim labels on", "ext2sim",
                  f"extresist tolerance {TOLERANCE}", "extresist all", "ext2spice lvs", "ext2spice cthresh 0",
                  "ext2spice rthresh 0", "ext2spice extresist on"]
    else:
        lines += ["extract all", "ext2spice lvs", "ext2spice cthresh infinite"]
    lines += [f"ext2spice -o {spice}", "quit -noprompt"]
    tcl = run_dir / f"{Path(spice).stem}.tcl"
    tcl.write_text("\n".join(lines) + "\n")
    p = runs.tool(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)], run_dir, hung_after=hung_after,
                  env_=layout._env(), what=f"magic extraction of {top}")
    log = p.stdout + p.stderr
    (run_dir / f"{Path(spice).stem}.log").write_text(log)
    out = run_dir / spice
    if not out.exists():
        raise layout.LayoutError(f"Magic wrote no {spice}; log {run_dir}")
    errs = [ln for ln in log.splitlines() if re.search(r"\d+ errors?\b", ln) or "Total of" in ln]
    if errs:
        raise layout.LayoutError(f"Magic extraction errors: {errs[:4]}; log {run_dir}")
    return out


# ------------------------------------------------------------------------------------------ netlist rewriting
def _nodes_of(card: str) -> tuple:
    """(first node index, last node index + 1) of an element card: R/C two nodes, X nodes up to the model."""
    tok = card.split()
    if tok[0][0] in "RrCc":
        return 1, 3
    pos = [k for k, t in enumerate(tok) if "=" not in t]
    return 1, pos[-1]


def _rename(card: str, names: dict) -> str:
    tok = card.split()
    a, b = _nodes_of(card)
    for k in range(a, b):
        tok[k] = names.get(tok[k], tok[k])
    return " ".join(tok)


def schematic_form(spice: Path, cells: dict, top: str, out: Path) -> dict:
    """Rewrite Magic's netlist (step 3): block ports in the schematic's pin order, the top cell's nets at the
    instances' pins named as in the schematic. cells: the schematic's subcircuits (igalo.layout.subckts).
    Returns {node counts, element counts} for the report."""
    cards = _cards(spice.read_text())
    sub, cur = {}, None
    order = []
    for c in cards:
        s = c.strip()
        if s.lower().startswith(".subckt"):
            tok = s.split()
            cur = tok[1]
            sub[cur] = {"ports": tok[2:], "body": []}
            order.append(cur)
        elif s.lower().startswith(".ends"):
            cur = None
        elif cur and s and not s.startswith("*"):
            sub[cur]["body"].append(s)
    # extresist renames an unlabelled net's nodes NET.nK / NET.tK but leaves the port NET#: join the port to
    # its network again (else the couplings the parent books on that port end on a floating node)
    for name in order:
        used = {n for c in sub[name]["body"] for n in c.split()[_nodes_of(c)[0]:_nodes_of(c)[1]]}
        fix = {}
        for p in sub[name]["ports"]:
            if p not in used and p.endswith("#"):
                net = sorted((n for n in used if _base(n) == p[:-1]), key=lambda n: (not n.endswith(".n0"), n))
                if net:
                    fix[p] = net[0]
        sub[name]["ports"] = [fix.get(p, p) for p in sub[name]["ports"]]
    perm = {}
    for name in order:
        if name not in cells:
            continue
        ports = sub[name]["ports"]
        pins = cells[name]["pins"]
        missing = [p for p in pins if p not in ports]
        if missing:
            raise layout.LayoutError(f"{name}: the extracted cell has no port for the pins {missing} (ports {ports})")
        new = pins + [p for p in ports if p not in pins]
        perm[name] = [ports.index(p) for p in new]
        sub[name]["ports"] = new
    # instances of blocks: nodes in the new port order
    for name in order:
        body = []
        for c in sub[name]["body"]:
            tok = c.split()
            if tok[0][0] in "Xx" and tok[-1] in perm:
                nodes = tok[1:-1]
                tok = [tok[0]] + [nodes[k] for k in perm[tok[-1]]] + [tok[-1]]
                c = " ".join(tok)
            body.append(c)
        sub[name]["body"] = body
    # the top cell's nets at the instances' pins get the schematic's names
    # (a cell placed more than once, as the four boosters of clk_gen, cannot say which instance is which: its
    # nets keep the names the layout gives them)
    n_inst = {}
    for d in cells[top]["devices"]:
        if d["kind"] == "inst":
            n_inst[d["cell"]] = n_inst.get(d["cell"], 0) + 1
    insts = {d["cell"]: d for d in cells[top]["devices"] if d["kind"] == "inst" and n_inst[d["cell"]] == 1}
    names, taken = {}, set(sub[top]["ports"])
    prio = ["sc_shifter", "clk_gen", "ea_miller", "ldo_pass"]
    lines = sorted((c for c in sub[top]["body"] if c.split()[-1] in insts),
                   key=lambda c: prio.index(c.split()[-1]) if c.split()[-1] in prio else 99)
    for c in lines:
        tok = c.split()
        d = insts[tok[-1]]
        for pin, node in zip(cells[tok[-1]]["pins"], tok[1:]):
            want = d["nets"][pin]
            if node in names or node == want or _base(node) == want:
                continue
            if want in taken:
                continue        # the net already has its name at another instance (the node is a piece of its RC)
            names[node] = want
            taken.add(want)
    clash = {v for k, v in names.items()} & {n for c in sub[top]["body"] for n in
                                             c.split()[_nodes_of(c)[0]:_nodes_of(c)[1]] if n not in names}
    if clash:
        raise layout.LayoutError(f"{top}: schematic net names already used by other extracted nodes: {sorted(clash)}")
    sub[top]["body"] = [_rename(c, names) for c in sub[top]["body"]]
    # the top's ports in the schematic's order
    ports = [names.get(p, p) for p in sub[top]["ports"]]
    if set(cells[top]["pins"]) - set(ports):
        raise layout.LayoutError(f"{top}: pins {set(cells[top]['pins']) - set(ports)} not extracted as ports")
    sub[top]["ports"] = cells[top]["pins"] + [p for p in ports if p not in cells[top]["pins"]]
    if sub[top]["ports"] != cells[top]["pins"]:
        raise layout.LayoutError(f"{top}: extra ports {sub[top]['ports'][len(cells[top]['pins']):]}")
    text = [f"* post-layout netlist of {top}: Magic RC extraction (igalo/pex.py), schematic port order and net names",
            "* every node 1 Tohm to ground: Magic gives the bodies of resistors and some coupled wire stubs nodes with",
            "* capacitors only (no DC path: a singular operating point); 1 pA/V is below any current the benches read",
            ".option rshunt=1e12"]
    stats = {"devices": 0, "R": 0, "C": 0}
    for name in order:
        text.append(f".subckt {name} {' '.join(sub[name]['ports'])}")
        for c in sub[name]["body"]:
            text.append(c)
            k = c[0].upper()
            if k == "R":
                stats["R"] += 1
            elif k == "C":
                stats["C"] += 1
            elif k == "X" and c.split()[-1] not in sub:
                stats["devices"] += 1
        text.append(".ends")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")
    return stats


def _base(node: str) -> str:
    """The net a node of an extresist network belongs to (Magic names them NET.nK / NET.tK)."""
    return re.sub(r"\.[nt]\d+$", "", node)


def reduce(text: str, collapse: dict) -> str:
    """A reduced copy of a post-layout netlist: in subcircuit S, every net named in collapse[S] (or `*` for all
    subcircuits) loses its resistor network (its nodes become the net; capacitors stay, summed on the net), and
    devices left in parallel with the same nodes and sizes become one instance with m = their count.
    A net's network is found from its resistors: extresist networks join nodes of one net only (the resistors
    of the kit, rppd and rhigh, are devices, not R cards), so the component that holds the named net is the net."""
    lines = text.splitlines()
    out, cur, body = [], None, []

    def flush(name, head, body):
        nets = set(collapse.get(name, ())) | set(collapse.get("*", ()))
        parent = {}

        def find(a):
            while parent.get(a, a) != a:
                parent[a] = parent.get(parent[a], parent[a])
                a = parent[a]
            return a
        for c in body:
            if c[:1] in "Rr":
                a, b = find(c.split()[1]), find(c.split()[2])
                if a != b:
                    parent[a] = b
        comp_net = {}
        rank = {n: k for k, n in enumerate(list(collapse.get(name, ())) + list(collapse.get("*", ())))}
        for c in body:
            if c[:1] in "Rr":
                for n in c.split()[1:3]:
                    b = _base(n)
                    if b in nets and rank[b] < rank.get(comp_net.get(find(n)), len(rank)):
                        comp_net[find(n)] = b       # the first name the caller lists (the port) wins
        names = {}
        for c in body:
            if c[:1] in "Rr":
                for n in c.split()[1:3]:
                    if find(n) in comp_net:
                        names[n] = comp_net[find(n)]
        new, devs = [], {}
        for c in body:
            c = _rename(c, names)
            tok = c.split()
            if tok[0][0] in "Rr" and tok[1] == tok[2] and tok[1] in nets:
                continue
            if tok[0][0] in "Cc" and tok[1] == tok[2]:
                continue
            if tok[0][0] in "Xx" and not any(t.startswith("m=") for t in tok):
                key = " ".join(tok[1:])
                if key in devs:
                    devs[key][1] += 1
                    continue
                devs[key] = [len(new), 1]
            new.append(c)
        for key, (k, m) in devs.items():
            if m > 1:
                new[k] = f"{new[k]} m={m}"
        head = head.split()
        return [" ".join(head[:2] + [names.get(p, p) for p in head[2:]])] + new

    for ln in _cards("\n".join(lines)):
        s = ln.strip()
        if s.lower().startswith(".subckt"):
            cur, head, body = s.split()[1], s, []
        elif s.lower().startswith(".ends") and cur:
            out += flush(cur, head, body)
            out.append(s)
            cur = None
        elif cur:
            if s and not s.startswith("*"):
                body.append(s)
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


def subckt_text(text: str, name: str) -> str:
    lines = text.splitlines()
    s = next(i for i, ln in enumerate(lines) if ln.lower().startswith(f".subckt {name.lower()} "))
    e = next(i for i in range(s, len(lines)) if lines[i].lower().startswith(".ends"))
    return "\n".join(lines[s:e + 1]) + "\n"


def lump_pass(text: str, rd: float, rs: float, cell: str = "ldo_pass") -> str:
    """The pass device cell (its nets already collapsed) with its fingers behind one drain resistor rd (VIN side)
    and one source resistor rs (VOUT side); capacitors stay on the cell's pins."""
    out, inside = [], False
    for ln in text.splitlines():
        tok = ln.split()
        if tok[:2] == [".subckt", cell]:
            inside = True
        elif inside and tok and tok[0].lower() == ".ends":
            out += [f"RPD VIN VINi {rd:.6g}", f"RPS VOUTi VOUT {rs:.6g}"]
            inside = False
        elif inside and tok and tok[0][0] in "Xx":
            a, b = _nodes_of(ln)
            tok[a:b] = [{"VIN": "VINi", "VOUT": "VOUTi"}.get(n, n) for n in tok[a:b]]
            ln = " ".join(tok)
        out.append(ln)
    return "\n".join(out) + "\n"


def _pass_iv(cell_text: str, corner, tag: str, lump: tuple | None = None, vg: tuple = (1.4, 2.6, 0.01)) -> dict:
    """I(VIN) of the pass device cell: over VG at VIN 1.5 / VOUT 1.2 (saturation) and over VIN at VG 2.9 V,
    VOUT 1.2 (triode, the dropout region)."""
    import numpy as np
    from . import ngspice
    d = runs.new_dir(f"pexfit-{tag}")        # the deck, its include and its wrdata files: this run's alone
    inc = d / "pass.spice"
    inc.write_text(".option rshunt=1e12\n" + (lump_pass(cell_text, *lump) if lump else cell_text))
    vg_lo, vg_hi, vg_step = vg
    deck = f"""* pass device I-V, {tag}
.include {inc}
{corner.lib_lines()}
.temp {corner.temp}
XP vin vg vout 0 ldo_pass
VIN vin 0 1.5
VG vg 0 2.0
VOUT vout 0 1.2
.control
dc VG {vg_lo} {vg_hi} {vg_step}
wrdata {d}/sat.txt -i(VIN)
alter VG dc = 2.9
dc VIN 1.24 1.26 0.005
wrdata {d}/tri.txt -i(VIN)
echo IGALO done=1
.endc
.end
"""
    ngspice.run(deck, "pexfit", rundir=d, expect=("done",), hung_after=runs.HUNG_LONG)
    sat, tri = np.loadtxt(d / "sat.txt"), np.loadtxt(d / "tri.txt")
    return {"vg": sat[:, 0], "i_sat": sat[:, 1], "vin": tri[:, 0], "i_tri": tri[:, 1]}


def fit_pass(full_text: str, lumped_text: str, corner, i_load: float = 20e-3) -> dict:
    """rd, rs of lump_pass (applied to lumped_text, the cell with its nets collapsed) from the extracted network
    (full_text): rs so that the lumped cell needs the same gate voltage for i_load at VDS 0.3 V (saturation: the
    source resistor degenerates V_GS), then rd so that it carries the same current at VDS 50 mV in triode (the
    dropout region: rd + rs + the channel); two rounds of secant steps."""
    import numpy as np
    full = _pass_iv(full_text, corner, "full", vg=(1.8, 2.8, 0.02))   # the full network: few points (~1 s each)
    vg_full = float(np.interp(i_load, full["i_sat"], full["vg"]))
    i_tri_full = float(np.interp(1.25, full["vin"], full["i_tri"]))

    def err(which, x, rd, rs):
        iv = _pass_iv(lumped_text, corner, "lump", (rd, x) if which == "rs" else (x, rs))
        if which == "rs":
            return float(np.interp(vg_full, iv["vg"], iv["i_sat"])) - i_load
        return float(np.interp(1.25, iv["vin"], iv["i_tri"])) - i_tri_full

    def secant(which, rd, rs):
        """The current error is monotonic in the resistor; a few secant steps from 0 and 1 ohm."""
        x0, x1 = 0.0, 1.0
        f0, f1 = err(which, x0, rd, rs), err(which, x1, rd, rs)
        for _k in range(6):
            if f1 == f0:
                break
            x0, x1, f0 = x1, max(0.0, x1 - f1 * (x1 - x0) / (f1 - f0)), f1
            f1 = err(which, x1, rd, rs)
            if abs(f1) < 1e-5 * i_load:
                break
        return x1

    rd = rs = 0.0
    for _ in range(2):
        rs = secant("rs", rd, rs)
        rd = secant("rd", rd, rs)
    iv = _pass_iv(lumped_text, corner, "lump", (rd, rs))
    return {"rd": rd, "rs": rs, "vg_full": vg_full, "i_tri_full": i_tri_full,
            "vg_lump": float(np.interp(i_load, iv["i_sat"], iv["vg"])),
            "i_tri_lump": float(np.interp(1.25, iv["vin"], iv["i_tri"]))}


# nets whose resistor networks the reduced netlist drops: VSS everywhere (it carries the quiescent current only:
# microamps through ohms), the pass device's four nets (their resistance comes back as the fitted rd and rs)
COLLAPSE = {"*": ["VSS"], "ldo_pass": ["VIN", "VOUT", "VG", "VSS"]}


def reduced(full: Path, out: Path, corner) -> dict:
    """The reduced post-layout netlist for the clocked transients (the full one costs ~40x the schematic's time per
    step: 394 finger devices and ~10,000 resistors): COLLAPSE, then the pass device lumped with rd, rs fitted on
    the full network at the given corner. Returns the fit."""
    text = full.read_text()
    vss = reduce(text, {"*": ["VSS"]})
    red = reduce(text, COLLAPSE)
    fit = fit_pass(subckt_text(vss, "ldo_pass"), subckt_text(red, "ldo_pass"), corner)
    runs.write_atomic(out, lump_pass(red, fit["rd"], fit["rs"]))     # out may be a product others read: whole
    return fit


# ------------------------------------------------------------------------------------------------ flows
def extract(block: str = "ldo_nmos_db", gds: Path | None = None) -> dict:
    """Steps 1-3 for a block whose GDS igalo.layout built (build/layout/<block>/, or `gds` with its <block>.json
    beside it), in a run folder of its own, then published into pex_dir(block) (<block>_pex.spice,
    <block>_blocks.gds, pex.json: renamed into place under the block's lock). Returns paths (netlist: the
    published one; run_dir: the run folder, with Magic's .ext files under magic/), times (shown only), counts."""
    src = Path(gds or layout.layout_dir(block) / f"{block}.gds")
    cells = json.loads((src.parent / f"{block}.json").read_text())["cells"]
    d = runs.new_dir(f"pex-{block}")
    t0 = time.time()
    flat = prepare(src, d / f"{block}_blocks.gds", list(cells))
    rc = magic(flat, block, d / "magic", f"{block}_magic.spice", rc=True)
    # step 2b: the coupling capacitors extresist dropped, put back from a C-only extraction (igalo/pexcouple.py)
    conly = magic(flat, block, d / "magic_c", f"{block}_c.spice", rc="c")
    raw = d / "magic" / f"{block}_magic_coupled.spice"
    cpl = pexcouple.restore(rc, conly, raw)
    t1 = time.time()
    out = d / f"{block}_pex.spice"
    stats = schematic_form(raw, cells, block, out)
    dest = pex_dir(block)
    res = {"block": block, "netlist": str(dest / out.name), "t_extract": t1 - t0, **stats,
           "coupling_restored_fF": round(sum(v["restored"] for v in cpl.values()) * 1e15, 1),
           "coupling_unmapped_fF": round(sum(v["unmapped"] for v in cpl.values()) * 1e15, 1)}
    pub = d / "publish"              # the products, beside the run's other files (which stay in the run folder)
    pub.mkdir()
    for f in (out, flat):
        (pub / f.name).write_bytes(f.read_bytes())
    (pub / "pex.json").write_text(json.dumps(res, indent=1))
    layout.publish(pub, dest, f"publish-pex-{block}")
    return {**res, "run_dir": str(d), "run_netlist": str(out)}


def lvs(block: str = "ldo_nmos_db") -> dict:
    """netgen: Magic's devices-and-nets extraction of the same cells against the schematic (LVS reference CDL),
    in a run folder of its own (the report's path is returned)."""
    d = runs.new_dir(f"pexlvs-{block}")
    src = layout.layout_dir(block)
    flat = pex_dir(block) / f"{block}_blocks.gds"
    if not flat.exists():
        cells = json.loads((src / f"{block}.json").read_text())["cells"]
        flat = prepare(src / f"{block}.gds", d / flat.name, list(cells))
    t0 = time.time()
    net = magic(flat, block, d / "magic_lvs", f"{block}_lvs.spice", rc=False)
    # the LVS reference (CDL) with the kit devices as subcircuit calls, as Magic writes them (netgen would read an
    # M/R/C card as a primitive of another class than Magic's X card)
    ref = d / f"{block}_ref.spice"
    ref.write_text("\n".join(("X" + ln) if ln[:1] in "MRC" else ln
                             for ln in (src / f"{block}.cdl").read_text().splitlines()) + "\n")
    report = d / "netgen.out"
    p = runs.tool(["netgen", "-batch", "lvs", f"{net} {block}", f"{ref} {block}", str(NETGEN_SETUP), str(report)], d,
                  hung_after=runs.HUNG_LONG, what=f"netgen LVS of {block}")
    (d / "netgen.log").write_text(p.stdout + p.stderr)
    txt = report.read_text() if report.exists() else ""
    ok = "Circuits match uniquely." in txt and "Netlists do not match" not in txt
    return {"match": ok, "t_lvs": time.time() - t0, "report": str(report)}


def coupling(spice: Path, net: str, others: list) -> dict:
    """Coupling capacitance (F) of a post-layout netlist between `net` and each of `others`, per subcircuit, from
    the C cards whose two nodes belong to the two nets. A node belongs to a net when the net's name is reached
    from it through the subcircuit's R cards (extresist networks join nodes of one net only; the kit's resistors
    are X devices), or when its name is the net's (NET.nK, or a child's node XSC/NET as the parent sees it)."""
    subs, sub = {}, None
    for c in _cards(Path(spice).read_text()):
        tok = c.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            sub = tok[1]
            subs[sub] = {"R": [], "C": []}
        elif tok[0].lower() == ".ends":
            sub = None
        elif sub and tok[0][0] in "Rr" and len(tok) >= 4:
            subs[sub]["R"].append((tok[1], tok[2]))
        elif sub and tok[0][0] in "Cc" and len(tok) >= 4:
            subs[sub]["C"].append((tok[1], tok[2], _value(tok[3])))
    out = {}
    for sub, d in subs.items():
        parent = {}

        def find(x):
            parent.setdefault(x, x)
            while parent[x] != x:
                parent[x] = parent[parent[x]]
                x = parent[x]
            return x
        for a, b in d["R"]:
            parent[find(a)] = find(b)
        names = {}
        for x in list(parent):
            base = _base(x.split("/")[-1])
            if not base.startswith(("a_", "w_")) and base != "0":
                names.setdefault(find(x), set()).add(base)

        def net_of(x):
            base = _base(x.split("/")[-1])
            got = names.get(find(x), set()) if x in parent else set()
            return got or {base}
        for a, b, v in d["C"]:
            na, nb = net_of(a), net_of(b)
            for o in others:
                if (net in na and o in nb) or (o in na and net in nb):
                    out.setdefault(sub, {}).setdefault(o, 0.0)
                    out[sub][o] += v
    return out


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="igalo.pex", description="Magic RC extraction and post-layout netlists")
    ap.add_argument("what", choices=["extract", "lvs", "coupling"])
    ap.add_argument("block", nargs="?", default="ldo_nmos_db")
    ap.add_argument("--net", default="G", help="coupling: the victim net (default the pass device's gate G)")
    ap.add_argument("--others", default="P1N,P2N,P1P,P2P", help="coupling: comma list (default the clock phases)")
    a = ap.parse_args(argv)
    if a.what == "coupling":    # coupling capacitance between two nets of the extraction, per subcircuit
        ph = a.others.split(",")
        r = coupling(pex_dir(a.block) / f"{a.block}_pex.spice", a.net, ph)
        for sub, d in r.items():
            print(f"{sub}: " + ", ".join(f"{a.net}-{o} {v * 1e15:.2f} fF" for o, v in d.items()))
        tot = {o: sum(d.get(o, 0.0) for d in r.values()) for o in ph}
        print("total: " + ", ".join(f"{a.net}-{o} {v * 1e15:.2f} fF" for o, v in tot.items()))
        return 0
    if a.what == "extract":
        r = extract(a.block)
        print(f"{a.block}: {r['devices']} devices, {r['R']} R, {r['C']} C in {r['t_extract']:.0f} s -> {r['netlist']}")
        return 0
    r = lvs(a.block)
    print(f"{a.block}: netgen {'match' if r['match'] else 'MISMATCH'} ({r['t_lvs']:.0f} s; {r['report']})")
    return 0 if r["match"] else 1


if __name__ == "__main__":
    import sys
    sys.exit(main())
