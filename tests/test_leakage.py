# Leakage study judgements

import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "studies"))
import leakage  # noqa: E402

CASE = CASES / "leakage"
SCRIPT = ROOT / "studies" / "leakage.py"


def judged(name):
    figures, _ = leakage.read_table(CASE / f"{name}.csv")
    return leakage.judge(figures)


def run_judge(name, tmp_path):
    doc = tmp_path / "page.md"
    result = subprocess.run([sys.executable, str(SCRIPT), "--judge", str(CASE / f"{name}.csv"), "--doc", str(doc)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result.returncode, result.stdout, doc


# hand comparisons

def test_recorded_case_is_inside_and_meets(tmp_path):
    status, output, doc = run_judge("recorded", tmp_path)
    assert status == leakage.PASS, output
    text = doc.read_text()
    assert "Every comparison is within 20 %." in text
    assert "Attempt 1 meets the limits" in text
    assert "Worst box drift: 30.00 ppm/C at tt (attempt 1, make leakage)." in text
    assert "| tt | 10.000 | 10.000 | 1.000 | 0.5000 | 400.0 | +5.600 | +5.600 | 1.000 |" in text


@pytest.mark.parametrize("case", ["units_inside", "step_inside"])
def test_hand_comparison_just_inside_passes(case):
    judgement = judged(case)
    print([(hand.corner, hand.units_ratio, hand.step_ratio) for hand in judgement.hands])
    assert judgement.failed == []


@pytest.mark.parametrize("case,corner,what", [
    ("units_past", "ss_hbtwcs_reswcs", "Q2's leakage at ss_hbtwcs_reswcs is 1.210"),
    ("units_past_low", "ff_hbtbcs_resbcs", "Q2's leakage at ff_hbtbcs_resbcs is 0.790"),
    ("step_past", "fs_hbtbcs_reswcs", "the VREF step at fs_hbtbcs_reswcs is 1.210"),
])
def test_hand_comparison_just_past_fails(case, corner, what, tmp_path):
    judgement = judged(case)
    assert len(judgement.failed) == 1 and judgement.failed[0].startswith(what), judgement.failed
    status, output, _ = run_judge(case, tmp_path)
    assert status == leakage.FAIL
    assert "FAIL outside 20 %" in output


def test_line_rise_by_hand():
    assert leakage.line_rise(10e-9, 2e-9, 0.030, 0.060) == pytest.approx(14e-9)


# limits of the attempts

@pytest.mark.parametrize("case", ["move_on_limit", "drift_on_limit"])
def test_on_the_limit_meets(case):
    assert judged(case).meeting == [1]


@pytest.mark.parametrize("case,miss", [
    ("move_past_limit", "VREF at 125 C moves 1.001 mV at sf_hbtwcs_resbcs, over 1 mV"),
    ("drift_past_limit", "box drift 40.01 ppm/C at ff_hbtbcs_resbcs, over 40 ppm/C"),
    ("cells_miss", "the feed cells miss KCL at tt (1)"),
])
def test_just_past_a_limit_misses(case, miss, tmp_path):
    judgement = judged(case)
    assert judgement.meeting == []
    assert judgement.verdicts[1].misses == [miss]
    status, output, doc = run_judge(case, tmp_path)
    assert status == leakage.FAIL
    assert "No attempt meets the limits" in doc.read_text()


def test_drawn_core_misses_on_its_step():
    verdict = judged("recorded").verdicts[0]
    assert verdict.number == 0
    assert len([miss for miss in verdict.misses if "moves 5.600 mV" in miss]) == 5


# worst corners

@pytest.mark.parametrize("case,corner", [("worst_first", "tt"), ("worst_last", "fs_hbtbcs_reswcs")])
def test_worst_corner_in_both_orders(case, corner):
    verdict = judged(case).verdicts[1]
    assert (verdict.worst_step, verdict.worst_drift) == (corner, corner)


def test_worst_of_unequal_values_in_both_orders():
    values = {"tt": 1.0, "ss_hbtwcs_reswcs": 3.0, "fs_hbtbcs_reswcs": 2.0}
    assert leakage.worst(values) == "ss_hbtwcs_reswcs"
    assert leakage.worst(dict(reversed(list(values.items())))) == "ss_hbtwcs_reswcs"


def test_worst_of_a_tie_is_the_first_corner_of_the_kit():
    assert leakage.worst({"fs_hbtbcs_reswcs": 2.0, "ss_hbtwcs_reswcs": 2.0}) == "ss_hbtwcs_reswcs"


def test_worst_of_nothing_fails():
    with pytest.raises(leakage.StudyError, match="no corner"):
        leakage.worst({})


# missing and garbled tables

@pytest.mark.parametrize("case,reason", [
    ("missing_corner", "no step_mv of attempt 1 at sf_hbtwcs_resbcs"),
    ("garbled", "does not parse: 1,tt,125,step_mv,-0.2x"),
    ("not_finite", "holds nan, not a finite number"),
    ("drawn_only", "not the drawn core and one or more feeds"),
    ("absent", "cannot read the table"),
])
def test_bad_table_cannot_be_checked(case, reason, tmp_path):
    with pytest.raises(leakage.StudyError, match=reason):
        judged(case)
    status, output, doc = run_judge(case, tmp_path)
    assert status == leakage.UNCHECKABLE
    assert "FAIL cannot check" in output
    assert not doc.exists()


def test_table_without_its_core_line_fails(tmp_path):
    table = tmp_path / "bare.csv"
    table.write_text("\n".join((CASE / "recorded.csv").read_text().splitlines()[1:]) + "\n")
    with pytest.raises(leakage.StudyError, match="line that names its core"):
        leakage.read_table(table)


def test_repeated_figure_fails(tmp_path):
    lines = (CASE / "recorded.csv").read_text().splitlines()
    table = tmp_path / "twice.csv"
    table.write_text("\n".join(lines + [lines[-1]]) + "\n")
    with pytest.raises(leakage.StudyError, match="repeats"):
        leakage.read_table(table)


# study copy of the core

@pytest.fixture(scope="module")
def base():
    return leakage.core.read_counts()


def test_attempts_change_only_the_feed_and_strips(base):
    found = {attempt.number: attempt for attempt in leakage.attempts(base)}
    assert sorted(found) == [0, 1, 2, 3]
    assert found[0].counts.feed is None
    assert found[1].counts.feed == {"cells": 16, "diode": 1, "q2": 8}
    assert found[2].counts.feed == {"cells": 16, "diode": 1, "q2": 8, "q1": 1}
    assert (found[3].counts.feed, found[3].strips) == ({"cells": 14, "diode": 1, "q2": 8, "q1": 1}, 0)
    assert (found[2].cells, found[2].pmos) == (16, 10)


def test_study_copy_meters_every_substrate(base):
    text = leakage.study_text(leakage.attempts(base)[2].counts, leakage=True)
    q2 = [line for line in text.splitlines() if line.startswith("XQ2A_")]
    assert q2[0].split()[1:5] == ["q2c", "q1", "q2ea_meter", "sub_q2"]
    cells = [line for line in text.splitlines() if line.startswith("XFEED_CELLS_")]
    assert len(cells) == 16 and cells[0].split()[1:5] == ["feed_cells", "feed_be", "feed_be", "sub_feed"]
    assert all(line.endswith("selft=0") for line in q2 + cells)
    for source in ("Vsub_q1 sub_q1 0 0", "Vsub_q2 sub_q2 0 0", "Vsub_feed sub_feed 0 0", "Vcells_be feed_be 0 0", "Vcells feed feed_cells 0",
                   "Vr2 vref r2_meter 0", "Vr3 mid r3_meter 0", leakage.RELTOL):
        assert source in text


def test_study_copy_holds_the_leakage_off(base):
    text = leakage.study_text(leakage.attempts(base)[2].counts, leakage=False)
    q1 = [line for line in text.splitlines() if line.startswith("XQ1_")]
    assert q1[0].split()[1:5] == ["q1", "q1", "0", "q1"]
    cells = [line for line in text.splitlines() if line.startswith("XFEED_CELLS_")]
    assert cells[0].split()[1:5] == ["feed_cells"] * 4
    assert "Vsub_" not in text


def test_feed_sigma_by_hand():
    # each seed's line rise is 0.5 F1 - 1.5 F2, times 2 mV/nA
    into_q2c = [10e-9, 12e-9]
    into_q1 = [1e-9, 1e-9]
    assert leakage.feed_sigma_mv(into_q2c, into_q1, 0.5, 2.0) == pytest.approx(3.0 * 2 ** 0.5)


def test_feed_sigma_of_one_seed_fails():
    with pytest.raises(leakage.StudyError, match="give no sigma"):
        leakage.feed_sigma_mv([1e-9], [0.0], 0.5, 2.0)


def test_attempts_refuse_a_dict_with_a_feed(base):
    with pytest.raises(leakage.StudyError, match="already holds a feed"):
        leakage.attempts(leakage.dataclasses.replace(base, feed={"cells": 16, "diode": 1, "q2": 8, "q1": 1}))


# feed cells return their collector current through substrate, base and emitter

@pytest.mark.parametrize("taken,misses", [(1402e-12 + 133e-12, 0), (1.0101 * 1535e-12 + 1.1e-12, 1)])
def test_cell_current_against_its_returns(taken, misses):
    vectors = {"i(vcells)": np.array([taken]), "i(vsub_feed)": np.array([1402e-12]),
               "i(vcells_be)": np.array([133e-12])}
    assert len(leakage.cell_misses(vectors, "case")) == misses


def test_cell_returns_without_the_base_meter_fail():
    vectors = {"i(vcells)": np.array([1535e-12]), "i(vsub_feed)": np.array([1402e-12])}
    with pytest.raises(Exception, match="vcells_be"):
        leakage.cell_misses(vectors, "case")
