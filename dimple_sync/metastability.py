# ============================================================================
# metastability.py: latch tau, T_w and MTBF of synchronisers
# ============================================================================
from __future__ import annotations

import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .characterise import CharacteriseError
from .characterise.corners import corner as corner_named
from .characterise.corners import bench_header
from .characterise.runner import Session
from .spice import SPICEINIT, SpiceError, signoff_inputs
from .storage import Circuit, StorageError, find_latches, latch_names, read_circuit

KIT    = "sky130_fd_sc_hd"
FLOP   = f"{KIT}__dfrtp_1"
YEAR_S = 365.25 * 86400

# specification conditions
F_CLK  = 200e6
F_DATA = 20e6

# kick method
SWEEP_STEP   = 1e-3         # coarse DC sweep of the forced node
FINE_SPAN    = 2e-3
FINE_STEP    = 2e-6
KICK         = 1e-6         # volts on the forced node at release
FIT_FROM     = 3e-4         # node difference where the fit starts
DECADES      = 2            # growth the fit spans
FIT_POINTS   = 20
AGREEMENT    = 0.05         # tau of the two halves of the window, relative
TAU_WINDOW   = 4e-9
RELEASE      = 2e-12
TIGHT        = "option reltol=1e-6 vntol=1e-10"
DEFAULT      = "option reltol=1e-3 vntol=1e-6 abstol=1e-12 chgtol=1e-14"

# T_w bisection
RAMP         = 50e-12
T_RESET      = 0.5e-9       # RESET_B released here
T_STORE      = 1.5e-9       # a CLK pulse stores D's level before its timed edge,
                            # 1 ns after reset, which a jamb master at ss needs to take it
STORE_HIGH   = 1.5e-9
T_EDGE       = 4.5e-9       # the sampling edge starts here
SETTLE       = 3.0e-9       # CLK stays high this long after the edge
EDGES        = ("rise", "fall")
BRACKET      = (-0.5e-9, 1.0e-9)    # D-to-CLK offset: not captured, captured
RESOLUTION   = 1e-13
STEPS        = math.ceil(math.log2((BRACKET[1] - BRACKET[0]) / RESOLUTION))
GROWTH_TAUS  = 1.0          # least growth of the first-stage delay, in taus
PUSHOUT      = 0.1          # setup: clock-to-output grown by this fraction
FAR_POINT    = 4            # second point, in final bracket widths past the first
BRACKET_SLACK = 1.5         # the boundary found from the delays may sit this far out
LOAD         = 5e-15

# offset method
OFFSET_RESOLUTION = 1e-17
OFFSET_STEPS      = math.ceil(math.log2((BRACKET[1] - BRACKET[0]) / OFFSET_RESOLUTION))
OFFSET_NEAREST    = 1e-16
OFFSET_DECADES    = 3
OFFSET_STEP       = 1e-12


class MetastabilityError(Exception):
    pass


# ----------------------------------------------------------------------------
# Formulas
# ----------------------------------------------------------------------------
def fit_tau(times, difference, start=FIT_FROM, decades=DECADES, after=0.0) -> float:
    """Time constant of exponential growth of |difference| across the given decades."""
    times = np.asarray(times, dtype=float)
    size = np.abs(np.asarray(difference, dtype=float))
    if times.shape != size.shape or times.size < 2:
        raise MetastabilityError("fit: times and differences differ in length or are empty")
    top = start * 10 ** decades
    late = times >= after
    above_top = np.nonzero(late & (size >= top))[0]
    if not above_top.size:
        raise MetastabilityError(f"fit: the difference grew to {size[late].max():.3g} V, short of "
                                 f"{decades} decades from {start:.3g} V")
    end = above_top[0]
    below_start = np.nonzero(late[:end] & (size[:end] < start))[0]
    if not below_start.size:
        raise MetastabilityError(f"fit: the difference never lay below {start:.3g} V before it grew")
    begin = below_start[-1] + 1
    window = slice(begin, end)
    if end - begin < FIT_POINTS:
        raise MetastabilityError(f"fit: only {end - begin} points across {decades} decades")
    slope, _ = np.polyfit(times[window], np.log(size[window]), 1)
    if slope <= 0:
        raise MetastabilityError("fit: the difference does not grow")

    # each decade on its own must give the same tau, or the growth is not one exponential
    middle = begin + int(np.searchsorted(size[begin:end], start * 10 ** (decades / 2)))
    halves = []
    for part in (slice(begin, middle), slice(middle, end)):
        if part.stop - part.start < FIT_POINTS // 2:
            raise MetastabilityError(f"fit: only {part.stop - part.start} points in half of the window")
        halves.append(np.polyfit(times[part], np.log(size[part]), 1)[0])
    if min(halves) <= 0 or abs(1 / halves[0] - 1 / halves[1]) > AGREEMENT / slope:
        raise MetastabilityError(f"fit: growth is not exponential (tau {1e12 / halves[0]:.4g} ps in the first "
                                 f"half, {1e12 / halves[1]:.4g} ps in the second)")
    return 1.0 / slope


def window_tw(dt: float, delay: float, nominal: float, tau_first_master: float) -> float:
    """T_w = dt exp((t_d(dt) - t_d,nom) / tau of the first master)."""
    if dt <= 0 or tau_first_master <= 0:
        raise MetastabilityError(f"T_w: dt {dt:.3g} s and tau {tau_first_master:.3g} s must be positive")
    growth = delay - nominal
    if growth < GROWTH_TAUS * tau_first_master:
        raise MetastabilityError(
            f"T_w: the first stage's delay grew {growth * 1e12:.3g} ps at {dt:.3g} s from the capture "
            f"boundary, less than {GROWTH_TAUS:g} tau ({tau_first_master * 1e12:.3g} ps): it is not "
            f"the output of the resolving stage")
    return dt * math.exp(growth / tau_first_master)


def boundary_distance(near: float, near_delay: float, far: float, far_delay: float, nominal: float,
                      tau: float, bracket: float) -> float:
    """Distance of the near point from the boundary, from two delays on t_d = t_cq + tau ln(T_w / dt).

    With g = t_d - t_cq, exp(-g / tau) = dt / T_w at each point, so the
    known spacing of the two points gives T_w and then the near point's dt.
    """
    if not far > near or tau <= 0:
        raise MetastabilityError(f"boundary: points {near:.6g} s and {far:.6g} s, tau {tau:.3g} s")
    near_share = math.exp(-(near_delay - nominal) / tau)
    far_share = math.exp(-(far_delay - nominal) / tau)
    if not far_share > near_share:
        raise MetastabilityError(
            f"boundary: the delay {near_delay * 1e12:.4g} ps near the boundary is not longer than "
            f"{far_delay * 1e12:.4g} ps farther out")
    distance = (far - near) * near_share / (far_share - near_share)
    if not 0 < distance <= BRACKET_SLACK * bracket:
        raise MetastabilityError(
            f"boundary: the delays place the boundary {distance:.3g} s from the near point, outside the "
            f"final bracket of {bracket:.3g} s")
    return distance


def phases(period: float, taus: list[float], clock_to_output: float, setup: float) -> list[tuple[float, float]]:
    """Resolution phases from the sampling edge to the edge that samples the last stage.

    taus are those of the latches resolving in turn (master 1, slave 1, master
    2, ...); each holds for half a period, the first less clock-to-output and
    the last less setup.
    """
    if not taus or len(taus) % 2:
        raise MetastabilityError(f"phases: {len(taus)} latch taus, not master and slave pairs")
    times = [period / 2] * len(taus)
    times[0] -= clock_to_output
    times[-1] -= setup
    if min(times) <= 0:
        raise MetastabilityError(f"phases: clock-to-output {clock_to_output * 1e12:.4g} ps and setup "
                                 f"{setup * 1e12:.4g} ps leave no time in a half period")
    return list(zip(times, taus))


def mtbf_years(resolving: list[tuple[float, float]], tw: float, f_clk: float = F_CLK,
               f_data: float = F_DATA) -> float:
    """MTBF = exp(sum of t_phase / tau_phase) / (T_w f_clk f_data), in years."""
    if tw <= 0:
        raise MetastabilityError(f"MTBF: T_w {tw:.3g} s must be positive")
    exponent = sum(time / tau for time, tau in resolving)
    return math.exp(exponent) / (tw * f_clk * f_data) / YEAR_S


# ----------------------------------------------------------------------------
# Bench circuit
# ----------------------------------------------------------------------------
# The stages are one cell (a synchroniser) or two dfrtp_1 in series.  Each
# latch's pair is brought out through a copy of the subcircuit with extra
# ports, and its first node can be forced through a switch.
@dataclass
class Setup:
    label: str
    circuit: Circuit
    first_output: str          # net of the first stage's output inside the cell, or None for two flops
    latches: list[tuple[str, str]]
    names: list[str]

    @property
    def probe(self) -> str:
        return f"{self.circuit.name}__probe"


def setup_for(label: str, circuit: Circuit, first_output: str | None = None) -> Setup:
    try:
        latches = find_latches(circuit)
    except StorageError as error:
        raise MetastabilityError(str(error)) from None
    if first_output is None:
        latches = latches[:2]
    elif first_output not in {net for device in circuit.devices for net in (device.d, device.s)}:
        raise MetastabilityError(f"{circuit.name}: no first-stage output net {first_output}")
    return Setup(label, circuit, first_output, latches, latch_names(len(latches)))


def probe_nets(setup: Setup) -> dict[str, str]:
    """Top-level names of the brought-out nets; a first output that is a storage node keeps one."""
    names = {}
    for index, (x, y) in enumerate(setup.latches):
        names.setdefault(x, f"p{index}x")
        names.setdefault(y, f"p{index}y")
    if setup.first_output:
        names.setdefault(setup.first_output, "q1")
    return names


def probe_subckt(setup: Setup) -> str:
    extra = list(probe_nets(setup))
    lines = [f".subckt {setup.probe} {' '.join(setup.circuit.ports)} {' '.join(extra)}"]
    lines += setup.circuit.body
    lines.append(f".ends {setup.probe}")
    return "\n".join(lines) + "\n"


def connect(ports: tuple[str, ...], nets: dict[str, str], who: str) -> str:
    try:
        return " ".join(nets[port] for port in ports)
    except KeyError as error:
        raise MetastabilityError(f"{who}: no connection for port {error.args[0]}") from None


def bench_deck(setup: Setup, header: str, cells: str) -> str:
    """Deck of the stages, their sources and a forcing path for each latch."""
    nets = {"CLK": "clk", "D": "d", "RESET_B": "rb", "VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}
    probes = list(probe_nets(setup).values())
    ports = setup.circuit.ports
    if setup.first_output:
        first = connect(ports, {**nets, "Q": "q"}, setup.label)
        stages = [f"Xstage1 {first} {' '.join(probes)} {setup.probe}"]
    else:
        first = connect(ports, {**nets, "Q": "q1"}, setup.label)
        second = connect(ports, {**nets, "D": "q1", "Q": "q"}, setup.label)
        stages = [f"Xstage1 {first} {' '.join(probes)} {setup.probe}",
                  f"Xstage2 {second} {setup.circuit.name}"]

    lines = [f"{setup.label} metastability bench", header, cells, probe_subckt(setup),
             "Vdd  vdd 0 {vdd}",
             "Vrb  rb  0 pwl(0 0 1 0)",
             "Vclk clk 0 pwl(0 0 1 0)",
             "Vd   d   0 pwl(0 0 1 0)",
             *stages,
             f"Cload q 0 {LOAD:g}",
             ".model force sw vt=0.5 vh=0.1 ron=1 roff=1e15"]
    names = probe_nets(setup)
    for index, (x, _) in enumerate(setup.latches):
        lines += [f"Sforce{index} {names[x]} f{index} c{index} 0 force",
                  f"Vforce{index} f{index} 0 dc 0",
                  f"Vcontrol{index} c{index} 0 pwl(0 0 1 0)"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def pwl(points) -> str:
    return "[ " + " ".join(f"{time:.12e} {value:.6g}" for time, value in points) + " ]"


def level(value) -> str:
    return pwl([(0, value), (1, value)])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
@dataclass
class Window:
    """Capture window of one D edge, and MTBF as if every transition of D were that edge."""
    nominal: float
    delay: float
    dt: float
    boundary: float
    tw: float
    setup_time: float
    mtbf_years: float


@dataclass
class Figures:
    label: str
    taus: dict[str, float]
    windows: dict[str, Window]      # by D edge; empty when only the taus were measured
    mtbf_years: float               # both edges

    @property
    def tau(self) -> float:
        return max(self.taus.values())

    def printed(self) -> list[tuple[str, float]]:
        rows = [(f"{self.label}_tau_{name}_ps", tau * 1e12) for name, tau in self.taus.items()]
        rows.append((f"{self.label}_tau_ps", self.tau * 1e12))
        for edge, window in self.windows.items():
            rows += [(f"{self.label}_tw_{edge}_ps", window.tw * 1e12),
                     (f"{self.label}_tcq_{edge}_ps", window.nominal * 1e12),
                     (f"{self.label}_tsu_{edge}_ps", window.setup_time * 1e12),
                     (f"{self.label}_mtbf_{edge}_years", window.mtbf_years)]
        rows.append((f"{self.label}_mtbf_years", self.mtbf_years))
        return rows


class Bench:
    def __init__(self, setup: Setup, header: str, cells: str, vdd: float, folder: Path):
        self.setup = setup
        self.vdd = vdd
        self.folder = Path(folder)
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / "bench.sp").write_text(bench_deck(setup, header, cells))
        self.runs = 0
        try:
            self.session = Session("bench.sp", str(self.folder), setup.label)
        except CharacteriseError as error:
            raise MetastabilityError(str(error)) from None

    def close(self):
        self.session.close()

    def command(self, text: str) -> str:
        try:
            return self.session.command(text)
        except CharacteriseError as error:
            raise MetastabilityError(str(error)) from None

    def waves(self, names: list[str], commands: list[str]) -> tuple[np.ndarray, list[np.ndarray]]:
        self.runs += 1
        data = f"run{self.runs}.txt"
        self.command("\n".join(commands + [f"wrdata {data} {' '.join(names)}", "destroy all"]))
        path = self.folder / data
        try:
            table = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise MetastabilityError(f"{self.setup.label}: cannot read {path}: {error}") from None
        if table.shape[0] < 2 or table.shape[1] < 2 * len(names):
            raise MetastabilityError(f"{self.setup.label}: {path} holds {table.shape}, "
                                     f"not {2 * len(names)} columns")
        path.unlink()
        return table[:, 0], [table[:, 2 * column + 1] for column in range(len(names))]

    # ------------------------------------------------------------------------
    # Kick method
    # ------------------------------------------------------------------------
    def probe(self, index: int) -> tuple[str, str]:
        names = probe_nets(self.setup)
        x, y = self.setup.latches[index]
        return names[x], names[y]

    def balance(self, index: int, low: float, high: float, step: float) -> tuple[np.ndarray, ...]:
        sweep, (current, other) = self.waves(
            [f"i(vforce{index})", f"v({self.probe(index)[1]})"],
            [f"alter @vcontrol{index}[pwl] = {level(1)}",
             f"dc vforce{index} {low:.7g} {high:.7g} {step:.4g}"])
        return sweep, current, other

    def tau(self, index: int, clock: float) -> float:
        """Tau of latch index with CLK held at clock, by a kick from its balance point."""
        name = f"{self.setup.label} {self.setup.names[index]}"
        self.command("\n".join([f"alter @vclk[pwl] = {level(clock)}", f"alter @vrb[pwl] = {level(self.vdd)}",
                                f"alter @vd[pwl] = {level(0)}"]))
        sweep, current, _ = self.balance(index, -0.05 * self.vdd, 1.05 * self.vdd, SWEEP_STEP)
        inside = (sweep > 0.05 * self.vdd) & (sweep < 0.95 * self.vdd)
        sign = np.sign(current)
        crossings = [k for k in range(len(sweep) - 1)
                     if inside[k] and inside[k + 1] and sign[k] != sign[k + 1]]
        if len(crossings) != 1:
            raise MetastabilityError(f"{name}: {len(crossings)} balance points between the rails, not one")
        middle = sweep[crossings[0]]
        sweep, current, other = self.balance(index, middle - FINE_SPAN, middle + FINE_SPAN, FINE_STEP)
        sign = np.sign(current)
        fine = [k for k in range(len(sweep) - 1) if sign[k] != sign[k + 1]]
        if len(fine) != 1:
            raise MetastabilityError(f"{name}: {len(fine)} balance points in the fine sweep, not one")
        k = fine[0]
        share = current[k] / (current[k] - current[k + 1])
        balance_x = sweep[k] + share * (sweep[k + 1] - sweep[k])
        balance_y = other[k] + share * (other[k + 1] - other[k])

        times, (x, y) = self.waves(
            [f"v({node})" for node in self.probe(index)],
            [f"alter vforce{index} dc = {balance_x + KICK:.9f}",
             f"alter @vcontrol{index}[pwl] = {pwl([(0, 1), (RELEASE / 2, 1), (RELEASE, 0)])}",
             TIGHT,
             f"tran 0.05p {TAU_WINDOW:.4e} 0 1p",
             DEFAULT,
             f"alter @vcontrol{index}[pwl] = {level(0)}"])
        try:
            return fit_tau(times, (x - y) - (balance_x - balance_y), after=RELEASE)
        except MetastabilityError as error:
            raise MetastabilityError(f"{name}: {error}") from None

    # ------------------------------------------------------------------------
    # Capture boundary and T_w
    # ------------------------------------------------------------------------
    def trial(self, offset: float, pulse: float | None = None, step: float = 5e-12,
              edge: str = "rise") -> tuple[bool, float]:
        """Whether the first stage takes D's edge at this D-to-CLK offset, and its delay.

        A CLK pulse first stores D's level before the edge (0 for a rising D,
        1 for a falling one). With a pulse, CLK falls again that long after
        the sampling edge rose, so that the first stage's slave resolves what
        its master did not.
        """
        if edge not in EDGES:
            raise MetastabilityError(f"{self.setup.label}: D edge {edge!r} is not one of {', '.join(EDGES)}")
        vdd = self.vdd
        stop = T_EDGE + SETTLE
        start = T_EDGE - offset
        if start <= T_STORE + STORE_HIGH + RAMP:
            raise MetastabilityError(f"{self.setup.label}: offset {offset:.3g} s reaches into the storing pulse")
        clock = [(0, 0), (T_STORE, 0), (T_STORE + RAMP, vdd), (T_STORE + STORE_HIGH, vdd),
                 (T_STORE + STORE_HIGH + RAMP, 0), (T_EDGE, 0), (T_EDGE + RAMP, vdd)]
        if pulse is not None:
            clock += [(T_EDGE + pulse, vdd), (T_EDGE + pulse + RAMP, 0)]
        before, after = (0, vdd) if edge == "rise" else (vdd, 0)
        commands = [f"alter @vrb[pwl] = {pwl([(0, 0), (T_RESET, 0), (T_RESET + RAMP, vdd)])}",
                    f"alter @vclk[pwl] = {pwl(clock)}",
                    f"alter @vd[pwl] = {pwl([(0, before), (start, before), (start + RAMP, after)])}",
                    f"tran {step / 5:.3e} {stop:.4e} 0 {step:.3e}"]
        output_net = probe_nets(self.setup).get(self.setup.first_output, "q1")
        times, (clock, output) = self.waves(["v(clk)", f"v({output_net})"], commands)
        if times[-1] < stop * (1 - 1e-9):
            raise MetastabilityError(f"{self.setup.label}: the run stopped at {times[-1]:.4g} s")

        # the output measured against half the supply in the sense of D's edge
        sense = output - vdd / 2 if edge == "rise" else vdd / 2 - output
        sampling = T_EDGE + RAMP / 2
        held = np.nonzero(times <= sampling)[0]
        if not held.size or sense[held[-1]] > 0:
            stored = "1" if edge == "rise" else "0"
            raise MetastabilityError(f"{self.setup.label}: the first-stage output held {stored} before the "
                                     f"sampling edge, not the level the storing pulse wrote")
        if not sense[-1] > 0:
            return False, math.nan
        crossed = np.nonzero((times > sampling) & (sense > 0))[0]
        index = crossed[0]
        share = -sense[index - 1] / (sense[index] - sense[index - 1])
        crossing = times[index - 1] + share * (times[index] - times[index - 1])
        return True, crossing - sampling

    def boundary(self, edge: str = "rise") -> dict:
        late, early = BRACKET
        captured, nominal = self.trial(early, edge=edge)
        if not captured:
            raise MetastabilityError(f"{self.setup.label}: D {edge} {early * 1e9:g} ns before CLK was not captured")
        if self.trial(late, edge=edge)[0]:
            raise MetastabilityError(f"{self.setup.label}: D {edge} {-late * 1e9:g} ns after CLK was captured")
        delay = nominal
        for _ in range(STEPS):
            middle = (late + early) / 2
            taken, when = self.trial(middle, edge=edge)
            if taken:
                early, delay = middle, when
            else:
                late = middle
        # a second point a few bracket widths further out places the boundary
        # inside the final bracket, from the logarithmic law of the two delays
        farther = early + FAR_POINT * (early - late)
        taken, far_delay = self.trial(farther, edge=edge)
        if not taken:
            raise MetastabilityError(f"{self.setup.label}: D {edge} {farther * 1e12:.4f} ps before CLK was "
                                     f"not captured")
        return {"nominal": nominal, "near": early, "delay": delay, "far": farther, "far_delay": far_delay,
                "bracket": early - late}

    # ------------------------------------------------------------------------
    # Offset method, the second simulation of tau
    # ------------------------------------------------------------------------
    def slave_pulse(self) -> float:
        """CLK high for the first stage's nominal delay: normal data just reaches its
        output, and a master near the boundary has not resolved when CLK falls."""
        taken, nominal = self.trial(BRACKET[1])
        if not taken:
            raise MetastabilityError(f"{self.setup.label}: D {BRACKET[1] * 1e9:g} ns before CLK was not captured")
        return nominal

    def offset_slope(self, pulse: float | None = None) -> dict:
        """Slope of the first-stage delay against ln(offset from the boundary).

        The boundary is bisected to OFFSET_RESOLUTION at tight tolerance, then
        the delay is taken at offsets spread over OFFSET_DECADES above
        OFFSET_NEAREST from it.
        """
        self.command(TIGHT)
        late, early = BRACKET
        if not self.trial(early, pulse, OFFSET_STEP)[0] or self.trial(late, pulse, OFFSET_STEP)[0]:
            raise MetastabilityError(f"{self.setup.label}: the bracket {BRACKET} does not hold the boundary")
        for _ in range(OFFSET_STEPS):
            middle = (late + early) / 2
            if self.trial(middle, pulse, OFFSET_STEP)[0]:
                early = middle
            else:
                late = middle
        boundary = (late + early) / 2
        points = []
        for distance in np.logspace(math.log10(OFFSET_NEAREST), math.log10(OFFSET_NEAREST) + OFFSET_DECADES,
                                    3 * OFFSET_DECADES + 1):
            taken, delay = self.trial(boundary + distance, pulse, OFFSET_STEP)
            if not taken:
                raise MetastabilityError(f"{self.setup.label}: not captured {distance:.3g} s past the boundary")
            points.append((distance, delay))
        self.command(DEFAULT)
        distances, delays = np.array(points).T
        slope, _ = np.polyfit(np.log(distances), delays, 1)
        if slope >= 0:
            raise MetastabilityError(f"{self.setup.label}: the delay does not grow towards the boundary")
        return {"tau": -slope, "boundary": boundary, "points": points, "pulse": pulse}


def window_of(label: str, taus: dict[str, float], edge: dict, stages: int) -> Window:
    """T_w of one D edge with the first master's tau, and MTBF over the phases of stages - 1 cycles."""
    if "m1" not in taus:
        raise MetastabilityError(f"{label}: no tau of the first master")
    first_master = taus["m1"]
    dt = boundary_distance(edge["near"], edge["delay"], edge["far"], edge["far_delay"], edge["nominal"],
                           first_master, edge["bracket"])
    tw = window_tw(dt, edge["delay"], edge["nominal"], first_master)
    boundary = edge["near"] - dt
    setup_time = boundary + tw * math.exp(-PUSHOUT * edge["nominal"] / first_master)
    try:
        resolving = [taus[name] for name in latch_names(2 * (stages - 1))]
    except KeyError as error:
        raise MetastabilityError(f"{label}: no tau of latch {error.args[0]}") from None
    years = mtbf_years(phases(1 / F_CLK, resolving, edge["nominal"], setup_time), tw)
    return Window(edge["nominal"], edge["delay"], dt, boundary, tw, setup_time, years)


def both_edges(years: list[float]) -> float:
    """MTBF of data whose transitions alternate between the edges: the mean of their failure rates."""
    if not years or min(years) <= 0:
        raise MetastabilityError(f"MTBF of both edges: figures {years} must be positive")
    return len(years) / sum(1 / value for value in years)


def summarise(label: str, taus: dict[str, float], edges: dict[str, dict], stages: int) -> Figures:
    """The window of each D edge, and MTBF with both."""
    missing = [edge for edge in EDGES if edge not in edges]
    if missing:
        raise MetastabilityError(f"{label}: no capture window of D {' or '.join(missing)}")
    windows = {}
    for edge in EDGES:
        try:
            windows[edge] = window_of(label, taus, edges[edge], stages)
        except MetastabilityError as error:
            raise MetastabilityError(f"{label}, D {edge}: {error}") from None
    return Figures(label, dict(taus), windows, both_edges([window.mtbf_years for window in windows.values()]))


def measure(setup: Setup, header: str, cells: str, vdd: float, folder: Path, window: bool = True,
            side_by_side: bool = False) -> Figures:
    """Every latch's tau and, with window, T_w of both D edges and MTBF of the stages.

    side_by_side runs the kicks and each edge's bisection in ngspice processes
    of their own, each in a folder of its own under folder.
    """
    if side_by_side and window:
        with ThreadPoolExecutor(max_workers=1 + len(EDGES)) as pool:
            kicks = pool.submit(measure, setup, header, cells, vdd, Path(folder) / "kick", False)
            started = {edge: pool.submit(bench_boundary, setup, header, cells, vdd, Path(folder) / edge, edge)
                       for edge in EDGES}
            taus = kicks.result().taus
            edges = {edge: future.result() for edge, future in started.items()}
    else:
        bench = Bench(setup, header, cells, vdd, folder)
        try:
            taus = {name: bench.tau(index, vdd if name.startswith("m") else 0.0)
                    for index, name in enumerate(setup.names)}
            edges = {edge: bench.boundary(edge) for edge in EDGES} if window else None
        finally:
            bench.close()
    if edges is None:
        return Figures(setup.label, taus, {}, math.nan)
    # two dfrtp_1 in series are two stages, of which the bench sees the first
    stages = len(setup.names) // 2 if setup.first_output else 2
    return summarise(setup.label, taus, edges, stages)


def bench_boundary(setup: Setup, header: str, cells: str, vdd: float, folder: Path, edge: str) -> dict:
    bench = Bench(setup, header, cells, vdd, folder)
    try:
        return bench.boundary(edge)
    finally:
        bench.close()


# ----------------------------------------------------------------------------
# signoff command bench
# ----------------------------------------------------------------------------
def short_name(cell: str) -> str:
    return cell.split("__", 1)[1]


def run_signoff(cells: list[str]) -> list[tuple[str, float]]:
    """Figures of each named cell at the corner that signoff sets in the environment."""
    try:
        header, netlist, work, vdd = signoff_inputs()
    except SpiceError as error:
        raise MetastabilityError(str(error)) from None
    if FLOP not in cells:
        cells = [FLOP] + cells
    setups = {cell: setup_of(cell, netlist) for cell in cells}

    # one ngspice process a cell, side by side
    with ThreadPoolExecutor(max_workers=len(cells)) as pool:
        started = {cell: pool.submit(measure, setups[cell], header, netlist, vdd, work / short_name(cell))
                   for cell in cells}
        figures = {cell: future.result() for cell, future in started.items()}
    printed = [row for cell in cells for row in figures[cell].printed()]
    for cell in cells:
        if cell != FLOP:
            printed.append((f"{short_name(cell)}_tau_ratio", figures[cell].tau / figures[FLOP].tau))
    return printed


# ----------------------------------------------------------------------------
# Runs outside signoff
# ----------------------------------------------------------------------------
def corner_header(corner_name: str) -> tuple[str, float]:
    """The header signoff writes for a corner: models, temperature and supply."""
    try:
        corner = corner_named(corner_name)
        header = bench_header(corner)
    except CharacteriseError as error:
        raise MetastabilityError(str(error)) from None
    return header, corner.vdd


def setup_of(cell: str, netlist: str) -> Setup:
    try:
        circuit = read_circuit(netlist, cell)
    except StorageError as error:
        raise MetastabilityError(str(error)) from None
    if cell == FLOP:
        return setup_for(short_name(cell), circuit)
    return setup_for(short_name(cell), circuit, first_output="q1")


def offset_run(netlist_path: str, cell: str, corner_name: str, slave: bool, work: str) -> dict:
    header, vdd = corner_header(corner_name)
    try:
        netlist = Path(netlist_path).read_text()
    except OSError as error:
        raise MetastabilityError(str(error)) from None
    setup = setup_of(cell, netlist)
    tag = "slave" if slave else "master"
    bench = Bench(setup, header, netlist, vdd, Path(work) / f"{setup.label}-{corner_name}-{tag}")
    try:
        return bench.offset_slope(bench.slave_pulse() if slave else None)
    finally:
        bench.close()
