# Corner bench of the whole core

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import core  # noqa: E402
import corners  # noqa: E402

CASE = CASES / "core_bench"
SCRIPT = ROOT / "benches" / "corners.py"
GRID = np.arange(-40, 126, 1.0)
VCE_MAX = 1.6


def write_raw(path, columns):
    """An ngspice ASCII raw file whose first column is the sweep."""
    names = list(columns)
    table = np.column_stack([np.asarray(column, dtype=float) for column in columns.values()])
    lines = ["Title: * test sweep", "Date: Fri Dec 25 17:20:50  2026", "Plotname: DC transfer characteristic",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, values in enumerate(table):
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n\n")
    return path


def sweep_columns(temperatures, ip):
    return {"temp-sweep": temperatures, "v(vref)": 0.7 + 1e-5 * (temperatures - 27) ** 2 / 100,
            "i(viref)": 1.9e-6 + 0 * temperatures, "i(vdd)": -10e-6 + 0 * temperatures,
            "i(@n.xip_mp1_1.nsg13_hv_pmos[ids])": ip / 2, "i(@n.xip_mp1_2.nsg13_hv_pmos[ids])": ip / 2}


TWO_MP1 = [corners.Device("xip_mp1_1", "IP_MP1", "sg13_hv_pmos"), corners.Device("xip_mp1_2", "IP_MP1", "sg13_hv_pmos")]


def live_ip(temperatures):
    return 0.89e-6 * (temperatures + 273.15) / 300.15


# vce_max from the kit's model file

def test_vce_max_is_read_from_the_kit():
    value = corners.read_vce_max()
    print(f"vce_max of {corners.NPN_MODEL}: {value} V")
    assert value > corners.LEAST_VCE_V


def test_vce_max_of_the_named_device_only():
    assert corners.read_vce_max(CASE / "hbt_order.lib") == 1.7


@pytest.mark.parametrize("case", ["hbt_twice.lib", "hbt_none.lib", "hbt_word.lib", "hbt_no_device.lib",
                                  "no_such_file.lib"])
def test_vce_max_refused(case):
    with pytest.raises(corners.BenchError):
        corners.read_vce_max(CASE / case)


# VCE and saturation limits

@pytest.mark.parametrize("vce, misses", [
    (VCE_MAX, 0), (VCE_MAX + 1e-4, 1), (0.2, 0), (0.2 - 1e-4, 1), (0.5, 0)])
def test_vce_limits(vce, misses):
    found = corners.vce_misses({"a": vce, "b": 0.5}, VCE_MAX)
    print(found)
    assert len(found) == misses


@pytest.mark.parametrize("halves", [{"a": 0.19, "b": 0.5}, {"a": 0.5, "b": 0.19}, {"a": 1.61, "b": 0.5},
                                    {"a": 0.5, "b": 1.61}])
def test_vce_either_half_fails(halves):
    assert len(corners.vce_misses(halves, VCE_MAX)) == 1


@pytest.mark.parametrize("margin, misses", [(0.0, 0), (-1e-4, 1), (0.3, 0)])
def test_saturation_limit(margin, misses):
    assert len(corners.margin_misses({"xa2.xmpd": 0.5, "xip_mp1_1": margin})) == misses


def test_point_misses_join_both_checks():
    point = corners.Point("tt", 27, {"a": 1.7, "b": 0.5}, 0.0, 1e-6, 2e-6, {"xip_mp2_1": -0.01, "xa2.xmpd": 0.2})
    assert len(corners.point_misses(point, VCE_MAX)) == 2


# least margin and worst corner

@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_per_group(order):
    names = ["xa2.xmnfa_1", "xa2.xmnfa_2", "xa2.xmnfa_3"][::order]
    values = [0.40, 0.38, 0.41][::order]
    groups = {name: "A2.MNFA" for name in names}
    groups["xip_mp1_1"] = "IP_MP1"
    least = corners.least_margins({**dict(zip(names, values)), "xip_mp1_1": 1.2}, groups)
    assert least == {"A2.MNFA": ("xa2.xmnfa_2", 0.38), "IP_MP1": ("xip_mp1_1", 1.2)}


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_of_all_points(order):
    points = [corners.Point("tt", 27, {}, 0.0, 1e-6, 2e-6, least={"A2.MPD": ("xa2.xmpd", 0.51),
                                                                  "IP_MP2": ("xip_mp2_1", 0.78)}),
              corners.Point("tt", 125, {}, 0.0, 1e-6, 2e-6, least={"A2.MPD": ("xa2.xmpd", 0.34),
                                                                   "A2.MNB": ("xa2.xmnb_3", 0.39)})][::order]
    point, group, least = corners.least_margin(points)
    assert (point.celsius, group, least) == (125, "A2.MPD", ("xa2.xmpd", 0.34))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_drift_corner(order):
    drifts = [("tt", 35.4), ("ss_hbtwcs_reswcs", 41.2), ("ff_hbtbcs_resbcs", 38.9)][::order]
    rows = [corners.row("sweep", corner, None, "vref_drift_ppm", value) for corner, value in drifts]
    rows += [corners.row("sweep", "tt", None, "iref_drift_ppm", 120.0)]
    assert corners.worst_drift(rows) == "ss_hbtwcs_reswcs"


def test_worst_drift_needs_a_drift():
    with pytest.raises(corners.BenchError):
        corners.worst_drift([corners.row("sweep", "tt", None, "iref_drift_ppm", 120.0)])


# sweep grid and Ip floor

def test_full_grid_passes_in_either_direction():
    assert corners.grid_misses(GRID) == []
    assert corners.grid_misses(GRID[::-1]) == []


@pytest.mark.parametrize("missing", [-40.0, 27.0, 80.0, 125.0])
def test_grid_missing_one_temperature(missing):
    assert corners.grid_misses(GRID[GRID != missing])


def test_grid_refuses_a_repeat_or_a_moved_point():
    repeated = GRID.copy()
    repeated[10] = repeated[9]
    moved = GRID.copy()
    moved[50] += 0.5
    assert corners.grid_misses(repeated)
    assert corners.grid_misses(moved)
    assert corners.grid_misses(np.arange(-40, 125.5, 0.5))
    assert corners.grid_misses(np.append(GRID, 126.0))


def test_ip_floor():
    ip = live_ip(GRID)
    at_27 = ip[GRID == 27][0]
    assert corners.ip_misses(GRID, ip) == []
    ip[0] = corners.LEAST_IP_SHARE * at_27
    assert corners.ip_misses(GRID, ip) == []
    ip[0] = corners.LEAST_IP_SHARE * at_27 * (1 - 1e-6)
    found = corners.ip_misses(GRID, ip)
    print(found)
    assert len(found) == 1 and "-40 C" in found[0]


def test_ip_floor_counts_every_low_point():
    ip = live_ip(GRID)
    ip[GRID < 60] = 0.2e-9
    ip[GRID == 27] = 0.89e-6
    assert len(corners.ip_misses(GRID, ip)) == 99


def test_ip_floor_of_a_dead_sweep():
    assert corners.ip_misses(GRID, np.zeros(len(GRID)))


def test_sweep_misses_name_the_grid_first():
    found = corners.sweep_misses(GRID[1:], live_ip(GRID[1:]))
    assert len(found) == 1 and "165 points" in found[0]


# sweep read from a raw file

def test_sweep_from_raw(tmp_path):
    temperatures = GRID[::-1]
    path = write_raw(tmp_path / "bench.raw", sweep_columns(temperatures, live_ip(temperatures)))
    sweep = corners.read_sweep(corners.read_raw(path), TWO_MP1, "tt", path)
    figures = corners.sweep_figures(sweep)
    vref = 0.7 + 1e-5 * (GRID - 27) ** 2 / 100
    assert figures["vref_drift_ppm"] == pytest.approx((vref.max() - vref.min()) / (0.7 * 165) * 1e6)
    assert figures["supply_max_ua"] == pytest.approx(10.0)
    assert figures["ip_27_ua"] == pytest.approx(0.89)
    assert corners.sweep_misses(sweep.temperatures, sweep.ip) == []


def test_sweep_from_raw_missing_one_temperature(tmp_path):
    temperatures = GRID[GRID != 100.0]
    path = write_raw(tmp_path / "bench.raw", sweep_columns(temperatures, live_ip(temperatures)))
    sweep = corners.read_sweep(corners.read_raw(path), TWO_MP1, "tt", path)
    assert corners.sweep_misses(sweep.temperatures, sweep.ip)


def test_sweep_without_a_vector(tmp_path):
    columns = sweep_columns(GRID, live_ip(GRID))
    del columns["i(vdd)"]
    path = write_raw(tmp_path / "bench.raw", columns)
    with pytest.raises(corners.BenchError, match="i\\(vdd\\)"):
        corners.read_sweep(corners.read_raw(path), TWO_MP1, "tt", path)


# raw files

def test_raw_good():
    vectors = corners.read_raw(CASE / "op_good.raw")
    assert vectors["v(q1)"][0] == pytest.approx(0.4705197031275965)
    assert vectors["@n.xip_mp1_2.nsg13_hv_pmos[ids]"][0] == pytest.approx(7.878309636313387e-11)
    assert corners.group_current(vectors, TWO_MP1, "IP_MP1", "case")[0] == pytest.approx(2 * 7.878309636313387e-11)


@pytest.mark.parametrize("case", ["op_short.raw", "op_word.raw", "op_nan.raw", "op_complex.raw", "op_no_points.raw",
                                  "op_twice.raw", "op_numbered.raw", "op_garbled.raw", "op_empty.raw",
                                  "op_missing.raw"])
def test_raw_refused(case):
    with pytest.raises(corners.BenchError) as error:
        corners.read_raw(CASE / case)
    print(error.value)


def test_pull_must_end_at_zero(tmp_path):
    path = write_raw(tmp_path / "bench.raw", {"i(i-sweep)": [1e-6, 5e-7, 0.0], "v(q1)": [0.4, 0.42, 0.43]})
    assert corners.pulled(corners.read_raw(path), path)["v(q1)"] == pytest.approx(0.43)
    path = write_raw(tmp_path / "bench.raw", {"i(i-sweep)": [1e-6, 5e-7, 2.5e-7], "v(q1)": [0.4, 0.42, 0.43]})
    with pytest.raises(corners.BenchError):
        corners.pulled(corners.read_raw(path), path)


def test_nodeset_holds_nodes_only(tmp_path):
    path = write_raw(tmp_path / "bench.raw", {
        "i(i-sweep)": [1e-6, 0.0], "v(q1)": [0.4, 0.43], "v(xa2.tail)": [1.0, 1.1],
        "v(n.xa2.xmnb_1.nsg13_hv_nmos#bi)": [0.0, 0.0], "v(@n.xip_mp1_1.nsg13_hv_pmos[vds])": [1.9, 1.95],
        "i(vdd)": [-1e-5, -1e-5]})
    text = corners.nodeset_text(corners.read_raw(path), path)
    assert text.splitlines()[1:] == [".nodeset v(q1)=0.43", ".nodeset v(xa2.tail)=1.1"]


# ngspice runs, with a stand-in

@pytest.fixture
def stand_in(monkeypatch):
    monkeypatch.setenv("PATH", f"{CASE / 'bin'}:{os.environ['PATH']}")
    monkeypatch.delenv("PDK", raising=False)
    monkeypatch.setenv("FAKE_RAW", str(CASE / "op_good.raw"))


def test_run_reads_its_raw(tmp_path, stand_in, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE", "good")
    assert "v(q1)" in corners.simulate(tmp_path, "* deck\n")


@pytest.mark.parametrize("mode", ["exit", "error", "aborted", "noraw"])
def test_failed_run_refused(tmp_path, stand_in, monkeypatch, mode):
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    with pytest.raises(corners.BenchError) as error:
        corners.simulate(tmp_path, "* deck\n")
    print(error.value)


def test_garbled_run_refused(tmp_path, stand_in, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE", "good")
    monkeypatch.setenv("FAKE_RAW", str(CASE / "op_short.raw"))
    with pytest.raises(corners.BenchError):
        corners.simulate(tmp_path, "* deck\n")


# devices and tables

def test_devices_of_the_core_and_a2():
    counts = core.read_counts()
    a2 = corners.bench_netlist((CASES / "core_bench" / "a2.spice").read_text())
    found = corners.devices(core.core_text(counts), a2)
    groups = {}
    for device in found:
        groups[device.group] = groups.get(device.group, 0) + 1
    assert groups["IP_MP1"] == counts.ip_line["mp1"]
    assert groups["EQ_CASCODE"] == counts.equaliser["cascode"]
    assert groups["A2.MPA"] == 2 and groups["A2.MNCA"] == 1
    assert all("[" not in device.path for device in found)
    assert "@n.xa2.xmpa_2.nsg13_hv_pmos[vds]" in [device.parameter("vds") for device in found]


def test_devices_refused_without_a2_or_mp1():
    counts = core.read_counts()
    a2 = (CASES / "core_bench" / "a2.spice").read_text()
    with pytest.raises(corners.BenchError):
        corners.devices(core.core_text(counts), a2.replace(".subckt a2 ", ".subckt a3 "))
    with pytest.raises(corners.BenchError):
        corners.devices(core.core_text(counts).replace("XIP_MP1_", "XIP_MPX_"), corners.bench_netlist(a2))


def test_table_round_trip_and_stale_core(tmp_path):
    path = tmp_path / "table.csv"
    rows = [corners.row("sweep", "tt", None, "vref_drift_ppm", 35.45),
            corners.row("rise", "tt", None, "leaves_zero_c", None)]
    corners.write_table(path, rows, "test", "0123456789ab")
    assert corners.read_table(path, "0123456789ab")[1]["value"] == "none"
    with pytest.raises(corners.BenchError, match="make core-tables"):
        corners.read_table(path, "ba9876543210")


@pytest.mark.parametrize("text", ["", "bench,corner,celsius,figure,value\n",
                                  "# written by x; core 0123456789ab; do not edit\nbench,corner,figure,value\n",
                                  "# written by x; core 0123456789ab; do not edit\nbench,corner,celsius,figure,value\n"
                                  "sweep,tt,,vref_drift_ppm\n"])
def test_table_refused(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(corners.BenchError):
        corners.read_table(path, "0123456789ab")


def test_script_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("corner,drift\ntt,35\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "--corners", "tt", "--worst-from", str(path),
                             "--run-dir", str(tmp_path / "run"), "--netlist", str(CASE / "a2.spice")],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == corners.UNCHECKABLE
    assert not (tmp_path / "run").exists()


def test_script_refuses_an_unknown_corner(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--corners", "tt,nokit", "--run-dir", str(tmp_path)],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == corners.UNCHECKABLE


# zero state

def test_leaves_zero():
    ip = live_ip(GRID)
    at_27 = ip[GRID == 27][0]
    assert corners.leaves_zero(GRID, ip, at_27) == -40.0
    dead = np.where(GRID < 61, 0.2e-9, ip)
    assert corners.leaves_zero(GRID, dead, at_27) == 61.0
    assert corners.leaves_zero(GRID, np.full(len(GRID), 0.2e-9), at_27) is None


# pulls at every temperature, read from the echoed lines

def pulled_lines(temperatures, points=5):
    return "\n".join(f"pulled {celsius:g} 0.70{index % 10} 1.0e-06 9.0e-06 8.8e-07 {points}"
                     for index, celsius in enumerate(temperatures))


def test_pulled_lines_give_the_sweep_in_order():
    sweep = corners.read_pulled("noise\n" + pulled_lines([27, -40, 125]), "tt", "case")
    assert list(sweep.temperatures) == [-40, 27, 125]
    assert list(sweep.vref) == [0.701, 0.700, 0.702]
    assert corners.grid_misses(sweep.temperatures)


def test_pulled_lines_on_the_grid_pass_the_grid_check():
    sweep = corners.read_pulled(pulled_lines(corners.GRID), "tt", "case")
    assert corners.grid_misses(sweep.temperatures) == []


@pytest.mark.parametrize("text,reason", [
    ("", "no pulled point"),
    ("pulled 27 0.70 1e-06 9e-06 8.8e-07", "six finite figures"),
    ("pulled 27 0.70 1e-06 9e-06 nan 5", "six finite figures"),
    ("pulled 27 0.70 1e-06 9e-06 word 5", "does not parse"),
    ("pulled 27 0.70 1e-06 9e-06 8.8e-07 4", "stopped after 4 of its 5 points"),
])
def test_pulled_lines_refused(text, reason):
    with pytest.raises(corners.BenchError, match=reason):
        corners.read_pulled(text, "tt", "case")


def test_pull_loop_deck_pulls_at_every_temperature():
    devices = [corners.Device(path, "IP_MP1", "sg13_hv_pmos") for path in ("xip_mp1_1", "xip_mp1_2")]
    text = corners.pull_loop_deck(devices, [-40, 27, 125])
    assert "let ip_last = @n.xip_mp1_1.nsg13_hv_pmos[ids][n] + @n.xip_mp1_2.nsg13_hv_pmos[ids][n]" in text
    assert "foreach celsius -40 27 125" in text
    assert "option temp=$celsius" in text
    assert text.count(corners.cell.PULL_SWEEP) == 1


# leakage feed in the core text

def test_core_text_holds_the_feed_and_drops_it_on_request():
    counts = core.read_counts(CASES / "benches" / "sizing.tcl")
    text = core.core_text(counts)
    assert sum(line.startswith("XFEED_CELLS_") for line in text.splitlines()) == counts.feed["cells"]
    assert sum(line.startswith("XFEED_Q2_") for line in text.splitlines()) == counts.feed["q2"]
    assert all(line.split()[1:5] == ["feed", "0", "0", "0"] for line in text.splitlines() if line.startswith("XFEED_CELLS_"))
    assert "XFEED_" not in core.core_text(core.without_feed(counts))


def test_sizing_dict_without_feed_is_a_core_without_one():
    counts = core.read_counts()
    assert counts.feed is None and "XFEED_" not in core.core_text(counts)


@pytest.mark.parametrize("edit,reason", [
    (lambda line: line.replace("feed {cells 16 diode 1 q2 8 q1 1} ", ""), "feed is , not pairs|has no"),
    (lambda line: line.replace("q1 1}", "q1 one}"), "not a whole number"),
    (lambda line: line.replace(" feed_unit {w 4 l 20}", ""), "feed_unit"),
])
def test_garbled_feed_refused(tmp_path, edit, reason):
    text = (CASES / "benches" / "sizing.tcl").read_text()
    cut = tmp_path / "sizing.tcl"
    cut.write_text("\n".join(edit(line) if "feed {" in line else line for line in text.splitlines()) + "\n")
    with pytest.raises(core.CoreError, match=reason):
        core.read_counts(cut)


def test_load_core_drops_the_feed_for_nodeset_benches():
    sizing = CASES / "benches" / "sizing.tcl"
    netlist = CASES / "core_bench" / "a2.spice"
    _, with_feed, _, stamp_with = corners.load_core(sizing, netlist)
    counts, without, _, stamp_without = corners.load_core(sizing, netlist, feed=False)
    assert "XFEED_" in with_feed and "XFEED_" not in without and counts.feed is None
    assert stamp_with != stamp_without
    with pytest.raises(corners.BenchError, match="no A2 netlist"):
        corners.load_core(sizing, CASES / "core_bench" / "nokit.spice")
