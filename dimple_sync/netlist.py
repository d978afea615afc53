# ============================================================================
# netlist.py: reader of the cell netlists that xschem writes
# ============================================================================
# Netlists come from xschem with lvs_netlist set, so the .subckt line is live.
# xschem keeps only the last --tcl option, so every setting goes into one.
# Anything the reader does not know is an error, including the "IS MISSING"
# comment that xschem writes, with exit code 0, for a symbol it cannot find.
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

# FET models of sky130_fd_pr (the kit's xschem symbols, ngspice models and
# netgen setup), without the sky130_fd_pr__ prefix.
FET_MODELS = frozenset({
    "nfet_01v8", "nfet_01v8_lvt", "nfet_01v8_esd", "nfet_03v3_nvt",
    "nfet_05v0_nvt", "nfet_g5v0d10v5", "nfet_g5v0d16v0",
    "nfet_20v0", "nfet_20v0_iso", "nfet_20v0_nvt", "nfet_20v0_zvt",
    "esd_nfet_01v8", "esd_nfet_05v0_nvt", "esd_nfet_g5v0d10v5",
    "esd_pfet_g5v0d10v5",
    "pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt", "pfet_01v8_mvt",
    "pfet_g5v0d10v5", "pfet_g5v0d16v0", "pfet_20v0",
    "special_nfet_01v8", "special_nfet_latch", "special_nfet_pass",
    "special_pfet_01v8_hvt", "special_pfet_latch", "special_pfet_pass",
})
MODEL_PREFIX = "sky130_fd_pr__"

TERMINALS = ("d", "g", "s", "b")


class NetlistError(ValueError):
    """A netlist that cannot be read or does not follow the expected form."""


@dataclass(frozen=True)
class Device:
    """One transistor.

    ``name`` is the instance name as written in the schematic: the X prefix
    that the symbol's spiceprefix adds is removed (``XMN0`` -> ``MN0``); an
    M line keeps its whole name.  ``nf`` and ``m`` default to 1 and are
    read from the line when present (``m``, else ``mult``).
    """
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    nf: int = 1
    m: int = 1

    def terminal(self, which: str) -> str:
        """Net on terminal "d", "g", "s" or "b" (also the full words)."""
        key = which.lower()
        nets = {"d": self.drain, "drain": self.drain,
                "g": self.gate, "gate": self.gate,
                "s": self.source, "source": self.source,
                "b": self.body, "body": self.body, "bulk": self.body}
        try:
            return nets[key]
        except KeyError:
            raise ValueError(
                f"device {self.name}: unknown terminal {which!r} "
                f"(use one of d, g, s, b)") from None


@dataclass
class Netlist:
    cell: str
    ports: list[str]
    devices: dict[str, Device]
    # directions from *.PININFO (I, O or B), empty if the line is missing
    pin_dirs: dict[str, str] = field(default_factory=dict)

    def nets(self) -> list[str]:
        """All nets: the ports in .subckt order, then the other nets sorted."""
        seen = set(self.ports)
        inner = set()
        for dev in self.devices.values():
            for net in (dev.drain, dev.gate, dev.source, dev.body):
                if net not in seen:
                    inner.add(net)
        return list(self.ports) + sorted(inner)


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------
_SCH_PATH = re.compile(r"^\*\*\s*sch_path:\s*(\S+)", re.IGNORECASE)
_COMMENTED_SUBCKT = re.compile(r"^\*+\s*\.subckt\s+(\S+)", re.IGNORECASE)
_PININFO = re.compile(r"^\*\.pininfo\b(.*)$", re.IGNORECASE)
# xschem writes "*  MN0 -  nfet_01v8x  IS MISSING !!!!" for a symbol it
# cannot find, and still exits 0
_MISSING = re.compile(r"^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING\b", re.IGNORECASE)


def _tokens(text: str) -> list[str]:
    """Split on blanks, keeping '...', "..." and {...} together, and
    joining ``key = value`` into one ``key=value`` token."""
    out: list[str] = []
    cur = []
    close = None
    depth = 0
    for ch in text:
        if close:
            cur.append(ch)
            if ch == "{" and close == "}":
                depth += 1
            elif ch == close:
                depth -= 1
                if depth == 0:
                    close = None
        elif ch in "'\"{":
            close = "}" if ch == "{" else ch
            depth = 1
            cur.append(ch)
        elif ch.isspace():
            if cur:
                out.append("".join(cur))
                cur = []
        else:
            cur.append(ch)
    if close:
        raise ValueError("unbalanced quote or brace")
    if cur:
        out.append("".join(cur))
    # join "key = value", "key= value" and "key =value"
    joined: list[str] = []
    i = 0
    while i < len(out):
        tok = out[i]
        if tok == "=" and joined and i + 1 < len(out):
            joined[-1] = joined[-1] + "=" + out[i + 1]
            i += 2
            continue
        if tok.endswith("=") and "=" not in tok[:-1] and i + 1 < len(out):
            joined.append(tok + out[i + 1])
            i += 2
            continue
        if tok.startswith("=") and len(tok) > 1 and joined:
            joined[-1] = joined[-1] + tok
            i += 1
            continue
        joined.append(tok)
        i += 1
    return joined


def _number(value: str) -> float:
    v = value.strip()
    if len(v) >= 2 and v[0] == v[-1] and v[0] in "'\"":
        v = v[1:-1].strip()
    elif v.startswith("{") and v.endswith("}"):
        v = v[1:-1].strip()
    return float(v)


class _Reader:
    def __init__(self, text: str, cell: str | None, source: str | None):
        self.text = text
        self.want = cell
        self.source = source
        self.cell = cell or self._guess_cell()

    def _guess_cell(self) -> str:
        """Cell name for messages before (or without) a .subckt line."""
        for raw in self.text.splitlines():
            line = raw.strip()
            m = re.match(r"^\.subckt\s+(\S+)", line, re.IGNORECASE)
            if m:
                return m.group(1)
        for raw in self.text.splitlines():
            line = raw.strip()
            m = _COMMENTED_SUBCKT.match(line) or _SCH_PATH.match(line)
            if m:
                name = m.group(1)
                return Path(name).stem if name.endswith(".sch") else name
        if self.source:
            return Path(self.source).stem
        return "<unknown cell>"

    def fail(self, msg: str, lineno: int | None = None, line: str | None = None):
        where = f" ({self.source})" if self.source else ""
        at = f" line {lineno}:" if lineno is not None else ""
        text = f"cell {self.cell}{where}:{at} {msg}"
        if line is not None:
            shown = line if len(line) <= 120 else line[:117] + "..."
            text += f": {shown!r}"
        raise NetlistError(text)

    def logical_lines(self):
        """(line number, text) of each statement, '+' lines joined."""
        stmts: list[list] = []
        last_stmt = None          # index in stmts of the last non-comment
        for no, raw in enumerate(self.text.splitlines(), start=1):
            line = raw.strip()
            if not line:
                continue
            if line.startswith("+"):
                if last_stmt is None:
                    self.fail("continuation line without a statement", no, line)
                stmts[last_stmt][1] += " " + line[1:].strip()
                continue
            stmts.append([no, line])
            if not line.startswith("*"):
                last_stmt = len(stmts) - 1
        return [(no, line) for no, line in stmts]

    def read(self) -> Netlist:
        name = None            # name of the .subckt once seen
        ports: list[str] = []
        devices: dict[str, Device] = {}
        upper_names: dict[str, int] = {}
        pin_dirs: dict[str, str] = {}
        pininfo_line = None
        inside = False
        closed = False
        subckt_line = None
        outside = None         # first device line before the .subckt

        for no, line in self.logical_lines():
            low = line.lower()
            if line.startswith("*"):
                m = _PININFO.match(line)
                if m:
                    pininfo_line = no
                    for item in m.group(1).split():
                        pin, sep, d = item.rpartition(":")
                        if not sep or not pin or d.upper() not in ("I", "O", "B"):
                            self.fail(f"bad .PININFO entry {item!r}", no, line)
                        pin_dirs[pin] = d.upper()
                m = _MISSING.match(line)
                if m:
                    self.fail(f"xschem found no symbol {m.group(2)!r} for "
                              f"instance {m.group(1)}", no, line)
                continue
            first = low.split()[0]
            if first == ".subckt":
                if name is not None:
                    self.fail(f"more than one .subckt (the first is at line "
                              f"{subckt_line})", no, line)
                toks = line.split()
                if len(toks) < 2:
                    self.fail(".subckt without a name", no, line)
                name = toks[1]
                subckt_line = no
                if self.want is not None and name != self.want:
                    self.fail(f".subckt is {name!r}, expected {self.want!r}",
                              no, line)
                self.cell = name
                for tok in toks[2:]:
                    if "=" in tok or tok.lower() == "params:":
                        break
                    ports.append(tok)
                if len(set(ports)) != len(ports):
                    self.fail("a port is listed twice on .subckt", no, line)
                inside = True
                continue
            if first == ".ends":
                if not inside:
                    self.fail(".ends without an open .subckt", no, line)
                inside = False
                closed = True
                continue
            if first == ".end":
                break
            if first[0] in "xm":
                dev = self.device(no, line)
                if not inside:
                    if name is None:
                        # reported after the loop; if no .subckt comes at
                        # all, "no live .subckt" is the better message
                        outside = outside or (no, line)
                        continue
                    self.fail("device outside the .subckt", no, line)
                key = dev.name.upper()
                if key in upper_names:
                    self.fail(f"duplicate device name {dev.name!r} (first at "
                              f"line {upper_names[key]})", no, line)
                upper_names[key] = no
                devices[dev.name] = dev
                continue
            self.fail("unparsed line", no, line)

        if name is None:
            self.fail("no live .subckt line (was the netlist written with "
                      "'set lvs_netlist 1'?)")
        if outside is not None:
            self.fail("device outside the .subckt", *outside)
        if inside or not closed:
            self.fail(f"missing .ends for the .subckt at line {subckt_line}")
        if pininfo_line is not None:
            extra = [p for p in pin_dirs if p not in ports]
            missing = [p for p in ports if p not in pin_dirs]
            if extra or missing:
                self.fail(f".PININFO does not match the .subckt ports "
                          f"(not ports: {extra}, not listed: {missing})",
                          pininfo_line)
        return Netlist(cell=name, ports=ports, devices=devices,
                       pin_dirs=pin_dirs)

    def device(self, no: int, line: str) -> Device:
        try:
            toks = _tokens(line)
        except ValueError as exc:
            self.fail(f"unparsed line ({exc})", no, line)
        inst = toks[0]
        pos = [t for t in toks[1:] if "=" not in t]
        params = {}
        for t in toks[1:]:
            if "=" in t:
                k, _, v = t.partition("=")
                params[k.lower()] = v
        # positional tokens must all come before the parameters
        n_pos = len(pos)
        if any("=" in t for t in toks[1:1 + n_pos]):
            self.fail("unparsed line (parameter before a node or model)",
                      no, line)
        if n_pos != 5:
            self.fail("unparsed line (expected 4 nets and a fet model)",
                      no, line)
        model = pos[4]
        lmodel = model.lower()
        if not (lmodel.startswith(MODEL_PREFIX)
                and lmodel[len(MODEL_PREFIX):] in FET_MODELS):
            self.fail(f"unparsed line (unknown model {model!r}, expected a "
                      f"sky130_fd_pr fet)", no, line)
        name = inst[1:] if inst[0] in "xX" else inst
        if not name:
            self.fail("device without a name", no, line)
        for key in ("w", "l"):
            if key not in params:
                self.fail(f"device {name}: missing {key.upper()}", no, line)
        values = {}
        for key in ("w", "l"):
            try:
                values[key] = _number(params[key])
            except ValueError:
                self.fail(f"device {name}: {key.upper()}={params[key]} is "
                          f"not a number", no, line)
            if not values[key] > 0:
                self.fail(f"device {name}: {key.upper()} must be positive",
                          no, line)
        ints = {}
        for key, names in (("nf", ("nf",)), ("m", ("m", "mult"))):
            raw = next((params[k] for k in names if k in params), "1")
            try:
                val = _number(raw)
            except ValueError:
                self.fail(f"device {name}: {names[0]}={raw} is not a number",
                          no, line)
            if val != int(val) or val < 1:
                self.fail(f"device {name}: {names[0]}={raw} is not a "
                          f"positive integer", no, line)
            ints[key] = int(val)
        d, g, s, b = pos[:4]
        return Device(name=name, model=model, drain=d, gate=g, source=s,
                      body=b, w=values["w"], l=values["l"],
                      nf=ints["nf"], m=ints["m"])


def read_netlist(path_or_text: str | os.PathLike, cell: str | None = None
                 ) -> Netlist:
    """Read one cell's netlist.

    ``path_or_text`` is a path (a ``Path``/``os.PathLike``, or a ``str``
    without a newline) or the netlist text itself (a ``str`` holding a
    newline).  If ``cell`` is given the ``.subckt`` must carry that name;
    it also names the cell in error messages.  Raises NetlistError.
    """
    source = None
    if isinstance(path_or_text, os.PathLike) or (
            isinstance(path_or_text, str) and "\n" not in path_or_text):
        source = os.fspath(path_or_text)
        try:
            text = Path(source).read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as exc:
            name = cell or Path(source).stem or "<unknown cell>"
            raise NetlistError(
                f"cell {name} ({source}): cannot read the netlist: {exc}"
            ) from exc
    elif isinstance(path_or_text, str):
        text = path_or_text
    else:
        raise TypeError(f"read_netlist wants a path or text, not "
                        f"{type(path_or_text).__name__}")
    return _Reader(text, cell, source).read()
