import math

import pytest

from sizing import budgets
from sizing.budgets import BudgetError


# terms in quadrature

def test_root_sum_square_against_hand_value():
    # 3, 4 and 12 mV: sqrt(9 + 16 + 144) = 13 mV
    assert budgets.root_sum_square({"a": 3.0, "b": 4.0, "c": 12.0}) == pytest.approx(13.0)


@pytest.mark.parametrize("terms,message", [
    ({}, "no terms"),
    ({"a": 1.0, "b": math.nan}, "term b is nan"),
    ({"a": math.inf}, "term a is inf"),
    ({"a": -0.1}, "below zero"),
    ({"a": "1.0"}, "not a finite number"),
    ({"a": True}, "not a finite number"),
    ({"a": None}, "not a finite number"),
])
def test_root_sum_square_refuses_garbled_terms(terms, message):
    with pytest.raises(BudgetError, match=message):
        budgets.root_sum_square(terms)


# the worst of unequal values, in both orders

@pytest.mark.parametrize("values", [
    {"-40 C": 5.1, "27 C": 5.9, "125 C": 6.7},
    {"125 C": 6.7, "27 C": 5.9, "-40 C": 5.1},
    {"27 C": 5.9, "125 C": 6.7, "-40 C": 5.1},
])
def test_worst_picks_the_greatest_in_any_order(values):
    print(f"worst of {values}")
    assert budgets.worst(values) == ("125 C", 6.7)


@pytest.mark.parametrize("values", [
    {"tt at 125 C": 14.9, "sf_hbtwcs_resbcs at 125 C": 15.2},
    {"sf_hbtwcs_resbcs at 125 C": 15.2, "tt at 125 C": 14.9},
])
def test_worst_supply_corner_in_both_orders(values):
    assert budgets.worst(values) == ("sf_hbtwcs_resbcs at 125 C", 15.2)


@pytest.mark.parametrize("values,message", [
    ({}, "nothing to pick"),
    ({"tt": 1.0, "ss": math.nan}, "value at ss is nan"),
    ({"tt": "high"}, "value at tt is 'high'"),
])
def test_worst_refuses_garbled_values(values, message):
    with pytest.raises(BudgetError, match=message):
        budgets.worst(values)


# each budget just inside and just past its target and limit

BUDGETS = {
    "sigma": (6.8, 8.0),
    "area": (25000.0, 30000.0),
    "supply": (16.0, 25.0),
    "drift": (40.0, 50.0),
}


@pytest.mark.parametrize("name", BUDGETS)
def test_verdict_just_past_each_budget(name):
    target, limit = BUDGETS[name]
    step = 1e-6 * limit
    cases = [(target - step, "meets the target"), (target, "meets the target"),
             (target + step, "misses the target"), (limit, "misses the target"),
             (limit + step, "misses the limit")]
    for value, expected in cases:
        print(f"{name} {value:.7g} against {target:g} and {limit:g}: {budgets.verdict(value, target, limit)}")
        assert budgets.verdict(value, target, limit) == expected


@pytest.mark.parametrize("value,target,limit,message", [
    (math.nan, 6.8, 8.0, "estimate is nan"),
    (7.0, None, 8.0, "target is None"),
    (7.0, 6.8, math.inf, "limit is inf"),
    (7.0, 9.0, 8.0, "beyond the limit"),
])
def test_verdict_refuses_garbled_budgets(value, target, limit, message):
    with pytest.raises(BudgetError, match=message):
        budgets.verdict(value, target, limit)


# mismatch terms at the M that is used

def point(**changes):
    values = {
        "gp": 5.4, "gn": 0.64, "celsius": 125, "n": 8, "m": 16, "delta_vbe": 0.0735, "a2_mv": 0.9,
        "core_mirror_pct": 0.3, "a_copy_pct": 0.4, "b_copy_pct": 0.5, "copy_p": 0.3, "copy_n": 0.4,
        "strip_pct": 0.6, "strips": {"r1": 5, "r2": 40, "r3": 15, "rn": 20}, "share_p": 0.3, "share_n": 0.4,
    }
    values.update(changes)
    return values


def test_npn_terms_at_m_16_against_hand_formula():
    # VT at 125 C = 8.617333e-5 x 398.15 = 34.310 mV
    vt = 8.617333262e-5 * 398.15
    q1 = vt * (5.4 + 0.64 + 0.64 * vt / 0.0735) * 0.1 / 4 * 1e3
    q2 = vt * (5.4 + 0.64 * vt / 0.0735) * 0.1 / math.sqrt(128) * 1e3
    terms = budgets.mismatch_terms(point())
    print(f"npn Q1 {terms['npn Q1']:.4f} mV (hand {q1:.4f}), Q2 {terms['npn Q2']:.4f} mV (hand {q2:.4f})")
    assert terms["npn Q1"] == pytest.approx(q1, rel=1e-6)
    assert terms["npn Q2"] == pytest.approx(q2, rel=1e-6)
    assert 5.0 < terms["npn Q1"] < 5.6

    # M = 4 quarters Q1's instances, so the term doubles
    assert budgets.mismatch_terms(point(m=4))["npn Q1"] == pytest.approx(2 * q1, rel=1e-6)


def test_other_terms_against_hand_values():
    terms = budgets.mismatch_terms(point())
    vt = 8.617333262e-5 * 398.15
    q1_gain = vt * (5.4 + 0.64 + 0.64 * vt / 0.0735)
    assert terms["A2 offset"] == pytest.approx(0.64 * 0.9)
    assert terms["core mirror"] == pytest.approx(q1_gain * 0.003 * 1e3)
    assert terms["output mirrors"] == pytest.approx(math.hypot(0.3 * 0.004, 0.4 * 0.005) * 1e3)

    # R1 5, R2 40, R3 15, Rn 20 strips of 0.6 %: R3 enters both shares
    sigma = 0.006
    ratio = math.sqrt((0.3 * sigma) ** 2 / 5 + (0.3 * 40 / 55 * sigma) ** 2 / 40
                      + ((0.3 * 15 / 55 + 0.4) * sigma) ** 2 / 15 + (0.4 * sigma) ** 2 / 20)
    assert terms["resistor ratios"] == pytest.approx(ratio * 1e3)


@pytest.mark.parametrize("changes,message", [
    ({"n": 1}, "N must be 2 or more"),
    ({"m": 0}, "M 1 or more"),
    ({"delta_vbe": 0.0}, "not above zero"),
    ({"a2_mv": math.nan}, "A2 offset is nan"),
    ({"strip_pct": None}, "strip % is None"),
    ({"strips": {"r1": 0, "r2": 40, "r3": 15, "rn": 20}}, "r1 of 0 strips"),
])
def test_mismatch_terms_refuse_garbled_points(changes, message):
    with pytest.raises(BudgetError, match=message):
        budgets.mismatch_terms(point(**changes))


def test_mismatch_terms_need_every_input():
    values = point()
    del values["a2_mv"]
    with pytest.raises(KeyError):
        budgets.mismatch_terms(values)


def test_no_term_of_a1():
    terms = budgets.mismatch_terms(point())
    print(list(terms))
    assert list(terms) == ["npn Q1", "npn Q2", "core mirror", "output mirrors", "resistor ratios", "A2 offset"]


def test_one_unit_q1_gives_about_15_mv():
    # N = 8, M = 1 at 27 C with Gp 4.7 and Gn 0.64: the npn terms alone pass 8 mV
    terms = budgets.mismatch_terms(point(gp=4.7, gn=0.64, delta_vbe=0.0535, celsius=27, m=1))
    total = math.hypot(terms["npn Q1"], terms["npn Q2"])
    print(f"npn terms at M = 1: {total:.2f} mV")
    assert 14.0 < total < 16.0
