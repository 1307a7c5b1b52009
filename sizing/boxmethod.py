# Box method

import numbers

import numpy as np

COLD_C = -40.0
HOT_C = 125.0
ROOM_C = 27.0
SPAN_C = HOT_C - COLD_C
MIN_POINTS = 166
TOLERANCE_C = 1e-6


class SweepError(ValueError):
    pass


def label(temperature):
    return f"{temperature:.10g} C"


def as_column(name, sequence):
    """One sweep column as floats, refusing anything but a flat list of numbers."""
    if isinstance(sequence, np.ndarray):
        if sequence.ndim != 1:
            raise SweepError(f"garbled sweep: {name} form a {sequence.ndim}-D array, not a flat one")
        if sequence.dtype.kind in "iuf":
            return sequence.astype(float)
    elif not isinstance(sequence, (list, tuple)):
        raise SweepError(f"garbled sweep: {name} are a {type(sequence).__name__}, "
                         "not a list, tuple or numpy array")

    # check each entry, because float() would take a bool or a one-element array
    column = []
    for index, entry in enumerate(sequence):
        if isinstance(entry, str):
            try:
                column.append(float(entry))
            except ValueError:
                raise SweepError(f"garbled sweep: {name} entry {index} is {entry!r}, not a number")
        elif isinstance(entry, numbers.Real) and not isinstance(entry, (bool, np.bool_)):
            column.append(float(entry))
        else:
            raise SweepError(f"garbled sweep: {name} entry {index} is {entry!r}, not a number")
    return np.array(column, dtype=float)


def check_sweep(temperatures, values):
    """Temperatures, values and the value at 27 C of a sweep the box method can measure."""
    temperatures = as_column("temperatures", temperatures)
    values = as_column("values", values)

    # match the lengths
    if len(temperatures) != len(values):
        raise SweepError(f"sweep has {len(temperatures)} temperatures and {len(values)} values")
    if len(temperatures) == 0:
        raise SweepError("sweep is empty")

    # refuse NaN and inf
    for name, column in (("temperature", temperatures), ("value", values)):
        bad = np.flatnonzero(~np.isfinite(column))
        if len(bad):
            raise SweepError(f"sweep {name} {bad[0]} is {column[bad[0]]}, not a finite number")

    # hold to the span and reach both ends
    outside = temperatures[(temperatures < COLD_C - TOLERANCE_C) | (temperatures > HOT_C + TOLERANCE_C)]
    if len(outside):
        raise SweepError(f"sweep has a point at {label(outside[0])}, outside {label(COLD_C)} to {label(HOT_C)}")
    for end in (COLD_C, HOT_C):
        if not np.any(np.abs(temperatures - end) <= TOLERANCE_C):
            raise SweepError(f"sweep does not reach {label(end)}")

    # refuse repeats
    ordered = np.sort(temperatures)
    close = np.flatnonzero(np.diff(ordered) <= TOLERANCE_C)
    if len(close):
        raise SweepError(f"sweep repeats {label(ordered[close[0]])}")

    # find 27 C by value, so that the order does not matter
    matches = np.flatnonzero(np.abs(temperatures - ROOM_C) <= TOLERANCE_C)
    if len(matches) != 1:
        raise SweepError(f"sweep has {len(matches)} points at {label(ROOM_C)}, not exactly one")

    # count the points
    if len(temperatures) < MIN_POINTS:
        raise SweepError(f"sweep has {len(temperatures)} points, fewer than the {MIN_POINTS} of a 1 C step "
                         f"from {label(COLD_C)} to {label(HOT_C)}")

    at_room = float(values[matches[0]])
    if at_room == 0:
        raise SweepError(f"the value at {label(ROOM_C)} is zero")
    return temperatures, values, at_room


def drift_ppm(temperatures, values):
    """(Vmax - Vmin) / (|V27| x 165 C) x 1e6, in ppm/C."""
    _, values, at_room = check_sweep(temperatures, values)
    return float((values.max() - values.min()) / (abs(at_room) * SPAN_C) * 1e6)
