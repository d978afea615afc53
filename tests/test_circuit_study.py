# ============================================================================
# test_circuit_study.py: filters, pick and drawing of the sync2 circuit study
# ============================================================================
import math
from pathlib import Path

import pytest

from dimple_sync import circuit_study as study
from dimple_sync import sync2
from dimple_sync.size import SizeError

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "library.limits.toml"
BOUNDS = study.Bounds("tau_sync2_1", 1.0, "mtbf_sync2_1", 1e9, "area_sync2_1", 55.0528)

CHEAP = sync2.Choice(style="jamb", reset="nand", loop_n=0.42)
DEAR  = sync2.Choice(style="jamb", reset="nand", loop_n=0.52)


def reference():
    return study.Figures(taus={"tt": {"m1": 80e-12, "s1": 90e-12}, "ss": {"m1": 190e-12, "s1": 270e-12}},
                         mtbf_years={"tt": 1e12, "ss": 1e-4}, energy_fj=190.0, clock_fj=100.0)


def candidate(energy=100.0, mtbf=1e12, mtbf_tt=1e20, tau_ss=90e-12, reset=1e-10, running=1e-10, sites=48):
    return study.Figures(taus={"tt": {"m1": 50e-12, "s1": 50e-12, "m2": 50e-12, "s2": 50e-12},
                               "ss": {"m1": tau_ss, "s1": 80e-12, "m2": 80e-12, "s2": 80e-12}},
                         mtbf_years={"tt": mtbf_tt, "ss": mtbf}, energy_fj=energy, clock_fj=40.0,
                         reset_a={"tt": running / 10, "ss": reset}, running_a={"tt": running / 10, "ss": running},
                         devices=57, sites=sites)


def texts(verdict):
    return [text for _, text in verdict.misses]


# ----------------------------------------------------------------------------
# Filters, each just past its bound
# ----------------------------------------------------------------------------
def test_candidate_within_every_bound_passes():
    verdict = study.judge(CHEAP, candidate(), reference(), BOUNDS)
    assert verdict.passes
    assert verdict.tau_ratios["ss"] == pytest.approx(90 / 270)
    assert verdict.energy_ratio == pytest.approx(100 / 190)


@pytest.mark.parametrize("corner, figures", [("ss", dict(mtbf=9.9e8)), ("tt", dict(mtbf_tt=9.9e8))])
def test_mtbf_just_short_at_either_corner_is_refused(corner, figures):
    assert study.judge(CHEAP, candidate(mtbf=1e9, mtbf_tt=1e9), reference(), BOUNDS).passes
    verdict = study.judge(CHEAP, candidate(**figures), reference(), BOUNDS)
    assert texts(verdict) == [f"mtbf_sync2_1 9.9e+08 < 1e+09 years at {corner}"]


def test_tau_just_past_the_flop_is_refused():
    verdict = study.judge(CHEAP, candidate(tau_ss=270.3e-12), reference(), BOUNDS)
    assert texts(verdict) == ["tau_sync2_1 1.001 > 1 at ss"]


def test_reset_current_just_past_twice_the_running_current_is_refused():
    assert study.judge(CHEAP, candidate(reset=2.0e-10, running=1e-10), reference(), BOUNDS).passes
    verdict = study.judge(CHEAP, candidate(reset=2.01e-10, running=1e-10), reference(), BOUNDS)
    assert texts(verdict) == ["reset current 201 pA > 2 x 100 pA at ss"]


def test_area_a_site_past_the_row_is_refused():
    assert BOUNDS.sites_max == 50
    assert study.judge(CHEAP, candidate(sites=50), reference(), BOUNDS).passes
    verdict = study.judge(CHEAP, candidate(sites=51), reference(), BOUNDS)
    assert verdict.misses == [("area", "area_sync2_1 51 sites > 50")]


def test_missing_figures_are_misses_not_passes():
    figures = candidate()
    figures.mtbf_years = {}
    figures.energy_fj = math.nan
    verdict = study.judge(CHEAP, figures, reference(), BOUNDS)
    assert verdict.kinds == ["MTBF", "measure"]


def test_a_candidate_that_cannot_be_drawn_is_listed_with_its_reason():
    figures = study.Figures(devices=60, undrawn="sync2: the recipe draws one finger a loop or clock device")
    verdict = study.judge(CHEAP, figures, reference(), BOUNDS)
    assert verdict.misses == [("drawing", "cannot be drawn: sync2: the recipe draws one finger a loop or clock "
                                          "device")]
    rows = study.table_rows([verdict], None)
    assert rows[0][-1] == "misses drawing"


# ----------------------------------------------------------------------------
# The pick
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pick_takes_the_least_energy_in_either_order(order):
    verdicts = [study.judge(CHEAP, candidate(energy=90.0), reference(), BOUNDS),
                study.judge(DEAR, candidate(energy=110.0), reference(), BOUNDS)]
    verdicts = [verdicts[index] for index in order]
    assert study.pick(verdicts).choice == CHEAP


@pytest.mark.parametrize("failing", [dict(mtbf=0.999e9), dict(tau_ss=270.3e-12), dict(reset=2.01e-10),
                                     dict(sites=51)])
def test_a_cheaper_candidate_past_a_filter_loses(failing):
    verdicts = [study.judge(CHEAP, candidate(energy=90.0, **failing), reference(), BOUNDS),
                study.judge(DEAR, candidate(energy=110.0), reference(), BOUNDS)]
    assert study.pick(verdicts).choice == DEAR


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_mtbf_comes_before_the_area_row(order):
    # one candidate fits the row and misses MTBF, the other meets MTBF a site past the row
    verdicts = [study.judge(CHEAP, candidate(energy=90.0, mtbf=9.9e8), reference(), BOUNDS),
                study.judge(DEAR, candidate(energy=110.0, sites=51), reference(), BOUNDS)]
    verdicts = [verdicts[index] for index in order]
    winner = study.pick(verdicts)
    assert winner.choice == DEAR and winner.kinds == ["area"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_energy_among_those_past_the_area_row_alone(order):
    verdicts = [study.judge(CHEAP, candidate(energy=90.0, sites=56), reference(), BOUNDS),
                study.judge(DEAR, candidate(energy=110.0, sites=52), reference(), BOUNDS)]
    verdicts = [verdicts[index] for index in order]
    assert study.pick(verdicts).choice == CHEAP


def test_no_candidate_meeting_mtbf_stops_the_study():
    verdicts = [study.judge(CHEAP, candidate(mtbf=1.0), reference(), BOUNDS),
                study.judge(DEAR, candidate(mtbf=1.0, sites=51), reference(), BOUNDS)]
    with pytest.raises(SizeError, match="none of the 2 candidates"):
        study.pick(verdicts)


def test_a_missing_bench_figure_names_the_candidate(tmp_path):
    done = {"tt": "sync2_1 m1: fit: growth is not exponential", "energy": {"fj": 100.0, "clock_fj": 50.0}}
    figures = study.figures_of(CHEAP, done, 50)
    assert figures.unmeasured == "tt: sync2_1 m1: fit: growth is not exponential"
    verdict = study.judge(CHEAP, figures, reference(), BOUNDS)
    assert not verdict.passes and "measure" in verdict.kinds
    study.write_table(tmp_path / "sync2.rst", [verdict], reference(), BOUNDS, None, "a test")
    text = (tmp_path / "sync2.rst").read_text()
    assert f"- {CHEAP.tag}: tt: sync2_1 m1: fit: growth is not exponential" in text


# ----------------------------------------------------------------------------
# Limits, candidates and kept figures
# ----------------------------------------------------------------------------
def test_bounds_come_from_the_locked_limits():
    bounds = study.bounds_from(str(LIMITS))
    assert (bounds.tau_max, bounds.mtbf_min, bounds.sites_max) == (1.0, 1e9, 50)


def test_limits_without_the_rows_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\nkit = "nokit"\n')
    with pytest.raises(SizeError, match="no area or mtbf or tau row"):
        study.bounds_from(str(path))


def test_candidates_are_a_fixed_list_covering_the_choices():
    listed = study.candidates()
    assert len(listed) == len({choice.tag for choice in listed})
    assert listed == study.candidates()
    assert {choice.style for choice in listed} == {"clocked", "jamb"}
    assert {(choice.loop_n, choice.loop_p) for choice in listed} >= {(0.42, 0.42), (0.52, 0.42), (0.52, 0.46)}
    assert {choice.fingers for choice in listed} == {choice.clock_fingers for choice in listed} == {1, 2}
    assert {choice.buffer_pmos for choice in listed} == {choice.second_pmos for choice in listed} == set(
        study.PFET_MODELS)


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


# ----------------------------------------------------------------------------
# Drawing and extraction
# ----------------------------------------------------------------------------
def test_sites_are_counted_from_the_recipe():
    from dimple_sync.netlist import read_netlist
    netlist = read_netlist(sync2.spice_netlist(study.CELL, sync2.circuit(sync2.Choice(reset="nand"), 1)),
                           study.CELL)
    assert study.sites_of_recipe(netlist) == 50


def test_a_second_stage_with_reset_devices_cannot_be_drawn(tmp_path):
    with pytest.raises(study.DrawError, match="recipe device MPM2BR is not in the netlist"):
        study.draw_candidate(sync2.Choice(style="jamb", reset="device"), tmp_path, str(LIMITS))


def test_one_candidate_is_drawn_and_extracted_through_signoff(tmp_path):
    sites, extracted = study.draw_candidate(CHEAP, tmp_path / "candidate", str(LIMITS))
    text = extracted.read_text()
    assert extracted == tmp_path / "candidate" / "build" / "extracted" / f"{study.CELL}.spice"
    assert f".subckt {study.CELL} CLK D RESET_B Q VGND VNB VPB VPWR" in text
    assert "MNM1WX" not in text and " m1b " in text
    assert sites > 50
