# ============================================================================
# corners.py: characterisation corners and their model headers
# ============================================================================
import os
import re
from dataclasses import dataclass

from . import CharacteriseError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self):
        """Corner part of the Liberty name, as the kit writes it (tt_025C_1v80)."""
        sign = "n" if self.temp < 0 else ""
        volts = round(self.vdd * 100)
        return f"{self.process}_{sign}{abs(round(self.temp)):03d}C_{volts // 100}v{volts % 100:02d}"


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25),
    "ss": Corner("ss", "ss", 1.60, 100),
}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise CharacteriseError(f"unknown corner {name!r} (known: {', '.join(CORNERS)})") from None


def model_header(corner):
    """The kit's .lib section of libs.tech/combined for one corner, with absolute include paths."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    combined = os.path.join(root, "sky130A", "libs.tech", "combined")
    library = os.path.join(combined, "sky130.lib.spice")
    try:
        with open(library) as handle:
            text = handle.read()
    except OSError as error:
        raise CharacteriseError(f"cannot read the combined models: {error}") from error

    section = re.search(rf"^\.lib\s+{corner.process}\s*$(.*?)^\.endl\s+{corner.process}\s*$", text,
                        re.MULTILINE | re.DOTALL)
    if not section:
        raise CharacteriseError(f"no section {corner.process} in {library}")
    lines = []
    for line in section.group(1).splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".include":
            path = os.path.join(combined, words[1].strip("\"'"))
            if not os.path.isfile(path):
                raise CharacteriseError(f"model file missing: {path}")
            lines.append(f".include {path}")
        elif words[0].lower() == ".param":
            lines.append(line.strip())
        else:
            raise CharacteriseError(f"unexpected line in section {corner.process} of {library}: {line}")
    return "\n".join(lines)


def bench_header(corner):
    """The header that signoff writes for a bench at one corner: models, temperature and supply."""
    return f"{model_header(corner)}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n"
