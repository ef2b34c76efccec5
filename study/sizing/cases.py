# ------------------------------------------------------------------------
# cases.py  CMOS input during hold, PAL-2NF1 output stage
# ------------------------------------------------------------------------

import argparse
import os
from multiprocessing import Pool

import measure
import sweep

SHIFTS = {'hold': 0.5, 'idle': 0.0}


def input_hold(job):
    corner, frequency, shift, widths = job
    folder = os.path.join(sweep.BUILD, 'input_hold_%s_%gMHz_%s_%s'
                          % (corner, frequency / 1e6, shift, widths))
    text = sweep.deck_text('input_hold.sp', corner, frequency, widths, {'shift': SHIFTS[shift]})
    if not sweep.run_deck(folder, text):
        return None

    vdd = sweep.CORNERS[corner][1]
    period = 1.0 / frequency
    waves = measure.load(os.path.join(folder, 'waves.txt'))
    time, y, yb = waves['time'], waves['v(y1)'], waves['v(yb1)']

    # edges at the peak shift the evaluated bit by one cycle
    def bit(cycle):
        return (cycle + (shift == 'hold')) % 2

    rest = fall = -1.0
    for cycle in range(measure.SETTLE, measure.SETTLE + measure.CYCLES):
        start = cycle * period
        zero = yb if bit(cycle) else y
        rest = max(rest, measure.window_max(time, zero, start + period / 2, start + 5 * period / 8))
        fall = max(fall, measure.window_max(time, zero, start + 5 * period / 8, start + period))

    first = measure.stage_figures(waves, 1, vdd, frequency, bit)
    return dict(corner=corner, freq_mhz=frequency / 1e6, input=shift, widths=widths,
                rest=rest, fall=fall, hold0=first['hold0'], droop1=first['droop1'], works=first['works'])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--widths', default='rec')
    parser.add_argument('--jobs', type=int, default=3)
    arguments = parser.parse_args()

    # case A, input pair moving during hold
    jobs = [(corner, mhz * 1e6, shift, arguments.widths)
            for corner in ('typ', 'hot', 'cold') for mhz in (10, 100) for shift in SHIFTS]
    with Pool(arguments.jobs) as pool:
        rows = pool.map(input_hold, jobs, chunksize=1)
    print('corner freq  input widths   rest    fall    hold0   droop1  works')
    for row in filter(None, rows):
        print('%-5s %5g  %-5s %-7s %6.3f  %6.3f  %6.3f  %6.3f  %d' % tuple(row.values()))

    # case B, PAL-2NF1 against PAL-2NF2 at the cold slow corner
    jobs = [(form, 'cold', mhz * 1e6, arguments.widths)
            for form in ('pal2nf1', 'pal2nf2') for mhz in (10, 100)]
    with Pool(arguments.jobs) as pool:
        results = pool.map(sweep.simulate, jobs, chunksize=1)
    print('\nform     corner freq  widths  group     level0  hold0   idle    droop1  works')
    for batch in results:
        for row in batch:
            print('%-8s %-6s %5g  %-7s %-8s  %6s  %6s  %6s  %6s  %s'
                  % tuple(row[field] for field in sweep.FIELDS))


if __name__ == '__main__':
    main()
