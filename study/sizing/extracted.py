# ------------------------------------------------------------------------
# extracted.py  Extracted against schematic chain of the drawn cells
# ------------------------------------------------------------------------

import argparse
import csv
import gzip
import os
import shutil
from multiprocessing import Pool

import measure
import sweep
from tables import render

ROOT   = os.path.dirname(os.path.dirname(sweep.HERE))
CELLS  = ('wa_pal2n_buf', 'wa_pal2nb_buf')
VIEWS  = ('extracted', 'schematic')
STAGES = (1, 2, 3)
FIELDS = ['corner', 'freq_mhz', 'view', 'stage', 'level0', 'hold0', 'idle', 'droop1', 'works']


def cells_text(view):
    parts = []
    for cell in CELLS:
        if view in ('extracted', 'devices'):
            with open(os.path.join(ROOT, 'build', 'extracted', cell + '.spice')) as handle:
                lines = handle.read().splitlines(True)
            # devices view drops the wiring capacitors
            parts.append(''.join(line for line in lines
                                 if view == 'extracted' or not line.startswith('Cw')))
        else:
            # CDL devices are M cards, the kit models are subcircuits
            with open(os.path.join(ROOT, 'cdl', cell + '.cdl')) as handle:
                lines = handle.read().splitlines()
            parts.append('\n'.join('X' + line[1:] if line[:1] in ('M', 'm') else line
                                   for line in lines) + '\n')
    return '\n'.join(parts)


def simulate(job):
    corner, frequency, view, keep = job
    folder = os.path.join(sweep.BUILD, 'extracted_%s_%gMHz_%s' % (corner, frequency / 1e6, view))
    figures = os.path.join(folder, 'figures.csv')

    if not os.path.exists(figures):
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, 'cells.inc'), 'w') as handle:
            handle.write(cells_text(view))
        if not sweep.run_deck(folder, sweep.deck_text('extracted.sp', corner, frequency, 'w05')):
            return []

        vdd = sweep.CORNERS[corner][1]
        waves = os.path.join(folder, 'waves.txt')
        data = measure.load(waves)
        rows = []
        for stage in STAGES:
            row = dict(corner=corner, freq_mhz='%g' % (frequency / 1e6), view=view, stage=stage)
            for key, value in measure.stage_figures(data, stage, vdd, frequency).items():
                row[key] = round(value, 4)
            rows.append(row)
        with open(figures, 'w', newline='') as handle:
            writer = csv.DictWriter(handle, fieldnames=FIELDS)
            writer.writeheader()
            writer.writerows(rows)

        if keep:
            with open(waves, 'rb') as source, gzip.open(waves + '.gz', 'wb') as target:
                shutil.copyfileobj(source, target)
        os.remove(waves)

    with open(figures) as handle:
        return list(csv.DictReader(handle))


def table(rows):
    lookup = {(row['corner'], row['freq_mhz'], row['stage'], row['view']): row for row in rows}
    header = ['Corner', 'Clock', 'Stage', 'Logic-0 E', 'Logic-0 S', 'Hold E', 'Hold S',
              'Idle E', 'Idle S', 'Works E/S']
    body = []
    for corner in ('typ', 'hot', 'cold'):
        for mhz in ('10', '100'):
            for stage in map(str, STAGES):
                pair = [lookup.get((corner, mhz, stage, view)) for view in VIEWS]
                if None in pair:
                    continue
                line = [corner, mhz + ' MHz', stage]
                for key in ('level0', 'hold0', 'idle'):
                    line += ['%.3f' % float(row[key]) for row in pair]
                line.append('/'.join(row['works'] for row in pair))
                body.append(line)

    return render(header, body)


def devices_table(rows):
    lookup = {(row['corner'], row['freq_mhz'], row['stage'], row['view']): row for row in rows}
    header = ['Corner', 'Clock', 'Stage', 'Schematic', 'Devices', 'Extracted']
    body = []
    for corner in ('typ', 'hot', 'cold'):
        for mhz in ('10', '100'):
            for stage in map(str, STAGES):
                trio = [lookup.get((corner, mhz, stage, view))
                        for view in ('schematic', 'devices', 'extracted')]
                if None not in trio:
                    body.append([corner, mhz + ' MHz', stage]
                                + ['%.3f' % float(row['level0']) for row in trio])
    return render(header, body)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--corners', nargs='+', default=['typ', 'hot', 'cold'])
    parser.add_argument('--freqs', nargs='+', type=float, default=[10, 100])
    parser.add_argument('--views', nargs='+', default=list(VIEWS))
    parser.add_argument('--jobs', type=int, default=3)
    parser.add_argument('--keep', action='store_true', help='keep compressed waveforms')
    arguments = parser.parse_args()

    jobs = [(corner, mhz * 1e6, view, arguments.keep)
            for corner in arguments.corners for mhz in arguments.freqs for view in arguments.views]
    with Pool(min(arguments.jobs, 3)) as pool:
        results = pool.map(simulate, jobs, chunksize=1)

    rows = [row for batch in results for row in batch]
    with open(os.path.join(sweep.HERE, 'build', 'extracted.csv'), 'w', newline='') as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    print(table(rows))
    if 'devices' in arguments.views:
        print()
        print(devices_table(rows))


if __name__ == '__main__':
    main()
