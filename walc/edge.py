# ------------------------------------------------------------------------
# edge.py  Half-cosine edge of the power clock
# ------------------------------------------------------------------------

import math

# points per edge, also given to sign-off as [models] waveform
STEPS = 20

# slew thresholds of the library
LOWER, UPPER = 0.2, 0.8


def share(x):
    """Share of the swing at fraction x of a half-cosine edge."""
    return (1 - math.cos(math.pi * x)) / 2


def points(steps=STEPS):
    """Edge as (fraction of edge time, share of swing), rounded as written in TOML."""
    return [(round(k / steps, 4), round(share(k / steps), 4)) for k in range(steps + 1)]


def crossing(level, edge=None):
    """Fraction of the edge time where the piecewise-linear edge passes level."""
    edge = edge or points()
    for (x0, y0), (x1, y1) in zip(edge, edge[1:]):
        if y0 <= level <= y1 and y1 > y0:
            return x0 + (level - y0) / (y1 - y0) * (x1 - x0)
    raise ValueError(f"edge never reaches {level}")


def slew_share(edge=None):
    """Time from 20% to 80% as a share of the whole edge."""
    return crossing(UPPER, edge) - crossing(LOWER, edge)


def duration(slew):
    """Whole edge time for a 20% to 80% slew."""
    return slew / slew_share()


def clock_slew(frequency):
    """20% to 80% time of a power clock, whose edge lasts half a period."""
    return slew_share() / (2 * frequency)


def pwl(start, slew, low, high):
    """(time, value) pairs of one edge from low to high, starting at start."""
    length = duration(slew)
    return [(start + x * length, low + y * (high - low)) for x, y in points()]
