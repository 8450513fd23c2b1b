# ---------------------------------------------------------------------------
# corners.py -- process, voltage and temperature corners
# ---------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def label(self) -> str:
        """Liberty-style corner name, such as tt_025C_1v80."""
        temp = f"n{abs(int(self.temp)):02d}" if self.temp < 0 else f"{int(self.temp):03d}"
        return f"{self.process}_{temp}C_{self.vdd:.2f}".replace(".", "v")

    @property
    def liberty(self) -> str:
        return f"atr__{self.label}.lib"


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25),
    "ss": Corner("ss", "ss", 1.60, 100),
    "ff": Corner("ff", "ff", 1.95, -40),
}

# corners that the committed Liberty covers in this release
SIGNOFF_CORNERS = ("tt", "ss")


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise ValueError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None
