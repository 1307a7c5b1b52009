import pytest

from conftest import CASES, run_tiler

REFUSALS = [
    ("refuse_not_accepted", "key groups", "accepted values: A 2 B 2, A 4 B 4"),
    ("refuse_no_leaf", "key unit", "has no leaf for sg13_hv_pmos; accepted values: w 16 l 4, w 4 l 20"),
    ("refuse_unknown_device", "key device", "accepted values: cap_cmim, npn13G2, rhigh, rppd, sg13_hv_nmos, sg13_hv_pmos"),
    ("refuse_unknown_pattern", "key pattern", "accepted values: ABBA, interdigitated"),
    ("refuse_odd_abba", "key groups", "odd count 3 under ABBA"),
    ("refuse_negative_dummies", "key dummies", "accepted values: 0 or more"),
    ("refuse_missing_dummies", "key dummies is missing", "accepted keys: device, unit"),
    ("refuse_not_a_dict", "is not a structure dict", "missing close-brace"),
    ("refuse_odd_list", "is not a structure dict", ""),
]


@pytest.mark.parametrize("case,key,values", REFUSALS, ids=[case for case, _, _ in REFUSALS])
def test_refused_dict_writes_nothing(case, key, values, build):
    result = run_tiler(CASES / f"{case}.tcl", build)
    print(result.stderr)
    assert result.returncode == 2
    assert key in result.stderr
    assert values in result.stderr
    written = [path for path in build.rglob("*") if path.is_file()] if build.exists() else []
    assert written == []


def test_missing_file_is_refused(build):
    result = run_tiler(CASES / "no_such_structure.tcl", build)
    assert result.returncode == 2
    assert "no structure file" in result.stderr
    assert not build.exists() or not any(path.is_file() for path in build.rglob("*"))
