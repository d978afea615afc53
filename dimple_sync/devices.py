# ============================================================================
# devices.py: FET models, widths and the device record
# ============================================================================
from __future__ import annotations

from dataclasses import dataclass

NFET_MODEL  = "nfet_01v8"          # the symbol prefixes sky130_fd_pr__
PFET_MODELS = ("pfet_01v8_hvt", "pfet_01v8")
NFET_W      = 0.52
PFET_W      = 0.79
MIN_W       = 0.42
L           = 0.15


@dataclass(frozen=True)
class Fet:
    name: str
    kind: str      # "n" or "p"
    d: str
    g: str
    s: str
    w: float = 0.0
    model: str = ""

    @property
    def b(self) -> str:
        return "VNB" if self.kind == "n" else "VPB"


def nfet(name: str, d: str, g: str, s: str, w: float = NFET_W) -> Fet:
    return Fet(name, "n", d, g, s, w, NFET_MODEL)


def pfet(name: str, d: str, g: str, s: str, w: float = PFET_W, model: str = PFET_MODELS[0]) -> Fet:
    return Fet(name, "p", d, g, s, w, model)
