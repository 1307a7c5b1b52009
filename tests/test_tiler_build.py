import pytest

from conftest import ROOT, run_tiler


def read_centroids(path):
    groups = {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        fields = line.split()
        assert fields[0] == "group" and fields[2] == "devices" and fields[4] == "x" and fields[6] == "y", line
        groups[fields[1]] = (int(fields[3]), float(fields[5]), float(fields[7]))
    return groups


def test_pmos_mirror_centroid_against_drawn_pitch(build):
    result = run_tiler(ROOT / "structures" / "pmos_mirror.tcl", build)
    assert result.returncode == 0, result.stderr

    # D A B B A D on a pitch of 2 l + 0.76 um; each unit's fingers sit
    # symmetrically about its slot centre, so group A lies at slots 1.5
    # and 4.5 and group B at 2.5 and 3.5, both at 3 pitches
    pitch = 2 * 20 + 0.76
    expected_x = (1.5 + 4.5) / 2 * pitch
    expected_y = 4 / 2 / 2
    groups = read_centroids(build / "reports" / "pmos_mirror.centroid")
    assert groups["A"] == (4, pytest.approx(expected_x, abs=0.005), pytest.approx(expected_y, abs=0.005))
    assert groups["B"] == (4, pytest.approx(expected_x, abs=0.005), pytest.approx(expected_y, abs=0.005))


def test_netlist_has_a_line_per_unit_and_dummy(build):
    result = run_tiler(ROOT / "structures" / "nmos_mirror.tcl", build)
    assert result.returncode == 0, result.stderr
    lines = (build / "spice" / "nmos_mirror.spice").read_text().splitlines()
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 2 + 4 + 2
    dummies = [line.split() for line in devices if line.startswith("XDUMMY")]
    assert all(fields[1:4] == ["vss", "vss", "vss"] for fields in dummies)
    assert not any(" m=" in line for line in devices)


def test_pair_dummies_tie_to_the_tail(build):
    result = run_tiler(ROOT / "structures" / "pmos_pair.tcl", build)
    assert result.returncode == 0, result.stderr
    lines = (build / "spice" / "pmos_pair.spice").read_text().splitlines()
    dummies = [line.split() for line in lines if line.startswith("XDUMMY")]
    assert len(dummies) == 2
    assert all(fields[1:5] == ["tail", "tail", "tail", "vdd"] for fields in dummies)
