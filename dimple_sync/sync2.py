# ============================================================================
# sync2.py: circuit of the two-flop synchroniser and its choices
# ============================================================================
from __future__ import annotations

from dataclasses import dataclass

from .devices import MIN_W, NFET_W, PFET_MODELS, PFET_W, Fet, nfet, pfet

PORTS    = ("CLK", "D", "RESET_B", "Q", "VGND", "VNB", "VPB", "VPWR")
STAGES   = 2
RESETS   = ("device", "nand")
STYLES   = ("clocked", "tg", "jamb")  # clocked inverters, transmission gates, or a jamb first stage

# clock buffer (a pfet_01v8 no wider than keeps its HVTP opening inside),
# x1 inverter before the output stage, and reset devices
CLOCK_W  = (0.42, 0.60)
CLOCK_SVT_W = (0.52, 0.46)
X1_W     = (0.42, 0.42)
SMALL_W  = 0.42

# first-stage output, the net the metastability bench times
FIRST_OUTPUT = "q1"


class CircuitError(Exception):
    pass


@dataclass(frozen=True)
class Latch:
    """Storage pair of one latch: x is driven by its input, xb by the forward gate."""
    name: str          # M1, S1, M2, S2
    x: str
    xb: str
    parity: int        # value of x relative to the stage's D; xb holds the other


@dataclass(frozen=True)
class Choice:
    style: str = "clocked"                 # latch style of the first stage
    loop_pmos: str = PFET_MODELS[1]        # PMOS of the first stage
    edge_pmos: str = PFET_MODELS[0]        # PMOS of the clock buffer and output stage
    reset: str = "device"                  # reset of a clocked latch: device per node, or a NAND in the loop
    loop_n: float = MIN_W                  # widths of the first stage
    loop_p: float = MIN_W
    late_pmos: str = ""                    # PMOS of the second stage; empty for loop_pmos
    fingers: int = 1                       # fingers of each first-stage loop device
    forward_fingers: int = 0               # fingers of a first-stage forward gate; 0 for fingers
    clock_fingers: int = 1                 # fingers of each clock buffer device
    clock_pmos: str = ""                   # PMOS of the clock buffer; empty for edge_pmos

    def __post_init__(self):
        if self.style not in STYLES:
            raise CircuitError(f"latch style {self.style!r} is not one of {', '.join(STYLES)}")
        if self.reset not in RESETS:
            raise CircuitError(f"reset {self.reset!r} is not one of {', '.join(RESETS)}")
        for flavour in (self.loop_pmos, self.edge_pmos, self.second_pmos, self.buffer_pmos):
            if flavour not in PFET_MODELS:
                raise CircuitError(f"PMOS flavour {flavour!r} is not one of {', '.join(PFET_MODELS)}")
        for width, top in ((self.loop_n, NFET_W), (self.loop_p, PFET_W)):
            if not MIN_W <= width <= top or round(width * 1000) % 5:
                raise CircuitError(f"loop width {width} is not on the 5 nm grid from {MIN_W} to {top}")
        for count in (self.fingers, self.clock_fingers):
            if count not in (1, 2):
                raise CircuitError(f"{count} fingers: a loop or clock device has one or two")
        if self.forward_fingers not in (0, 1, 2, 3):
            raise CircuitError(f"{self.forward_fingers} forward fingers: a forward gate has one to three")

    @property
    def second_pmos(self) -> str:
        return self.late_pmos or self.loop_pmos

    @property
    def forward(self) -> int:
        return self.forward_fingers or self.fingers

    @property
    def buffer_pmos(self) -> str:
        return self.clock_pmos or self.edge_pmos

    @property
    def tag(self) -> str:
        flavour = {PFET_MODELS[0]: "hvt", PFET_MODELS[1]: "svt"}
        tag = (f"{self.style}-{self.reset}-loop{flavour[self.loop_pmos]}-edge{flavour[self.edge_pmos]}"
               f"-n{round(self.loop_n * 1000)}p{round(self.loop_p * 1000)}")
        if self.late_pmos:
            tag += f"-late{flavour[self.late_pmos]}"
        if self.fingers > 1:
            tag += f"-f{self.fingers}"
        if self.forward_fingers:
            tag += f"-fw{self.forward_fingers}"
        if self.clock_pmos:
            tag += f"-clock{flavour[self.clock_pmos]}"
        if self.clock_fingers > 1:
            tag += f"-c{self.clock_fingers}"
        return tag


# ----------------------------------------------------------------------------
# Builder
# ----------------------------------------------------------------------------
class Builder:
    def __init__(self, choice: Choice):
        self.choice = choice
        self.fets: list[Fet] = []
        self.latches: list[Latch] = []

    def n(self, name, d, g, s, w=SMALL_W):
        self.fets.append(nfet(name, d, g, s, w))

    def p(self, name, d, g, s, w=SMALL_W, model=None):
        self.fets.append(pfet(name, d, g, s, w, model or self.choice.loop_pmos))

    def inverter(self, name, a, y, wn, wp, model, cut=None):
        """Static inverter; cut adds a series NMOS gated by RESET_B under the pull-down."""
        self.p(f"MP{name}", y, a, "VPWR", wp, model)
        if cut:
            self.n(f"MN{name}", y, a, f"{y}_r", wn)
            self.n(f"MN{name}R", f"{y}_r", "RESET_B", "VGND", wn)
        else:
            self.n(f"MN{name}", y, a, "VGND", wn)

    def nand(self, name, a, y, wn, wp, model):
        """NAND of a and RESET_B, so y is held at 1 in reset."""
        self.p(f"MP{name}", y, a, "VPWR", wp, model)
        self.p(f"MP{name}R", y, "RESET_B", "VPWR", wp, model)
        self.n(f"MN{name}", y, a, f"{y}_r", wn)
        self.n(f"MN{name}R", f"{y}_r", "RESET_B", "VGND", wn)

    def clocked(self, name, a, y, on_n, on_p, wn, wp, model, cut=False, nand=False):
        """Clocked inverter (or NAND with RESET_B), on while on_n is high and on_p low."""
        self.p(f"MP{name}", f"{y}_{name.lower()}p", a, "VPWR", wp, model)
        if nand:
            self.p(f"MP{name}R", f"{y}_{name.lower()}p", "RESET_B", "VPWR", wp, model)
        self.p(f"MP{name}C", y, on_p, f"{y}_{name.lower()}p", wp, model)
        self.n(f"MN{name}C", y, on_n, f"{y}_{name.lower()}n", wn)
        if cut or nand:
            self.n(f"MN{name}", f"{y}_{name.lower()}n", a, f"{y}_{name.lower()}r", wn)
            self.n(f"MN{name}R", f"{y}_{name.lower()}r", "RESET_B", "VGND", wn)
        else:
            self.n(f"MN{name}", f"{y}_{name.lower()}n", a, "VGND", wn)

    def gate(self, name, a, b, on_n, on_p, w=SMALL_W, model=None):
        """Transmission gate between a and b."""
        self.n(f"MN{name}", b, on_n, a, w)
        self.p(f"MP{name}", b, on_p, a, w, model or self.choice.loop_pmos)

    def finger(self, name, count):
        """Copies the devices from the last one named name on as further fingers.

        A copy of an NMOS stack keeps its own inner nets, as the drawn second
        stack does; the PMOS copies share theirs, which the layout joins.
        """
        index = max(i for i, fet in enumerate(self.fets) if fet.name == name)
        group = [fet for fet in self.fets[index:]]
        shared = {net for fet in group if fet.kind == "p" for net in (fet.d, fet.s)}
        inner = {net for fet in group for net in (fet.d, fet.s) if "_" in net and net not in shared}
        for number in range(1, count):
            def own(net):
                return f"{net}{number}" if net in inner else net
            for fet in group:
                self.fets.append(Fet(f"{fet.name}{number}", fet.kind, own(fet.d), fet.g, own(fet.s), fet.w, fet.model))


@dataclass(frozen=True)
class Sizes:
    """Widths and PMOS flavour of one stage's devices, loop fingers apart."""
    n: float
    p: float
    model: str
    fingers: int = 1
    forward: int = 1


def stage_sizes(choice: Choice, stage: int) -> Sizes:
    # Every device of the first stage shares a diffusion island with a loop
    # device, so the whole stage takes the loop widths.
    if stage == 1:
        return Sizes(choice.loop_n, choice.loop_p, choice.loop_pmos, choice.fingers, choice.forward)
    return Sizes(SMALL_W, SMALL_W, choice.second_pmos)


def latch(build: Builder, tag: str, source: str, source_parity: int, x: str, xb: str,
          hold: tuple[str, str], open_: tuple[str, str], first: bool, sizes: Sizes) -> dict[str, int]:
    """One latch: input driver from source into x, forward gate x to xb, feedback xb to x.

    Parity is a node's value relative to D; with Q cleared to 0 every stage
    holds 0 in reset, so a node's reset value is its parity.  The node that
    resets to 1 is the one pulled up, by a PMOS on RESET_B (device) or by the
    gate that drives it becoming a NAND with RESET_B (nand).
    """
    choice = build.choice
    wn, wp, loop = sizes.n, sizes.p, sizes.model
    on_n, on_p = open_
    hold_n, hold_p = hold

    # input driver: inverting (clocked inverter, or inverter and gate) except
    # the slave gate of the transmission-gate style, which passes its source
    inverting = choice.style != "tg" or tag.startswith("M")
    parity = {x: source_parity ^ 1 if inverting else source_parity}
    parity[xb] = parity[x] ^ 1
    reset_node = x if parity[x] == 1 else xb
    device = choice.reset == "device"
    cut_x = device and reset_node == x

    # Only D can fight a reset node from outside the loop, because every later
    # input comes from a latch held in reset, so only the first input is cut.
    # Without a reset device on m1, a cut D driver would leave m1 floating
    # while CLK is low, so the nand style's D driver becomes a NAND with
    # RESET_B and holds m1 at 1 itself.
    pull_up = first and not device
    if choice.style != "tg":
        build.clocked(f"{tag}I", source, x, on_n, on_p, wn, wp, loop, cut=first, nand=pull_up)
    elif inverting:
        if pull_up:
            build.nand(f"{tag}D", source, f"{x}_in", wn, wp, loop)
        else:
            build.inverter(f"{tag}D", source, f"{x}_in", wn, wp, loop, cut=first)
        build.gate(f"{tag}T", f"{x}_in", x, on_n, on_p, wn, loop)
    else:
        build.gate(f"{tag}T", source, x, on_n, on_p, wn, loop)

    # forward gate
    if reset_node == xb and not device:
        build.nand(f"{tag}F", x, xb, wn, wp, loop)
    else:
        build.inverter(f"{tag}F", x, xb, wn, wp, loop, cut=device and reset_node == xb)
    build.finger(f"MP{tag}F", sizes.forward)

    # feedback
    nand = reset_node == x and not device
    if choice.style != "tg":
        build.clocked(f"{tag}B", xb, x, hold_n, hold_p, wn, wp, loop, cut=cut_x, nand=nand)
        build.finger(f"MP{tag}B", sizes.fingers)
    else:
        if nand:
            build.nand(f"{tag}B", xb, f"{x}_fb", wn, wp, loop)
        else:
            build.inverter(f"{tag}B", xb, f"{x}_fb", wn, wp, loop, cut=cut_x)
        build.finger(f"MP{tag}B", sizes.fingers)
        build.gate(f"{tag}G", f"{x}_fb", x, hold_n, hold_p, wn, loop)

    if device:
        build.p(f"MP{tag}S", reset_node, "RESET_B", "VPWR", wp, loop)
    build.latches.append(Latch(tag, x, xb, parity[x]))
    return parity


# ----------------------------------------------------------------------------
# Jamb latch
# ----------------------------------------------------------------------------
# Two plain inverters hold x and xb. While the latch is open, a clocked NMOS
# pair on each side pulls x low for data 0 and xb low for data 1, and in reset
# one NMOS on rst pulls x low. The loop carries no clock device, stack or
# reset gate, so it resolves with the inverters alone.
def jamb(build: Builder, tag: str, true: str, bar: str, x: str, xb: str, on: str, sizes: Sizes) -> None:
    wn, wp, model = sizes.n, sizes.p, sizes.model
    build.inverter(f"{tag}B", xb, x, wn, wp, model)
    build.finger(f"MP{tag}B", sizes.fingers)
    build.inverter(f"{tag}F", x, xb, wn, wp, model)
    build.finger(f"MP{tag}F", sizes.forward)
    build.n(f"MN{tag}WX", x, bar, f"{x}_tx", wn)
    build.n(f"MN{tag}CX", f"{x}_tx", on, "VGND", wn)
    build.n(f"MN{tag}WY", xb, true, f"{x}_ty", wn)
    build.n(f"MN{tag}CY", f"{x}_ty", on, "VGND", wn)
    build.n(f"MN{tag}R", x, "rst", "VGND", wn)
    build.latches.append(Latch(tag, x, xb, 0))


def jamb_stage(build: Builder, sizes: Sizes) -> None:
    """First stage of jamb latches: rst, the reset-gated data pair, master and slave."""
    model = sizes.model
    build.inverter("RI", "RESET_B", "rst", SMALL_W, SMALL_W, model)

    # D and RESET_B into db, so that m1 is written with 0 in reset
    build.p("MPDR", "db", "RESET_B", "VPWR", SMALL_W, model)
    build.p("MPDA", "db", "D", "VPWR", SMALL_W, model)
    build.n("MNDR", "db_n", "RESET_B", "VGND", SMALL_W)
    build.n("MNDA", "db", "D", "db_n", SMALL_W)
    build.p("MPDI", "dt", "db", "VPWR", SMALL_W, model)
    build.n("MNDI", "dt", "db", "VGND", sizes.n)

    jamb(build, "M1", "dt", "db", "m1", "m1b", "clkn", sizes)
    jamb(build, "S1", "m1", "m1b", "s1", "s1b", "clkp", sizes)


def circuit(choice: Choice, drive: int) -> tuple[Fet, ...]:
    """Devices of sync2 at one drive; x1, x2 and x4 share every stage."""
    return build(choice, drive).fets


def latches(choice: Choice) -> tuple[Latch, ...]:
    """Storage pairs of the four latches, in order from D, under their final net names."""
    return tuple(build(choice, 1).latches)


def build(choice: Choice, drive: int) -> Builder:
    if drive not in (1, 2, 4):
        raise CircuitError(f"sync2 has no drive {drive}")
    builder = Builder(choice)
    edge = choice.edge_pmos

    # clock buffer, once for both stages
    buffer = choice.buffer_pmos
    widths = CLOCK_SVT_W if buffer == PFET_MODELS[1] else CLOCK_W
    builder.inverter("CN", "CLK", "clkn", *widths, buffer)
    builder.finger("MPCN", choice.clock_fingers)
    builder.inverter("CP", "clkn", "clkp", *widths, buffer)
    builder.finger("MPCP", choice.clock_fingers)

    # stages: master open while CLK is low, slave while CLK is high
    source, parity = "D", 0
    for stage in range(1, STAGES + 1):
        sizes = stage_sizes(choice, stage)
        if stage == 1 and choice.style == "jamb":
            jamb_stage(builder, sizes)
            rename(builder, "s1", "q1")
            source = "q1"
            continue
        master = latch(builder, f"M{stage}", source, parity, f"m{stage}", f"m{stage}b",
                       hold=("clkp", "clkn"), open_=("clkn", "clkp"), first=stage == 1, sizes=sizes)
        master_out = f"m{stage}b"
        slave = latch(builder, f"S{stage}", master_out, master[master_out], f"s{stage}", f"s{stage}b",
                      hold=("clkn", "clkp"), open_=("clkp", "clkn"), first=False, sizes=sizes)
        # the stage's output is the slave node that carries D itself
        output = next(node for node, value in slave.items() if value == 0)
        rename(builder, output, f"q{stage}")
        source, parity = f"q{stage}", 0

    # x1 inverter, then the output stage
    builder.inverter("X", source, "qb", *X1_W, edge)
    for finger in range(drive):
        builder.p(f"MPO{finger}", "Q", "qb", "VPWR", PFET_W, edge)
        builder.n(f"MNO{finger}", "Q", "qb", "VGND", NFET_W)
    builder.fets = tuple(builder.fets)
    return builder


def rename(build: Builder, old: str, new: str) -> None:
    """Renames a net in every device, including nets that grow from its name."""
    def swap(net):
        if net == old:
            return new
        if net.startswith(old + "_"):
            return new + net[len(old):]
        return net
    build.fets = [Fet(f.name, f.kind, swap(f.d), swap(f.g), swap(f.s), f.w, f.model) for f in build.fets]
    build.latches = [Latch(latch.name, swap(latch.x), swap(latch.xb), latch.parity) for latch in build.latches]


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
# Junction areas as in a drawn cell (c2r_1's extraction): 0.215 um of
# diffusion past the gate where a contact lands, 0.14 um where two devices in
# series share an uncontacted strip.
CONTACTED = 0.215
SHARED    = 0.14


def subckt(name: str, fets: tuple[Fet, ...], wiring_f: float = 0.0) -> str:
    """SPICE subcircuit, with junction areas and wiring capacitance on internal nets."""
    channel = {}
    gates = {fet.g for fet in fets}
    for fet in fets:
        for net in (fet.d, fet.s):
            channel[net] = channel.get(net, 0) + 1
    series = {net for net, count in channel.items() if count == 2 and net not in gates and net not in PORTS}

    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for fet in fets:
        sides = []
        for net in (fet.d, fet.s):
            strip = SHARED if net in series else CONTACTED
            sides.append((fet.w * strip, 2 * strip + fet.w))
        (ad, pd), (as_, ps) = sides
        lines.append(f"X{fet.name} {fet.d} {fet.g} {fet.s} {fet.b} sky130_fd_pr__{fet.model} "
                     f"w={fet.w:.3f} l=0.15 ad={ad:.5f} as={as_:.5f} pd={pd:.4f} ps={ps:.4f}")
    if wiring_f:
        nets = sorted({net for fet in fets for net in (fet.d, fet.g, fet.s)} - set(PORTS))
        for number, net in enumerate(nets):
            lines.append(f"Cw{number} {net} VGND {wiring_f:.4e}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def columns(fets: tuple[Fet, ...]) -> int:
    """Gate columns of the row: the longer of the NMOS and PMOS device rows."""
    return max(sum(1 for fet in fets if fet.kind == "n"), sum(1 for fet in fets if fet.kind == "p"))


def spice_netlist(cell: str, fets: tuple[Fet, ...]) -> str:
    """The cell as the schematic's netlister writes it, for a candidate with no sheet."""
    lines = [f".subckt {cell} {' '.join(PORTS)}",
             "*.PININFO CLK:I D:I RESET_B:I Q:O VGND:B VNB:B VPB:B VPWR:B"]
    for fet in fets:
        lines.append(f"X{fet.name} {fet.d} {fet.g} {fet.s} {fet.b} sky130_fd_pr__{fet.model} "
                     f"L=0.15 W={fet.w:g} nf=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
