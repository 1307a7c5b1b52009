# Whole-core Monte Carlo, line and PSRR study tests

import math
import shutil
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "studies"))
import core_line  # noqa: E402
import core_montecarlo as study  # noqa: E402
from core_montecarlo import SampleSet, StudyError  # noqa: E402

STUDY = CASES / "core_montecarlo"
NOMINAL_IP = 1.0e-6
LINE_IP = 8.874e-07

# hand values: set a reads 0.700, 0.702, 0.698 and 0.704 V, set b 0.699, 0.701 and 0.700 V
SIGMA_A_MV = math.sqrt(20 / 3)
SIGMA_B_MV = 1.0
POOLED_MV = math.sqrt((3 * 20 / 3 + 2 * 1) / 5)


def read_case(tmp_path, name, seeds):
    shutil.copy(STUDY / name, tmp_path / study.RESULT)
    return study.read_samples(tmp_path, seeds)


def sample_set(tmp_path, name, seeds, celsius=125):
    print(f"  reading {name}, seeds {seeds[0]} to {seeds[-1]}")
    return SampleSet("new", "tt", celsius, list(seeds), NOMINAL_IP, read_case(tmp_path, name, seeds))


# statistics

def test_sigma_of_one_set(tmp_path):
    entry = sample_set(tmp_path, "set_a.result", range(1, 5))
    print(f"  sigma {entry.sigma_mv:.4f} mV, hand {SIGMA_A_MV:.4f} mV")
    assert entry.sigma_mv == pytest.approx(SIGMA_A_MV, rel=1e-9)
    assert entry.mean_v == pytest.approx(0.701, rel=1e-12)


def test_pooled_sigma_in_both_orders(tmp_path):
    first = sample_set(tmp_path, "set_a.result", range(1, 5))
    second = sample_set(tmp_path, "set_b.result", range(5, 8))
    assert second.sigma_mv == pytest.approx(SIGMA_B_MV, rel=1e-9)
    for order in ([first, second], [second, first]):
        pooled = study.pooled_sigma(order)
        print(f"  pooled {pooled:.4f} mV, hand {POOLED_MV:.4f} mV")
        assert pooled == pytest.approx(POOLED_MV, rel=1e-9)


def test_no_set_to_pool_fails():
    with pytest.raises(StudyError):
        study.pooled_sigma([])


def test_zero_state_and_failed_samples_are_named(tmp_path):
    entry = sample_set(tmp_path, "set_c.result", range(1, 7))
    print(f"  zero state {entry.zero_state}, no operating point {entry.failed}")

    # seed 5 sits just below half the nominal Ip, seed 2 just above
    assert entry.zero_state == [5]
    assert entry.failed == [6]
    assert [sample.seed for sample in entry.live] == [1, 2, 3, 4]
    assert entry.sigma_mv == pytest.approx(SIGMA_A_MV, rel=1e-9)


def test_one_live_sample_has_no_sigma(tmp_path):
    entry = sample_set(tmp_path, "one_seed.result", [1])
    with pytest.raises(StudyError):
        entry.sigma_mv


def test_set_without_spread_fails(tmp_path):
    entry = sample_set(tmp_path, "set_a.result", range(1, 5))
    for sample in entry.samples:
        sample.vref = 0.7
    with pytest.raises(StudyError, match="did not vary"):
        study.check_set(entry, "case")


def test_set_at_another_temperature_fails(tmp_path):
    entry = sample_set(tmp_path, "set_a.result", range(1, 5))
    study.check_set(entry, "case")
    for factor in (0.75, 1.33):
        entry.nominal_ip = NOMINAL_IP * factor
        with pytest.raises(StudyError, match="mean Ip"):
            study.check_set(entry, "case")


# parsing

@pytest.mark.parametrize("name", ["missing_seed.result", "garbled.result", "short_line.result", "nan.result",
                                  "extra.result"])
def test_bad_result_fails(tmp_path, name):
    with pytest.raises(StudyError) as refusal:
        read_case(tmp_path, name, range(1, 5))
    print(f"  {name}: {refusal.value}")


def test_seed_out_of_order_fails(tmp_path):
    with pytest.raises(StudyError, match="was due"):
        read_case(tmp_path, "set_a.result", [1, 3, 2, 4])


def test_missing_result_fails(tmp_path):
    with pytest.raises(StudyError, match="no result file"):
        study.read_samples(tmp_path, range(1, 5))


# logs and exits

def test_good_log_passes():
    study.screen_log((STUDY / "log_good.txt").read_text(), "case", 125, [])


def test_log_at_another_temperature_fails():
    with pytest.raises(StudyError, match="not 125 C"):
        study.screen_log((STUDY / "log_wrong_temperature.txt").read_text(), "case", 125, [])


def test_log_without_temperature_fails():
    with pytest.raises(StudyError, match="no analysis temperature"):
        study.screen_log((STUDY / "log_no_temperature.txt").read_text(), "case", 125, [])


def test_failed_sample_log_needs_its_sample():
    log = (STUDY / "log_failed_sample.txt").read_text()
    study.screen_log(log, "case", 125, [2])
    with pytest.raises(StudyError):
        study.screen_log(log, "case", 125, [])
    with pytest.raises(StudyError, match="aborts 1 sweeps"):
        study.screen_log(log, "case", 125, [1, 2])


def test_unknown_error_fails():
    with pytest.raises(StudyError, match="unknown subckt"):
        study.screen_log((STUDY / "log_unknown_error.txt").read_text(), "case", 125, [])


def test_exit_codes():
    study.check_exit(0, [], "case")
    study.check_exit(1, [7], "case")
    for code, failed in ((1, []), (2, [7]), (-11, [7])):
        with pytest.raises(StudyError):
            study.check_exit(code, failed, "case")


def test_nominal_in_zero_state_fails():
    study.check_nominal(study.Sample(0, study.SWEEP_POINTS, 0.700, NOMINAL_IP), "case")
    for entry in (study.Sample(0, study.SWEEP_POINTS, 0.02, 3e-12), study.Sample(0, 0, 0.0, 0.0)):
        with pytest.raises(StudyError):
            study.check_nominal(entry, "case")


def test_more_than_two_jobs_fail():
    assert study.check_jobs(2) == 2
    for jobs in (0, 3):
        with pytest.raises(StudyError):
            study.check_jobs(jobs)


# decks

def test_sample_deck_runs_each_seed_without_transient_op():
    text = study.deck(["* title"], 2, [41, 42])
    print(text)
    assert "optran 1 1 1 0 10u 0" in text
    assert "foreach seed 41 42" in text and "mc_source" in text
    assert ".options itl1=" in text
    assert "set temp" not in text
    assert text.count("@n.xip_mp2_") == 4


def test_core_with_a1_as_sized_at_8776ae9():
    text = study.a1_core_text()
    for prefix, units in (("XQ1_", 16), ("XQ2A_", 64), ("XQ2B_", 64), ("XIP_A1_BIAS_", 1), ("XIP_MP2_", 2)):
        assert sum(line.startswith(prefix) for line in text.splitlines()) == units
    assert "XQ2A_1 q2a q2a 0 0 npn13G2 Nx=1" in text
    assert any(line.startswith("XR1S_1 top ") for line in text.splitlines())
    assert "XA1 top q1 ipline a1bias vdd 0 a1" in study.a1_head("title")
    netlist = study.A1_NETLIST.read_text().splitlines()
    assert "A1's reference netlist" in netlist[0]
    assert netlist[1] == ".subckt a1 inp inn out ibias vdd vss"


# line and PSRR

def test_line_reads_every_point():
    rows = core_line.read_line(STUDY / "line_good.data", LINE_IP)
    assert len(rows) == core_line.LINE_POINTS
    assert (rows[-1][1] - rows[0][1]) * 1e3 == pytest.approx(0.2304, rel=1e-6)
    core_line.read_line(STUDY / "line_just_above.data", LINE_IP)


@pytest.mark.parametrize("name", ["line_low_first.data", "line_low_last.data"])
def test_line_point_below_half_fails(name):
    with pytest.raises(StudyError, match="below half"):
        core_line.read_line(STUDY / name, LINE_IP)


@pytest.mark.parametrize("name", ["line_short.data", "line_header.data", "line_garbled.data", "no_such.data"])
def test_bad_line_fails(name):
    with pytest.raises(StudyError) as refusal:
        core_line.read_line(STUDY / name, LINE_IP)
    print(f"  {name}: {refusal.value}")


def test_psrr_reads_its_gain():
    level, ip_op, ip_ac, gain = core_line.read_psrr(STUDY / "psrr_good.result", LINE_IP)
    assert -20 * math.log10(gain) == pytest.approx(68.81, abs=0.01)


@pytest.mark.parametrize("name", ["psrr_ac_zero_state.result", "psrr_op_zero_state.result",
                                  "psrr_garbled.result", "no_such.result"])
def test_bad_psrr_fails(name):
    with pytest.raises(StudyError):
        core_line.read_psrr(STUDY / name, LINE_IP)


def test_node_voltages_become_a_nodeset():
    voltages = core_line.read_initial(STUDY / "pull_good.ic")
    assert voltages == {"q1": 0.588733, "xq1_1.t": 0.000369914, "ipline": 2.34517, "xa2.tail": 1.52}
    assert ".nodeset v(ipline)=2.34517" in core_line.nodeset_text(voltages, "case")


@pytest.mark.parametrize("name", ["pull_garbled.ic", "pull_empty.ic", "no_such.ic"])
def test_bad_node_file_fails(name):
    with pytest.raises(StudyError):
        core_line.read_initial(STUDY / name)


# generated tables

def test_tables_name_their_script_and_pool(tmp_path):
    hot = [sample_set(tmp_path, "set_a.result", range(1, 5)), sample_set(tmp_path, "set_b.result", range(5, 8))]
    rows = study.table_rows(hot)
    study.write_csv(tmp_path / "table.csv", rows)
    study.write_doc(tmp_path / "table.md", rows, hot, hot)
    table = (tmp_path / "table.csv").read_text().splitlines()
    doc = (tmp_path / "table.md").read_text().splitlines()
    assert table[0].startswith("# written by studies/core_montecarlo.py")
    pooled = [line for line in doc if line.startswith("Pooled sigma:")]
    print(f"  {pooled}")
    assert pooled == [f"Pooled sigma: {POOLED_MV:.2f} mV at 125 C and tt, seeds 1-7, 7 live samples in 2 sets "
                      "of 4 and 3 seeds"]
    assert any("generated by studies/core_montecarlo.py" in line for line in doc)
