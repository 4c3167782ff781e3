"""A small writer of xschem schematics and symbols, so that every block keeps one source a designer can open.

A block is described as devices (kit symbol, attributes, and the net on each pin); the writer places them on a
grid and ties each pin to its net with a `lab_pin` exactly on the pin, which xschem connects like a wire.
Pin offsets are those of the kit symbols (sg13g2_pr/*.sym). The result opens in xschem and netlists with
`xschem -n -s -q -x` like a drawn schematic.
"""
from __future__ import annotations

import shutil
from dataclasses import dataclass, field
from pathlib import Path

from . import env, runs

# pin name -> (x, y) offset from the instance origin, for rotation 0 (kit symbols)
PINS = {
    "sg13g2_pr/sg13_hv_nmos.sym": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13g2_pr/sg13_hv_pmos.sym": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "sg13g2_pr/sg13_lv_nmos.sym": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13g2_pr/sg13_lv_pmos.sym": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "sg13g2_pr/rppd.sym": {"P": (0, -30), "M": (0, 30)},
    "sg13g2_pr/rhigh.sym": {"P": (0, -30), "M": (0, 30)},
    "sg13g2_pr/cap_cmim.sym": {"c0": (0, -30), "c1": (0, 30)},
    "sg13g2_pr/dpantenna.sym": {"d0": (0, 30), "d1": (0, -30)},  # d0 anode (p+), d1 cathode (n-well)
}
def register_symbol(sym: str, pins_left: list, pins_right: list) -> None:
    """Pin offsets of an own box symbol written by symbol(): left pins at x=-80, right at x=+80, 40 apart."""
    d = {name: (-80, 40 * k) for k, (name, _) in enumerate(pins_left)}
    d.update({name: (80, 40 * k) for k, (name, _) in enumerate(pins_right)})
    PINS[sym] = d


def inverter(name: str, a: str, y: str, vdd: str, vss: str, wn: str, ln: str, wp: str, lp: str,
             starve: tuple | None = None) -> list:
    """An hv inverter; starve=(pbias, nbias, wsn, lsn, wsp, lsp) adds current-starving devices."""
    N, P = "sg13g2_pr/sg13_hv_nmos.sym", "sg13g2_pr/sg13_hv_pmos.sym"
    if not starve:
        return [Dev(f"MP{name}", P, {"D": y, "G": a, "S": vdd, "B": vdd}, {"w": wp, "l": lp}),
                Dev(f"MN{name}", N, {"D": y, "G": a, "S": vss, "B": vss}, {"w": wn, "l": ln})]
    pb, nb, wsn, lsn, wsp, lsp = starve
    return [Dev(f"MPS{name}", P, {"D": f"{name}_ps", "G": pb, "S": vdd, "B": vdd}, {"w": wsp, "l": lsp}),
            Dev(f"MP{name}", P, {"D": y, "G": a, "S": f"{name}_ps", "B": vdd}, {"w": wp, "l": lp}),
            Dev(f"MN{name}", N, {"D": y, "G": a, "S": f"{name}_ns", "B": vss}, {"w": wn, "l": ln}),
            Dev(f"MNS{name}", N, {"D": f"{name}_ns", "G": nb, "S": vss, "B": vss}, {"w": wsn, "l": lsn})]


def nor2(name: str, a: str, b: str, y: str, vdd: str, vss: str, wn: str, ln: str, wp: str, lp: str) -> list:
    N, P = "sg13g2_pr/sg13_hv_nmos.sym", "sg13g2_pr/sg13_hv_pmos.sym"
    return [Dev(f"MPA{name}", P, {"D": f"{name}_m", "G": a, "S": vdd, "B": vdd}, {"w": wp, "l": lp}),
            Dev(f"MPB{name}", P, {"D": y, "G": b, "S": f"{name}_m", "B": vdd}, {"w": wp, "l": lp}),
            Dev(f"MNA{name}", N, {"D": y, "G": a, "S": vss, "B": vss}, {"w": wn, "l": ln}),
            Dev(f"MNB{name}", N, {"D": y, "G": b, "S": vss, "B": vss}, {"w": wn, "l": ln})]


def nand2(name: str, a: str, b: str, y: str, vdd: str, vss: str, wn: str, ln: str, wp: str, lp: str) -> list:
    N, P = "sg13g2_pr/sg13_hv_nmos.sym", "sg13g2_pr/sg13_hv_pmos.sym"
    return [Dev(f"MPA{name}", P, {"D": y, "G": a, "S": vdd, "B": vdd}, {"w": wp, "l": lp}),
            Dev(f"MPB{name}", P, {"D": y, "G": b, "S": vdd, "B": vdd}, {"w": wp, "l": lp}),
            Dev(f"MNA{name}", N, {"D": y, "G": a, "S": f"{name}_m", "B": vss}, {"w": wn, "l": ln}),
            Dev(f"MNB{name}", N, {"D": f"{name}_m", "G": b, "S": vss, "B": vss}, {"w": wn, "l": ln})]


DEFAULTS = {
    "sg13g2_pr/sg13_hv_nmos.sym": {"model": "sg13_hv_nmos", "spiceprefix": "X", "ng": "1", "m": "1"},
    "sg13g2_pr/sg13_hv_pmos.sym": {"model": "sg13_hv_pmos", "spiceprefix": "X", "ng": "1", "m": "1"},
    "sg13g2_pr/rppd.sym": {"model": "rppd", "spiceprefix": "X", "b": "0", "m": "1"},
    "sg13g2_pr/rhigh.sym": {"model": "rhigh", "spiceprefix": "X", "b": "0", "m": "1"},
    "sg13g2_pr/cap_cmim.sym": {"model": "cap_cmim", "spiceprefix": "X", "m": "1"},
}


@dataclass
class Dev:
    name: str
    sym: str
    nets: dict
    attrs: dict = field(default_factory=dict)


def _attr_block(d: dict) -> str:
    return "\n".join(f"{k}={v}" for k, v in d.items())


def schematic(devices: list, pins: list, title: str, code: str = "", cols: int = 6) -> str:
    """pins: [(name, 'in'|'out'|'inout')]. code: SPICE text placed in a code_shown block inside the cell.
    Net names that differ only in case are refused: SPICE folds case and would join them."""
    nets = {n for d in devices for n in d.nets.values()} | {p for p, _ in pins}
    folded = {}
    for n in sorted(nets):
        if n.lower() in folded and folded[n.lower()] != n:
            raise ValueError(f"nets {folded[n.lower()]!r} and {n!r} differ only in case: SPICE would join them")
        folded[n.lower()] = n
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{title}}} -40 -200 0 0 0.3 0.3 {{}}")
    for k, (pname, direction) in enumerate(pins):
        sym = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
        out.append(f"C {{devices/{sym}.sym}} -200 {k * 30} 0 0 {{name=p{k} lab={pname}}}")
    for k, d in enumerate(devices):
        x, y = 200 * (k % cols), 200 * (k // cols)
        attrs = {"name": d.name, **DEFAULTS.get(d.sym, {}), **d.attrs}
        out.append(f"C {{{d.sym}}} {x} {y} 0 0 {{{_attr_block(attrs)}\n}}")
        for pin, net in d.nets.items():
            dx, dy = PINS[d.sym][pin]
            flip = 1 if dx > 0 else 0
            # the label is named after its device and pin, so an edit elsewhere never renames it
            out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                       f"{{name=l_{d.name}_{pin} sig_type=std_logic lab={net}}}")
    if code:
        y = 200 * (len(devices) // cols + 1)
        out.append(f'C {{devices/code_shown.sym}} 0 {y} 0 0 {{name=SIZES only_toplevel=false\nvalue="\n{code}\n"}}')
    return "\n".join(out) + "\n"


def symbol(pins_left: list, pins_right: list, text: str = "@symname") -> str:
    """A box symbol: pins_left/right = [(name, dir)], 40 units apart."""
    n = max(len(pins_left), len(pins_right), 1)
    h = 40 * n
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
           f"L 4 -60 -20 60 -20 {{}}", f"L 4 -60 {h - 20} 60 {h - 20} {{}}",
           f"L 4 -60 -20 -60 {h - 20} {{}}", f"L 4 60 -20 60 {h - 20} {{}}"]
    for side, plist in ((-1, pins_left), (1, pins_right)):
        for k, (name, direction) in enumerate(plist):
            y = 40 * k
            x0, x1 = (-80, -60) if side < 0 else (60, 80)
            px = -80 if side < 0 else 80
            out.append(f"L 4 {x0} {y} {x1} {y} {{}}")
            out.append(f"B 5 {px - 2.5} {y - 2.5} {px + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
            tx, just = (-55, 0) if side < 0 else (55, 1)
            out.append(f"T {{{name}}} {tx} {y - 7} 0 {just} 0.2 0.2 {{}}")
    out.append(f"T {{{text}}} 0 -45 0 0 0.25 0.25 {{hcenter=true}}")
    out.append(f"T {{@name}} 0 {h - 15} 0 0 0.2 0.2 {{hcenter=true}}")
    return "\n".join(out) + "\n"


def netlist(sch: Path, out_dir: Path, subckt: bool = True) -> Path:
    """Netlist a schematic headless from its own folder (local symbols resolve there) into out_dir, a folder of
    the caller's (a run folder of its own: two netlists of one schematic never share it). xschem keeps its
    settings and recent-files list in ~/.xschem: HOME is a fresh run folder, so a run never writes the user's
    HOME nor another run's (igalo/runs.py); it holds a simulator slot while it runs."""
    sch = Path(sch).resolve()
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    exe = shutil.which("xschem") or "xschem"
    cmd = [exe, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(env.XSCHEMRC), "-o", str(out_dir)]
    # the schematic's own folder first (a submission's cells must win over the reference blocks of the same
    # name), then every blocks/*/xschem folder (a block may instantiate another)
    libs = ":".join(str(p) for p in sorted((env.REPO / "blocks").glob("*/xschem")))
    tcl = f"set XSCHEM_LIBRARY_PATH {sch.parent}:$XSCHEM_LIBRARY_PATH:{libs}"
    if subckt:  # netlist the cell as a .subckt (as CACE does), so benches can instantiate it
        tcl += "; set top_is_subckt 1"
    cmd += ["--tcl", tcl]
    spice = out_dir / (sch.stem + ".spice")
    spice.unlink(missing_ok=True)      # a netlist left by an earlier run in the folder never passes for this one's
    proc = runs.tool(cmd + [sch.name], sch.parent, hung_after=runs.HUNG_SHORT,
                     home=runs.new_dir(f"xschem-{sch.stem}"), what=f"xschem {sch.name}")
    if proc.returncode != 0 or not spice.exists():
        raise RuntimeError(f"xschem could not netlist {sch}: exit {proc.returncode}\n{proc.stderr[-1500:]}")
    return spice
