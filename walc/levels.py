# ------------------------------------------------------------------------
# levels.py  Logic-0, hold and idle levels of a stage
# ------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np


class LevelError(Exception):
    pass


# share of vdd that a held 0 may reach, and that a held 1 may lag its clock
WORKS_SHARE = 0.1

# hold window, the quarter period centred on the clock peak
HOLD_START, HOLD_STOP = 3 / 8, 5 / 8


@dataclass(frozen=True)
class StageLevels:
    """Worst figures of one stage over the judged cycles, in volts."""
    logic0: float
    hold0: float
    idle: float
    droop: float
    works: int


def highest(time, wave, start, stop):
    """Highest value of a waveform from start to stop, ends interpolated."""
    inside = (time >= start) & (time <= stop)
    ends = np.interp([start, stop], time, wave)
    return float(max(wave[inside].max(initial=-np.inf), ends.max()))


def checked(time, waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise LevelError("time must be a rising vector of two points or more")
    found = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise LevelError("a waveform and its time differ in length")
        if not np.all(np.isfinite(wave)):
            raise LevelError("a waveform holds a value that is not a number")
        found.append(wave)
    return time, found


def stage_levels(time, clock, y, yb, bits, vdd, period, offset):
    """Levels of a stage whose cycle c starts at the clock minimum c * period + offset.

    bits[c] is the state that Y must hold in cycle c, or None for a cycle
    that is not judged. The logic-0 level runs from the clock minimum to
    the end of the hold window. A held 1 is judged against the clock itself,
    which is only 0.854 vdd at the edges of the window.
    """
    time, (clock, y, yb) = checked(time, (clock, y, yb))
    judged = [(cycle, bit) for cycle, bit in enumerate(bits) if bit is not None]
    if not judged:
        raise LevelError("no cycle to judge")
    logic0 = hold0 = idle = droop = -np.inf
    works = 1
    for cycle, bit in judged:
        if bit not in (0, 1):
            raise LevelError(f"cycle {cycle} has bit {bit!r}, not 0 or 1")
        start = cycle * period + offset
        hold_start, hold_stop = start + HOLD_START * period, start + HOLD_STOP * period
        if start < time[0] or hold_stop > time[-1]:
            raise LevelError(f"cycle {cycle} ends after the run")
        one, zero = (y, yb) if bit else (yb, y)

        level = highest(time, zero, start, hold_stop)
        held = highest(time, zero, hold_start, hold_stop)
        lag = highest(time, clock - one, hold_start, hold_stop)
        logic0, hold0, droop = max(logic0, level), max(hold0, held), max(droop, lag)
        idle = max(idle, *np.interp([start], time, y), *np.interp([start], time, yb))
        if lag > WORKS_SHARE * vdd or held > WORKS_SHARE * vdd:
            works = 0
    return StageLevels(logic0=logic0, hold0=hold0, idle=float(idle), droop=droop, works=works)
