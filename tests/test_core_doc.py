# Core report table tests

import shutil
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import core_doc  # noqa: E402

CASE = CASES / "core_doc"


def render(corners, doc="core.md", loop="loop.csv", montecarlo="montecarlo.md"):
    return core_doc.render(CASE / doc, CASE / corners, CASE / loop, CASE / montecarlo)


@pytest.mark.parametrize("case,corner,drift", [
    ("worst_first", "tt", "40.0"),
    ("worst_last", "fs_hbtbcs_reswcs", "40.0"),
])
def test_worst_drift_is_picked_in_both_orders(case, corner, drift):
    text = render(f"{case}.csv")
    assert f"Worst box drift: {drift} ppm/C at {corner} (make core-tables)." in text


def test_drift_just_past_the_target_is_named():
    text = render("worst_first.csv")
    assert "Over the 40 ppm/C design target: tt (40.01 ppm/C)." in text
    assert "fs_hbtbcs_reswcs (39.99" not in text


def test_drift_on_the_target_is_inside():
    assert "Every corner is inside the 40 ppm/C design target." in render("inside.csv")


def test_least_margin_over_corners_and_temperatures():
    text = render("worst_last.csv")
    assert "The least margin of all is IP_MP2, 0.100 V at sf_hbtwcs_resbcs and 27 C." in text
    assert "| A2.MPD | 0.500 (tt) | 0.500 (tt) | 0.200 (ff) |" in text


def test_tables_are_filled_between_marks():
    text = render("worst_first.csv")
    assert "| tt | 27 | 0.3258 | 0.3258 | 342.7 | 2.2420 | 54.94 | 0.534 |" in text
    assert text.count("<!-- end -->") == 9
    assert "Pooled sigma: 6.25 mV at 125 C and tt, seeds 1-120 (make core-montecarlo)." in text


@pytest.mark.parametrize("corners,doc,loop,reason", [
    ("garbled.csv", "core.md", "loop.csv", "does not parse"),
    ("no_such.csv", "core.md", "loop.csv", "no recorded table"),
    ("worst_first.csv", "core.md", "no_such.csv", "no recorded table"),
    ("worst_first.csv", "core_missing_place.md", "loop.csv", "has no place for the tables loop"),
    ("worst_first.csv", "core_unknown_place.md", "loop.csv", "table weather"),
])
def test_bad_input_fails(corners, doc, loop, reason):
    with pytest.raises(core_doc.DocError, match=reason):
        render(corners, doc, loop)


def test_missing_figure_fails(tmp_path):
    lines = (CASE / "worst_first.csv").read_text().splitlines()
    cut = tmp_path / "cut.csv"
    cut.write_text("\n".join(line for line in lines if "fs_hbtbcs_reswcs,,vref_max_v" not in line) + "\n")
    shutil.copy(CASE / "loop.csv", tmp_path / "loop.csv")
    with pytest.raises(core_doc.DocError, match="no figure sweep fs_hbtbcs_reswcs  vref_max_v"):
        core_doc.render(CASE / "core.md", cut, tmp_path / "loop.csv", CASE / "montecarlo.md")


@pytest.mark.parametrize("report", ["montecarlo_no_pooled.md", "montecarlo_two_pooled.md", "no_such.md"])
def test_monte_carlo_report_without_one_pooled_line_fails(report):
    with pytest.raises(core_doc.DocError):
        render("worst_first.csv", montecarlo=report)
