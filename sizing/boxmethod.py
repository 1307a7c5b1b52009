# Box method

import math

SPAN_C = 165.0


class SweepError(ValueError):
    pass


def check_sweep(temperatures, values):
    """Both lists as floats, of equal length, with a 27 C point."""
    try:
        temperatures = [float(value) for value in temperatures]
        values = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise SweepError(f"garbled sweep: {error}")
    if not temperatures or len(temperatures) != len(values):
        raise SweepError(f"sweep has {len(temperatures)} temperatures and {len(values)} values")
    if any(math.isnan(value) or math.isinf(value) for value in temperatures + values):
        raise SweepError("sweep holds a value that is not a number")
    matches = [index for index, temperature in enumerate(temperatures) if abs(temperature - 27.0) < 1e-9]
    if len(matches) != 1:
        raise SweepError(f"sweep has {len(matches)} points at 27 C, not one")
    return temperatures, values, values[matches[0]]


def drift_ppm(temperatures, values):
    """(Vmax - Vmin) / (V27 x 165 C) x 1e6, in ppm/C."""
    temperatures, values, at_27 = check_sweep(temperatures, values)
    if at_27 == 0:
        raise SweepError("the value at 27 C is zero")
    return (max(values) - min(values)) / (abs(at_27) * SPAN_C) * 1e6
