import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT))

from sizing import design  # noqa: E402
from sizing.limits import LimitsError, bound, read_limits  # noqa: E402

GOOD = '''
[[spec]]
name = "vref_max"
max = 0.725

[[spec]]
name = "vref_min"
min = 0.675
'''


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_specification_rows_are_read():
    limits = read_limits()
    print(sorted(limits))
    assert bound(limits, "vref_max", "max") == 0.725
    assert bound(limits, "vref_min", "min") == 0.675
    assert bound(limits, "area", "max") == 30000
    assert design.VREF_MAX == bound(limits, "vref_max", "max")


def test_small_file_is_read(tmp_path):
    limits = read_limits(write(tmp_path, GOOD))
    assert bound(limits, "vref_min", "min") == 0.675


@pytest.mark.parametrize("text,message", [
    ('[[spec]]\nname = "vref_max"\nmax = \n', "is not TOML"),
    ('kind = "analog"\n', "no \\[\\[spec\\]\\] rows"),
    ('[[spec]]\nmax = 0.725\n', "without a name"),
    (GOOD + '\n[[spec]]\nname = "vref_max"\nmax = 0.8\n', "without a name of its own"),
])
def test_bad_files_fail(text, message, tmp_path):
    with pytest.raises(LimitsError, match=message):
        read_limits(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(LimitsError, match="cannot read"):
        read_limits(tmp_path / "none.toml")


@pytest.mark.parametrize("name,side,text,message", [
    ("idd", "max", GOOD, "no row idd"),
    ("vref_max", "min", GOOD, "no numeric min"),
    ("vref_max", "max", '[[spec]]\nname = "vref_max"\nmax = "0.725"\n', "no numeric max"),
    ("vref_max", "max", '[[spec]]\nname = "vref_max"\nmax = true\n', "no numeric max"),
    ("vref_max", "max", '[[spec]]\nname = "vref_max"\nmax = inf\n', "no numeric max"),
])
def test_bad_bounds_fail(name, side, text, message, tmp_path):
    with pytest.raises(LimitsError, match=message):
        bound(read_limits(write(tmp_path, text)), name, side)
