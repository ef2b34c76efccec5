# ------------------------------------------------------------------------
# sweep.py  Chain sizing sweep over corners and clocks
# ------------------------------------------------------------------------

import argparse
import csv
import os
import re
import shutil
import subprocess
from multiprocessing import Pool

import measure

HERE      = os.path.dirname(os.path.abspath(__file__))
BUILD     = os.path.join(HERE, 'build', 'runs')
SPICEINIT = os.path.join(os.environ.get('PDK_ROOT', ''), 'ihp-sg13g2', 'libs.tech', 'ngspice', '.spiceinit')

FORMS = {
    'pal2n':   ('chain_pal2n.sp',   5),
    'pal2nf1': ('chain_pal2nf1.sp', 5),
    'pal2nf2': ('chain_pal2nf2.sp', 6),
}

CORNERS = {
    'typ':  ('mos_tt', 1.20,  25),
    'cold': ('mos_ss', 1.08, -40),
    'hot':  ('mos_ss', 1.08, 125),
}

FREQUENCIES = [10e6, 25e6, 50e6, 100e6, 200e6]

# inner stages (wn wp wc wf), loaded stage (wn wp wc wf), in um
WIDTHS = {
    'w03':      ((0.3, 0.3, 0.3, 0.3), (0.3, 0.3, 0.3, 0.3)),
    'w05':      ((0.5, 0.5, 0.5, 0.5), (0.5, 0.5, 0.5, 0.5)),
    'w10':      ((1.0, 1.0, 1.0, 1.0), (1.0, 1.0, 1.0, 1.0)),
    'w03_o08':  ((0.3, 0.3, 0.3, 0.3), (0.8, 0.8, 0.8, 0.8)),
    'w03_o16':  ((0.3, 0.3, 0.3, 0.3), (0.8, 1.6, 0.8, 0.8)),
    'w05_o16':  ((0.5, 0.5, 0.5, 0.5), (0.8, 1.6, 0.8, 0.8)),
    'w05_of03': ((0.5, 0.5, 0.5, 0.5), (0.8, 1.6, 0.8, 0.3)),
    'w05_n16':  ((0.5, 0.5, 0.5, 0.5), (1.6, 1.6, 1.6, 0.8)),
    'w02_o16':  ((0.2, 0.2, 0.2, 0.2), (0.8, 1.6, 0.8, 0.8)),
    'w05_if03': ((0.5, 0.5, 0.5, 0.3), (0.8, 1.6, 0.8, 0.8)),
}

FIELDS = ['form', 'corner', 'freq_mhz', 'widths', 'group', 'level0', 'hold0', 'idle', 'droop1', 'works']


def deck_text(deck, corner, frequency, widths, extra=None):
    text = open(os.path.join(HERE, deck)).read()
    section, vdd, temperature = CORNERS[corner]
    inner, loaded = WIDTHS[widths]
    values = dict(extra or {}, vdd=vdd, freq=frequency)
    for name, width in zip(('wn', 'wp', 'wc', 'wf'), inner):
        values[name] = '%gu' % width
    for name, width in zip(('wn_out', 'wp_out', 'wc_out', 'wf_out'), loaded):
        values[name] = '%gu' % width

    # corner, temperature and sizes
    text = re.sub(r'(?m)^\.lib cornerMOSlv\.lib \w+', '.lib cornerMOSlv.lib ' + section, text)
    text = re.sub(r'(?m)^\.temp .*', '.temp %g' % temperature, text)
    lines = []
    for line in text.splitlines():
        if line.startswith('.param'):
            for name, value in values.items():
                line = re.sub(r'\b%s=\S+' % name, '%s=%s' % (name, value), line)
        lines.append(line)
    return '\n'.join(lines) + '\n'


def run_deck(folder, text):
    waves = os.path.join(folder, 'waves.txt')
    log = os.path.join(folder, 'run.log')
    if not os.path.exists(waves):
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, 'deck.sp'), 'w') as handle:
            handle.write(text)
        shutil.copy(os.path.join(HERE, 'stages.inc'), folder)
        shutil.copy(SPICEINIT, folder)

        environment = dict(os.environ, PDK='ihp-sg13g2', OMP_NUM_THREADS='1')
        with open(log, 'w') as handle:
            subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=folder, env=environment,
                           stdout=handle, stderr=subprocess.STDOUT, check=False)

    # ngspice can stop a transient early and still write the rows it has
    return os.path.exists(waves) and 'aborted' not in open(log).read()


def simulate(job):
    form, corner, frequency, widths = job
    name = '%s_%s_%gMHz_%s' % (form, corner, frequency / 1e6, widths)
    folder = os.path.join(BUILD, name)
    waves = os.path.join(folder, 'waves.txt')

    if not run_deck(folder, deck_text(FORMS[form][0], corner, frequency, widths)):
        return [dict(form=form, corner=corner, freq_mhz=frequency / 1e6, widths=widths,
                     group='failed', level0='', hold0='', idle='', droop1='', works=0)]

    vdd = CORNERS[corner][1]
    data = measure.load(waves)
    stages = FORMS[form][1]
    per_stage = {stage: measure.stage_figures(data, stage, vdd, frequency)
                 for stage in range(1, stages + 1)}

    # worst stage of each group
    groups = {'first': [1], 'inner': [2, 3, 4], 'out': [5]}
    if stages == 6:
        groups['feedback'] = [6]

    rows = []
    for group, members in groups.items():
        row = dict(form=form, corner=corner, freq_mhz=frequency / 1e6, widths=widths, group=group)
        for key in ('level0', 'hold0', 'idle', 'droop1'):
            row[key] = round(max(per_stage[stage][key] for stage in members), 4)
        row['works'] = min(per_stage[stage]['works'] for stage in members)
        rows.append(row)
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--forms', nargs='+', default=list(FORMS))
    parser.add_argument('--corners', nargs='+', default=list(CORNERS))
    parser.add_argument('--freqs', nargs='+', type=float,
                        default=[frequency / 1e6 for frequency in FREQUENCIES])
    parser.add_argument('--widths', nargs='+', default=list(WIDTHS))
    parser.add_argument('--jobs', type=int, default=3)
    parser.add_argument('--out', default=os.path.join(HERE, 'build', 'sweep.csv'))
    arguments = parser.parse_args()

    jobs = [(form, corner, mhz * 1e6, widths)
            for form in arguments.forms for corner in arguments.corners
            for mhz in arguments.freqs for widths in arguments.widths]

    with Pool(arguments.jobs) as pool:
        results = pool.map(simulate, jobs, chunksize=1)

    rows = [row for batch in results for row in batch]

    # append to the CSV
    new = not os.path.exists(arguments.out)
    with open(arguments.out, 'a', newline='') as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        if new:
            writer.writeheader()
        writer.writerows(rows)

    for row in rows:
        print('%-8s %-5s %5g  %-9s %-8s  %6s  %6s  %6s  %6s  %s' % tuple(row[field] for field in FIELDS))


if __name__ == '__main__':
    main()
