"""A small writer of xschem schematics and symbols, so that every block keeps one source a designer can open.

A block is described as devices (kit symbol, attributes, and the net on each pin); the writer places them on a
grid and ties each pin to its net with a `lab_pin` exactly on the pin, which xschem connects like a wire.
Pin offsets are those of the kit symbols (sg13g2_pr/*.sym). The result opens in xschem and netlists with
`xschem -n -s -q -x` like a drawn schematic.
"""
from __future__ import annotations

import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import env

# pin name -> (x, y) offset from the instance origin, for rotation 0 (kit symbols)
PINS = {
    "sg13g2_pr/sg13_hv_nmos.sym": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13g2_pr/sg13_hv_pmos.sym": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "sg13g2_pr/sg13_lv_nmos.sym": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13g2_pr/sg13_lv_pmos.sym": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "sg13g2_pr/rppd.sym": {"P": (0, -30), "M": (0, 30)},
    "sg13g2_pr/rhigh.sym": {"P": (0, -30), "M": (0, 30)},
    "sg13g2_pr/cap_cmim.sym": {"c0": (0, -30), "c1": (0, 30)},
}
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
    """pins: [(name, 'in'|'out'|'inout')]. code: SPICE text placed in a code_shown block inside the cell."""
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{title}}} -40 -200 0 0 0.3 0.3 {{}}")
    for k, (pname, direction) in enumerate(pins):
        sym = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
        out.append(f"C {{devices/{sym}.sym}} -200 {k * 30} 0 0 {{name=p{k} lab={pname}}}")
    nlab = 0
    for k, d in enumerate(devices):
        x, y = 200 * (k % cols), 200 * (k // cols)
        attrs = {"name": d.name, **DEFAULTS.get(d.sym, {}), **d.attrs}
        out.append(f"C {{{d.sym}}} {x} {y} 0 0 {{{_attr_block(attrs)}\n}}")
        for pin, net in d.nets.items():
            dx, dy = PINS[d.sym][pin]
            flip = 1 if dx > 0 else 0
            out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{nlab} sig_type=std_logic lab={net}}}")
            nlab += 1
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
    """Netlist a schematic headless from its own folder (local symbols resolve there)."""
    sch = Path(sch).resolve()
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    exe = shutil.which("xschem") or "xschem"
    cmd = [exe, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(env.XSCHEMRC), "-o", str(out_dir)]
    if subckt:  # netlist the cell as a .subckt (as CACE does), so benches can instantiate it
        cmd += ["--tcl", "set top_is_subckt 1"]
    proc = subprocess.run(cmd + [sch.name], cwd=sch.parent, env=env.sim_env(), capture_output=True, text=True,
                          timeout=120)
    spice = out_dir / (sch.stem + ".spice")
    if proc.returncode != 0 or not spice.exists():
        raise RuntimeError(f"xschem could not netlist {sch}: exit {proc.returncode}\n{proc.stderr[-1500:]}")
    return spice
