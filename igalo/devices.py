"""Device-level benches on the kit's models: operating points and gate capacitance.

These are the only device decks the labs share; graders and templates call them so that a student's number
and the grader's simulation come from the same kit model at the same bias.
"""
from __future__ import annotations

from . import ngspice

OP_FIELDS = ("vth", "vdss", "ids", "gm", "gds", "gmb", "cgg")


def op_point(corner, vg: float, vd: float, vs: float, vb: float = 0.0, w: float = 10e-6, l: float = 0.45e-6,
             model: str = "sg13_hv_nmos", m: int = 1) -> dict:
    """ngspice operating point of one kit MOS device at a corner. Returns OP_FIELDS (base SI units); ids is
    the drain current of the whole device (m instances)."""
    inst = f"@n.xm1.n{model}"
    echo = "\n".join(f"echo IGALO {f}=$&{inst}[{f}]" for f in OP_FIELDS)
    deck = f"""* operating point of {model} w={w} l={l} m={m}
{corner.lib_lines()}
.temp {corner.temp}
VD d 0 {vd}
VG g 0 {vg}
VS s 0 {vs}
VB b 0 {vb}
XM1 d g s b {model} w={w} l={l} ng=1 m={m}
.control
op
{echo}
echo IGALO id_total=$&i(VD)
.endc
.end
"""
    v = ngspice.run(deck, "op", expect=("vth", "ids", "cgg")).values
    v["ids"] = -v.pop("id_total")
    return v


def vg_at_current(corner, i_target: float, vd: float, vs: float, vb: float = 0.0, w: float = 10e-6,
                  l: float = 0.45e-6, m: int = 1, model: str = "sg13_hv_nmos",
                  vg_range: tuple = (0.0, 3.3)) -> float:
    """Gate voltage at which the device (m instances) conducts i_target, by a DC sweep of the gate."""
    deck = f"""* gate voltage for a drain current, {model} w={w} l={l} m={m}
{corner.lib_lines()}
.temp {corner.temp}
VD d 0 {vd}
VG g 0 0
VS s 0 {vs}
VB b 0 {vb}
XM1 d g s b {model} w={w} l={l} ng=1 m={m}
.control
dc VG {vg_range[0]} {vg_range[1]} 1m
let id = -i(VD)
meas dc vgx when id={i_target:.6e} cross=1
echo IGALO vg=$&vgx
.endc
.end
"""
    return ngspice.run(deck, "vgi", expect=("vg",)).values["vg"]


def vd_at_current(corner, i_target: float, vg: float, vs: float, vb: float = 0.0, w: float = 10e-6,
                  l: float = 0.45e-6, m: int = 1, model: str = "sg13_hv_nmos", vd_max: float = 3.3) -> float:
    """Drain voltage at which the device carries i_target with gate and source held: V_DS = result - vs.
    Returns nan when the device cannot carry i_target below vd_max."""
    deck = f"""* drain voltage for a drain current, {model} w={w} l={l} m={m}
{corner.lib_lines()}
.temp {corner.temp}
VD d 0 {vs}
VG g 0 {vg}
VS s 0 {vs}
VB b 0 {vb}
XM1 d g s b {model} w={w} l={l} ng=1 m={m}
.control
dc VD {vs} {vd_max} 0.5m
let id = -i(VD)
let idmax = id[length(id)-1]
echo IGALO idmax=$&idmax
if idmax > {i_target:.6e}
  meas dc vdx when id={i_target:.6e} cross=1
  echo IGALO vd=$&vdx
end
.endc
.end
"""
    return ngspice.run(deck, "vdi", expect=("idmax",)).values.get("vd", float("nan"))


def pair_offset_mc(corner, seed_list: list, w: float = 10e-6, l: float = 2e-6, model: str = "sg13_hv_nmos",
                   i_bias: float = 10e-6) -> list:
    """Input-referred offset of a matched pair: two diode-connected devices at equal current, V_GS1 - V_GS2,
    one value per mismatch seed (the corner's `_mismatch` sections are used whatever `corner` says)."""
    from . import mc
    c = corner.with_mismatch()
    net = f"""* matched pair {model} {w}/{l}: offset = VGS1 - VGS2 at equal current
{c.lib_lines()}
.temp {c.temp}
VDD d 0 1.5
I1 d s1 {i_bias}
I2 d s2 {i_bias}
XM1 s1 s1 0 0 {model} w={w} l={l} ng=1
XM2 s2 s2 0 0 {model} w={w} l={l} ng=1
"""
    return mc.run(net, "op", {"vos": "v(s1)-v(s2)"}, seed_list, name="pairmc")["vos"]
