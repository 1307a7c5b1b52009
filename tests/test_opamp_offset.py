# Op-amp offset and operating point tests

import math
import re
import shutil
import sys
import time
from dataclasses import replace

import pytest

from conftest import CASES, ROOT
from sizing import montecarlo
from sizing.montecarlo import SimulationError

sys.path.insert(0, str(ROOT / "benches"))
import core  # noqa: E402
import loop  # noqa: E402

SIZING = CASES / "montecarlo_sizing"
REFERENCE = montecarlo.OPAMP_NETLIST
XSCHEM = SIZING / "opamp_xschem.spice"
WITHOUT_PAIR = SIZING / "opamp_without_mpa.spice"
HOT_BIAS_UA = montecarlo.OPAMP_BIAS_UA[125.0]
ROOM_BIAS_UA = montecarlo.OPAMP_BIAS_UA[27.0]

# Pelgrom coefficients of the kit's hv mismatch models, mV um
A_VT_PMOS = 4.5
A_VT_NMOS = 7.0
SIGMA_TOLERANCE = 0.30
SUPPLY_TOLERANCE = 0.10

# supply current over Ip, with Ip twice the bias: bias, tail bias branch, tail and both load branches
SUPPLY_OVER_IP = {"a2": 0.5 + 0.1 + 0.1 + 2 * 0.25}


def sigma_vt(coefficient, units, unit):
    """sigma(VT) in mV of units parallel units of W/L unit."""
    w, l = unit
    return coefficient / math.sqrt(units * w * l)


def within(value, hand, tolerance):
    ratio = value / hand
    print(f"    ratio {ratio:.3f}, accepted {1 - tolerance:.2f} to {1 + tolerance:.2f}")
    return 1 - tolerance <= ratio <= 1 + tolerance


def run(*arguments, **keywords):
    start = time.monotonic()
    offset, operating = montecarlo.opamp_offset(*arguments, **keywords)
    print(f"  {offset}  ({time.monotonic() - start:.1f} s)")
    print(f"    gm pair {operating.gm_pair_us:.4f} uS, fold {operating.gm_fold_us:.4f} uS, "
          f"load {operating.gm_load_us:.4f} uS; supply {operating.supply_ua:.4f} uA; gain {operating.gain:.4g}; "
          f"offset without mismatch {operating.offset_mv:+.5f} mV; output {operating.output_v:.4f} V")
    print("    least vds - vdsat " + ", ".join(f"{group} {margin:.3f} V"
                                           for group, margin in operating.margins_v.items()))
    return offset, operating


@pytest.fixture(scope="module")
def hot_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("opamp_hot")
    print(f"{', '.join(montecarlo.AMPLIFIERS)} at 125 C, tt, {HOT_BIAS_UA:g} uA bias, {montecarlo.SEEDS} seeds")
    return {amplifier: run(REFERENCE, amplifier, HOT_BIAS_UA, 125.0, folder / amplifier)
            for amplifier in montecarlo.AMPLIFIERS}


@pytest.fixture(scope="module")
def room_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("opamp_room")
    print(f"{', '.join(montecarlo.AMPLIFIERS)} at 27 C, tt, {ROOM_BIAS_UA:g} uA bias, 2 seeds")
    return {amplifier: run(REFERENCE, amplifier, ROOM_BIAS_UA, 27.0, folder / amplifier, seeds=2)
            for amplifier in montecarlo.AMPLIFIERS}


# offset and supply against hand values

@pytest.mark.parametrize("amplifier", montecarlo.AMPLIFIERS)
def test_offset_sigma_against_hand_value(hot_runs, amplifier):
    offset, operating = hot_runs[amplifier]
    groups = montecarlo.read_opamp(REFERENCE, amplifier).groups

    # sqrt(2) x sqrt(pair^2 + (gm fold / gm pair)^2 fold^2 + (gm load / gm pair)^2 load^2), one side each
    pair = sigma_vt(A_VT_PMOS, len(groups["MPA"]), montecarlo.PAIR_UNIT)
    fold = operating.gm_fold_us / operating.gm_pair_us * sigma_vt(A_VT_NMOS, len(groups["MNFA"]),
                                                                  montecarlo.LINE_UNIT)
    load = operating.gm_load_us / operating.gm_pair_us * sigma_vt(A_VT_PMOS, 1, montecarlo.LINE_UNIT)
    hand = math.sqrt(2) * math.sqrt(pair ** 2 + fold ** 2 + load ** 2)
    print(f"{amplifier}: sigma {offset.sigma:.4f} mV over {len(offset.samples)} seeds; hand {hand:.4f} mV "
          f"(pair {pair:.4f}, fold {fold:.4f}, load {load:.4f} mV a side)")
    assert within(offset.sigma, hand, SIGMA_TOLERANCE)


@pytest.mark.parametrize("amplifier", montecarlo.AMPLIFIERS)
def test_supply_against_branch_currents(room_runs, amplifier):
    _, operating = room_runs[amplifier]
    hand = SUPPLY_OVER_IP[amplifier] * 2 * ROOM_BIAS_UA
    print(f"{amplifier}: supply {operating.supply_ua:.4f} uA; hand {SUPPLY_OVER_IP[amplifier]:g} Ip = {hand:.4f} uA")
    assert within(operating.supply_ua, hand, SUPPLY_TOLERANCE)


@pytest.mark.parametrize("amplifier", montecarlo.AMPLIFIERS)
def test_every_group_saturated_and_output_on_target(room_runs, amplifier):
    _, operating = room_runs[amplifier]
    print(f"{amplifier}: output {operating.output_v:.4f} V, margins {operating.margins_v}")
    assert set(operating.margins_v) == set(montecarlo.OPAMP_MARGIN_GROUPS)
    assert all(margin > 0 for margin in operating.margins_v.values())
    assert operating.gain > 1e3


def test_xschem_names_and_port_order_give_the_same_samples(tmp_path):
    print("a2 from the reference and from its xschem form, 27 C, 3 seeds")
    reference, _ = run(REFERENCE, "a2", ROOM_BIAS_UA, 27.0, tmp_path / "reference", seeds=3)
    xschem, _ = run(XSCHEM, "a2", ROOM_BIAS_UA, 27.0, tmp_path / "xschem", seeds=3)
    copy = (tmp_path / "xschem" / XSCHEM.name).read_text()
    assert "[" not in copy and "XMPA_2 fa inp tail vdd" in copy
    assert xschem.samples == pytest.approx(reference.samples, abs=1e-5)


# netlist reading

def test_reference_groups_are_read():
    opamp = montecarlo.read_opamp(REFERENCE, "a2")
    counts = {prefix: len(members) for prefix, members in opamp.groups.items()}
    print(counts, opamp.tail)
    assert counts == {"MPA": 2, "MPB": 2, "MNFA": 3, "MNFB": 3, "MNCA": 1, "MNCB": 1, "MPLA": 1, "MPLB": 1}
    assert opamp.tail == "tail"
    assert opamp.groups["MPA"][0] == ("xmpa_1", "pmos")
    assert opamp.groups["MNFB"][2] == ("xmnfb_3", "nmos")


@pytest.mark.parametrize("instance,prefix", [
    ("XMPA_1", "MPA"), ("XMPA[2]", "MPA"), ("xmpa3", "MPA"), ("XMNFA_3", "MNFA"), ("xmplb_1", "MPLB"),
    ("XMPAB_1", None), ("XMNF_1", None), ("XMPD_1", None), ("XMNCAS_1", None),
])
def test_group_by_prefix(instance, prefix):
    assert montecarlo.group_of(instance) == prefix


def test_bracketed_names_are_rewritten_and_nets_kept():
    text, renamed = montecarlo.rename_brackets("XMPA[2] fa inp tail vdd sg13_hv_pmos\nXMNT_1 bus[3] vbn vss vss\n")
    assert text == "XMPA_2 fa inp tail vdd sg13_hv_pmos\nXMNT_1 bus[3] vbn vss vss\n"
    assert renamed == [("XMPA[2]", "XMPA_2")]


@pytest.mark.parametrize("amplifier", ["a3", "a1"])
def test_unknown_amplifier_is_refused(amplifier):
    with pytest.raises(ValueError, match=f"op-amp '{amplifier}' is not one of a2$"):
        montecarlo.opamp_offset(REFERENCE, amplifier, ROOM_BIAS_UA, 27.0, "unused")


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError, match="no netlist"):
        montecarlo.opamp_offset(tmp_path / "a2.spice", "a2", ROOM_BIAS_UA, 27.0, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_netlist_without_the_subcircuit_is_refused(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text("* no op-amp\n.subckt other inp inn out ibias vdd vss\n.ends\n")
    with pytest.raises(ValueError, match="no subcircuit a2"):
        montecarlo.opamp_offset(path, "a2", ROOM_BIAS_UA, 27.0, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_netlist_without_a_group_is_refused(tmp_path):
    with pytest.raises(ValueError, match="subcircuit a2 has no instance of group MPA$"):
        montecarlo.opamp_offset(WITHOUT_PAIR, "a2", ROOM_BIAS_UA, 27.0, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def reference_a2():
    """The a2 subcircuit of the reference netlist, alone."""
    text = REFERENCE.read_text()
    start = text.index(".subckt a2 ")
    return text[start:text.index(".ends", start) + len(".ends")] + "\n"


def edited(tmp_path, old, new):
    """The reference a2 with one edit."""
    text = reference_a2()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old,new,reason", [
    (".subckt a2 inp inn out ibias vdd vss", ".subckt a2 inp inn out ibias vdd",
     "has ports inp inn out ibias vdd, not inp inn out ibias vdd vss"),
    (".subckt a2 inp inn out ibias vdd vss", ".subckt a2 inp inn out ibias vdd vss bulk",
     "has ports inp inn out ibias vdd vss bulk"),
    ("XMPA_2 fa inp tail vdd sg13_hv_pmos w=16u l=4u ng=2", "XMPA_2 fa inp tail vdd sg13_hv_pmos w=16u l=4u ng=2 m=2",
     "XMPA_2 carries m=2"),
    ("XMNFB_1 fb vbn vss vss sg13_hv_nmos", "XMNFB_1 fb vbn vss vss sg13_lv_nmos", "XMNFB_1 of group MNFB is not"),
    ("XMPLB_1 out da vdd vdd sg13_hv_pmos", "XMPLB_1 out da vdd", "XMPLB_1 of group MPLB is not"),
    ("XMPA_1 fa inp", "XMPA[2] fa inp", "XMPA_2 of a2 appears twice, after bracketed names were rewritten"),
    (".ends", ".subckt spare inp inn out ibias vdd vss\n.ends", "subcircuit a2 has no .ends before the next .subckt"),
    (".ends", ".ends\n.subckt A2 inp inn out ibias vdd vss\n.ends", "subcircuit a2 is defined twice"),
])
def test_bad_netlist_is_refused(tmp_path, old, new, reason):
    with pytest.raises(ValueError, match=re.escape(reason)) as caught:
        montecarlo.opamp_offset(edited(tmp_path, old, new), "a2", ROOM_BIAS_UA, 27.0, tmp_path / "run")
    print(caught.value)
    assert not (tmp_path / "run").exists()


def test_subcircuit_without_ends_is_refused(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(reference_a2().replace(".ends", ""))
    with pytest.raises(ValueError, match="subcircuit a2 has no .ends"):
        montecarlo.read_opamp(path, "a2")


def test_accepted_unit_multiplier_of_one(tmp_path):
    path = edited(tmp_path, "XMPA_2 fa inp tail vdd sg13_hv_pmos w=16u l=4u ng=2",
                  "XMPA_2 fa inp tail vdd sg13_hv_pmos w=16u l=4u ng=2 m=1")
    assert len(montecarlo.read_opamp(path, "a2").groups["MPA"]) == 2


def test_margin_lines_take_every_unit_of_each_group():
    opamp = montecarlo.read_opamp(REFERENCE, "a2")
    lines = montecarlo.opamp_margin_lines(opamp)
    for group, prefixes in montecarlo.OPAMP_MARGIN_GROUPS.items():
        members = [instance for prefix in prefixes for instance, _ in opamp.groups[prefix]]
        mine = [line for line in lines if line.startswith(f"let {group} =")]
        print(f"{group}: {len(members)} units, {len(mine)} lines")
        assert len(mine) == len(members)
        assert all(f".{instance}." in "\n".join(mine) for instance in members)
        assert all(f"min({group}, " in line for line in mine[1:])


@pytest.mark.parametrize("bias_ua", [0.0, -0.445])
def test_bias_of_zero_or_below_is_refused(bias_ua):
    with pytest.raises(ValueError, match="bias current must be above 0 uA"):
        montecarlo.opamp_offset(REFERENCE, "a2", bias_ua, 27.0, "unused")


def test_unknown_corner_is_refused():
    with pytest.raises(ValueError, match="MOS corner 'nokit' is not one of"):
        montecarlo.opamp_offset(REFERENCE, "a2", ROOM_BIAS_UA, 27.0, "unused", corner="nokit")


# results and failures

def fake_simulate(results):
    """A stand-in for ngspice that copies case files as the result files of each deck."""
    def simulate(lines, folder, name, names):
        folder.mkdir(parents=True, exist_ok=True)
        for result in names:
            (folder / result).unlink(missing_ok=True)
            if results.get(result):
                shutil.copy(SIZING / results[result], folder / result)
    return simulate


GOOD = {"offset.result": "opamp_offset_good.txt", "point.result": "opamp_point_good.txt",
        "sense.result": "opamp_sense_good.txt"}


def test_good_result_files_are_read(tmp_path, monkeypatch):
    monkeypatch.setattr(montecarlo, "simulate", fake_simulate(GOOD))
    offset, operating = montecarlo.opamp_offset(REFERENCE, "a2", HOT_BIAS_UA, 125.0, tmp_path, seeds=3)
    print(offset, operating, sep="\n")
    assert offset.samples == [0.41, -0.72, 0.15]
    assert operating.supply_ua == pytest.approx(3.21023)
    assert operating.margins_v == pytest.approx({"pair": 0.93526, "fold": 0.399974, "cascode": 1.33411,
                                                 "load": 0.705058})
    assert operating.gain == pytest.approx(9946.83)


@pytest.mark.parametrize("result,case,reason", [
    ("offset.result", "opamp_offset_garbled.txt", "line 2 does not parse: '2 -0.7z2 0.0072'"),
    ("offset.result", None, "ngspice wrote no result file offset.result"),
    ("point.result", None, "ngspice wrote no result file point.result"),
    ("point.result", "opamp_point_nan.txt", "line 1 holds a value that is not finite"),
    ("sense.result", "good.txt", "line 1 is seed 1, where seed 0 was due"),
])
def test_bad_result_file_is_refused(tmp_path, monkeypatch, result, case, reason):
    monkeypatch.setattr(montecarlo, "simulate", fake_simulate(dict(GOOD, **{result: case})))
    with pytest.raises(SimulationError, match=re.escape(reason)) as caught:
        montecarlo.opamp_offset(REFERENCE, "a2", HOT_BIAS_UA, 125.0, tmp_path, seeds=3)
    print(caught.value)


def test_failed_run_is_retried_once_with_the_tail_started(tmp_path, monkeypatch):
    decks = []

    def simulate(lines, folder, name, results):
        decks.append(lines)
        if len(decks) == 1:
            raise SimulationError(f"{folder}: ngspice reported 'DC solution failed -'")
        fake_simulate(GOOD)(lines, folder, name, results)

    monkeypatch.setattr(montecarlo, "simulate", simulate)
    montecarlo.opamp_offset(REFERENCE, "a2", HOT_BIAS_UA, 125.0, tmp_path, seeds=3)
    starts = [[line for line in deck if line.startswith(".nodeset")] for deck in decks]
    print(starts)
    assert starts == [[], [".nodeset v(xamp.tail)=1.270"], []]


def test_live_ngspice_error_is_refused(tmp_path):
    path = edited(tmp_path, "XMPD_1 vbp vbp vdd vdd sg13_hv_pmos", "XMPD_1 vbp vbp vdd vdd nokit_pmos")
    with pytest.raises(SimulationError) as caught:
        montecarlo.opamp_offset(path, "a2", ROOM_BIAS_UA, 27.0, tmp_path / "run", seeds=2)
    print(caught.value)
    assert str(tmp_path / "run") in str(caught.value)


# the bench at the loop's operating point

def fake_point(output_v, vcm):
    return montecarlo.OpampPoint("a2", 125.0, "tt", vcm, 0.594, output_v, 0.0, 1.0, 1.0, 1.0, 1.4, 1e4, {})


@pytest.mark.parametrize("output_v,vcm", [(2.30, 0.43), (2.3099, 0.43), (2.2901, 0.43), (2.30, 0.4399),
                                          (2.30, 0.4201)])
def test_bench_within_ten_millivolts_of_the_loop_is_accepted(output_v, vcm):
    montecarlo.check_operating_point(fake_point(output_v, vcm), 2.30, 0.43, SIZING)


@pytest.mark.parametrize("output_v,vcm,name", [
    (2.3101, 0.43, "output"), (2.2899, 0.43, "output"), (2.30, 0.4401, "common mode"),
    (2.30, 0.4199, "common mode"), (math.nan, 0.43, "output"), (2.30, math.nan, "common mode"),
])
def test_bench_just_past_ten_millivolts_from_the_loop_is_refused(output_v, vcm, name):
    with pytest.raises(SimulationError, match=f"the op-amp bench's {name}") as caught:
        montecarlo.check_operating_point(fake_point(output_v, vcm), 2.30, 0.43, SIZING)
    print(caught.value)


@pytest.mark.parametrize("keywords,message", [
    ({"output_v": 0.0}, "output level must lie between 0 and 3.3 V"),
    ({"output_v": 3.3}, "output level must lie between 0 and 3.3 V"),
    ({"vcm": -0.1}, "common mode must lie between"),
    ({"output_v": math.nan}, "output level must lie between"),
])
def test_level_outside_the_supply_is_refused(keywords, message):
    with pytest.raises(ValueError, match=message):
        montecarlo.opamp_offset(REFERENCE, "a2", HOT_BIAS_UA, 125.0, "unused", **keywords)


def test_given_output_level_replaces_the_target_diode(tmp_path, monkeypatch):
    decks = []

    def simulate(lines, folder, name, results):
        decks.append(lines)
        fake_simulate(GOOD)(lines, folder, name, results)

    monkeypatch.setattr(montecarlo, "simulate", simulate)

    # the case file holds seeds 1 to 3, which a run of seeds 41 to 43 refuses
    with pytest.raises(SimulationError, match="line 1 is seed 1, where seed 41 was due"):
        montecarlo.opamp_offset(REFERENCE, "a2", HOT_BIAS_UA, 125.0, tmp_path, seeds=3, vcm=0.4291,
                                output_v=2.3003, first_seed=41)
    assert len(decks) == 2
    for deck in decks:
        assert "Vtarget target 0 2.3003" in deck
        assert "Vcm cm 0 0.4291" in deck
        assert not [line for line in deck if line.startswith(("Itarget", "Xtarget"))]
    assert "foreach seed 41 42 43" in decks[0]


@pytest.fixture(scope="module")
def loop_hot(tmp_path_factory):
    netlists = ROOT / "build" / "netlist"
    if not (netlists / "a2.spice").is_file():
        pytest.fail("no build/netlist/a2.spice; run make netlists")
    folder = tmp_path_factory.mktemp("loop")
    point, _ = loop.run_point("a2", "tt", 125, folder, netlists, core.read_counts())
    print(f"A2's loop at tt and 125 C: In line {point['line']:.4f} V, VBE of Q1 {point['vbe']:.4f} V")
    return netlists / "a2.spice", point


def test_bench_at_the_loop_point_matches_the_loop(loop_hot, tmp_path):
    netlist, point = loop_hot
    _, operating = run(netlist, "a2", HOT_BIAS_UA, 125.0, tmp_path, seeds=2, vcm=point["vbe"],
                       output_v=point["line"])
    print(f"bench output {operating.output_v:.4f} V against {point['line']:.4f} V, inputs {operating.vcm:.4f} V "
          f"against {point['vbe']:.4f} V")
    montecarlo.check_operating_point(operating, point["line"], point["vbe"], tmp_path)
    assert abs(operating.output_v - point["line"]) < 1e-3
    assert all(margin > 0 for margin in operating.margins_v.values())


def test_bench_at_the_gate_line_level_misses_the_loop(loop_hot, tmp_path):
    # the default bench holds the output at an Ip line copy's gate and the inputs at 0.52 V
    netlist, point = loop_hot
    _, operating = run(netlist, "a2", HOT_BIAS_UA, 125.0, tmp_path, seeds=2)
    print(f"bench output {operating.output_v:.4f} V, inputs {operating.vcm:.4f} V; loop {point['line']:.4f} V "
          f"and {point['vbe']:.4f} V")
    with pytest.raises(SimulationError, match="more than 10 mV"):
        montecarlo.check_operating_point(operating, point["line"], point["vbe"], tmp_path)
    with pytest.raises(SimulationError, match="common mode"):
        montecarlo.check_operating_point(replace(operating, output_v=point["line"]), point["line"], point["vbe"],
                                         tmp_path)
