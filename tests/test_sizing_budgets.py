import math

import pytest

from conftest import CASES
from sizing import budgets
from sizing.budgets import BudgetError

WHOLE_CORE = CASES / "whole_core"
TEMPERATURES = (-40, 27, 125)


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
        "gp": 5.4, "gn": 0.64, "celsius": 125, "nf": 1.0, "n": 8, "m": 16, "delta_vbe": 0.0735, "a2_mv": 0.9,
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

    # sigmas without samples are taken as independent
    assert terms["core mirror and a copy"] == pytest.approx(math.hypot(q1_gain * 0.003, 0.3 * 0.004) * 1e3)
    assert terms["b copy"] == pytest.approx(0.4 * 0.005 * 1e3)

    # R1 5, R2 40, R3 15, Rn 20 strips of 0.6 %: R3 enters both shares
    sigma = 0.006
    ratio = math.sqrt((0.3 * sigma) ** 2 / 5 + (0.3 * 40 / 55 * sigma) ** 2 / 40
                      + ((0.3 * 15 / 55 + 0.4) * sigma) ** 2 / 15 + (0.4 * sigma) ** 2 / 20)
    assert terms["resistor ratios"] == pytest.approx(ratio * 1e3)


def test_emission_coefficient_scales_the_npn_terms():
    # nf 1.033 puts 1.033 on VT wherever it enters
    vt = 1.033 * 8.617333262e-5 * 398.15
    q1 = vt * (5.4 + 0.64 + 0.64 * vt / 0.0735) * 0.1 / 4 * 1e3
    assert budgets.mismatch_terms(point(nf=1.033))["npn Q1"] == pytest.approx(q1, rel=1e-6)


@pytest.mark.parametrize("changes,message", [
    ({"nf": 0.99}, "nf is 0.99, not within 1 to 1.1"),
    ({"nf": 1.11}, "nf is 1.11, not within 1 to 1.1"),
    ({"nf": math.nan}, "nf is nan"),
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
    assert list(terms) == ["npn Q1", "npn Q2", "core mirror and a copy", "b copy", "resistor ratios", "A2 offset"]


def test_one_unit_q1_gives_about_15_mv():
    # N = 8, M = 1 at 27 C with Gp 4.7 and Gn 0.64: the npn terms alone pass 8 mV
    terms = budgets.mismatch_terms(point(gp=4.7, gn=0.64, delta_vbe=0.0535, celsius=27, m=1))
    total = math.hypot(terms["npn Q1"], terms["npn Q2"])
    print(f"npn terms at M = 1: {total:.2f} mV")
    assert 14.0 < total < 16.0


# seed sets and their pooled sigma

@pytest.mark.parametrize("sets", [[[1.0, 2.0, 4.0], [0.0, 2.0]], [[0.0, 2.0], [4.0, 2.0, 1.0]]])
def test_pooled_sigma_against_hand_value(sets):
    # variances 7/3 on 2 degrees of freedom and 2 on 1: sqrt((14/3 + 2) / 3) = sqrt(20 / 9)
    pooled = budgets.pooled_sigma("hand", sets)
    print(f"{sets}: pooled {pooled:.6f}")
    assert pooled == pytest.approx(math.sqrt(20 / 9), rel=1e-12)


def test_spread_of_a_40_seed_sigma_is_about_11_percent():
    assert budgets.sigma_spread(1.0, 39) == pytest.approx(0.1132, abs=1e-4)
    with pytest.raises(BudgetError, match="no spread"):
        budgets.sigma_spread(1.0, 0)


@pytest.mark.parametrize("sets,message", [
    ([], "no sets"),
    (1.5, "no sets"),
    ([[1.0]], "set 1 is not two or more samples"),
    ([[1.0, 2.0], [3.0]], "set 2 is not two or more samples"),
    ([[1.0, math.nan]], "set 1 is nan"),
    ([[1.0, "2"]], "not a finite number"),
])
def test_garbled_sets_are_refused(sets, message):
    with pytest.raises(BudgetError, match=message):
        budgets.pooled_sigma("hand", sets)


# terms of one sample, combined seed by seed

FIRST = [[0.3, -0.1, 0.2, -0.4], [0.1, 0.5, -0.2, -0.3]]


def scaled(sets, factor):
    return [[factor * value for value in samples] for samples in sets]


@pytest.mark.parametrize("sign", [+1, -1])
def test_fully_correlated_samples_add_and_cancel(sign):
    # the second column is 2.5 times the first with the sign given, so its sigma is 2.5 times as large
    second = scaled(FIRST, sign * 2.5)
    one = budgets.pooled_sigma("first", FIRST)
    two = budgets.pooled_sigma("second", second)
    combined = budgets.pooled_sigma("sum", budgets.seed_sum("sum", [(1.0, FIRST), (1.0, second)]))
    expected = one + two if sign > 0 else abs(one - two)
    print(f"correlation {sign:+d}: {one:.5f} and {two:.5f} give {combined:.5f}, hand {expected:.5f}, "
          f"quadrature {math.hypot(one, two):.5f}")
    assert combined == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("sign", [+1, -1])
def test_core_mirror_and_a_copy_combine_seed_by_seed(sign):
    # a copy samples of 0.3 / q1_gain times the core's in %, so each carries the same mV at VREF
    vt = 8.617333262e-5 * 398.15
    q1_gain = vt * (5.4 + 0.64 + 0.64 * vt / 0.0735)
    a_copy = scaled(FIRST, sign * q1_gain / 0.3)
    terms = budgets.mismatch_terms(point(core_mirror_pct=FIRST, a_copy_pct=a_copy, b_copy_pct=[[0.1, 0.2]] * 2,
                                         a2_mv=[[0.5, -0.5]] * 2, strip_pct=[[0.6, -0.6]] * 2))
    alone = q1_gain * budgets.pooled_sigma("core", FIRST) * 10
    expected = 2 * alone if sign > 0 else 0.0
    print(f"correlation {sign:+d}: term {terms['core mirror and a copy']:.6f} mV, hand {expected:.6f} mV")
    assert terms["core mirror and a copy"] == pytest.approx(expected, abs=1e-12)


def test_samples_of_other_seeds_are_refused():
    with pytest.raises(BudgetError, match="not one sample of each seed"):
        budgets.seed_sum("sum", [(1.0, FIRST), (1.0, [[0.1, 0.2, 0.3, 0.4], [0.1, 0.2, 0.3]])])
    with pytest.raises(BudgetError, match="core mirror and a copy holds no sets"):
        budgets.mismatch_terms(point(core_mirror_pct=FIRST, a_copy_pct=0.2))


def test_each_set_gives_its_own_terms():
    sets = {"core_mirror_pct": FIRST, "a_copy_pct": scaled(FIRST, 0.5), "b_copy_pct": [[0.1, 0.3], [0.2, -0.2]],
            "a2_mv": [[1.0, -1.0], [2.0, 0.0]], "strip_pct": [[0.5, -0.5], [0.7, 0.1]]}
    per_set = budgets.mismatch_sets(point(**sets))
    assert len(per_set) == 2
    for index, terms in enumerate(per_set):
        alone = budgets.mismatch_terms(point(**{key: [value[index]] for key, value in sets.items()}))
        print(f"set {index + 1}: {terms}")
        assert terms == pytest.approx(alone)

    # A2's two sets, sigma sqrt(2) and sqrt(2), times Gn
    assert [terms["A2 offset"] for terms in per_set] == pytest.approx([0.64 * math.sqrt(2)] * 2)


def test_inputs_with_other_set_counts_are_refused():
    with pytest.raises(BudgetError, match="not one count"):
        budgets.mismatch_sets(point(a2_mv=[[1.0, -1.0]] * 4, strip_pct=[[0.5, -0.5]] * 3))


# the whole-core table

def test_whole_core_table_is_read_and_pooled():
    whole = budgets.read_whole_core(WHOLE_CORE / "good.csv", TEMPERATURES)
    hot = whole[125]
    # sqrt((5.929^2 + 7.091^2 + 5.643^2) / 3) on 117 degrees of freedom
    hand = math.sqrt((5.929 ** 2 + 7.091 ** 2 + 5.643 ** 2) / 3)
    print(f"125 C: {hot.sigma:.4f} mV over {hot.seeds}, spread {hot.spread:.4f} mV; -40 C {whole[-40].sigma} mV")
    assert hot.seeds == [(1, 40), (41, 80), (81, 120)]
    assert hot.sigma == pytest.approx(hand, rel=1e-12)
    assert round(hot.sigma, 2) == 6.25
    assert hot.spread == pytest.approx(hand / math.sqrt(2 * 117), rel=1e-12)
    assert whole[-40].sigma == pytest.approx(3.821)
    assert whole[27].nominal_ip_ua == pytest.approx(0.8874)
    assert list(whole) == list(TEMPERATURES)


@pytest.mark.parametrize("case,message", [
    ("missing.csv", "cannot read the whole-core table"),
    ("empty.csv", "not a whole-core table"),
    ("header_only.csv", "not a whole-core table"),
    ("no_sigma_column.csv", "not a whole-core table"),
    ("word_sigma.csv", "row 2 does not parse"),
    ("short_row.csv", "row 3 does not parse"),
    ("no_27.csv", "no set of the self-biased cell at tt and 27 C"),
    ("overlap.csv", "seeds 21-60 overlap another set at 125 C"),
    ("too_live.csv", "41 live samples of seeds 1-40"),
    ("zero_sigma.csv", "not a number above zero"),
    ("two_ip.csv", "an earlier set at 125 C"),
])
def test_missing_or_garbled_whole_core_table_fails(case, message):
    with pytest.raises(BudgetError, match=message) as caught:
        budgets.read_whole_core(WHOLE_CORE / case, TEMPERATURES)
    print(caught.value)


def whole_at(sigma, live):
    return budgets.WholeCore(125, [(1, live)], [live], [sigma], 1.0)


@pytest.mark.parametrize("side", [+1, -1])
def test_budget_just_past_the_whole_core_spread_does_not_explain(side):
    # one set of 41 samples: 40 degrees of freedom, spread 5 / sqrt(80)
    whole = whole_at(5.0, 41)
    spread = 5.0 / math.sqrt(80)
    inside = 5.0 + side * spread * (1 - 1e-9)
    past = 5.0 + side * spread * (1 + 1e-9)
    print(f"spread {whole.spread:.6f} mV; {inside:.6f} explains, {past:.6f} does not")
    assert budgets.explains(inside, whole)
    assert budgets.corrected_sigma(inside, whole) == inside
    assert not budgets.explains(past, whole)
    assert budgets.corrected_sigma(past, whole) == pytest.approx(5.0)


def test_garbled_budget_is_refused():
    with pytest.raises(BudgetError, match="budget is nan"):
        budgets.explains(math.nan, whole_at(5.0, 41))
