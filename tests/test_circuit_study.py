# ============================================================================
# test_circuit_study.py: filters and pick of the sync2 circuit study
# ============================================================================
import math
from pathlib import Path

import pytest

from dimple_sync import circuit_study as study
from dimple_sync import sync2
from dimple_sync.size import SizeError

ROOT   = Path(__file__).resolve().parent.parent
BOUNDS = study.Bounds("tau_sync2_1", 1.0, "mtbf_sync2_1", 1e9, "area_sync2_1", 55.0528)


def reference():
    taus = {"m1": 80e-12, "s1": 90e-12}
    return study.Figures(taus={"tt": dict(taus), "ss": {"m1": 190e-12, "s1": 270e-12}},
                         mtbf_years=1e-4, energy_fj=190.0, clock_fj=100.0)


def candidate(energy=100.0, mtbf=1e12, tau_ss=90e-12, reset=1e-10, running=1e-10, sites=48):
    return study.Figures(taus={"tt": {"m1": 50e-12, "s1": 50e-12, "m2": 50e-12, "s2": 50e-12},
                               "ss": {"m1": tau_ss, "s1": 80e-12, "m2": 80e-12, "s2": 80e-12}},
                         mtbf_years=mtbf, energy_fj=energy, clock_fj=40.0,
                         reset_a={"tt": running / 10, "ss": reset}, running_a={"tt": running / 10, "ss": running},
                         devices=57, columns=28, sites=sites)


CHEAP = sync2.Choice(style="tg", reset="nand")
DEAR  = sync2.Choice(style="clocked", reset="device")


# ----------------------------------------------------------------------------
# Filters, each just past its bound
# ----------------------------------------------------------------------------
def test_candidate_within_every_bound_passes():
    verdict = study.judge(CHEAP, candidate(), reference(), BOUNDS)
    assert verdict.passes
    assert verdict.tau_ratios["ss"] == pytest.approx(90 / 270)
    assert verdict.energy_ratio == pytest.approx(100 / 190)


def test_mtbf_just_short_is_refused():
    verdict = study.judge(CHEAP, candidate(mtbf=0.999e9), reference(), BOUNDS)
    assert verdict.misses == ["mtbf_sync2_1 9.99e+08 < 1e+09 years at ss"]


def test_tau_just_past_the_flop_is_refused():
    verdict = study.judge(CHEAP, candidate(tau_ss=270.3e-12), reference(), BOUNDS)
    assert verdict.misses == ["tau_sync2_1 1.001 > 1 at ss"]


def test_reset_current_just_past_twice_the_running_current_is_refused():
    assert study.judge(CHEAP, candidate(reset=2.0e-10, running=1e-10), reference(), BOUNDS).passes
    verdict = study.judge(CHEAP, candidate(reset=2.01e-10, running=1e-10), reference(), BOUNDS)
    assert verdict.misses == ["reset current 201 pA > 2 x 100 pA at ss"]


def test_area_just_past_fifty_sites_is_refused():
    assert BOUNDS.sites_max == 50
    assert study.judge(CHEAP, candidate(sites=50), reference(), BOUNDS).passes
    assert study.judge(CHEAP, candidate(sites=51), reference(), BOUNDS).misses == ["area_sync2_1 51 sites > 50"]


def test_missing_mtbf_is_a_miss_not_a_pass():
    verdict = study.judge(CHEAP, candidate(mtbf=math.nan), reference(), BOUNDS)
    assert not verdict.passes


# ----------------------------------------------------------------------------
# The pick
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pick_takes_the_least_energy_in_either_order(order):
    verdicts = [study.judge(CHEAP, candidate(energy=90.0), reference(), BOUNDS),
                study.judge(DEAR, candidate(energy=110.0), reference(), BOUNDS)]
    verdicts = [verdicts[index] for index in order]
    assert study.pick(verdicts).choice == CHEAP


@pytest.mark.parametrize("failing", [dict(mtbf=0.999e9), dict(tau_ss=270.3e-12), dict(reset=2.01e-10)])
def test_a_cheaper_candidate_past_a_filter_loses(failing):
    verdicts = [study.judge(CHEAP, candidate(energy=90.0, **failing), reference(), BOUNDS),
                study.judge(DEAR, candidate(energy=110.0), reference(), BOUNDS)]
    assert study.pick(verdicts).choice == DEAR


def test_no_passing_candidate_stops_the_study():
    verdicts = [study.judge(CHEAP, candidate(mtbf=1.0), reference(), BOUNDS)]
    with pytest.raises(SizeError, match="none of the 1 candidates"):
        study.pick(verdicts)


# ----------------------------------------------------------------------------
# Inputs from the drawn cell and the locked limits
# ----------------------------------------------------------------------------
NETLIST = """\
.subckt cell A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 n1 VGND 1e-16
Cw1 n1 n2 2e-16
Cw2 n2 A 4e-16
Cw3 A VPWR 9e-16
.ends cell
"""


def test_wiring_is_the_mean_over_internal_nets():
    # n1: 0.1 + 0.2 fF, n2: 0.2 + 0.4 fF; A and the rails are ports
    assert study.wiring_capacitance(NETLIST, "cell") == pytest.approx(0.45e-15)


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit cell"),
    (".subckt cell A Y\n.ends cell\n", "no capacitance"),
    (".subckt cell A Y\nCw0 n1 A garbled\n.ends cell\n", "cannot read"),
])
def test_wiring_of_a_missing_or_garbled_netlist_fails(text, message):
    with pytest.raises(SizeError, match=message):
        study.wiring_capacitance(text, "cell")


def test_sites_round_up():
    assert study.sites_of(28, 12 / 7) == 48
    assert study.sites_of(7, 12 / 7) == 12


def test_bounds_come_from_the_locked_limits():
    bounds = study.bounds_from(str(ROOT / "signoff" / "library.limits.toml"))
    assert (bounds.tau_max, bounds.mtbf_min, bounds.sites_max) == (1.0, 1e9, 50)


def test_limits_without_the_rows_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\nkit = "nokit"\n')
    with pytest.raises(SizeError, match="no area or mtbf or tau row"):
        study.bounds_from(str(path))


def test_candidates_are_a_fixed_list():
    listed = study.candidates()
    assert len(listed) == 48 == len({choice.tag for choice in listed})
    assert listed == study.candidates()


def test_kept_figures_serve_only_their_own_key(tmp_path):
    calls = []

    def measure(value):
        def run():
            calls.append(value)
            return {"fj": value}
        return run

    assert study.cached(tmp_path, "a", measure(1.0)) == {"fj": 1.0}
    assert study.cached(tmp_path, "a", measure(2.0)) == {"fj": 1.0}
    assert study.cached(tmp_path, "b", measure(3.0)) == {"fj": 3.0}
    (tmp_path / "figures.json").write_text("{garbled")
    assert study.cached(tmp_path, "b", measure(4.0)) == {"fj": 4.0}
    assert calls == [1.0, 3.0, 4.0]


def test_an_unmeasured_candidate_is_a_miss_and_cannot_win():
    figures = candidate(energy=50.0, mtbf=math.nan)
    figures.taus["ss"] = {}
    figures.unmeasured = "ss: sync2_1 m1: fit: growth is not exponential"
    unmeasured = study.judge(CHEAP, figures, reference(), BOUNDS)
    assert unmeasured.misses[0].startswith("tau_sync2_1 not measured: ss:")
    assert study.miss_kinds(unmeasured.misses) == ["tau not measured", "MTBF"]
    measured = study.judge(DEAR, candidate(energy=110.0), reference(), BOUNDS)
    assert study.pick([unmeasured, measured]).choice == DEAR
