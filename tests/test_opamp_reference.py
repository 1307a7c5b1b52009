# Reference op-amp netlist against the drawn op-amp

import collections
import re

import pytest

from conftest import ROOT

REFERENCE = ROOT / "benches" / "opamps_reference.inc"
NETLISTS = ROOT / "build" / "netlist"


def units(text, amplifier):
    """Each unit of one subcircuit as its group, terminals and device, with m=1 dropped."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", amplifier])
    found = collections.Counter()
    for line in lines[start + 1:]:
        fields = line.split()
        if fields and fields[0].lower() == ".ends":
            return found
        if not fields or not fields[0][0].isalpha():
            continue
        group = re.match(r"X([A-Za-z]+)", fields[0]).group(1).upper()
        found[(group, *fields[1:6], *sorted(field for field in fields[6:] if field != "m=1"))] += 1
    raise AssertionError(f"subcircuit {amplifier} has no .ends")


def test_reference_netlist_is_the_drawn_op_amp():
    drawn = NETLISTS / "a2.spice"
    assert drawn.is_file(), f"no {drawn}; make netlists writes it"
    mine = units(REFERENCE.read_text(), "a2")
    theirs = units(drawn.read_text(), "a2")
    print(f"a2: {sum(mine.values())} units in the reference, {sum(theirs.values())} drawn")
    assert mine == theirs


def test_reference_holds_a2_alone():
    names = [line.split()[1] for line in REFERENCE.read_text().splitlines() if line.lower().startswith(".subckt")]
    print(f"subcircuits: {names}")
    assert names == ["a2"]


def test_comparison_sees_a_missing_unit_and_a_cut_file():
    text = REFERENCE.read_text()
    dropped = text.replace("XMNFA_3 fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2\n", "", 1)
    assert dropped != text
    assert units(dropped, "a2") != units(text, "a2")
    with pytest.raises(AssertionError, match="has no .ends"):
        units(text.split(".ends")[0], "a2")
