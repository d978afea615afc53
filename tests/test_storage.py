# ============================================================================
# test_storage.py: flat subcircuits and their storage pairs
# ============================================================================
from pathlib import Path

import pytest

from dimple_sync.characterise import CharacteriseError
from dimple_sync.characterise.clocked import SYNC2
from dimple_sync.characterise.sequential import storage_pairs
from dimple_sync.metastability import FLOP
from dimple_sync.storage import StorageError, find_latches, latch_names, read_circuit

CASES     = Path(__file__).parent / "cases" / "metastability"
EXTRACTED = Path("build/extracted")


def circuit(case, name):
    return read_circuit((CASES / f"{case}.spice").read_text(), name)


def test_pairs_of_a_pass_gate_flop():
    assert find_latches(circuit("flop_pass_gates", "flop")) == [("x1", "y1"), ("x2", "y2")]


def test_pairs_of_the_kit_flop():
    path = EXTRACTED / f"{FLOP}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract")
    pairs = find_latches(read_circuit(path.read_text(), FLOP))
    # master: the input node and its inverter; slave: the pass-gate node and its NAND
    assert pairs == [("a_543_47", "a_761_289"), ("a_1108_47", "a_1283_21")]


@pytest.mark.parametrize("case, name, message", [
    ("inverter_chain", "chain", "no cross-coupled pair"),
    ("one_latch", "latch", "1 latches"),
    ("two_net_loop", "loop", "more than one net"),
    ("short_device", "short", "cannot read device line"),
    ("no_ends", "open", "no .ends"),
])
def test_unclear_circuits_are_refused(case, name, message):
    with pytest.raises(StorageError, match=message):
        find_latches(circuit(case, name))


def test_missing_subcircuit_is_refused():
    with pytest.raises(StorageError, match="no subcircuit nokit_flop"):
        circuit("flop_pass_gates", "nokit_flop")


def test_latch_names_alternate_master_and_slave():
    assert latch_names(4) == ["m1", "s1", "m2", "s2"]


@pytest.mark.parametrize("case, name, message", [("one_latch", "latch", "1 latches"), ("no_ends", "open", "no .ends")])
def test_unclear_circuit_stops_the_characterisation(case, name, message):
    with pytest.raises(CharacteriseError, match=f"storage nodes: .*{message}"):
        storage_pairs(CASES / f"{case}.spice", name, SYNC2)
