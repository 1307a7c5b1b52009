import subprocess

import pytest

from conftest import ROOT

SIZING = ROOT / "sizing" / "ferntile_sizing.tcl"

# sizing keys naming a unit, and the device each is of
UNIT_KEYS = {"unit": "rppd", "npn_unit": "npn13G2", "line_unit": "sg13_hv_pmos", "pair_unit": "sg13_hv_pmos",
             "fold_unit": "sg13_hv_nmos", "equaliser_unit": "sg13_hv_nmos"}


def tcl(script):
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    return result.stdout


def sizing():
    """The committed sizing dict, key by key, each value as its Tcl text."""
    text = tcl(f"""set file [open {{{SIZING}}}]
set sizing [eval [read $file]]
dict for {{key value}} $sizing {{ puts "$key\\t$value" }}
""")
    return dict(line.split("\t", 1) for line in text.splitlines())


def pairs(text):
    words = text.split()
    return dict(zip(words[::2], (int(word) for word in words[1::2])))


def leaf_name(device, unit):
    return tcl(f"source tiler/structure.tcl\nputs [leaf_name {device} {{{unit}}}]\n").strip()


# units

@pytest.mark.parametrize("key", UNIT_KEYS)
def test_every_unit_of_the_sizing_has_a_leaf(key):
    values = sizing()
    assert key in values, f"the sizing names no {key}"
    name = leaf_name(UNIT_KEYS[key], values[key])
    print(f"{key} {{{values[key]}}}: leaf {name} and {name}_dummy")
    assert (ROOT / "leaf" / f"{name}.mag").is_file()
    assert (ROOT / "leaf" / f"{name}_dummy.mag").is_file()


def test_every_unit_of_the_sizing_is_in_an_accepted_structure():
    values = sizing()
    accepted = tcl("source tiler/accepted.tcl\nforeach entry $accepted { puts \"[dict get $entry device]\\t"
                   "[dict get $entry unit]\" }\n")
    kinds = {tuple(line.split("\t")) for line in accepted.splitlines()}
    for key, device in UNIT_KEYS.items():
        print(f"{key}: {device} {{{values[key]}}}")
        assert (device, values[key]) in kinds


def test_ratio_resistors_are_one_strip():
    values = sizing()
    assert values["unit"] == "w 0.5 l 20"
    for key in ("r1", "r1_shared", "leg", "r2", "r3", "rn"):
        assert values[key].isdigit(), f"{key} is {values[key]}, not a whole strip count"
    assert int(values["r1"]) == int(values["r1_shared"]) + int(values["leg"]) // 2
    assert int(values["r2"]) % 20 == 0


# the reference's own structures at their sized counts

def implied_structures():
    values = sizing()
    n, m = int(values["n"]), int(values["m"])
    weight = {key: int(values[key].split()[0]) for key in ("a", "b", "c", "d")}
    lines = {**pairs(values["ip_line"]), **{f"in_{key}": value for key, value in pairs(values["in_line"]).items()}}
    a2 = pairs(values["a2"])
    equaliser = pairs(values["equaliser"])
    npn_rows = 12
    return {
        "vref_npn": f"""dict create device npn13G2 unit {{nx 1}} \\
    groups {{Q1 {m} QA {n * m // 2} QB {n * m // 2}}} pattern common_centroid rows {npn_rows} dummies 1 \\
    nets {{Q1 {{c q1 b q1 e vss}} QA {{c q2c b q1 e q2ea}} QB {{c q2c b q1 e q2eb}}}} ring vss""",
        "vref_resistors": f"""dict create device rppd unit {{{values['unit']}}} \\
    groups {{LA {values['leg']} LB {values['leg']} RS {values['r1_shared']} R2 {values['r2']} R3 {values['r3']} \\
    RN {values['rn']}}} pattern interdigitated dummies 1 \\
    nets {{LA {{a q2ea b middle}} LB {{a q2eb b middle}} RS {{a middle b vss}} R2 {{a vref b r3top}} \\
    R3 {{a r3top b vss}} RN {{a rntop b vss}}}} ring vss""",
        "vref_lines": "dict create device sg13_hv_pmos unit {w 4 l 20} \\\n    groups {"
        + " ".join(f"{key.upper()} {value}" for key, value in lines.items() if value) + "} "
        "pattern common_centroid rows 2 dummies 1 \\\n    nets {"
        + " ".join(f"{key.upper()} {{d {key} g {'ngate' if key.startswith('in_') else 'pgate'} s vdd}}"
                   for key, value in lines.items() if value) + "} ring vdd",
        "vref_a2_pair": f"""dict create device sg13_hv_pmos unit {{w 16 l 4}} \\
    groups {{A {a2['pair']} B {a2['pair']}}} pattern ABBA dummies 1 \\
    nets {{A {{d fa g inp s tail}} B {{d fb g inn s tail}}}} ring vdd""",
        "vref_a2_folding": f"""dict create device sg13_hv_nmos unit {{w 4 l 20}} \\
    groups {{A {a2['fold']} B {a2['fold']}}} pattern ABBA dummies 1 \\
    nets {{A {{d fa g nbias s vss}} B {{d fb g nbias s vss}}}} ring vss""",
        "vref_equaliser": f"""dict create device sg13_hv_nmos unit {{{values['equaliser_unit']}}} \\
    groups {{D {equaliser['diode']} C {equaliser['cascode']}}} pattern interdigitated dummies 1 \\
    nets {{D {{d eqg g eqg s q1}} C {{d ipline g eqg s q2c}}}} ring vss""",
    }


IMPLIED = ["vref_npn", "vref_resistors", "vref_lines", "vref_a2_pair", "vref_a2_folding", "vref_equaliser"]


@pytest.mark.xfail(reason="listed miss: the tiler does not yet accept the reference's own structures at their "
                          "sized counts (parts:sized_structures in signoff/pending)", strict=False)
@pytest.mark.parametrize("name", IMPLIED)
def test_every_structure_the_sizing_implies_is_accepted(name, tmp_path):
    structures = implied_structures()
    assert sorted(structures) == sorted(IMPLIED)
    path = tmp_path / f"{name}.tcl"
    path.write_text(structures[name] + "\n")
    print(path.read_text())
    result = subprocess.run(["tclsh", str(ROOT / "tiler" / "check.tcl"), str(path)], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 0
