"""Corner sets as named data (spec/corners.yaml), turned into the kit's .lib lines."""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

import yaml

from . import env


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    temp: float
    vin: float
    note: str = ""
    mismatch: bool = False

    def libs(self) -> list[tuple[str, str]]:
        """(file, section) pairs; with mismatch the `_mismatch` sections of MOS, RES and CAP."""
        mm = "_mismatch" if self.mismatch else ""
        # junction diodes (D0 of the clock booster) follow the MOS corner where cornerDIO.lib has one
        dio = self.mos if self.mos in ("tt", "ss", "ff") else "tt"
        return [("cornerMOSlv.lib", f"mos_{self.mos}{mm}"), ("cornerMOShv.lib", f"mos_{self.mos}{mm}"),
                ("cornerRES.lib", f"res_{self.res}{mm}"), ("cornerCAP.lib", f"cap_{self.cap}{mm}"),
                ("cornerDIO.lib", f"dio_{dio}")]

    def lib_lines(self) -> str:
        return "\n".join(f".lib {f} {s}" for f, s in self.libs())

    def with_mismatch(self) -> "Corner":
        return Corner(**{**self.__dict__, "mismatch": True})

    def label(self) -> str:
        return f"{self.name} ({self.mos}/{self.temp:g}C/{self.vin:g}V)"


@lru_cache(maxsize=None)
def _data() -> dict:
    return yaml.safe_load((env.SPEC_DIR / "corners.yaml").read_text())


def corner(name: str) -> Corner:
    d = _data()["corners"]
    if name not in d:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join(d)}")
    return Corner(name=name, **d[name])


def corner_set(name: str = "short") -> list[Corner]:
    return [corner(c) for c in _data()["sets"][name]]


def mc_settings() -> dict:
    return dict(_data()["monte_carlo"])
