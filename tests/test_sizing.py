import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT))

from sizing import design  # noqa: E402
from sizing.boxmethod import SweepError, drift_ppm  # noqa: E402
from sizing.devices import Resistor, core_run, slope_mv_per_c  # noqa: E402


# box method

def test_box_method_against_hand_value():
    # (0.701 - 0.699) / (0.701 x 165) x 1e6
    assert drift_ppm([-40, 27, 125], [0.700, 0.701, 0.699]) == pytest.approx(17.2913, abs=1e-3)


@pytest.mark.parametrize("temperatures,values", [
    ([-40, 27, 90, 125], [0.710, 0.700, 0.702, 0.695]),
    ([-40, 27, 90, 125], [0.695, 0.700, 0.702, 0.710]),
    ([125, 90, 27, -40], [0.710, 0.702, 0.700, 0.695]),
    ([125, 90, 27, -40], [0.695, 0.702, 0.700, 0.710]),
])
def test_greatest_and_least_first_or_last(temperatures, values):
    assert drift_ppm(temperatures, values) == pytest.approx(0.015 / (0.700 * 165) * 1e6)


@pytest.mark.parametrize("temperatures,values,message", [
    ([-40, 25, 125], [0.70, 0.70, 0.70], "points at 27 C"),
    ([], [], "0 temperatures"),
    ([-40, 27], [0.7], "2 temperatures and 1 values"),
    ([-40, 27, 125], ["0.70", "high", "0.70"], "garbled"),
    ([-40, 27, 125], [0.70, float("nan"), 0.70], "not a number"),
    ([-40, 27, 27], [0.70, 0.70, 0.70], "points at 27 C"),
])
def test_bad_sweeps_fail(temperatures, values, message):
    with pytest.raises(SweepError, match=message):
        drift_ppm(temperatures, values)


# worst drift over cores, in both orders

class FakeCore:
    def __init__(self, slope):
        self.temperatures = np.array([-40.0, 27.0, 125.0])
        self.vbe = 0.6 + slope * (self.temperatures - 27)
        self.delta_vbe = np.zeros(3)


def test_worst_drift_is_the_larger_either_way():
    flat, steep = FakeCore(-1e-5), FakeCore(-1e-4)
    expected = drift_ppm(steep.temperatures, steep.vbe)
    assert design.worst_drift([flat, steep], 0.0) == pytest.approx(expected)
    assert design.worst_drift([steep, flat], 0.0) == pytest.approx(expected)


# npn area term, N = 8 and M = 1 at 27 C

def test_npn_term_against_hand_formula():
    q1, q2 = design.npn_sigma_mv(4.7, 0.64, 0.0535, 27, 8, 1)
    vt = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert q1 == pytest.approx(vt * (4.7 + 0.64 + 0.64 * vt / 0.0535) * 0.1 * 1e3, rel=1e-4)
    assert q2 == pytest.approx(vt * (4.7 + 0.64 * vt / 0.0535) * 0.1 / math.sqrt(8) * 1e3, rel=1e-4)
    assert 14.0 < math.hypot(q1, q2) < 16.0


# first-order drift over the HBT corners

def test_first_order_drift_near_31_ppm():
    drifts = design.first_order_drift([(-40, 0.757), (42.5, 0.643), (125, 0.522)], 194e-6, (1.26, 0.74))
    print("first-order drift tt, bcs, wcs:", [round(value, 1) for value in drifts])
    assert max(drifts) == pytest.approx(31, abs=1.5)
    assert drifts[0] < max(drifts)


# VBE slope with Q1 at the PTAT current and at a fixed 1 uA

def test_vbe_slope_tells_the_bias_modes_apart(tmp_path):
    unit = Resistor(0.5, 10)
    core = core_run(8, 1, unit, 11, "typ", "typ", tmp_path)
    ptat = slope_mv_per_c(core.temperatures, core.vbe)
    fixed = slope_mv_per_c(core.temperatures, core.vbe_fixed)
    print(f"Ip(27 C) {core.at('ip', 27) * 1e6:.3f} uA, VBE slope at Ip {ptat:.3f}, at 1 uA {fixed:.3f} mV/C")
    assert core.at("ip", 27) == pytest.approx(1e-6, rel=0.06)
    assert ptat == pytest.approx(-1.34, abs=0.03)
    assert fixed == pytest.approx(-1.42, abs=0.03)


# solver refusals

def test_vref_above_the_bandgap_is_refused():
    core = FakeCore(-1.4e-3)
    core.delta_vbe = 0.0535 * (core.temperatures + 273.15) / 300.15
    core.at = lambda name, temperature: float(np.interp(temperature, core.temperatures, getattr(core, name)))
    with pytest.raises(design.SizingError, match="not below the extrapolated bandgap"):
        design.solve_weights([core], 1.3, core)


def test_n_below_two_is_refused(tmp_path):
    with pytest.raises(design.SizingError, match="N must be 2 or more"):
        design.npn_sigma_mv(4.7, 0.64, 0.0535, 27, 1, 1)
    with pytest.raises(ValueError, match="N of 2 or more"):
        core_run(1, 1, Resistor(0.5, 10), 11, "typ", "typ", tmp_path)
    result = subprocess.run([sys.executable, "-m", "sizing", "--n", "1", "--run-dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "N must be 2 or more" in result.stderr


# sizing figures against a second simulation of the whole reference

def test_vref_and_iref_against_an_ideal_reference_deck(tmp_path):
    from sizing.devices import reference_run, resistor_run

    unit = Resistor(0.5, 10)
    strip = resistor_run(unit, "typ", tmp_path)
    cores = [core_run(8, 12, unit, 11, hbt, "typ", tmp_path) for hbt in design.HBT_CORNERS]
    typical = cores[0]
    weight_p, weight_n, _ = design.solve_weights(cores, 0.7, typical)
    choice = design.realise(weight_p, weight_n, typical, strip.value(27), 11, [(typical, strip.ohms)], 40.0, 400.0)
    choice.c_units, choice.d_units = 3, 1

    temperatures, vref, iref, ip, inn = reference_run(8, 12, unit, choice, "typ", "typ", tmp_path)
    predicted = design.vref_curve(typical, choice.weight_p(), choice.weight_n())
    predicted_ip, predicted_in = design.branch_currents(choice, typical, strip.ohms)
    predicted_iref = choice.c * predicted_ip + choice.d * predicted_in
    for temperature in (-40, 27, 125):
        index = list(temperatures).index(temperature)
        print(f"{temperature} C: VREF {vref[index]:.5f} V against {predicted[index]:.5f} V, "
              f"IREF {iref[index] * 1e6:.4f} uA against {predicted_iref[index] * 1e6:.4f} uA")
        assert vref[index] == pytest.approx(predicted[index], abs=0.5e-3)
        assert iref[index] == pytest.approx(predicted_iref[index], rel=0.005)
        assert inn[index] == pytest.approx(predicted_in[index], rel=0.005)
