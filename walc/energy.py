# ------------------------------------------------------------------------
# energy.py  Drawn and returned energy of bench sources
# ------------------------------------------------------------------------

import math
import re

import numpy as np


class EnergyError(Exception):
    pass


# Figures below this share of the energy that the bench moves are compared
# against that floor, so that a source that moves almost nothing is not
# judged on the rounding of the simulator's printout.
AGREEMENT_FLOOR = 1e-4


def window(time, values, start, stop):
    """Points of a waveform from start to stop, ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise EnergyError("time and values must be equal vectors of two points or more")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise EnergyError("waveform holds a value that is not a number")
    if not (time[0] <= start < stop <= time[-1]):
        raise EnergyError(f"window {start:.4g} s to {stop:.4g} s is not inside the run, "
                          f"{time[0]:.4g} s to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, values)


def source_energy(time, voltage, current, start, stop, rule=None):
    """(drawn, returned) energy in J of a source from start to stop.

    ngspice gives the current into the source's positive node, so the power
    that the source delivers is -v i. Each sign is integrated apart on the
    simulator's own points, by the rule that .meas integ applies to a
    B-source that takes the positive or the negative part.
    """
    rule = rule or composite
    times, power = window(time, -np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float),
                          start, stop)
    return rule(np.maximum(power, 0.0), times), rule(np.maximum(-power, 0.0), times)


def trapezoid(values, times):
    return float(0.5 * np.sum((values[1:] + values[:-1]) * np.diff(times)))


def equal_widths(first, second, units=100):
    """Two positive widths within units in the last place, as ngspice compares them."""
    if first == second:
        return True
    if first <= 0 or second <= 0:
        return False
    bits = np.array([first, second], dtype=np.float64).view(np.int64)
    return abs(int(bits[0]) - int(bits[1])) <= units


def composite(values, times):
    """Integral by the rules of ngspice's .meas integ.

    Three equal widths in a row take Simpson's 3/8 rule, two take the 1/3
    rule and any other width the trapezoid rule. On a current spike that
    spans a few equal steps the rules differ by several per cent from the
    trapezoid rule alone, so both integrations use this one.
    """
    values = np.asarray(values, dtype=float)
    widths = list(np.diff(np.asarray(times, dtype=float))) + [0.0, 0.0]
    last = len(values) - 1
    total = 0.0
    index = 0
    while index < last:
        width = widths[index]
        if index + 3 <= last and equal_widths(width, widths[index + 1]) \
                and equal_widths(width, widths[index + 2]):
            total += 3 * width * (values[index] + 3 * (values[index + 1] + values[index + 2])
                                  + values[index + 3]) / 8
            index += 3
        elif index + 2 <= last and equal_widths(width, widths[index + 1]):
            total += width * (values[index] + 4 * values[index + 1] + values[index + 2]) / 3
            index += 2
        else:
            total += width * (values[index] + values[index + 1]) / 2
            index += 1
    return float(total)


# ------------------------------------------------------------------------
# .meas results in a log
# ------------------------------------------------------------------------

MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(.*)$")
WINDOW = re.compile(r"(from|to)=\s*(\S+)")


def measures(text, prefix):
    """Values of the .meas lines in a log whose names start with prefix.

    A value or a window end that is not a number, and a measure that
    ngspice reports as failed, raise, so that no energy reads as zero.
    """
    found = {}
    for line in text.splitlines():
        lowered = line.lower()
        if "failed" in lowered and re.search(rf"\b{re.escape(prefix)}\w*", lowered):
            raise EnergyError(f".meas failed: {line.strip()}")
        match = MEASURE.match(line)
        if not match or not match.group(1).lower().startswith(prefix):
            continue
        name, value, rest = match.group(1).lower(), match.group(2), match.group(3)
        try:
            number = float(value)
        except ValueError:
            raise EnergyError(f".meas {name} has a garbled value '{value}'")
        if not math.isfinite(number):
            raise EnergyError(f".meas {name} is {value}")
        for end, at in WINDOW.findall(rest):
            try:
                if not math.isfinite(float(at)):
                    raise ValueError
            except ValueError:
                raise EnergyError(f".meas {name} has its window end {end}= at {at}")
        found[name] = number
    return found


# ------------------------------------------------------------------------
# agreement of two integrations
# ------------------------------------------------------------------------

def agreement(first, second, totals=()):
    """Worst difference in % between two integrations of the same sources.

    first and second map a source to (drawn, returned). Each figure is
    compared against itself, or against the floor where it is smaller.
    totals lists the groups of sources whose dissipation, drawn less
    returned, is compared as a whole. Returns (percent, what).
    """
    if set(first) != set(second):
        missing = sorted(set(first) ^ set(second))
        raise EnergyError(f"sources integrated only once: {', '.join(missing)}")
    if not first:
        raise EnergyError("no source to compare")
    moved = max(sum(drawn + returned for drawn, returned in side.values())
                for side in (first, second))
    if not moved > 0:
        raise EnergyError("the sources move no energy")
    floor = AGREEMENT_FLOOR * moved

    worst, what = -1.0, ""
    for source in sorted(first):
        for index, kind in enumerate(("drawn", "returned")):
            one, other = first[source][index], second[source][index]
            percent = 100 * abs(one - other) / max(abs(one), abs(other), floor)
            if percent > worst:
                worst, what = percent, f"{source} {kind}"
    for name, group in totals:
        one = sum(first[source][0] - first[source][1] for source in group)
        other = sum(second[source][0] - second[source][1] for source in group)
        percent = 100 * abs(one - other) / max(abs(one), abs(other), floor)
        if percent > worst:
            worst, what = percent, f"{name} total"
    return worst, what
