# ------------------------------------------------------------------------
# measure.py  Logic-0, hold and idle levels of chain outputs
# ------------------------------------------------------------------------

import sys

import numpy as np

# settling and judged cycles
SETTLE = 4
CYCLES = 8


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, i] for i, name in enumerate(names)}


def window_max(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    edges = np.interp([start, stop], time, wave)
    return max(wave[inside].max(initial=-1.0), edges.max())


def stage_figures(waves, stage, vdd, frequency, bit=lambda cycle: cycle % 2):
    period = 1.0 / frequency
    phase = (stage - 1) % 4
    time = waves['time']
    clock = waves['v(pc%d)' % phase]
    y = waves['v(y%d)' % stage]
    yb = waves['v(yb%d)' % stage]

    level0 = hold0 = idle = droop1 = -1.0
    works = 1

    for cycle in range(SETTLE, SETTLE + CYCLES):
        start = cycle * period + (stage - 1) * period / 4
        hold_start = start + 3 * period / 8
        hold_stop = start + 5 * period / 8
        one, zero = (y, yb) if bit(cycle) else (yb, y)

        level0 = max(level0, window_max(time, zero, start, hold_stop))
        hold0 = max(hold0, window_max(time, zero, hold_start, hold_stop))
        idle = max(idle, *np.interp([start], time, y), *np.interp([start], time, yb))

        # held 1 is judged against the clock itself
        droop = window_max(time, clock - one, hold_start, hold_stop)
        droop1 = max(droop1, droop)
        if droop > 0.1 * vdd or window_max(time, zero, hold_start, hold_stop) > 0.1 * vdd:
            works = 0

    return {'level0': level0, 'hold0': hold0, 'idle': idle,
            'droop1': droop1, 'works': works}


def main():
    path, vdd = sys.argv[1], float(sys.argv[2])
    frequency, stages = float(sys.argv[3]), int(sys.argv[4])
    waves = load(path)
    print('stage  level0  hold0   idle    droop1   works')
    for stage in range(1, stages + 1):
        figures = stage_figures(waves, stage, vdd, frequency)
        print('%5d  %6.3f  %6.3f  %6.3f  %7.3f  %d' % (stage, *(figures[key] for key in
                                                       ('level0', 'hold0', 'idle', 'droop1', 'works'))))


if __name__ == '__main__':
    main()
