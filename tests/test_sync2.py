# ============================================================================
# test_sync2.py: circuit of the two-flop synchroniser
# ============================================================================
from itertools import product
from pathlib import Path

import pytest

from dimple_sync import sync2
from dimple_sync.schematics import read_choice
from dimple_sync.size import parse_measures, run_deck

CHOICES = [sync2.Choice(style=style, reset=reset) for style, reset in product(sync2.STYLES, sync2.RESETS)]
STAGE_NETS = ("m1", "m1b", "q1", "m2", "m2b", "q2")


# ----------------------------------------------------------------------------
# Structure
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("choice", CHOICES, ids=lambda choice: choice.tag)
def test_drives_share_every_stage(choice):
    """Only the output fingers differ, so x1, x2 and x4 share one tau."""
    stages = {drive: [fet for fet in sync2.circuit(choice, drive) if not fet.name.startswith(("MPO", "MNO"))]
              for drive in (1, 2, 4)}
    assert stages[1] == stages[2] == stages[4]
    for drive in (1, 2, 4):
        fets = sync2.circuit(choice, drive)
        assert sum(fet.name.startswith(("MPO", "MNO")) for fet in fets) == 2 * drive
        # the last stage reaches the output fingers through the x1 inverter alone
        assert {fet.name for fet in fets if fet.g == "q2"} >= {"MPX", "MNX"}
        assert all(fet.g == "qb" for fet in fets if fet.name.startswith(("MPO", "MNO")))
        assert {fet.name for fet in fets if fet.g == "qb"} == {f"M{kind}O{finger}" for kind in "PN"
                                                              for finger in range(drive)}


@pytest.mark.parametrize("choice", CHOICES, ids=lambda choice: choice.tag)
def test_clock_is_buffered_once_and_reset_cuts_the_d_driver(choice):
    fets = sync2.circuit(choice, 1)
    assert [fet.name for fet in fets if fet.g == "CLK"] == ["MPCN", "MNCN"]
    driver = [fet for fet in fets if fet.g == "D"]
    nmos = [fet for fet in driver if fet.kind == "n"]
    assert len(nmos) == 1
    # the D pull-down reaches VGND only through a device on RESET_B
    below = nmos[0].s
    assert any(fet.kind == "n" and fet.g == "RESET_B" and fet.d == below and fet.s == "VGND" for fet in fets)


@pytest.mark.parametrize("choice", CHOICES, ids=lambda choice: choice.tag)
def test_storage_pairs_are_named(choice):
    nets = {net for fet in sync2.circuit(choice, 1) for net in (fet.d, fet.g, fet.s)}
    for latch in sync2.latches(choice):
        assert {latch.x, latch.xb} <= nets
    assert sync2.FIRST_OUTPUT in nets


@pytest.mark.parametrize("field, value", [("style", "nokit"), ("reset", "none"), ("loop_pmos", "pfet_01v8_lvt"),
                                          ("loop_n", 0.40), ("loop_p", 0.80), ("loop_n", 0.423)])
def test_choice_refuses_what_the_row_cannot_hold(field, value):
    with pytest.raises(sync2.CircuitError):
        sync2.Choice(**{field: value})


def test_drive_three_is_refused():
    with pytest.raises(sync2.CircuitError, match="no drive 3"):
        sync2.circuit(sync2.Choice(), 3)


# ----------------------------------------------------------------------------
# Function: two edges from D to Q, and a clear at any time
# ----------------------------------------------------------------------------
DECK = """\
sync2 function
Vdd  vdd 0 {{vdd}}
Vclk clk 0 pulse(0 {{vdd}} 2n 50p 50p 2.45n 5n)
Vd   d   0 pwl(0 0 8.5n 0 8.55n {{vdd}})
Vrb  rb  0 pwl(0 0 1n 0 1.05n {{vdd}} 24.5n {{vdd}} 24.55n 0)
{instances}
.tran 10p 27n
{measures}
.end
"""
# (time, Q expected): D is sampled at 12 ns, reaches Q after the edge at
# 17 ns, and RESET_B falls at 24.5 ns with CLK high
CHECKS = ((11.9e-9, 0), (16.9e-9, 0), (21.9e-9, 1), (26.9e-9, 0))


def test_every_style_synchronises_and_clears(tmp_path):
    netlists, instances, measures, names = [], [], [], []
    for index, choice in enumerate(CHOICES):
        cell = f"sync2_{index}"
        path = tmp_path / f"{cell}.spice"
        path.write_text(sync2.subckt(cell, sync2.circuit(choice, 1)))
        netlists.append(path)
        instances.append(f"X{index} clk d rb q{index} 0 0 vdd vdd {cell}")
        for number, (time, _) in enumerate(CHECKS):
            name = f"q{index}_{number}"
            measures.append(f".meas tran {name} find v(q{index}) at={time:.4g}")
            names.append(name)
    deck = DECK.format(instances="\n".join(instances), measures="\n".join(measures))
    log = run_deck(tmp_path / "run", deck, netlists, "tt", "sync2 function")
    values = parse_measures(log, names, "sync2 function")
    for index, choice in enumerate(CHOICES):
        seen = [values[f"q{index}_{number}"] for number in range(len(CHECKS))]
        wanted = [level * 1.8 for _, level in CHECKS]
        assert seen == pytest.approx(wanted, abs=0.1), f"{choice.tag}: Q {seen}"


# ----------------------------------------------------------------------------
# The study's choice file
# ----------------------------------------------------------------------------
def test_committed_choice_reads_back():
    choice = read_choice(Path(__file__).resolve().parent.parent / "schematics" / "sync2.toml")
    assert choice.style in sync2.STYLES and choice.reset in sync2.RESETS


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("[sync2\nstyle = ", "sync2.toml"),
    ("[other]\nstyle = \"tg\"\n", "no \\[sync2\\] table"),
    ("[sync2]\ncolour = \"red\"\n", "unknown keys"),
    ("[sync2]\nstyle = \"nokit\"\n", "latch style"),
    ("[sync2]\nloop_n = 0.41\n", "loop width"),
])
def test_missing_or_garbled_choice_fails(tmp_path, text, message):
    path = tmp_path / "sync2.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_choice(path)
