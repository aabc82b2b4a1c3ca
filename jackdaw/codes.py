"""Output codes and the host's two-point fit."""

PRESSURES_MMHG = (0, 130, 260, 390, 520)


def code_from_bits(levels, supply):
    """The code from its bit voltages, most significant first. A bit between the rails is an error."""
    code = 0
    for position, level in enumerate(levels):
        if level > 0.9 * supply:
            bit = 1
        elif level < 0.1 * supply:
            bit = 0
        else:
            raise ValueError(f"bit {len(levels) - 1 - position} sits at {level:.3g} V, between the rails")
        code = 2 * code + bit
    return code


def fit_errors(pressures, codes):
    """Each code against the straight line through the codes at the lowest and highest pressure, in LSB."""
    if len(pressures) != len(codes) or len(pressures) < 3:
        raise ValueError("the fit needs a code at each of at least three pressures")
    points = sorted(zip(pressures, codes))
    (low_pressure, low_code), (high_pressure, high_code) = points[0], points[-1]
    if high_pressure == low_pressure or high_code == low_code:
        raise ValueError("the end codes give no gain to fit")
    gain = (high_code - low_code) / (high_pressure - low_pressure)
    return [code - (low_code + gain * (pressure - low_pressure)) for pressure, code in zip(pressures, codes)]


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise ValueError("no errors to pick from")
    return max(errors, key=abs)
