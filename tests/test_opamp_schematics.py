# Op-amp schematics against the device table

import collections
import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from sizing.ngspice import SimulationError, run

SCRIPT = ROOT / "scripts" / "xschem_netlist"
FAULT = ROOT / "tests" / "faults" / "a2_missing_fold_unit.patch"
NAME = "a2"
PINS = ("inp", "inn", "out", "ibias", "vdd", "vss")

# group: device, W and L in um, d g s b, units
GROUPS = {
    "MNS": ("sg13_hv_nmos", 4, 20, "ibias ibias vbn vss", 2),
    "MNB": ("sg13_hv_nmos", 4, 20, "vbn vbn vss vss", 5),
    "MNT": ("sg13_hv_nmos", 4, 20, "vbp vbn vss vss", 1),
    "MPD": ("sg13_hv_pmos", 16, 4, "vbp vbp vdd vdd", 1),
    "MPT": ("sg13_hv_pmos", 16, 4, "tail vbp vdd vdd", 1),
    "MPA": ("sg13_hv_pmos", 16, 4, "fa inp tail vdd", 2),
    "MPB": ("sg13_hv_pmos", 16, 4, "fb inn tail vdd", 2),
    "MNFA": ("sg13_hv_nmos", 4, 20, "fa vbn vss vss", 3),
    "MNFB": ("sg13_hv_nmos", 4, 20, "fb vbn vss vss", 3),
    "MNCA": ("sg13_hv_nmos", 4, 20, "da ibias fa vss", 1),
    "MNCB": ("sg13_hv_nmos", 4, 20, "out ibias fb vss", 1),
    "MPLA": ("sg13_hv_pmos", 4, 20, "da da vdd vdd", 1),
    "MPLB": ("sg13_hv_pmos", 4, 20, "out da vdd vdd", 1),
}

# xschem writes a vector instance MNFA[8:1] as XMNFA[8] ... XMNFA[1]
DEVICE_LINE = re.compile(
    r"X(?P<group>[A-Z]+)(?:\[\d+\]|_\d+)?\s+(?P<nodes>(?:\S+\s+){4})(?P<device>sg13_hv_[np]mos)"
    r"\s+w=(?P<w>\d+(?:\.\d+)?)u\s+l=(?P<l>\d+(?:\.\d+)?)u\s+ng=(?P<ng>\d+)\s+m=(?P<m>\d+)")

DECK = """* a2 netlist at one operating point
.lib cornerMOShv.lib mos_tt
.include a2.spice
.temp 27

Vdd vdd 0 3.3
Vin in 0 0.6
Ibias2 vdd ibias2 0.445u
XA2 in in out2 ibias2 vdd 0 a2
XL2 out2 out2 vdd vdd sg13_hv_pmos w=4u l=20u ng=2

.control
set num_threads=1
op
print v(out2) v(xa2.vbn) v(xa2.vbp) v(xa2.tail) v(xa2.fa) v(xa2.da)
print i(vdd)
.endc
.end
"""
PRINTED = ["v(out2)", "v(xa2.vbn)", "v(xa2.vbp)", "v(xa2.tail)", "v(xa2.fa)", "v(xa2.da)", "i(vdd)"]


class NetlistError(Exception):
    pass


def netlist(schematic, folder, **overrides):
    """Netlist one schematic with the build's script; the path it wrote."""
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    environment.update(overrides)
    print(f"netlisting {schematic}")
    result = subprocess.run([str(SCRIPT), str(schematic), str(folder)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    path = folder / (schematic.stem + ".spice")
    if result.returncode != 0:
        raise NetlistError(f"xschem_netlist exited {result.returncode} on {schematic.name}: {result.stderr.strip()}")
    if not path.is_file():
        raise NetlistError(f"xschem_netlist wrote no {path.name}")
    return path


def read_subckt(text, name):
    """Pins and device tuples of subcircuit NAME; refuses any line it cannot read."""
    pins = None
    ended = False
    devices = []
    names = set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if "IS MISSING" in line:
            raise NetlistError(f"line {number}: xschem found no symbol: {line.strip()}")
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if pins is not None:
                raise NetlistError(f"line {number}: a second .subckt")
            if words[1:2] != [name]:
                raise NetlistError(f"line {number}: .subckt {' '.join(words[1:2])}, not {name}")
            pins = tuple(words[2:])
            continue
        if pins is None or ended:
            raise NetlistError(f"line {number} is outside .subckt {name}: {line.strip()}")
        if words[0].lower() == ".ends":
            ended = True
            continue
        match = DEVICE_LINE.fullmatch(line.strip())
        if not match:
            raise NetlistError(f"line {number} is not a device line: {line.strip()}")
        if words[0] in names:
            raise NetlistError(f"line {number}: instance {words[0]} repeated")
        names.add(words[0])
        devices.append((match["group"], match["device"], float(match["w"]), float(match["l"]),
                        int(match["ng"]), int(match["m"]), *match["nodes"].split()))
    if pins is None:
        raise NetlistError(f"no .subckt {name}")
    if not ended:
        raise NetlistError(f".subckt {name} has no .ends")
    return pins, devices


def expected():
    units = collections.Counter()
    for group, (device, width, length, nodes, count) in GROUPS.items():
        units[(group, device, float(width), float(length), 2, 1, *nodes.split())] = count
    return units


def check(path, name):
    """Compare one netlist file with the table; the number of units."""
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    pins, devices = read_subckt(path.read_text(), name)
    problems = []
    if pins != PINS:
        problems.append(f"pins {' '.join(pins)}, not {' '.join(PINS)}")
    problems += [f"{device[0]} has m={device[5]}" for device in devices if device[5] != 1]
    found = collections.Counter(devices)
    wanted = expected()
    for unit, count in sorted((wanted - found).items()):
        problems.append(f"missing {count} x {' '.join(map(str, unit))}")
    for unit, count in sorted((found - wanted).items()):
        problems.append(f"extra {count} x {' '.join(map(str, unit))}")
    if problems:
        raise NetlistError(f"{name}: " + "; ".join(problems))
    return len(devices)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return netlist(ROOT / "xschem" / f"{NAME}.sch", tmp_path_factory.mktemp("netlist"))


def test_schematic_matches_table(drawn):
    units = check(drawn, NAME)
    print(f"{NAME}: {units} units match the table")
    assert units == sum(expected().values())


def test_only_a2_is_drawn():
    schematics = sorted(path.name for path in (ROOT / "xschem").glob("*.sch"))
    print(f"schematics: {schematics}")
    assert schematics == ["a2.sch"]


def test_missing_unit_fails(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "xschem", tree / "xschem")
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)], cwd=tree,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, f"{FAULT.name} does not apply"

    path = netlist(tree / "xschem" / "a2.sch", tmp_path / "netlist")
    with pytest.raises(NetlistError, match=r"missing 1 x MNFA sg13_hv_nmos 4.0 20.0 2 1 fa vbn vss vss"):
        check(path, NAME)
    print("a2 with one MNFA unit left out fails")


# each edit of a good a2 netlist and the complaint it must raise
EDITS = {
    "extra unit": (r"(XMNFA\[1\] .*\n)", r"\1XMNFA[9] fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1\n",
                   r"extra 1 x MNFA"),
    "wrong terminal": (r"XMNCA da ibias fa vss", "XMNCA da ibias fb vss", r"missing 1 x MNCA.*extra 1 x MNCA"),
    "swapped pins": (r"\.subckt a2 inp inn", ".subckt a2 inn inp", r"pins inn inp"),
    "m of 2": (r"(XMPLB .*)m=1", r"\1m=2", r"MPLB has m=2"),
    "ng of 1": (r"(XMPLB .*)ng=2", r"\1ng=1", r"missing 1 x MPLB"),
    "wrong width": (r"(XMPD .*)w=16u", r"\1w=4u", r"missing 1 x MPD"),
    "wrong device": (r"(XMPLA .*)sg13_hv_pmos", r"\1sg13_lv_pmos", r"not a device line"),
    "repeated name": (r"XMNFA\[2\]", "XMNFA[1]", r"instance XMNFA\[1\] repeated"),
    "unknown group": (r"XMNCA ", "XMNCX ", r"extra 1 x MNCX"),
    "garbled line": (r"(XMNT .*\n)", r"\1XMNT[3] vbp vbn vss vss sg13_hv_nmos w=#u l=20u\n", r"not a device line"),
    "nan width": (r"(XMNT vbp vbn vss vss sg13_hv_nmos) w=4u", r"\1 w=nanu", r"not a device line"),
    "continued line": (r"(XMPLB .*) m=1", r"\1\n+ m=1", r"not a device line"),
    "missing symbol": (r"XMPLB .*", "*  MPLB -  sg13_hv_pmos  IS MISSING !!!!", r"found no symbol"),
    "no subckt line": (r"\.subckt a2 .*\n", "", r"outside \.subckt a2"),
    "wrong subckt name": (r"\.subckt a2 ", ".subckt a3 ", r"\.subckt a3, not a2"),
    "no ends": (r"\.ends\s*$", "", r"has no \.ends"),
    "line after ends": (r"\.ends\s*$", ".ends\n.end\n", r"outside \.subckt a2: \.end"),
    "second subckt": (r"\.ends\s*$", ".ends\n.subckt a2 inp inn out ibias vdd vss\n.ends\n", r"a second \.subckt"),
    "empty": (r"(?s).*", "", r"no \.subckt a2"),
}


@pytest.mark.parametrize("edit", sorted(EDITS))
def test_wrong_netlist_fails(drawn, tmp_path, edit):
    pattern, replacement, complaint = EDITS[edit]
    text, count = re.subn(pattern, replacement, drawn.read_text(), count=1)
    assert count == 1, f"the {edit} edit found nothing to change"
    path = tmp_path / "a2.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match=complaint):
        check(path, NAME)
    print(f"{edit}: fails as it should")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        check(tmp_path / "a2.spice", NAME)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(NetlistError, match="unable to open file"):
        netlist(tmp_path / "a3.sch", tmp_path)
    assert not (tmp_path / "a3.spice").exists()


def test_missing_symbol_fails(tmp_path):
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    schematic = tmp_path / "xschem" / "a2.sch"
    text = schematic.read_text()
    kit_symbol = "sg13g2_pr/sg13_hv_pmos.sym"
    start = text.rindex(kit_symbol, 0, text.index("name=MPLB"))
    schematic.write_text(text[:start] + "sg13g2_pr/nokit_pmos.sym" + text[start + len(kit_symbol):])

    # xschem itself exits 0 here and writes the unit as a comment
    with pytest.raises(NetlistError, match="MPLB -  nokit_pmos  IS MISSING"):
        netlist(schematic, tmp_path / "netlist")
    assert not (tmp_path / "netlist" / "a2.spice").exists()


def test_missing_kit_fails(tmp_path):
    with pytest.raises(NetlistError, match="no kit symbols in .*/pdk/ihp-sg13g2/"):
        netlist(ROOT / "xschem" / "a2.sch", tmp_path, PDK_ROOT=str(tmp_path / "pdk"))
    assert not (tmp_path / "a2.spice").exists()


def test_default_kit_name_is_ignored(tmp_path):
    path = netlist(ROOT / "xschem" / "a2.sch", tmp_path, PDK="sky130A")
    assert check(path, NAME) == sum(expected().values())


def test_home_without_xschem_folder(tmp_path):
    path = netlist(ROOT / "xschem" / "a2.sch", tmp_path / "netlist", HOME=str(tmp_path / "home"))
    assert check(path, NAME) == sum(expected().values())


def read_values(log):
    """Every printed value of the deck by name; refuses a missing, repeated or broken one."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in PRINTED:
            if words[0] in values:
                raise SimulationError(f"{words[0]} printed twice")
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                raise SimulationError(f"unreadable {line.strip()}")
            if not math.isfinite(values[words[0]]):
                raise SimulationError(f"{line.strip()} is not finite")
    missing = [name for name in PRINTED if name not in values]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing)}")
    return values


def operating_point(folder, path):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(path, folder / "a2.spice")
    return read_values(run(DECK, folder, "opamps"))


def test_netlist_loads_in_ngspice(drawn, tmp_path):
    values = operating_point(tmp_path, drawn)
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


GOOD_LOG = "".join(f"{name} = 1.000000e+00\n" for name in PRINTED)

# each broken ngspice log and the complaint it must raise
LOGS = {
    "missing line": (GOOD_LOG.replace("v(xa2.da) = 1.000000e+00\n", ""), r"printed no v\(xa2\.da\)"),
    "repeated line": (GOOD_LOG + "v(out2) = 2.0\n", r"v\(out2\) printed twice"),
    "nan": (GOOD_LOG.replace("v(xa2.tail) = 1.000000e+00", "v(xa2.tail) = nan"), r"v\(xa2\.tail\) = nan is not finite"),
    "garbled value": (GOOD_LOG.replace("i(vdd) = 1.000000e+00", "i(vdd) = 1.0e+0x"), r"unreadable i\(vdd\)"),
    "empty": ("", r"printed no v\(out2\)"),
}


def test_good_log_reads():
    assert read_values(GOOD_LOG) == {name: 1.0 for name in PRINTED}


@pytest.mark.parametrize("case", sorted(LOGS))
def test_broken_log_fails(case):
    log, complaint = LOGS[case]
    with pytest.raises(SimulationError, match=complaint):
        read_values(log)
    print(f"{case}: fails as it should")


def test_garbled_netlist_fails_in_ngspice(drawn, tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(drawn.read_text().replace("vss sg13_hv_nmos", "sg13_hv_nmos", 1))
    with pytest.raises(SimulationError, match="ngspice failed"):
        operating_point(tmp_path / "run", garbled)
