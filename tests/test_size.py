# ============================================================================
# test_size.py: candidates, rows and the pick of the sizing study
# ============================================================================
import shutil
from pathlib import Path

import pytest

from dimple_sync import size
from dimple_sync.schematics import FULL, Sizing, read_sizing

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "size"
LIMITS = ROOT / "signoff" / "library.limits.toml"
VDD    = 1.8


# ----------------------------------------------------------------------------
# Candidate lists
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("function,count", [("inv", 2), ("buf", 16), ("c2", 16), ("c2r", 16)])
def test_candidate_count(function, count):
    for drive in size.DRIVES:
        listed = size.candidates(function, drive)
        assert len(listed) == count
        assert len({candidate.name for candidate in listed}) == count
        assert FULL in [candidate.sizing for candidate in listed], "today's sizing is a candidate"


def test_inner_widths_span_the_row():
    widths = {(c.sizing.inner_n, c.sizing.inner_p) for c in size.candidates("c2", 4)}
    assert min(n for n, _ in widths) == 0.42 and max(n for n, _ in widths) == 0.52
    assert min(p for _, p in widths) == 0.42 and max(p for _, p in widths) == 0.79


@pytest.mark.parametrize("function,drive,word", [("nand", 1, "nand"), ("c2", 3, "3")])
def test_unknown_function_or_drive(function, drive, word):
    with pytest.raises(size.SizeError, match=word):
        size.candidates(function, drive)


# ----------------------------------------------------------------------------
# Judging against the rows
# ----------------------------------------------------------------------------
ROWS = size.Rows("area_c2_1", 16.2656, "delay_c2_1", 1.2, "energy_c2_1", 1.0)


def figures(fj, rise=100.0, fall=100.0, sites=9, leak=0.0):
    return size.Figures(sites=sites, fj={"tt": fj, "ss": fj}, leak_a={"tt": leak, "ss": leak},
                        rise_ps={"tt": rise, "ss": rise}, fall_ps={"tt": fall, "ss": fall},
                        q_a={"tt": 1e-15, "ss": 1e-15})


KIT = figures(100.0)


def candidate(index):
    return size.candidates("c2", 1)[index]


def verdict(index, fj, **kwargs):
    return size.judge(candidate(index), figures(fj, **kwargs), KIT, ROWS, VDD)


def test_energy_adds_leakage_over_ten_nanoseconds():
    # 1 nA at 1.8 V for 10 ns is 18 aJ, 0.018 fJ
    assert size.energy_per_operation(50.0, 1e-9, 1.8) == pytest.approx(50.018, abs=1e-9)
    result = verdict(0, 50.0, leak=1e-9)
    assert result.energy_fj == pytest.approx(50.018, abs=1e-9)
    assert result.energy_ratio == pytest.approx(0.50018, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_energy_wins_in_either_order(order):
    energies = {0: 70.0, 1: 60.0}
    verdicts = [verdict(index, energies[index]) for index in order]
    assert size.pick(verdicts).candidate == candidate(1)


def test_delay_ratio_takes_the_larger_edge_in_either_order():
    slow_rise = verdict(0, 50.0, rise=110.0, fall=90.0)
    slow_fall = verdict(0, 50.0, rise=90.0, fall=110.0)
    assert slow_rise.delay_ratios["tt"] == pytest.approx(1.1)
    assert slow_fall.delay_ratios["tt"] == pytest.approx(1.1)


def test_cheaper_candidate_just_past_the_delay_row_is_refused():
    cheap = verdict(0, 50.0, rise=120.1)
    dear = verdict(1, 60.0, rise=120.0)
    assert not cheap.passes and "delay_c2_1 1.201 > 1.2 at tt" in cheap.misses[0]
    assert dear.passes
    assert size.pick([cheap, dear]).candidate == candidate(1)
    assert size.pick([dear, cheap]).candidate == candidate(1)


def test_delay_row_binds_at_ss_alone():
    figures_ss = figures(50.0)
    figures_ss.fall_ps["ss"] = 120.1
    result = size.judge(candidate(0), figures_ss, KIT, ROWS, VDD)
    assert result.misses == ["delay_c2_1 1.201 > 1.2 at ss"]


def test_cheaper_candidate_just_past_the_area_row_is_refused():
    # 15 sites are 16.4220 um2, one site more than the row's 16.2656
    cheap = verdict(0, 50.0, sites=15)
    dear = verdict(1, 60.0, sites=14)
    assert cheap.misses == ["area_c2_1 16.4220 > 16.2656"]
    assert dear.passes
    assert size.pick([cheap, dear]).candidate == candidate(1)


def test_listed_area_miss_holds_the_candidates_to_the_committed_cell():
    bound = ("area_buf_1 (a listed miss)", 4.3792)
    within = size.judge(candidate(0), figures(50.0, sites=4), KIT, ROWS, VDD, bound)
    wider = size.judge(candidate(1), figures(40.0, sites=5), KIT, ROWS, VDD, bound)
    assert within.passes
    assert wider.misses == ["area_buf_1 (a listed miss) 5.4740 > 4.3792"]
    assert size.pick([wider, within]) is within


def test_no_candidate_meeting_the_rows_stops_the_pick():
    with pytest.raises(size.SizeError, match="no candidate meets the rows"):
        size.pick([verdict(0, 50.0, rise=130.0), verdict(1, 50.0, sites=20)])
    with pytest.raises(size.SizeError):
        size.pick([])


# ----------------------------------------------------------------------------
# Rows from the locked limits
# ----------------------------------------------------------------------------
def test_rows_come_from_the_limits():
    rows = size.rows_for(LIMITS, "c2_4")
    assert (rows.delay_name, rows.delay_max) == ("delay_c2_4", 1.2)
    assert (rows.energy_name, rows.energy_max) == ("energy_c2_4", 1.0)
    assert rows.area_name == "area_c2_4"


def test_garbled_or_short_limits_fail(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(size.SizeError, match="cannot read"):
        size.rows_for(garbled, "c2_1")
    with pytest.raises(size.SizeError, match="cannot read"):
        size.rows_for(tmp_path / "missing.toml", "c2_1")
    with pytest.raises(size.SizeError, match="no area or delay or energy row for c9_1"):
        size.rows_for(LIMITS, "c9_1")


def test_area_bound_only_for_a_listed_miss(tmp_path):
    rows = size.rows_for(LIMITS, "buf_1")
    bound = size.area_bound(rows, "buf_1", ROOT / "signoff" / "pending", str(ROOT / "lef" / "{cell}.lef"))
    assert bound is not None and bound[1] == pytest.approx(4.3792)
    rows = size.rows_for(LIMITS, "c2_1")
    assert size.area_bound(rows, "c2_1", ROOT / "signoff" / "pending", str(ROOT / "lef" / "{cell}.lef")) is None


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------
LOG = """\
c2_1_fj             =  7.68060e+01
c2_1_i_leak         =   6.940977e-12 from=  0.000000e+00 to=  1.000120e-09
c2_1_rise_ps        =  1.74150e+02
"""


def test_measures_are_read():
    values = size.parse_measures(LOG, ["c2_1_fj", "c2_1_i_leak", "c2_1_rise_ps"], "c2_1.x")
    assert values == {"c2_1_fj": 76.806, "c2_1_i_leak": 6.940977e-12, "c2_1_rise_ps": 174.15}


@pytest.mark.parametrize("log,word", [
    (LOG, "c2_1_fall_ps"),
    (LOG + ".meas tran c2_1_fall_ps param='c2_1_fall*1e12' failed!\n", "c2_1_fall_ps"),
    (LOG + "c2_1_fall_ps        =  nan(ind)x\n", "c2_1_fall_ps"),
    (LOG + "c2_1_fall_ps        =  1.0e+02\nError: no such vector a\n", "no such vector"),
    ("", "c2_1_fj"),
])
def test_missing_measure_stops_the_study_with_its_name(log, word):
    with pytest.raises(size.SpiceError) as error:
        size.parse_measures(log, ["c2_1_fj", "c2_1_fall_ps"], "c2_1.hvt-svt.n420p420 at ss")
    assert "c2_1.hvt-svt.n420p420 at ss" in str(error.value)
    assert word in str(error.value)


# ----------------------------------------------------------------------------
# The sizing file
# ----------------------------------------------------------------------------
def test_committed_sizing_file_reads():
    sizes = read_sizing(ROOT / "schematics" / "sizing.toml")
    assert set(sizes) <= {f"{f}_{d}" for f in size.FUNCTIONS for d in size.DRIVES}


@pytest.mark.parametrize("text,word", [
    ("[c2_1]\ninner_n = 0.41\n", "0.41"),
    ("[c2_1]\ninner_p = 0.80\n", "0.8"),
    ("[c2_1]\ninner_p = 0.602\n", "0.602"),
    ("[c2_1]\ninner_pmos = \"pfet_01v8_lvt\"\n", "pfet_01v8_lvt"),
    ("[c2_1]\nwidth = 0.42\n", "width"),
    ("[c2_1\n", "sizing"),
    ("c2_1 = 3\n", "not a table"),
])
def test_garbled_sizing_file_fails(tmp_path, text, word):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=word):
        read_sizing(path)


def test_winners_are_written_beside_other_rows(tmp_path):
    path = tmp_path / "sizing.toml"
    shutil.copy(CASES / "sizing_buf.toml", path)
    winner = size.Verdict(candidate(5), figures(50.0), 50.0, 0.9, {"tt": 1.0, "ss": 1.0}, [])
    size.update_sizing(path, "c2", {1: winner})
    sizes = read_sizing(path)
    assert sizes["c2_1"] == candidate(5).sizing
    assert sizes["buf_2"] == Sizing(inner_n=0.42, inner_p=0.6)
    assert path.read_text().startswith("# ====")


# ----------------------------------------------------------------------------
# HVTP openings at the VPWR edge
# ----------------------------------------------------------------------------
def test_cheaper_candidate_open_at_vpwr_is_refused():
    open_figures = figures(50.0)
    open_figures.open_at_vpwr = True
    cheap = size.judge(candidate(8), open_figures, KIT, ROWS, VDD)
    dear = verdict(1, 60.0)
    assert cheap.misses == [size.OPEN_AT_VPWR]
    assert size.pick([cheap, dear]) is dear
    assert size.pick([dear, cheap]) is dear


class Drawn:
    def __init__(self, width, boxes):
        self.width = width
        self.mask_hints = {"HVTP": boxes}


@pytest.mark.parametrize("boxes,is_open", [
    ([(0, 1170, 920, 2380)], False),
    ([(0, 1170, 400, 2380), (400, 1170, 920, 2380)], False),
    ([(0, 1170, 380, 2380), (760, 1170, 920, 2380)], True),
    ([(760, 1170, 920, 2380), (0, 1170, 380, 2380)], True),
    ([(0, 1170, 900, 2380)], True),
    ([(0, 1170, 920, 2000)], True),
    ([], True),
])
def test_open_at_vpwr(boxes, is_open):
    assert size.open_at_vpwr(Drawn(920, boxes)) is is_open


# ----------------------------------------------------------------------------
# The table
# ----------------------------------------------------------------------------
def test_table_marks_the_winner_and_names_each_miss():
    winner = verdict(1, 60.0)
    slow = verdict(0, 50.0, rise=130.0, sites=15)
    rows = size.table_rows([slow, winner], winner)
    assert rows[0][-1] == "misses area, delay"
    assert rows[1][-1] == "**winner**"
    assert rows[0][4] == "16.4220" and rows[1][5] == "60.00"
    text = size.rst_table(size.TABLE_HEAD, rows)
    assert text.splitlines()[0] == text.splitlines()[2] == text.splitlines()[-1]


# ----------------------------------------------------------------------------
# A failed candidate stops the study
# ----------------------------------------------------------------------------
def test_study_stops_on_a_candidate_without_figures(monkeypatch, tmp_path):
    failing = size.candidates("c2", 2)[3].name

    def evaluate(candidate, folder):
        if candidate.name == failing:
            raise size.SizeError(f"{candidate.name} at ss: no figure c2_2_fall_ps in the ngspice output")
        return figures(50.0)

    monkeypatch.setattr(size, "evaluate", evaluate)
    monkeypatch.setattr(size, "reference", lambda function, drive, folder, extracted: KIT)
    with pytest.raises(size.SizeError, match=failing.replace(".", r"\.")):
        size.study("c2", tmp_path, "unused/{cell}.spice", LIMITS, ROOT / "signoff" / "pending",
                   str(ROOT / "lef" / "{cell}.lef"), 2)


def test_study_judges_every_candidate(monkeypatch, tmp_path):
    monkeypatch.setattr(size, "evaluate", lambda candidate, folder: figures(50.0 + len(candidate.name)))
    monkeypatch.setattr(size, "reference", lambda function, drive, folder, extracted: KIT)
    results = size.study("inv", tmp_path, "unused/{cell}.spice", LIMITS, ROOT / "signoff" / "pending",
                         str(ROOT / "lef" / "{cell}.lef"), 2)
    assert sorted(results) == [1, 2, 4]
    assert all(len(verdicts) == 2 for verdicts, _, _ in results.values())


def test_kit_construct_needs_its_extracted_netlists(tmp_path):
    assert [path.name for path in size.kit_netlists("c2r", 2, "x/{cell}.spice")] == \
        ["sky130_fd_sc_hd__maj3_2.spice", "sky130_fd_sc_hd__and2_2.spice"]
    with pytest.raises(size.SizeError, match="sky130_fd_sc_hd__maj3_4.spice"):
        size.reference("c2", 4, tmp_path, str(tmp_path / "{cell}.spice"))
