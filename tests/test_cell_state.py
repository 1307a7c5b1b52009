# Operating state from the Ip line pull

import math
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import core  # noqa: E402
import loop  # noqa: E402
import state  # noqa: E402

CASE = CASES / "benches"
RAW = CASE / "pull.raw"
GOOD_RAW = RAW.read_text()
SIZING = CASE / "sizing.tcl"
NETLISTS = ROOT / "build" / "netlist"
NOMINAL_27 = state.nominal_delta_vbe(8, 27)


@pytest.fixture(autouse=True)
def kit_environment(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("OMP_NUM_THREADS", "1")


def once(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not once in the good file"
    return text.replace(old, new)


def written(folder, text):
    path = folder / "pull.raw"
    path.write_text(text)
    return path


# read the pull

def test_read_raw_case():
    vectors = state.read_raw(RAW)
    print(f"{len(vectors)} vectors of {len(vectors['v(q1)'])} points")
    assert len(vectors) == 12 and all(len(values) == 5 for values in vectors.values())
    assert vectors["v(q2ea)"][-1] == pytest.approx(0.05494398240261193)


BAD_RAWS = {
    "no variables line": (once(GOOD_RAW, "Variables:\n", "Vars:\n"), "not an ASCII raw file"),
    "no values line": (once(GOOD_RAW, "Values:\n", "Data:\n"), "not an ASCII raw file"),
    "count too high": (once(GOOD_RAW, "No. Variables: 12", "No. Variables: 13"), "not an ASCII raw file"),
    "count too low": (once(GOOD_RAW, "No. Variables: 12", "No. Variables: 11"), "not an ASCII raw file"),
    "points too many": (once(GOOD_RAW, "No. Points: 5", "No. Points: 6"), "not 6 points of 12 vectors"),
    "no points": (once(GOOD_RAW, "No. Points: 5", "No. Points: 0"), "not 0 points"),
    "garbled count": (once(GOOD_RAW, "No. Points: 5", "No. Points: five"), "not an ASCII raw file"),
    "garbled value": (once(GOOD_RAW, "5.494398240261193e-02", "5.4943#8240261193e-02"), "v\\(q2ea\\) at point 4"),
    "nan": (once(GOOD_RAW, "5.494398240261193e-02", "nan"), "v\\(q2ea\\) at point 4 is not finite"),
    "value cut": (GOOD_RAW.rstrip().rsplit("\n", 1)[0] + "\n", "holds 64 numbers"),
    "point misnumbered": (once(GOOD_RAW, "\n 4\t", "\n 5\t"), "point 4 is numbered '5'"),
    "empty": ("", "not an ASCII raw file"),
}


def test_read_raw_missing(tmp_path):
    with pytest.raises(state.StateError, match="wrote no pull result"):
        state.read_raw(tmp_path / "pull.raw")


@pytest.mark.parametrize("name", BAD_RAWS)
def test_read_raw_refusals(tmp_path, name):
    text, message = BAD_RAWS[name]
    with pytest.raises(state.StateError, match=message) as error:
        state.read_raw(written(tmp_path, text))
    print(f"{name}: {error.value}")


# take the last point

def test_last_state_of_case():
    pull = state.last_state(state.read_raw(RAW), "tt", 27, 8)
    print(f"dVBE {pull.delta_vbe * 1e3:.3f} mV against {pull.nominal * 1e3:.3f} mV; nodes {sorted(pull.nodes)}")
    assert sorted(pull.nodes) == ["eqg", "inline", "ipline", "q1", "q2c", "q2ea", "q2eb", "xa2.vbn"]
    assert pull.delta_vbe == pytest.approx(0.054944, abs=1e-6)
    assert pull.nominal == pytest.approx(0.025865 * math.log(8), rel=1e-4)


@pytest.mark.parametrize("old, new, message", [
    ("\t0\ti(i-sweep)\tcurrent", "\t0\ti(i-step)\tcurrent", "does not end at zero"),
    (" 4\t1.058791184067875e-22", " 4\t2.000000000000000e-15", "does not end at zero"),
    ("\t8\tv(q2eb)\tvoltage", "\t8\tv(q2ex)\tvoltage", "holds no node q2eb"),
    ("\t2\tv(inline)\tvoltage", "\t2\tv(inlin)\tvoltage", "holds no node inline"),
], ids=["no sweep", "pull left on", "no q2eb", "no inline"])
def test_last_state_refusals(old, new, message):
    with pytest.raises(state.StateError, match=message) as error:
        state.last_state(state.read_raw_text(once(GOOD_RAW, old, new)), "tt", 27, 8)
    print(error.value)


def test_last_state_in_zero_state():
    text = GOOD_RAW
    for old in ("5.494398240261193e-02", "5.494398240239943e-02"):
        text = once(text, old, "1.5e-05")
    with pytest.raises(state.StateError, match="last point carries 0.0 % .* the zero state") as error:
        state.last_state(state.read_raw_text(text), "tt", 27, 8)
    print(error.value)


# limits on Ip

@pytest.mark.parametrize("share, message", [
    (0.49, "below 50 %: the zero state"), (0.51, None), (1.99, None), (2.01, "above 200 %: not the operating state"),
])
def test_check_live(share, message):
    if message is None:
        state.check_live(share * NOMINAL_27, NOMINAL_27, "the point")
        print(f"{share} of nominal accepted")
        return
    with pytest.raises(state.StateError, match=message) as error:
        state.check_live(share * NOMINAL_27, NOMINAL_27, "the point")
    print(error.value)


@pytest.mark.parametrize("share, refused", [(1.0099, False), (0.9901, False), (1.0101, True), (0.9899, True)])
def test_check_same(share, refused):
    pull = state.Pull("tt", 27, {}, 0.055, NOMINAL_27)
    if not refused:
        state.check_same(0.055 * share, pull, "the loop")
        print(f"{share} of the pull's Ip accepted")
        return
    with pytest.raises(state.StateError, match="from the pull's at tt 27 C, more than 1 %") as error:
        state.check_same(0.055 * share, pull, "the loop")
    print(error.value)


# write the nodeset

def test_nodeset_text_with_alias():
    pull = state.last_state(state.read_raw(RAW), "tt", 27, 8)
    text = state.nodeset_text(pull, {"celld": "ipline"})
    print(text)
    lines = text.splitlines()
    assert lines[0].startswith("* nodeset from the Ip line pull at tt 27 C")
    assert ".nodeset v(celld)=2.24200468" in lines and ".nodeset v(ipline)=2.24200468" in lines
    assert ".nodeset v(xa2.vbn)=0.640529008" in lines
    assert not any("#" in line or "xq1_1" in line for line in lines)
    assert len(lines) == 1 + len(pull.nodes) + 1


def test_nodeset_text_refuses_unknown_node():
    pull = state.last_state(state.read_raw(RAW), "tt", 27, 8)
    with pytest.raises(state.StateError, match="holds no node outline for a2out"):
        state.nodeset_text(pull, {"a2out": "outline"})


# pull on the kit

def test_reach_at_tt_27(tmp_path):
    pull = state.reach(tmp_path / "pull", core.read_counts(SIZING), "tt", 27, NETLISTS / "a2.spice", loop.simulate)
    print(f"tt 27 C: dVBE {pull.delta_vbe * 1e3:.2f} mV against {pull.nominal * 1e3:.2f} mV, Ip line "
          f"{pull.nodes['ipline']:.4f} V, In line {pull.nodes['inline']:.4f} V")
    assert 1.0 < pull.delta_vbe / pull.nominal < 1.05
    assert 2.0 < pull.nodes["ipline"] < 2.5


def test_reach_without_netlist(tmp_path):
    with pytest.raises(core.CoreError, match="no A2 netlist"):
        state.reach(tmp_path / "pull", core.read_counts(SIZING), "tt", 27, tmp_path / "a2.spice", loop.simulate)
