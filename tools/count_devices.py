#!/usr/bin/env python3
"""Transistor count of a subcircuit"""

import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        lines = []
        for line in Path(path).read_text().splitlines():
            if line.startswith('+') and lines:
                lines[-1] += ' ' + line[1:]
            else:
                lines.append(line)
        name = None
        for line in lines:
            words = line.split('$')[0].split()
            if not words:
                continue
            head = words[0].lower()
            if head == '.subckt':
                name = words[1]
                subcircuits[name] = []
            elif head == '.ends':
                name = None
            elif name and head[0] == 'x':
                nodes = []
                for word in words[1:]:
                    if '=' in word:
                        break
                    nodes.append(word)
                subcircuits[name].append(nodes[-1])
    return subcircuits


def count(name, subcircuits, seen=()):
    if name in seen:
        raise ValueError('%s instantiates itself' % name)
    if name not in subcircuits:
        raise ValueError('no subcircuit %s' % name)
    total = Counter()
    for model in subcircuits[name]:
        if re.match(r'sky130_fd_pr__(special_)?[np]fet', model):
            total['transistors'] += 1
        else:
            total += count(model, subcircuits, seen + (name,))
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('subcircuit', nargs='+')
    parser.add_argument('--netlist', action='append', required=True)
    args = parser.parse_args()
    kit = Path(os.environ.get('PDK_ROOT', '/opt/pdk'), 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice')
    subcircuits = read_subcircuits([kit] + args.netlist)
    for name in args.subcircuit:
        print('%s: %d transistors' % (name, count(name, subcircuits)['transistors']))


if __name__ == '__main__':
    try:
        main()
    except ValueError as error:
        print('count failed: %s' % error, file=sys.stderr)
        sys.exit(1)
