# ------------------------------------------------------------------------
# tables.py  reStructuredText tables from the sweep results
# ------------------------------------------------------------------------

import argparse
import csv
import os

HERE        = os.path.dirname(os.path.abspath(__file__))
FREQUENCIES = ['10', '25', '50', '100', '200']
CORNERS     = ['typ', 'hot', 'cold']


def cell(row, key):
    if row is None:
        return 'n/r'
    if row['group'] == 'failed':
        return 'abort'
    mark = '' if row['works'] == '1' else '*'
    return '%.2f%s' % (float(row[key]), mark)


def table(rows, form, group, widths, key):
    lookup = {(row['widths'], row['corner'], '%g' % float(row['freq_mhz'])): row
              for row in rows if row['form'] == form and row['group'] in (group, 'failed')}
    header = ['Widths', 'Corner'] + ['%s MHz' % mhz for mhz in FREQUENCIES]
    body = []
    for name in widths:
        for corner in CORNERS:
            body.append([name, corner] + [cell(lookup.get((name, corner, mhz)), key)
                                          for mhz in FREQUENCIES])

    return render(header, body)


def render(header, body):
    sizes = [max(len(line[i]) for line in [header] + body) for i in range(len(header))]
    rule = '  '.join('=' * size for size in sizes)
    lines = [rule, '  '.join(title.ljust(size) for title, size in zip(header, sizes)), rule]
    lines += ['  '.join(text.ljust(size) for text, size in zip(line, sizes)).rstrip()
              for line in body]
    lines.append(rule)
    return '\n'.join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('form')
    parser.add_argument('group')
    parser.add_argument('widths', nargs='+')
    parser.add_argument('--key', default='level0')
    parser.add_argument('--csv', default=os.path.join(HERE, 'build', 'sweep.csv'))
    arguments = parser.parse_args()

    rows = list(csv.DictReader(open(arguments.csv)))
    print(table(rows, arguments.form, arguments.group, arguments.widths, arguments.key))


if __name__ == '__main__':
    main()
