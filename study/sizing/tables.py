# ---------------------------------------------------------------------------
# tables.py : reStructuredText tables from the sweep results
# ---------------------------------------------------------------------------

import argparse
import csv
import os

HERE = os.path.dirname(os.path.abspath(__file__))
FREQS = ['10', '25', '50', '100', '200']
CORNERS = ['typ', 'hot', 'cold']


def cell(row, key):
    if row is None:
        return 'n/r'
    if row['group'] == 'failed':
        return 'abort'
    mark = '' if row['works'] == '1' else '*'
    return '%.2f%s' % (float(row[key]), mark)


def table(rows, form, group, widths, key):
    lookup = {(r['widths'], r['corner'], '%g' % float(r['freq_mhz'])): r
              for r in rows if r['form'] == form and r['group'] in (group, 'failed')}
    header = ['Widths', 'Corner'] + ['%s MHz' % f for f in FREQS]
    body = []
    for w in widths:
        for corner in CORNERS:
            body.append([w, corner] + [cell(lookup.get((w, corner, f)), key) for f in FREQS])

    return render(header, body)


def render(header, body):
    sizes = [max(len(line[i]) for line in [header] + body) for i in range(len(header))]
    rule = '  '.join('=' * s for s in sizes)
    out = [rule, '  '.join(h.ljust(s) for h, s in zip(header, sizes)), rule]
    out += ['  '.join(c.ljust(s) for c, s in zip(line, sizes)).rstrip() for line in body]
    out.append(rule)
    return '\n'.join(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('form')
    parser.add_argument('group')
    parser.add_argument('widths', nargs='+')
    parser.add_argument('--key', default='level0')
    parser.add_argument('--csv', default=os.path.join(HERE, 'build', 'sweep.csv'))
    args = parser.parse_args()

    rows = list(csv.DictReader(open(args.csv)))
    print(table(rows, args.form, args.group, args.widths, args.key))


if __name__ == '__main__':
    main()
