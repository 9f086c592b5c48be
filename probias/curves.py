"""Transconductance curves and their V_5%."""

import math

from probias import ProbiasError

LEVEL = 0.95


def transconductance(x, current):
    """Return dI/dV at each point: central differences, one-sided at the ends."""
    if len(x) != len(current) or len(x) < 3:
        raise ProbiasError("a curve needs at least three points and one current for each")
    last = len(x) - 1
    gm = []
    for k in range(len(x)):
        a, b = max(k - 1, 0), min(k + 1, last)
        gm.append((current[b] - current[a]) / (x[b] - x[a]))
    return gm


def zero_index(x):
    """Return the index of the sweep point at 0 V."""
    if any(b <= a for a, b in zip(x, x[1:])):
        raise ProbiasError("the sweep does not rise")
    step = min(b - a for a, b in zip(x, x[1:]))
    index = min(range(len(x)), key=lambda k: abs(x[k]))
    if abs(x[index]) > 1e-3 * step:
        raise ProbiasError("the sweep has no point at 0 V")
    return index


def v5(x, gm):
    """Return V_5%: the lesser |x| on the two sides at which G_m falls below 95 % of its largest value."""
    if len(x) != len(gm):
        raise ProbiasError("the sweep and G_m differ in length")
    if not all(math.isfinite(value) for value in list(x) + list(gm)):
        raise ProbiasError("the sweep or G_m is not finite")
    top = max(gm)
    if top <= 0:
        raise ProbiasError("G_m is nowhere positive")
    level = LEVEL * top
    start = zero_index(x)

    # peaks off zero by more than 5 %
    if gm[start] < level:
        return 0.0

    sides = []
    for step, side in ((1, "positive"), (-1, "negative")):
        k = start
        while 0 <= k + step < len(x) and gm[k + step] >= level:
            k += step
        if not 0 <= k + step < len(x):
            raise ProbiasError(f"G_m stays within 5 % to the end of the sweep on the {side} side")
        # interpolate the 95 % crossing between the two points around it
        j = k + step
        crossing = x[k] + (level - gm[k]) * (x[j] - x[k]) / (gm[j] - gm[k])
        sides.append(abs(crossing))
    return min(sides)
