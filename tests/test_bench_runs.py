# ============================================================================
# test_bench_runs.py: energy and synchroniser reset benches run by signoff
# ============================================================================
import os
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dimple_sync import bench_runs, circuit_study, clocked_bench, spice
from dimple_sync.__main__ import main
from dimple_sync.characterise.corners import bench_header, corner
from dimple_sync.characterise.tables import block, cell_body, groups, lookup, read_table
from dimple_sync.schematics import CHOICE_FILE, read_choice
from dimple_sync.sync2 import latches

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "bench_runs"
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY   = ROOT / "build" / "lib" / "sky130_ds_sc_7t__tt_025C_1v80.lib"
CONFIG    = ROOT / "signoff" / "library.toml"
CELL      = "sky130_ds_sc_7t__sync2_1"
FLOP      = "sky130_fd_sc_hd__dfrtp_1"
SYNC2     = [f"sky130_ds_sc_7t__sync2_{drive}" for drive in (1, 2, 4)]

VDD       = 1.8
KIT_LIB   = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# the bench's 50 ps ramps and 5 fF load, in the Liberty's units (20 to 80 %, ns, pF)
SLEW      = 0.6 * 0.05
LOAD      = 0.005

# signoff's arcs check holds Liberty energies within this factor
ENERGY_FACTOR = 1.35


def case_logs():
    return {name: (CASES / f"energy_{name}_tt.txt").read_text() for name in bench_runs.ENERGY_DECKS}


def with_value(log, name, value):
    changed, count = re.subn(rf"^({name}\s*=\s*)\S+", rf"\g<1>{value}", log, flags=re.MULTILINE)
    assert count == 1, f"{name} is printed {count} times"
    return changed


def bench(name):
    benches = tomllib.loads(CONFIG.read_text())["bench"]
    found = [entry for entry in benches if entry["name"] == name]
    assert len(found) == 1, f"{CONFIG.name} has {len(found)} benches named {name}"
    return found[0]


def need(path, how):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run {how}")


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def signoff_environment(monkeypatch, folder, corner_name, cells):
    """The environment that signoff gives a command bench, for one corner."""
    setting = corner(corner_name)
    header = folder / "header.spice"
    header.write_text(bench_header(setting))
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", f"{setting.vdd:g}")


def extracted(*cells):
    paths = [EXTRACTED / f"{cell}.spice" for cell in cells]
    for path in paths:
        need(path, "make extract")
    return "".join(path.read_text() for path in paths)


# ----------------------------------------------------------------------------
# Configuration and committed decks
# ----------------------------------------------------------------------------
def test_energy_bench_names_every_cell_its_decks_place():
    assert sorted(bench("energy")["cell"]) == bench_runs.deck_cells(bench_runs.energy_decks(ROOT))


def test_reset_rows_bind_every_sync2_drive_at_the_study_factor():
    config = tomllib.loads(CONFIG.read_text())
    rows = {spec["figure"]: spec["max"] for spec in config["spec"] if spec["figure"].startswith("sync_reset.")}
    assert rows == {f"sync_reset.{cell.split('__')[1]}_reset_ratio": circuit_study.RESET_FACTOR for cell in SYNC2}
    assert bench("sync_reset")["cell"] == SYNC2
    assert bench("sync_reset")["command"].split()[-3:] == SYNC2


def test_metastability_bench_measures_sync2_1():
    entry = bench("metastability")
    assert CELL in entry["cell"] and FLOP in entry["cell"]
    assert entry["command"].split()[-1] == CELL


def test_committed_clocked_deck_is_generated(tmp_path):
    assert (ROOT / bench_runs.ENERGY_DECKS["clocked"]).read_text() == clocked_bench.bench_deck()
    main(["energy-bench", "--out", str(tmp_path / "energy.sp"), "--clocked-out", str(tmp_path / "clocked.sp")])
    assert (tmp_path / "clocked.sp").read_text() == clocked_bench.bench_deck()


def test_clocked_deck_places_two_flops_of_each_drive():
    text = clocked_bench.bench_deck()
    for drive in (1, 2, 4):
        cells = re.findall(rf"^Xref_sync2_{drive}_\d\s.*\s(\S+)$", text, re.MULTILINE)
        assert cells == [f"sky130_fd_sc_hd__dfrtp_{drive}"] * 2
        assert re.search(rf"^\.meas tran\s+sync2_{drive}_ratio\s+param='sync2_{drive}_fj/ref_sync2_{drive}_fj'$",
                         text, re.MULTILINE)
        assert re.search(rf"^\.meas tran\s+sync2_{drive}_clock_ratio\s+"
                         rf"param='sync2_{drive}_clock_fj/ref_sync2_{drive}_clock_fj'$", text, re.MULTILINE)


@pytest.mark.parametrize("drives", [(), (3,), (1, 1), (1, 2, 4, 8)])
def test_bad_drives_raise(drives):
    with pytest.raises(ValueError, match="drive"):
        clocked_bench.bench_deck(drives)


# ----------------------------------------------------------------------------
# Figures of both decks
# ----------------------------------------------------------------------------
def test_figures_of_both_decks_in_deck_order():
    decks = bench_runs.energy_decks(ROOT)
    printed = bench_runs.deck_figures(case_logs(), decks)
    names = [name for name, _ in printed]
    assert names == spice.measured_names(decks["combinational"]) + spice.measured_names(decks["clocked"])
    values = dict(printed)
    assert values["sync2_1_fj"] == 177.564 and values["ref_sync2_1_fj"] == 191.803
    assert values["inv_1_fj"] == pytest.approx(27.75, abs=0.01)

    # the ratios the deck prints are its own figures over the kit's, not the reverse
    for drive in (1, 2, 4):
        own, ref = f"sync2_{drive}", f"ref_sync2_{drive}"
        assert values[f"{own}_ratio"] == pytest.approx(values[f"{own}_fj"] / values[f"{ref}_fj"], rel=1e-5)
        assert values[f"{own}_clock_ratio"] == pytest.approx(
            values[f"{own}_clock_fj"] / values[f"{ref}_clock_fj"], rel=1e-5)


def test_a_name_in_both_decks_fails():
    decks = bench_runs.energy_decks(ROOT)
    decks["clocked"] += ".meas tran  inv_1_fj  param='1'\n"
    logs = case_logs()
    logs["clocked"] += "inv_1_fj = 1\n"
    with pytest.raises(bench_runs.BenchError, match="inv_1_fj is measured in both combinational and clocked"):
        bench_runs.deck_figures(logs, decks)


@pytest.mark.parametrize("deck, edit, match", [
    ("clocked", lambda log: with_value(log, "ref_sync2_4_clock_fj", "failed"), "no figure ref_sync2_4_clock_fj"),
    ("clocked", lambda log: re.sub(r"^sync2_2_ratio\s*=.*\n", "", log, flags=re.MULTILINE),
     "no figure sync2_2_ratio"),
    ("combinational", lambda log: with_value(log, "c2r_4_delay_ratio", "1.0x"), "no figure c2r_4_delay_ratio"),
    ("combinational", lambda log: log + "Error: measure  inv_1_rise  trig : out of interval\n", "Error"),
    ("clocked", lambda log: "", "no figure sync2_1_i_leak"),
])
def test_garbled_log_fails(deck, edit, match):
    logs = case_logs()
    logs[deck] = edit(logs[deck])
    with pytest.raises(bench_runs.BenchError, match=match):
        bench_runs.deck_figures(logs, bench_runs.energy_decks(ROOT))


def test_missing_log_or_deck_fails(tmp_path):
    logs = case_logs()
    del logs["clocked"]
    with pytest.raises(bench_runs.BenchError, match="no log of the clocked deck"):
        bench_runs.deck_figures(logs, bench_runs.energy_decks(ROOT))
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "energy.sp").write_text((ROOT / "benches" / "energy.sp").read_text())
    with pytest.raises(bench_runs.BenchError, match="energy_sync2.sp"):
        bench_runs.energy_decks(tmp_path)


# ----------------------------------------------------------------------------
# Runs under a signoff environment
# ----------------------------------------------------------------------------
TOY = """\
toy {name} deck
Vs s 0 {{vdd}}
Xr s 0 toy_{name}
.tran 1p 10p
.meas tran {name}_a find v(s) at=5p
.meas tran {name}_b param='{name}_a*2'
.end
"""

TOY_CELLS = "".join(f".subckt toy_{name} A B\nR1 A B 1k\n.ends\n" for name in ("combinational", "clocked"))


def toy_root(folder):
    for name, path in bench_runs.ENERGY_DECKS.items():
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        (folder / path).write_text(TOY.format(name=name))
    return folder


def test_both_decks_run_and_print_every_measure(tmp_path, monkeypatch):
    need_ngspice()
    root = toy_root(tmp_path / "root")
    work = tmp_path / "work"
    work.mkdir()
    signoff_environment(monkeypatch, work, "tt", TOY_CELLS)
    printed = dict(bench_runs.run_energy(root))
    assert printed == pytest.approx({"combinational_a": 1.8, "combinational_b": 3.6,
                                     "clocked_a": 1.8, "clocked_b": 3.6}, rel=1e-9)
    assert (work / "combinational" / "run.log").is_file() and (work / "clocked" / "run.log").is_file()


def test_a_failed_deck_fails_the_bench(tmp_path, monkeypatch):
    need_ngspice()
    root = toy_root(tmp_path / "root")
    work = tmp_path / "work"
    work.mkdir()
    signoff_environment(monkeypatch, work, "tt", TOY_CELLS.replace("toy_clocked", "toy_other"))
    with pytest.raises(bench_runs.BenchError, match="clocked deck"):
        bench_runs.run_energy(root)


@pytest.mark.parametrize("run", [lambda: bench_runs.run_energy(ROOT), lambda: bench_runs.run_reset(SYNC2, ROOT)])
def test_outside_signoff_fails(run, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench_runs.BenchError, match="is not set: run under signoff"):
        run()


def test_reset_bench_refuses_no_cells_and_a_cell_signoff_did_not_give(tmp_path, monkeypatch):
    signoff_environment(monkeypatch, tmp_path, "tt", TOY_CELLS)
    with pytest.raises(bench_runs.BenchError, match="no cells named"):
        bench_runs.run_reset([], ROOT)
    with pytest.raises(bench_runs.BenchError, match=f"no subcircuit {CELL}"):
        bench_runs.run_reset([CELL], ROOT)


def test_reset_bench_refuses_a_missing_choice(tmp_path, monkeypatch):
    signoff_environment(monkeypatch, tmp_path, "tt", TOY_CELLS)
    with pytest.raises(bench_runs.BenchError, match="sync2.toml"):
        bench_runs.run_reset([CELL], tmp_path)


# ----------------------------------------------------------------------------
# Second simulations on the extracted sync2_1
# ----------------------------------------------------------------------------
def internal_energy(body, pin, related=None):
    """(rise, fall) energy tables of one internal_power group of a pin, in J."""
    pin_text = block(body, re.search(rf'pin \("{pin}"\)', body).start())
    for _, group in groups(pin_text, r"\binternal_power \(\)"):
        if related is None or f'related_pin : "{related}"' in group:
            tables = []
            for edge in ("rise", "fall"):
                head = groups(group, rf'\b{edge}_power \("\w*"\)')[0][1]
                *indices, values = read_table(CELL, f"of {pin}", f"{edge}_power", head)
                tables.append((*indices, values * 1e-12))
            return tables
    pytest.fail(f"{CELL}: no internal power of {pin} from {related}")


def capacitance(body, pin, edge):
    pin_text = block(body, re.search(rf'pin \("{pin}"\)', body).start())
    return float(re.search(rf"\b{edge}_capacitance : (\S+);", pin_text).group(1)) * 1e-12


@pytest.fixture(scope="module")
def clocked_run(tmp_path_factory):
    """The bench's clocked deck for drive 1 on the extracted cells at tt."""
    need_ngspice()
    deck = clocked_bench.bench_deck((1,))
    folder = tmp_path_factory.mktemp("clocked_energy")
    log = spice.run_text(folder, deck, bench_header(corner("tt")), extracted(CELL, FLOP), "clocked energy, drive 1")
    return spice.parse_measures(log, spice.measured_names(deck), "clocked energy, drive 1")


def test_cycle_energy_against_the_liberty(clocked_run):
    """With D held, a cycle is one rise and one fall of CLK: their Liberty
    internal energies plus the energy the CLK driver puts into the pin. With D
    toggling, Q rises in one cycle and falls in the next, so a cycle adds half
    of Q's rise and fall energies, half of C V^2 of the load and half of D's
    rise and fall. The Liberty leaves out the first stage's own switching
    (characterisation, section 6.1), which the bench counts."""
    need(LIBERTY, "make models")
    body = cell_body(LIBERTY.read_text(), CELL)
    clock_rise, clock_fall = internal_energy(body, "CLK")
    clock = lookup(clock_rise, SLEW) + lookup(clock_fall, SLEW) + capacitance(body, "CLK", "rise") * VDD**2
    q_rise, q_fall = internal_energy(body, "Q", "CLK")
    d_rise, d_fall = internal_energy(body, "D")
    toggle = (clock + (lookup(q_rise, SLEW, LOAD) + lookup(q_fall, SLEW, LOAD)) / 2
              + LOAD * 1e-12 * VDD**2 / 2 + (lookup(d_rise, SLEW) + lookup(d_fall, SLEW)) / 2
              + capacitance(body, "D", "rise") * VDD**2 / 2)

    held, toggling = clocked_run["sync2_1_clock_fj"] * 1e-15, clocked_run["sync2_1_fj"] * 1e-15
    print(f"{CELL} tt: D held {held * 1e15:.2f} fJ here, {clock * 1e15:.2f} fJ from Liberty; D toggling "
          f"{toggling * 1e15:.2f} fJ here, {toggle * 1e15:.2f} fJ from Liberty")
    assert 1 / ENERGY_FACTOR <= held / clock <= ENERGY_FACTOR
    assert 1 / ENERGY_FACTOR <= toggling / toggle <= ENERGY_FACTOR


def kit_clock_energy():
    """CLK rise plus fall internal energy of dfrtp_1 at the bench's slew, and
    CLK's rise capacitance, from sky130_fd_sc_hd's own tt Liberty, in J and F."""
    path = Path(os.environ.get("PDK_ROOT", "")) / KIT_LIB
    need(path, "nothing: the PDK in PDK_ROOT must hold it")
    text = path.read_text()
    body = text[text.index(f'cell ("{FLOP}")'):]
    pin = body[body.index('pin ("CLK")'):body.index('pin ("D")')]
    energy = 0.0
    for edge in ("rise", "fall"):
        table = re.search(rf'{edge}_power \("\w+"\) \{{\s*index_1\("([^"]*)"\);\s*values\("([^"]*)"\)', pin)
        index, values = ([float(value) for value in group.split(",")] for group in table.groups())
        energy += float(np.interp(SLEW, index, values)) * 1e-12
    return energy, float(re.search(r"rise_capacitance : (\S+);", pin).group(1)) * 1e-12


def test_kit_pair_energy_against_the_kit_liberty(clocked_run):
    """With D held, the kit pair is two flops clocked alike, each with the
    CLK energy that sky130_fd_sc_hd's own Liberty gives dfrtp_1."""
    energy, pin = kit_clock_energy()
    pair = 2 * (energy + pin * VDD**2)
    held = clocked_run["ref_sync2_1_clock_fj"] * 1e-15
    print(f"two {FLOP} tt, D held: {held * 1e15:.2f} fJ here, {pair * 1e15:.2f} fJ from the kit's Liberty")
    assert 1 / ENERGY_FACTOR <= held / pair <= ENERGY_FACTOR
    assert clocked_run["sync2_1_ratio"] == pytest.approx(clocked_run["sync2_1_fj"] / clocked_run["ref_sync2_1_fj"],
                                                         rel=1e-5)


@pytest.fixture(scope="module")
def reset_run(tmp_path_factory):
    """The reset bench on the extracted sync2_1 at tt, as signoff runs it."""
    need_ngspice()
    folder = tmp_path_factory.mktemp("sync_reset")
    monkeypatch = pytest.MonkeyPatch()
    try:
        signoff_environment(monkeypatch, folder, "tt", extracted(CELL))
        return dict(bench_runs.run_reset([CELL], ROOT))
    finally:
        monkeypatch.undo()


def leakage_states(body):
    states = {}
    for _, group in groups(body, r"\bleakage_power \(\)"):
        when = re.search(r'when : "([^"]*)";', group).group(1)
        states[when] = float(re.search(r"value : (\S+);", group).group(1)) * 1e-9
    return states


def test_reset_current_against_the_liberty_leakage(reset_run):
    """The largest current in reset times the supply is the largest Liberty
    leakage of a state with RESET_B low, from operating points of the
    characteriser's own."""
    need(LIBERTY, "make models")
    states = leakage_states(cell_body(LIBERTY.read_text(), CELL))
    reset = max(value for when, value in states.items() if "!RESET_B" in when.split("&"))
    bench_watts = reset_run["sync2_1_reset_pa"] * 1e-12 * VDD
    print(f"{CELL} tt: largest reset current {reset_run['sync2_1_reset_pa']:.2f} pA, {bench_watts * 1e12:.2f} pW; "
          f"Liberty {reset * 1e12:.2f} pW")
    assert bench_watts == pytest.approx(reset, rel=0.05)
    assert reset_run["sync2_1_reset_ratio"] == pytest.approx(
        reset_run["sync2_1_reset_pa"] / reset_run["sync2_1_running_pa"], rel=1e-9)
    assert reset_run["sync2_1_reset_ratio"] < circuit_study.RESET_FACTOR


def planted(netlist, ohms):
    """A resistor from VPWR to RESET_B inside sync2_1, which draws V/R only in reset."""
    changed, count = re.subn(rf"^(\.subckt {CELL} .*?)^\.ends", rf"\g<1>Rplant VPWR RESET_B {ohms:.6e}\n.ends",
                             netlist, count=1, flags=re.MULTILINE | re.DOTALL)
    assert count == 1
    return changed


@pytest.mark.parametrize("share, inside", [(1.95, True), (2.05, False)])
def test_planted_path_against_the_ratio(reset_run, tmp_path, monkeypatch, share, inside):
    """A path that raises the largest reset current to just inside or just
    past twice the released one reads a ratio just inside or past the row's 2."""
    reset, running = reset_run["sync2_1_reset_pa"] * 1e-12, reset_run["sync2_1_running_pa"] * 1e-12
    ohms = VDD / (share * running - reset)
    signoff_environment(monkeypatch, tmp_path, "tt", planted(extracted(CELL), ohms))
    figures = dict(bench_runs.run_reset([CELL], ROOT))
    assert figures["sync2_1_running_pa"] == pytest.approx(reset_run["sync2_1_running_pa"], rel=1e-6)
    assert figures["sync2_1_reset_ratio"] == pytest.approx(share, rel=0.002)
    assert (figures["sync2_1_reset_ratio"] <= circuit_study.RESET_FACTOR) == inside


def test_reset_bench_uses_the_committed_choice():
    choice = read_choice(ROOT / CHOICE_FILE)
    assert [latch.name for latch in latches(choice)] == ["M1", "S1", "M2", "S2"]
