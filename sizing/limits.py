# Limits of the specification

import math
import pathlib
import tomllib

LIMITS_FILE = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "ferntile.limits.toml"


class LimitsError(ValueError):
    pass


def read_limits(path=LIMITS_FILE):
    """Every [[spec]] row of the limits file by name."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LimitsError(f"cannot read the limits file {path}: {error}")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{path} is not TOML: {error}")
    rows = table.get("spec")
    if not isinstance(rows, list) or not rows:
        raise LimitsError(f"{path} has no [[spec]] rows")
    limits = {}
    for row in rows:
        name = row.get("name") if isinstance(row, dict) else None
        if not isinstance(name, str) or name in limits:
            raise LimitsError(f"{path} has a [[spec]] row without a name of its own: {row}")
        limits[name] = row
    return limits


def bound(limits, name, side):
    """The min or max of one row, as a finite number."""
    if name not in limits:
        raise LimitsError(f"the specification has no row {name}")
    value = limits[name].get(side)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitsError(f"row {name} has no numeric {side}: {value!r}")
    return value
