# Sizing Monte Carlo and unit run tests

import itertools
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CASES, ROOT
from sizing import montecarlo
from sizing.montecarlo import SimulationError, Spread
from sizing.ngspice import KIT

SIZING = CASES / "montecarlo_sizing"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
TOLERANCE = 0.30

# Pelgrom coefficients of the kit's hv mismatch models, mV um
A_VT_PMOS = 4.5
A_VT_NMOS = 7.0


def sigma_vt(coefficient, units, unit):
    """sigma(VT) in mV of units parallel units of W/L unit."""
    w, l = unit
    return coefficient / math.sqrt(units * w * l)


def within(value, hand, tolerance=TOLERANCE):
    ratio = value / hand
    print(f"    ratio {ratio:.3f}, accepted {1 - tolerance:.2f} to {1 + tolerance:.2f}")
    return 1 - tolerance <= ratio <= 1 + tolerance


def timed(work, *arguments, **keywords):
    start = time.monotonic()
    result = work(*arguments, **keywords)
    print(f"  {work.__name__} took {time.monotonic() - start:.2f} s")
    return result


# Spread statistics

@pytest.mark.parametrize("samples", [[1.0, 2.0, 4.0], [4.0, 2.0, 1.0], [2.0, 4.0, 1.0]])
def test_spread_of_unequal_values_by_hand(samples):
    # mean 7/3; deviations -4/3, -1/3, 5/3; squares add to 42/9, over 2 gives 7/3
    spread = Spread("hand", 27.0, "mV", samples)
    print(f"{samples}: mean {spread.mean:.6f}, sigma {spread.sigma:.6f}")
    assert spread.mean == pytest.approx(7 / 3, rel=1e-12)
    assert spread.sigma == pytest.approx(math.sqrt(7 / 3), rel=1e-12)


def test_sigma_of_one_sample_is_refused():
    with pytest.raises(ValueError, match="two or more samples"):
        Spread("one", 27.0, "mV", [1.0]).sigma


# result files

def test_good_result_file_reads_forty_seeds():
    spread = montecarlo.read_spreads(SIZING, "good.txt", ["strip"], 125.0, "%", range(1, 41))["strip"]
    print(spread)
    assert len(spread.samples) == 40
    assert spread.samples[0] == pytest.approx(-0.355298)
    assert spread.samples[-1] == pytest.approx(-0.234419)


@pytest.mark.parametrize("case,reason", [
    ("missing", "ngspice wrote no result file missing.txt"),
    ("short", "39 lines for the 40 seeds run"),
    ("long", "line 41 is extra, after the 40 seeds run"),
    ("garbled", "line 12 does not parse: '12 -0.35422g9'"),
    ("no_value", "line 12 holds 1 fields, not a seed and 1 values"),
    ("nan", "line 7 holds a value that is not finite: '7 nan'"),
    ("inf", "line 7 holds a value that is not finite: '7 -inf'"),
    ("wrong_seed", "line 12 is seed 13, where seed 12 was due"),
])
def test_bad_result_file_is_refused(case, reason):
    with pytest.raises(SimulationError, match=re.escape(reason)) as caught:
        montecarlo.read_spreads(SIZING, f"{case}.txt", ["strip"], 125.0, "%", range(1, 41))
    print(f"{case}: {caught.value}")
    assert str(SIZING) in str(caught.value)


def test_result_file_with_more_seeds_asked_is_refused():
    with pytest.raises(SimulationError, match="40 lines for the 41 seeds run"):
        montecarlo.read_spreads(SIZING, "good.txt", ["strip"], 125.0, "%", range(1, 42))


def test_result_file_with_two_values_asked_is_refused():
    with pytest.raises(SimulationError, match="line 1 holds 2 fields, not a seed and 2 values"):
        montecarlo.read_spreads(SIZING, "good.txt", ["first", "second"], 125.0, "%", range(1, 41))


# ngspice logs

def test_failed_log_is_refused():
    log = (SIZING / "failed_log.txt").read_text()
    with pytest.raises(SimulationError, match="ngspice reported 'DC solution failed -'") as caught:
        montecarlo.screen_log(log, SIZING)
    print(caught.value)
    assert str(SIZING) in str(caught.value)


def test_log_recovered_by_source_stepping_is_accepted():
    montecarlo.screen_log((SIZING / "recovered_log.txt").read_text(), SIZING)


@pytest.mark.parametrize("line", [
    "Error: Transient op failed, timestep too small",
    "op simulation(s) aborted",
    "DC solution failed -",
    "Error: The operating point could not be simulated successfully.",
    "Warning: source stepping failed",
    "doAnalyses: OP:  Timestep too small; trouble with node \"tail\"",
    "Error: &offset: no such variable.",
    "Warning from checkvalid: vector inp is not available or has zero length.",
    "Warning : Nodeset on non-existent node - xamp.nosuch, ignored",
])
def test_each_failure_line_is_refused(line):
    with pytest.raises(SimulationError):
        montecarlo.screen_log(f"Circuit: * stage\nNote: Simulation executed from .control section\n{line}\n", SIZING)


def test_live_ngspice_error_is_refused(tmp_path):
    deck = ["* unknown device", "Vdd vdd 0 3.3", "XN vdd vdd 0 0 nokit_nmos w=4u l=20u", ".control", "op",
            'echo "0 1" >> unit.result', ".endc", ".end"]
    with pytest.raises(SimulationError) as caught:
        montecarlo.simulate(deck, tmp_path / "run", "unit", ["unit.result"])
    print(caught.value)
    assert str(tmp_path / "run") in str(caught.value)


# limits of the checks and arguments

@pytest.mark.parametrize("held", [1.0, -1.0])
def test_output_held_at_the_limit_is_accepted(held):
    montecarlo.check_held([1, 2], [0.0, held], SIZING)


@pytest.mark.parametrize("held", [1.0001, -1.0001])
def test_output_held_just_past_the_limit_is_refused(held):
    with pytest.raises(SimulationError, match="seed 2 holds the output"):
        montecarlo.check_held([1, 2], [0.0, held], SIZING)


def test_copy_without_mismatch_off_its_target_is_refused():
    with pytest.raises(SimulationError, match="the copy without mismatch holds the output"):
        montecarlo.check_held([0], [1.0001], SIZING)


@pytest.mark.parametrize("gain", [0.0, -1e-9, -4e5])
def test_inverting_sense_is_refused(gain):
    with pytest.raises(SimulationError, match="not the non-inverting input"):
        montecarlo.check_sense(gain, SIZING)


def test_smallest_positive_gain_is_accepted():
    montecarlo.check_sense(1e-9, SIZING)


@pytest.mark.parametrize("seeds", [1, 0, True, 2.0])
def test_seed_count_below_two_or_not_whole_is_refused(seeds):
    with pytest.raises(ValueError, match="2 or more seeds"):
        montecarlo.check_seeds(seeds)


def test_two_seeds_are_accepted():
    assert montecarlo.check_seeds(2) == [1, 2]


def test_seeds_from_a_first_seed():
    assert montecarlo.check_seeds(3, 41) == [41, 42, 43]


@pytest.mark.parametrize("first", [0, -40, True, 1.0])
def test_first_seed_below_one_or_not_whole_is_refused(first):
    with pytest.raises(ValueError, match="first seed must be a whole number"):
        montecarlo.check_seeds(40, first)


def test_four_disjoint_sets_of_forty():
    firsts = montecarlo.seed_sets()
    seeds = [seed for first in firsts for seed in montecarlo.check_seeds(montecarlo.SEEDS, first)]
    print(firsts, [montecarlo.seed_span(first) for first in firsts])
    assert firsts == [1, 41, 81, 121]
    assert seeds == list(range(1, 161))
    assert montecarlo.seed_span(121) == "121-160"


def test_a_later_set_draws_what_a_longer_run_draws(tmp_path):
    # setseed starts each seed afresh, so seeds 3 and 4 read alike in a run of 1-4 and in one of 3-4
    whole = montecarlo.strip_mismatch(0.5, 20, 125.0, tmp_path / "whole", seeds=4)
    later = montecarlo.strip_mismatch(0.5, 20, 125.0, tmp_path / "later", seeds=2, first_seed=3)
    print(whole.samples, later.samples)
    assert later.samples == pytest.approx(whole.samples[2:], abs=1e-9)
    assert (tmp_path / "later" / "strip.result").read_text().split()[0] == "3"


@pytest.mark.parametrize("celsius", [-40.001, 125.001])
def test_temperature_just_outside_is_refused(celsius):
    with pytest.raises(ValueError, match="lies outside -40 to 125 C"):
        montecarlo.check_celsius(celsius)


@pytest.mark.parametrize("celsius,vcm", [(-40.0, 0.76), (27.0, 0.60), (125.0, 0.52), (76.0, 0.56)])
def test_common_mode_by_temperature(celsius, vcm):
    assert montecarlo.common_mode(celsius) == pytest.approx(vcm, abs=1e-12)


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_below_one_are_refused(tmp_path, jobs):
    result = subprocess.run([sys.executable, "-m", "sizing.montecarlo", "--jobs", jobs, "--run-dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode != 0
    assert f"--jobs must be 1 or more, not {jobs}" in result.stderr
    assert not list(tmp_path.iterdir())


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(ValueError, match="MOS corner 'nokit' is not one of"):
        montecarlo.gate_capacitance(27.0, 1.0, tmp_path, corner="nokit")


# least value inside ngspice

@pytest.mark.parametrize("first,second", [(0.3, 0.1), (0.1, 0.3)])
def test_ngspice_least_of_unequal_values_in_both_orders(tmp_path, first, second):
    deck = ["* least of two", "V1 a 0 1", "R1 a 0 1k", ".control", "op", f"let least = {first}",
            f"let least = min(least, {second})", 'echo "0 $&least" >> least.result', ".endc", ".end"]
    montecarlo.simulate(deck, tmp_path, "least", ["least.result"])
    assert montecarlo.read_single(tmp_path, "least.result", ["least"], 27.0)["least"] == pytest.approx(0.1)


# input stage offset

@pytest.fixture(scope="module")
def stage_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stage")
    print("input stage, 2 pair and 1 fold units a side, 1 uA tail, 125 C, 40 seeds")
    return timed(montecarlo.input_stage_offset, 2, 1, 1.0, 125.0, folder)


def test_offset_sigma_against_hand_value(stage_run):
    offset, stage = stage_run
    print(offset)
    print(f"  gm pair {stage.gm_pair_us:.3f} uS, fold {stage.gm_fold_us:.3f} uS, load {stage.gm_load_us:.3f} uS")

    # sqrt(2) x sqrt(pair^2 + (gm fold / gm pair)^2 fold^2 + (gm load / gm pair)^2 load^2)
    pair = sigma_vt(A_VT_PMOS, 2, montecarlo.PAIR_UNIT)
    fold = stage.gm_fold_us / stage.gm_pair_us * sigma_vt(A_VT_NMOS, 1, montecarlo.LINE_UNIT)
    load = stage.gm_load_us / stage.gm_pair_us * sigma_vt(A_VT_PMOS, 1, montecarlo.LINE_UNIT)
    hand = math.sqrt(2) * math.sqrt(pair ** 2 + fold ** 2 + load ** 2)
    print(f"  hand: pair {pair:.4f}, fold {fold:.4f}, load {load:.4f} mV a side; {hand:.4f} mV")
    assert within(offset.sigma, hand)


def test_offset_without_mismatch_is_near_zero(stage_run):
    # the copy without mismatch is symmetric except for the drain voltages of
    # its two load sides, so its offset is a small fraction of sigma
    _, stage = stage_run
    print(f"offset without mismatch {stage.offset_mv:+.5f} mV")
    assert abs(stage.offset_mv) < 0.01


def test_supply_against_tail_and_load(stage_run):
    # tail 1 uA plus two load sides of 0.5 uA
    _, stage = stage_run
    print(f"supply {stage.supply_ua:.4f} uA against 2.0 uA by hand")
    assert stage.supply_ua == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("side,device,current_ua", [("fold", "nmos", 1.0), ("load", "pmos", 0.5)])
def test_stage_gm_against_lone_unit(stage_run, tmp_path, side, device, current_ua):
    _, stage = stage_run
    unit = montecarlo.unit_point(device, current_ua, 125.0, tmp_path)
    gm = getattr(stage, f"gm_{side}_us")
    hand = unit.gm_over_i * current_ua
    print(f"{side} side gm {gm:.4f} uS; lone {device} unit at {current_ua:g} uA: gm/I {unit.gm_over_i:.4f} /V, "
          f"gm {hand:.4f} uS")
    assert within(gm, hand, 0.05)


def test_inp_raises_the_output(stage_run):
    _, stage = stage_run
    print(f"open-loop gain from inp at {montecarlo.SENSE_HZ} Hz: {stage.gain:.4g}")
    assert stage.gain > 1e4


def test_gate_step_moves_the_offset_by_minus_one_millivolt(tmp_path):
    plain, _ = montecarlo.input_stage_offset(2, 1, 1.0, 125.0, tmp_path / "plain", seeds=3)
    stepped, _ = montecarlo.input_stage_offset(2, 1, 1.0, 125.0, tmp_path / "stepped", seeds=3, step_mv=1.0)
    for seed, (before, after) in enumerate(zip(plain.samples, stepped.samples), 1):
        print(f"seed {seed}: {before:+.6f} mV, with 1 mV on the inp gate {after:+.6f} mV")
        assert after - before == pytest.approx(-1.0, abs=1e-4)


# saturation at every corner and temperature

# Leave out the 4/2 stage to keep the file near 2 minutes on one core. Its
# margins lie between those of 2/1 and 8/4 in a run of all four stages.
STAGES = list(itertools.product([stage for stage in montecarlo.STAGES if stage[:2] != (4, 2)],
                                montecarlo.VBE_POINTS_C, montecarlo.CORNERS))


def test_every_device_saturated_at_every_corner(tmp_path):
    def margins(case):
        (pair, fold, tail), celsius, corner = case
        folder = tmp_path / f"p{pair}_k{fold}_{tail:g}ua_{celsius:g}c_{corner}"
        _, stage = montecarlo.input_stage_offset(pair, fold, tail, celsius, folder, seeds=2, corner=corner)
        return case, stage.margins_v

    start = time.monotonic()
    least = {}
    with ThreadPoolExecutor(2) as pool:
        for case, found in pool.map(margins, STAGES):
            for group, margin in found.items():
                if group not in least or margin < least[group][0]:
                    least[group] = (margin, case)
    print(f"{len(STAGES)} operating points in {time.monotonic() - start:.1f} s")
    for group, (margin, ((pair, fold, tail), celsius, corner)) in least.items():
        print(f"  {group}: least vds - vdsat {margin:.3f} V at {pair}/{fold}, {tail:g} uA, {celsius:g} C, {corner}")
    assert all(margin > 0 for margin, _ in least.values())


# rppd strips

def test_strip_mismatch_follows_pelgrom(tmp_path):
    short = timed(montecarlo.strip_mismatch, 0.5, 10, 125.0, tmp_path / "short")
    long = timed(montecarlo.strip_mismatch, 0.5, 20, 125.0, tmp_path / "long")
    print(f"{short}\n{long}")
    print(f"  0.5 by 10 um quoted at 0.88 %; hand for 0.5 by 20 um {short.sigma / math.sqrt(2):.4f} %")
    assert within(long.sigma, short.sigma / math.sqrt(2))


# current mirror

@pytest.fixture(scope="module")
def mirror_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    print(f"pmos mirror, 2 reference units at 1 uA, copies {montecarlo.MIRROR_COPIES}, 125 C, 40 seeds")
    spreads = timed(montecarlo.mirror_mismatch, 2, montecarlo.MIRROR_COPIES, 1.0, 125.0, folder)
    unit = montecarlo.unit_point("pmos", 1.0, 125.0, folder / "unit")
    return spreads, unit


# The sigma(VT) hand value leaves out the kit's factuo, W and L terms, so it
# reads low by some 16 % before the 11 % spread of a 40-seed sigma.
MISSES = {"two": "40 seeds read 0.2017 %, 1.49 times the sigma(VT) hand value, "
                 "and 400 seeds read 0.172 %, 1.27 times"}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name])) if name in MISSES else name
    for name in montecarlo.MIRROR_COPIES])
def test_mirror_sigma_against_threshold_hand_value(mirror_run, name):
    spreads, unit = mirror_run
    copies = montecarlo.MIRROR_COPIES[name]
    hand = unit.gm_over_i * sigma_vt(A_VT_PMOS, 1, montecarlo.LINE_UNIT) * math.sqrt(1 / 2 + 1 / copies) / 10
    print(f"{spreads[name]}; gm/I {unit.gm_over_i:.4f} /V, hand {hand:.4f} %")
    assert within(spreads[name].sigma, hand)


@pytest.mark.parametrize("name", list(montecarlo.MIRROR_COPIES))
def test_mirror_sigma_against_every_model_term(mirror_run, name):
    # The kit also draws factuo (0.4 % um / sqrt(WL)) and a W and an L of
    # 3 nm sigma for each instance, which add some 40 % to the variance of a
    # 4/20 unit at 1 uA; this hand value takes all four terms in quadrature.
    spreads, unit = mirror_run
    copies = montecarlo.MIRROR_COPIES[name]
    w, l = montecarlo.LINE_UNIT
    threshold = unit.gm_over_i * sigma_vt(A_VT_PMOS, 1, montecarlo.LINE_UNIT) / 10
    mobility = 0.4 / math.sqrt(w * l)
    width = 3e-3 / w * 100
    length = 3e-3 / l * 100
    per_unit = math.sqrt(threshold ** 2 + mobility ** 2 + width ** 2 + length ** 2)
    hand = per_unit * math.sqrt(1 / 2 + 1 / copies)
    print(f"{spreads[name]}; per unit {per_unit:.4f} % (threshold {threshold:.4f} %), hand {hand:.4f} %")
    assert within(spreads[name].sigma, hand)


# gate capacitance

def model_oxide():
    """Oxide thickness, overlap oxide and overlap length of the hv pmos at tt, in m."""
    text = (MODELS / "sg13g2_moshv_parm.lib").read_text()
    found = re.search(r"^\.model sg13g2_hv_pmos_psp .*?(?=^\.model)", text, re.MULTILINE | re.DOTALL)
    assert found, "no sg13g2_hv_pmos_psp model"
    block = found.group(0)

    def number(pattern):
        match = re.search(pattern, block)
        assert match, f"no {pattern} in the pmos model"
        return float(match.group(1))

    # the lov expression loses its second term at pre_layout = 1, the default
    corner = (MODELS / "cornerMOShv.lib").read_text()
    section = re.search(r"^\.LIB mos_tt\s*$(.*?)^\.ENDL", corner, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert section, "no mos_tt section"
    factor = float(re.search(r"sg13g2_hv_pmos_toxo\s*=\s*([0-9.]+)", section.group(1)).group(1))
    overlap_factor = float(re.search(r"sg13g2_hv_pmos_toxovo\s*=\s*([0-9.]+)", section.group(1)).group(1))
    return {
        "epsilon": number(r"\bepsroxo\s*=\s*([0-9.eE+-]+)"),
        "tox": number(r"\btoxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_hv_pmos_toxo'") * factor,
        "toxov": number(r"\btoxovo\s*=\s*'([0-9.eE+-]+)\*sg13g2_hv_pmos_toxovo'") * overlap_factor,
        "lov": number(r"\blov\s*=\s*'([0-9.eE+-]+) -\(\(1-pre_layout\)"),
    }


@pytest.mark.parametrize("celsius", montecarlo.VBE_POINTS_C)
def test_gate_capacitance_against_oxide(tmp_path, celsius):
    oxide = model_oxide()
    w, l = (size * 1e-6 for size in montecarlo.LINE_UNIT)
    vacuum = 8.8541878128e-12
    channel = 2 / 3 * oxide["epsilon"] * vacuum / oxide["tox"] * w * l
    overlap = 2 * oxide["epsilon"] * vacuum / oxide["toxov"] * w * oxide["lov"]
    hand = (channel + overlap) * 1e12
    capacitance = timed(montecarlo.gate_capacitance, celsius, 1.0, tmp_path)
    print(f"{celsius:g} C: {capacitance:.4f} pF; tox {oxide['tox'] * 1e9:.3f} nm, lov {oxide['lov'] * 1e9:.2f} nm, "
          f"2/3 Cox W L {channel * 1e12:.4f} pF, overlaps {overlap * 1e12:.4f} pF, hand {hand:.4f} pF")
    assert within(capacitance, hand)


def test_large_stage_at_low_current_and_cold_converges(tmp_path):
    # a 4 and 8 stage at 0.48 uA and -40 C once found no operating point for one seed
    offset, stage = montecarlo.input_stage_offset(4, 8, 0.48452, -40, tmp_path)
    print(offset)
    assert len(offset.samples) == 40
    assert 0.2 < offset.sigma < 1.5
