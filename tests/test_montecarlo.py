# npn Monte Carlo check tests

import math
import subprocess
import sys
import time

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "checks"))
import montecarlo  # noqa: E402

SCRIPT = ROOT / "checks" / "montecarlo.py"
MONTECARLO = CASES / "montecarlo"


def run_check(netlist, cell, m, n, run_dir, samples=40):
    command = [sys.executable, str(SCRIPT), str(netlist), "--cell", cell, "--m", str(m), "--n", str(n),
               "--samples", str(samples), "--run-dir", str(run_dir)]
    print(" ".join(command))
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start
    print(result.stdout, result.stderr)
    print(f"took {seconds:.2f} s")
    return result, result.stdout.strip().splitlines()[-1]


# result file reader

def test_good_result_file_reads_forty_samples():
    samples = montecarlo.read_results(MONTECARLO / "good.txt", 40)
    assert [sample.number for sample in samples] == list(range(1, 41))
    assert samples[0].q1 == pytest.approx(0.668552)
    assert samples[0].difference == pytest.approx(0.00317543)


@pytest.mark.parametrize("case,reason", [
    ("garbled", "line 9 does not parse: 8 0.663893 0.665054 -1.1614m"),
    ("short", "holds 39 samples, 40 were asked for"),
    ("long", "holds 41 samples, 40 were asked for"),
    ("skipped", "sample 13 where sample 12 was due"),
    ("empty", "is empty"),
    ("missing", "no result file"),
])
def test_result_file_that_cannot_be_read_fails(case, reason):
    path = MONTECARLO / f"{case}.txt"
    with pytest.raises(montecarlo.Uncheckable, match=reason):
        montecarlo.read_results(path, 40)


def test_result_file_with_fewer_samples_than_asked_fails():
    with pytest.raises(montecarlo.Uncheckable, match="holds 40 samples, 41 were asked for"):
        montecarlo.read_results(MONTECARLO / "good.txt", 41)


# statistics and hand value

def test_spread_of_hand_made_values():
    # mean 3.2 mV; deviations -2.2 -1.2 -0.2 0.8 2.8 mV; squares add to 14.8, over 4 gives 3.7
    mean, sigma = montecarlo.spread([0.001, 0.002, 0.003, 0.004, 0.006])
    assert mean == pytest.approx(0.0032)
    assert sigma == pytest.approx(math.sqrt(3.7) * 1e-3)


def test_spread_of_one_value_is_refused():
    with pytest.raises(montecarlo.Uncheckable):
        montecarlo.spread([0.001])


@pytest.mark.parametrize("m,expected_mv", [(1, 2.7434), (12, 0.7919)])
def test_hand_sigma(m, expected_mv):
    # VT at 300.15 K is 25.865 mV; times 0.1 times sqrt(1/M + 1/(8 M))
    assert montecarlo.thermal_voltage() * 1e3 == pytest.approx(25.865, abs=1e-3)
    assert montecarlo.hand_sigma(m, 8) * 1e3 == pytest.approx(expected_mv, abs=1e-3)


# refused runs

@pytest.mark.parametrize("samples", [39, 41])
def test_sample_count_other_than_forty_fails(tmp_path, samples):
    result, line = run_check(MONTECARLO / "npn_m1.spice", "npn_m1", 1, 8, tmp_path / "run", samples)
    assert result.returncode == 2
    assert line == f"montecarlo npn_m1: FAIL the check runs 40 samples, not {samples}"
    assert not (tmp_path / "run" / "result.txt").exists()


def test_netlist_without_the_cell_fails(tmp_path):
    result, line = run_check(MONTECARLO / "npn_m1.spice", "npn_m12", 12, 8, tmp_path / "run")
    assert result.returncode == 2
    assert line.startswith("montecarlo npn_m12: FAIL")
    assert "has no subcircuit npn_m12" in line


def test_unit_count_unlike_m_and_n_fails(tmp_path):
    result, line = run_check(MONTECARLO / "npn_m1.spice", "npn_m1", 2, 8, tmp_path / "run")
    assert result.returncode == 2
    assert line == "montecarlo npn_m1: FAIL npn_m1 has 1 units on q1 and 8 on q2, expected 2 and 16 for M 2, N 8"


def test_ngspice_failure_fails(tmp_path):
    result, line = run_check(MONTECARLO / "npn_m1_unknown_cell.spice", "npn_m1", 1, 8, tmp_path / "run")
    assert result.returncode == 2
    assert line.startswith("montecarlo npn_m1: FAIL ngspice exited 1: Error: unknown subckt")


# real runs

@pytest.fixture(scope="module")
def npn_m1_run(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("npn_m1")
    result, line = run_check(MONTECARLO / "npn_m1.spice", "npn_m1", 1, 8, run_dir)
    return result, line, run_dir


def test_npn_m1_sigma_matches_hand_value(npn_m1_run):
    result, line, run_dir = npn_m1_run
    assert result.returncode == 0
    assert line.startswith("montecarlo npn_m1: pass (")

    # recompute sigma from the result file
    samples = montecarlo.read_results(run_dir / "result.txt", 40)
    _, sigma = montecarlo.spread([sample.difference for sample in samples])
    print(f"sigma {sigma * 1e3:.3f} mV against hand 2.743 mV")
    assert 2.743e-3 / 1.5 <= sigma <= 2.743e-3 * 1.5


def test_npn_m1_rerun_gives_same_samples(npn_m1_run, tmp_path):
    _, _, first = npn_m1_run
    result, _ = run_check(MONTECARLO / "npn_m1.spice", "npn_m1", 1, 8, tmp_path / "again")
    assert result.returncode == 0
    assert (tmp_path / "again" / "result.txt").read_text() == (first / "result.txt").read_text()


def test_q1_without_mismatch_fails(tmp_path):
    result, line = run_check(MONTECARLO / "npn_m1_q1_no_mismatch.spice", "npn_m1", 1, 8, tmp_path / "run")
    assert result.returncode == 1
    assert line.startswith("montecarlo npn_m1: FAIL sigma")
    assert "outside a factor of 1.5" in line
