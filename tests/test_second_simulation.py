# Second simulation tests

import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import second_simulation  # noqa: E402
from second_simulation import FAIL, FIGURES, PASS, UNCHECKABLE  # noqa: E402

SCRIPT = ROOT / "benches" / "second_simulation.py"
CASE = CASES / "second_simulation"
CASE_TCL = CASE / "sizing.tcl"
CASE_FIGURES = CASE / "figures.csv"
COMMITTED_TCL = ROOT / "sizing" / "ferntile_sizing.tcl"
SOURCES = {"committed": COMMITTED_TCL, "case": CASE_TCL}

# each planted sizing fault and one comparison that must fail on it
FAULTS = {
    "sizing_q2_n_minus_1.patch": "ip_27",
    "sizing_npn_over_m.patch": "npn_q1_125",
}


def run_check(*arguments, environment=None, timeout=900):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    print(" ".join(command))
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=timeout)
    print(result.stdout, result.stderr)
    print(f"took {time.monotonic() - start:.1f} s")
    lines = result.stdout.strip().splitlines()
    return result, lines[-1] if lines else ""


def tolerance(figure):
    if figure.startswith("vref"):
        return second_simulation.VREF_TOLERANCE_V
    if figure.startswith("npn"):
        return second_simulation.NPN_TOLERANCE
    return second_simulation.CURRENT_TOLERANCE


def shifted(figure, value, share):
    """value moved by share times the figure's tolerance."""
    if figure.startswith("vref"):
        return value + share * tolerance(figure)
    return value * (1 + share * tolerance(figure))


def write_figures(path, figures):
    rows = "".join(f"{name},{figures[name]!r},{unit}\n" for name, unit in FIGURES.items())
    path.write_text("# figures of the test\nname,value,unit\n" + rows)
    return path


def exact_figures(tcl, run_dir):
    """Figures equal to a stored run and to the hand terms."""
    counts = second_simulation.read_counts(tcl)
    simulated = second_simulation.read_simulated(run_dir)
    figures = dict(simulated.figures)
    q1, q2 = second_simulation.hand_terms(counts, simulated.delta_vbe)
    figures.update(npn_q1_125=q1, npn_q2_125=q2, npn_125=math.hypot(q1, q2))
    return figures


@dataclass
class Stored:
    tcl: object
    run_dir: object
    figures: dict


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One real ngspice run for each sizing dict, made when first asked for."""
    made = {}

    def run(source):
        if source not in made:
            tcl = SOURCES[source]
            run_dir = tmp_path_factory.mktemp(f"second_{source}")
            print(f"real run on the {source} sizing dict {tcl}")
            result, line = run_check("--tcl", tcl, "--figures", CASE_FIGURES, "--run-dir", run_dir)
            assert result.returncode in (PASS, FAIL), line
            made[source] = Stored(tcl, run_dir, exact_figures(tcl, run_dir))
        return made[source]

    return run


@pytest.fixture(params=sorted(SOURCES))
def stored(request, runs):
    return runs(request.param)


@pytest.fixture
def case_run(runs):
    return runs("case")


def check_stored(stored, figures, tmp_path, simulated=None):
    path = write_figures(tmp_path / "figures.csv", figures)
    return run_check("--tcl", stored.tcl, "--figures", path, "--simulated", simulated or stored.run_dir)


def copy_run(stored, tmp_path):
    copy = tmp_path / "stored"
    shutil.copytree(stored.run_dir, copy)
    return copy


def edit_lines(path, edit):
    """Rewrite a result file line by line; edit returns a line, None to drop it, or a list."""
    lines = []
    for line in path.read_text().splitlines():
        result = edit(line)
        if isinstance(result, list):
            lines += result
        elif result is not None:
            lines.append(result)
    path.write_text("\n".join(lines) + "\n")


def replace_value(prefix, value):
    def edit(line):
        if line.startswith(prefix + " "):
            return prefix + " " + value
        return line
    return edit


# hand value and deck parts

def test_hand_terms_at_the_m_that_is_used():
    # Gp = 0.5 (40 + 16) / (4 + 2 / 2) = 5.6, Gn = 1 x 16 / 24; VT at 398.15 K is 34.3099 mV
    counts = second_simulation.Counts(8, 16, "0.5", "20", 4, 2, 40, 16, 24,
                                      {"a": (1, 2), "b": (2, 2), "c": (2, 2), "d": (1, 2)})
    assert counts.gain_p == pytest.approx(5.6)
    assert counts.gain_n == pytest.approx(2 / 3)
    q1, q2 = second_simulation.hand_terms(counts, 0.0744556)
    vt = 34.3099e-3
    assert second_simulation.thermal_voltage(125) == pytest.approx(vt, abs=1e-7)
    assert q1 == pytest.approx(vt * (5.6 + 2 / 3 + 2 / 3 * vt / 0.0744556) * 0.1 / 4 * 1e3, rel=1e-5)
    assert q2 == pytest.approx(vt * (5.6 + 2 / 3 * vt / 0.0744556) * 0.1 / math.sqrt(128) * 1e3, rel=1e-5)
    print(f"Q1 {q1:.4f} mV, Q2 {q2:.4f} mV at M 16")
    assert q1 == pytest.approx(5.6387, abs=1e-4)
    assert q2 == pytest.approx(1.7914, abs=1e-4)


def test_case_dict_reads():
    counts = second_simulation.read_counts(CASE_TCL)
    assert (counts.n, counts.m, counts.r1_shared, counts.leg) == (8, 16, 10, 2)
    assert (counts.r2, counts.r3, counts.rn) == (80, 41, 61)
    assert counts.r1 == 11
    assert counts.weights == {"a": (1, 2), "b": (2, 2), "c": (3, 4), "d": (2, 4)}
    assert (counts.unit_w, counts.unit_l) == ("0.5", "10")


def test_every_unit_is_its_own_instance():
    counts = second_simulation.read_counts(CASE_TCL)
    parts = second_simulation.parts_text(counts)
    lines = parts.splitlines()

    # count npn units and strips by group
    def group(prefix):
        return [line for line in lines if line.startswith(prefix)]

    assert len(group("XQ1_")) == 16
    assert len(group("XQ2A_")) == len(group("XQ2B_")) == 64
    assert all(line.endswith(" npn13G2 Nx=1") for line in group("XQ"))
    assert {tuple(line.split()[1:5]) for line in group("XQ1_")} == {("q1", "q1", "0", "0")}
    assert {tuple(line.split()[1:5]) for line in group("XQ2A_")} == {("q2c", "q1", "q2ea", "0")}
    assert {tuple(line.split()[1:5]) for line in group("XQ2B_")} == {("q2c", "q1", "q2eb", "0")}
    strips = {"XR1S_": 10, "XLEGA_": 2, "XLEGB_": 2, "XRN_": 61, "XR2_": 80, "XR3_": 41}
    for prefix, count in strips.items():
        assert len(group(prefix)) == count, prefix
    assert all(line.endswith(" rppd w=0.5u l=10u b=0") for prefix in strips for line in group(prefix))
    assert not any(re.search(r"\bm=", line, re.IGNORECASE) for line in lines)

    # follow each chain from end to end
    def ends(prefix):
        chain = [line.split() for line in group(prefix)]
        assert all(chain[index][2] == chain[index + 1][1] for index in range(len(chain) - 1))
        return chain[0][1], chain[-1][2]

    assert ends("XLEGA_") == ("q2ea", "middle")
    assert ends("XLEGB_") == ("q2eb", "middle")
    assert ends("XR1S_") == ("middle", "0")
    assert ends("XRN_") == ("rntop", "0")
    assert ends("XR2_") == ("vref", "mid")
    assert ends("XR3_") == ("mid", "0")
    assert ".param weight_c = 0.75" in lines


def test_log_complaints():
    log = """Warning: singular matrix:  check node n.xr1s_4.nr1#i1
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: True gmin stepping completed
Warning: source stepping failed
Error: Transient op failed, timestep too small
Warning from checkvalid: vector q1 is not available or has zero length.
"""
    assert second_simulation.log_complaints(log) == [
        "Warning: source stepping failed",
        "Error: Transient op failed, timestep too small",
        "Warning from checkvalid: vector q1 is not available or has zero length.",
    ]


# real runs

def test_committed_sizing_passes(tmp_path):
    result, line = run_check("--run-dir", tmp_path / "run")
    assert result.returncode == PASS, line
    assert line.startswith("second simulation: pass (16 comparisons")


def test_case_sizing_passes(case_run, tmp_path):
    result, line = run_check("--tcl", CASE_TCL, "--figures", CASE_FIGURES, "--simulated", case_run.run_dir)
    assert result.returncode == PASS, line


def test_rerun_gives_the_same_results(case_run, tmp_path):
    result, line = run_check("--tcl", CASE_TCL, "--figures", CASE_FIGURES, "--run-dir", tmp_path / "again")
    assert result.returncode == PASS, line
    for name in (second_simulation.RESULT, second_simulation.MONTE_CARLO_RESULT):
        assert (tmp_path / "again" / name).read_text() == (case_run.run_dir / name).read_text()


# tolerances

@pytest.mark.parametrize("share,code", [(1.02, FAIL), (0.98, PASS), (-1.02, FAIL), (-0.98, PASS)])
@pytest.mark.parametrize("figure", list(FIGURES))
def test_committed_figure_at_its_tolerance(stored, tmp_path, figure, share, code):
    figures = dict(stored.figures)
    figures[figure] = shifted(figure, figures[figure], share)
    result, line = check_stored(stored, figures, tmp_path)
    assert result.returncode == code, line
    worst = f"worst {figure} at {abs(share):.2f} of its tolerance"
    if code == FAIL:
        assert line == f"second simulation: FAIL {figure} ({worst})"
    else:
        assert line == f"second simulation: pass (16 comparisons, {worst})"


def write_sigma(path, seeds, sigma_mv):
    """The Monte Carlo result with its VREF spread scaled to sigma_mv."""
    vrefs = [seed[1] for seed in seeds]
    mean = statistics.mean(vrefs)
    scale = sigma_mv * 1e-3 / statistics.stdev(vrefs)
    lines = ["# seed vref ip, V and A"]
    lines += [f"seed {number} {mean + (vref - mean) * scale!r} {ip!r}" for number, vref, ip in seeds]
    path.write_text("\n".join(lines) + "\n")


def read_seeds(path):
    seeds = []
    for line in path.read_text().splitlines():
        if line.startswith("seed "):
            _, number, vref, ip = line.split()
            seeds.append((int(number), float(vref), float(ip)))
    return seeds


@pytest.mark.parametrize("share,code", [(1.02, FAIL), (0.98, PASS), (-1.02, FAIL), (-0.98, PASS)])
def test_monte_carlo_sigma_at_its_tolerance(stored, tmp_path, share, code):
    copy = copy_run(stored, tmp_path)
    path = copy / second_simulation.MONTE_CARLO_RESULT
    hand = stored.figures["npn_125"]
    write_sigma(path, read_seeds(path), hand * (1 + share * second_simulation.MONTE_CARLO_TOLERANCE))
    result, line = check_stored(stored, stored.figures, tmp_path, copy)
    assert result.returncode == code, line
    worst = f"worst npn_125_monte_carlo at {abs(share):.2f} of its tolerance"
    if code == FAIL:
        assert line == f"second simulation: FAIL npn_125_monte_carlo ({worst})"
    else:
        assert line == f"second simulation: pass (16 comparisons, {worst})"


@pytest.mark.parametrize("first,second", [(0.3, 0.6), (0.6, 0.3)])
def test_worst_of_two_passing_deviations_is_named(case_run, tmp_path, first, second):
    figures = dict(case_run.figures)
    figures["vref_m40"] = shifted("vref_m40", figures["vref_m40"], first)
    figures["iref_125"] = shifted("iref_125", figures["iref_125"], -second)
    result, line = check_stored(case_run, figures, tmp_path)
    assert result.returncode == PASS, line
    worst, share = ("vref_m40", first) if first > second else ("iref_125", second)
    assert line.endswith(f"worst {worst} at {share:.2f} of its tolerance)")


@pytest.mark.parametrize("first,second", [(1.5, 3.0), (3.0, 1.5)])
def test_worst_of_two_failing_deviations_is_named(case_run, tmp_path, first, second):
    figures = dict(case_run.figures)
    figures["ip_27"] = shifted("ip_27", figures["ip_27"], first)
    figures["npn_q2_125"] = shifted("npn_q2_125", figures["npn_q2_125"], -second)
    result, line = check_stored(case_run, figures, tmp_path)
    assert result.returncode == FAIL, line
    worst, share = ("ip_27", first) if first > second else ("npn_q2_125", second)
    assert line == f"second simulation: FAIL ip_27, npn_q2_125 (worst {worst} at {share:.2f} of its tolerance)"


# inputs that cannot be checked

TCL_CASES = [
    ("list", "dict create", "list", "does not begin with dict create"),
    ("dict_get", "dict create", "dict get", "does not begin with dict create"),
    ("two_commands", "d {2 4}", "d {2 4}\ndict create n 8", "holds 2 commands, not one dict create"),
    ("substitution", "m 16", "m [expr {4 * 4}]", "is not one plain dict create"),
    ("variable", "m 16", "m $m", "is not one plain dict create"),
    ("unfinished", "c {3 4}", "c {3 4", "ends inside an unfinished command"),
    ("missing_leg", "leg 2 ", "", "has no key leg"),
    ("repeated_m", "m 16 ", "m 16 m 12 ", "gives key m twice"),
    ("no_value", "d {2 4}", "d", "gives a key without a value"),
    ("fractional_m", "m 16", "m 16.0", "m is 16.0, not a whole number"),
    ("hex_r2", "r2 80", "r2 0x50", "r2 is 0x50, not a whole number"),
    ("signed_rn", "rn 61", "rn -61", "rn is -61, not a whole number"),
    ("zero_r3", "r3 41", "r3 0", "r3 is 0, below its least value of 1"),
    ("list_m", "m 16", "m {16 16}", "m is 16 16, not one whole number"),
    ("odd_halves", "n 8 m 16", "n 7 m 3", "N M is 21, which does not split into two halves"),
    ("short_weight", "b {2 2}", "b {2}", "b is 2, not {units base}"),
    ("zero_base", "a {1 2}", "a {1 0}", "a base is 0, below its least value of 1"),
    ("no_iref", "c {3 4} d {2 4}", "c {0 4} d {0 4}", "c and d are both zero"),
    ("short_unit", "unit {w 0.5 l 10}", "unit {w 0.5}", "unit is w 0.5, not {w W l L}"),
    ("zero_length", "l 10}", "l 0}", "unit l is 0, not a positive number of um"),
    ("r1_disagrees", "r1 11", "r1 12", "r1 is 12, not r1_shared + leg / 2 = 11"),
]


def edited(source, old, new, path):
    """A copy of a case file with one text replaced."""
    text = source.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def assert_uncheckable(tmp_path, tcl, figures, reason):
    """The check stops with exit 2 and names the reason, before it runs ngspice."""
    result, line = run_check("--tcl", tcl, "--figures", figures, "--run-dir", tmp_path / "run")
    assert result.returncode == UNCHECKABLE
    assert line.startswith("second simulation: FAIL cannot check: ")
    assert reason in line
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("name,old,new,reason", TCL_CASES, ids=[case[0] for case in TCL_CASES])
def test_garbled_sizing_dict_cannot_be_checked(tmp_path, name, old, new, reason):
    tcl = edited(CASE_TCL, old, new, tmp_path / f"{name}.tcl")
    assert_uncheckable(tmp_path, tcl, CASE_FIGURES, reason)


@pytest.mark.parametrize("name,text,reason", [
    ("missing", None, "no sizing dict"),
    ("empty", "", "holds 0 commands, not one dict create"),
    ("comment", "# dict create n 8 m 16\n", "holds 0 commands, not one dict create"),
])
def test_missing_or_empty_sizing_dict_cannot_be_checked(tmp_path, name, text, reason):
    tcl = tmp_path / f"{name}.tcl"
    if text is not None:
        tcl.write_text(text)
    assert_uncheckable(tmp_path, tcl, CASE_FIGURES, reason)


FIGURE_CASES = [
    ("no_header", "name,value,unit\n", "", "header is vref_m40,0.698582355,V, not name,value,unit"),
    ("other_header", "name,value,unit", "name,value", "header is name,value, not name,value,unit"),
    ("missing_row", "vref_125,0.700792263,V\n", "", "has no figure vref_125"),
    ("repeated_row", "ip_27,0.954731328,uA\n", "ip_27,0.954731328,uA\nip_27,0.954731328,uA\n",
     "figure ip_27 is given twice"),
    ("nan", "in_27,1.85557716", "in_27,nan", "in_27 is nan, not a finite number"),
    ("inf", "iref_125,1.6252859", "iref_125,-inf", "iref_125 is -inf, not a finite number"),
    ("two_points", "iref_27,1.64383708", "iref_27,1.6.4", "iref_27 is 1.6.4, not a number"),
    ("underscore", "in_m40,2.19819725", "in_m40,2_19", "in_m40 is 2_19, not a number"),
    ("empty_value", "npn_125,5.83303552", "npn_125,", "npn_125 is empty, not a number"),
    ("wrong_unit", "vref_27,0.698398521,V", "vref_27,698.398521,mV", "vref_27 is in mV, not V"),
    ("short_row", "ip_m40,0.74013405,uA", "ip_m40,0.74013405", "does not parse as name,value,unit"),
    ("late_comment", "npn_125,", "# late\nnpn_125,", "does not parse as name,value,unit"),
]


@pytest.mark.parametrize("name,old,new,reason", FIGURE_CASES, ids=[case[0] for case in FIGURE_CASES])
def test_garbled_figures_cannot_be_checked(tmp_path, name, old, new, reason):
    figures = edited(CASE_FIGURES, old, new, tmp_path / f"{name}.csv")
    assert_uncheckable(tmp_path, CASE_TCL, figures, reason)


@pytest.mark.parametrize("name,text,reason", [
    ("missing", None, "no figures file"),
    ("empty", "", "has no header line name,value,unit"),
    ("comments", "# nothing\n", "has no header line name,value,unit"),
])
def test_missing_or_empty_figures_cannot_be_checked(tmp_path, name, text, reason):
    figures = tmp_path / f"{name}.csv"
    if text is not None:
        figures.write_text(text)
    assert_uncheckable(tmp_path, CASE_TCL, figures, reason)


def drop(prefix):
    return lambda line: None if line.startswith(prefix + " ") else line


def repeat(prefix):
    return lambda line: [line, line] if line.startswith(prefix + " ") else line


def cold_seeds(ip):
    def edit(line):
        if not line.startswith("seed "):
            return line
        fields = line.split()
        return " ".join(fields[:3] + [repr(ip)])
    return edit


RESULT = second_simulation.RESULT
MONTE_CARLO_RESULT = second_simulation.MONTE_CARLO_RESULT
RESULT_CASES = [
    ("missing_line", RESULT, drop("dvbe 125"), "has no line for dvbe at 125 C"),
    ("empty_value", RESULT, replace_value("vref 27", ""), "does not parse as figure celsius value"),
    ("nan", RESULT, replace_value("ip -40", "nan"), "ip at -40 C is nan, not a finite number"),
    ("garbled", RESULT, replace_value("in 125", "1.2x"), "in at 125 C is 1.2x, not a number"),
    ("repeated", RESULT, repeat("iref 27"), "iref at 27 C is given twice"),
    ("zero_current", RESULT, replace_value("ip 27", "1.2e-12"), "zero-current state"),
    ("seed_missing", MONTE_CARLO_RESULT, drop("seed 40"), "holds 39 seeds, not 40"),
    ("seed_skipped", MONTE_CARLO_RESULT, drop("seed 12"), "seed 13 where seed 12 was due"),
    ("seed_nan", MONTE_CARLO_RESULT, lambda line: re.sub(r"^seed 5 \S+", "seed 5 nan", line),
     "VREF of seed 5 is nan, not a finite number"),
    ("seed_garbled", MONTE_CARLO_RESULT, lambda line: "seed 7" if line.startswith("seed 7 ") else line,
     "does not parse as seed N vref ip"),
    ("seed_zero_current", MONTE_CARLO_RESULT,
     lambda line: re.sub(r"^(seed 9 \S+) \S+$", r"\1 -3e-15", line), "zero-current state"),
]


@pytest.mark.parametrize("name,file,edit,reason", RESULT_CASES, ids=[case[0] for case in RESULT_CASES])
def test_garbled_result_cannot_be_checked(case_run, tmp_path, name, file, edit, reason):
    copy = copy_run(case_run, tmp_path)
    edit_lines(copy / file, edit)
    result, line = check_stored(case_run, case_run.figures, tmp_path, copy)
    assert result.returncode == UNCHECKABLE
    assert line.startswith("second simulation: FAIL cannot check: ")
    assert reason in line


def test_monte_carlo_at_27_c_cannot_be_checked(case_run, tmp_path):
    copy = copy_run(case_run, tmp_path)
    edit_lines(copy / MONTE_CARLO_RESULT, cold_seeds(case_run.figures["ip_27"] * 1e-6))
    result, line = check_stored(case_run, case_run.figures, tmp_path, copy)
    assert result.returncode == UNCHECKABLE
    assert "so the Monte Carlo did not run at 125 C" in line


@pytest.mark.parametrize("file", [RESULT, MONTE_CARLO_RESULT])
def test_missing_result_file_cannot_be_checked(case_run, tmp_path, file):
    copy = copy_run(case_run, tmp_path)
    (copy / file).unlink()
    result, line = check_stored(case_run, case_run.figures, tmp_path, copy)
    assert result.returncode == UNCHECKABLE
    assert f"no result file {copy / file}" in line


def test_results_of_other_counts_cannot_be_checked(case_run, tmp_path):
    tcl = tmp_path / "other.tcl"
    tcl.write_text(CASE_TCL.read_text().replace("r2 80", "r2 92"))
    figures = write_figures(tmp_path / "figures.csv", case_run.figures)
    result, line = run_check("--tcl", tcl, "--figures", figures, "--simulated", case_run.run_dir)
    assert result.returncode == UNCHECKABLE
    assert "holds no run of these counts" in line


def test_ngspice_failure_cannot_be_checked(tmp_path):
    # a kit folder whose .spiceinit points ngspice at no models
    spiceinit = tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* no models\n")
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result, line = run_check("--tcl", CASE_TCL, "--figures", CASE_FIGURES, "--run-dir", tmp_path / "run",
                             environment=environment)
    assert result.returncode == UNCHECKABLE
    assert line.startswith("second simulation: FAIL cannot check: ngspice exited 1 on reference_ideal")
    assert "cornerHBT.lib" in line


def test_kit_without_spiceinit_cannot_be_checked(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result, line = run_check("--tcl", CASE_TCL, "--figures", CASE_FIGURES, "--run-dir", tmp_path / "run",
                             environment=environment)
    assert result.returncode == UNCHECKABLE
    assert "no kit .spiceinit" in line


# planted sizing faults

def planted_run(fault, tmp_path):
    """Copy the tree, plant one patch, size it and run the second simulation on what it wrote."""
    assert fault.is_file(), f"no fault patch {fault}"

    # copy the tree without its builds
    tree = tmp_path / "tree"
    print(f"copying {ROOT} to {tree}")
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))

    # the sizing's area estimate reads the built structures, and its op-amp runs the drawn op-amps
    shutil.copytree(ROOT / "build" / "gds", tree / "build" / "gds")
    shutil.copytree(ROOT / "build" / "netlist", tree / "build" / "netlist")

    # plant the fault
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(fault)], cwd=tree,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, f"{fault.name} does not apply"

    # run the faulted sizing
    outputs = tmp_path / "outputs"
    outputs.mkdir()
    tcl, figures = outputs / "ferntile_sizing.tcl", outputs / "ferntile_figures.csv"
    command = [sys.executable, "-m", "sizing", "--run-dir", str(tmp_path / "sizing"), "--tcl", str(tcl),
               "--doc", str(outputs / "sizing.md"), "--figures", str(figures)]
    print(" ".join(command))
    start = time.monotonic()
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True, env=environment, timeout=1800)
    print(result.stdout[-4000:], result.stderr[-4000:])
    print(f"faulted sizing took {time.monotonic() - start:.1f} s")
    assert result.returncode == 0, f"the sizing with {fault.name} exited {result.returncode}"

    return run_check("--tcl", tcl, "--figures", figures, "--run-dir", tmp_path / "second")


@pytest.mark.parametrize("patch,figure", sorted(FAULTS.items()))
def test_planted_sizing_fault_fails_the_second_simulation(tmp_path, patch, figure):
    result, line = planted_run(ROOT / "tests" / "faults" / patch, tmp_path)
    assert result.returncode == FAIL, line
    assert line.startswith("second simulation: FAIL ")
    failed = line.removeprefix("second simulation: FAIL ").split(" (worst ")[0].split(", ")
    assert figure in failed


def test_patch_that_does_not_apply_fails_the_harness(tmp_path):
    with pytest.raises(AssertionError, match="stale.patch does not apply"):
        planted_run(CASE / "stale.patch", tmp_path)


def test_sizing_that_crashes_fails_the_harness(tmp_path):
    # append a crash to the package's own __init__.py, whatever it holds
    original = (ROOT / "sizing" / "__init__.py").read_text()
    before, after = tmp_path / "a" / "sizing" / "__init__.py", tmp_path / "b" / "sizing" / "__init__.py"
    for path, text in ((before, original), (after, original + 'raise RuntimeError("deliberate test crash")\n')):
        path.parent.mkdir(parents=True)
        path.write_text(text)
    difference = subprocess.run(["diff", "-u", "a/sizing/__init__.py", "b/sizing/__init__.py"], cwd=tmp_path,
                                capture_output=True, text=True)
    assert difference.returncode == 1
    crash = tmp_path / "crash.patch"
    crash.write_text(difference.stdout)
    with pytest.raises(AssertionError, match="the sizing with crash.patch exited 1"):
        planted_run(crash, tmp_path / "planted")
