"""Joins the parallel fingers of an extracted netlist into one device each, for simulation speed.

A joined device takes the name of the schematic device that has its nets, model and length, where
exactly one does, so that probes and noise sources keep their schematic names."""
import re
import sys
from collections import OrderedDict

MOS_MODELS = ('sg13_lv_nmos', 'sg13_lv_pmos', 'sg13_hv_nmos', 'sg13_hv_pmos')
NUMBER = re.compile(r'^([-+0-9.eE]+)([a-zA-Z]*)$')
SCALE = {'': 1.0, 'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6}


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError('unreadable value %r' % text)
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.split('\n'):
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    params = OrderedDict()
    for item in fields[6:]:
        if '=' not in item:
            raise ValueError('unreadable device line: %s' % line)
        key, text = item.split('=', 1)
        params[key.lower()] = text
    for key in ('w', 'l'):
        if key not in params:
            raise ValueError('device without %s: %s' % (key, line))
    if int(float(params.get('ng', '1'))) != 1 or 'm' in params:
        raise ValueError('device already has fingers or copies: %s' % line)
    name, drain, gate, source, bulk, model = fields[:6]
    return dict(name=name, drain=drain, gate=gate, source=source, bulk=bulk, model=model, params=params)


def schematic_names(text):
    """Schematic device names by model, gate, bulk, diffusion nets and length; None where two share them."""
    names = {}
    for line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0][:1] not in 'Xx' or len(fields) < 6 or fields[5] not in MOS_MODELS:
            continue
        params = dict(item.lower().split('=', 1) for item in fields[6:] if '=' in item)
        key = (fields[5], fields[2], fields[4], frozenset((fields[1], fields[3])), value(params['l']))
        names[key] = None if key in names else fields[0]
    return names


def merge(text, schematic=''):
    """The netlist with each group of fingers that share gate, bulk, both diffusion nets, model, w and l joined."""
    names = schematic_names(schematic)
    out, groups, order = [], OrderedDict(), []
    for line in logical_lines(text):
        device = parse_mos(line) if line[:1] in 'Xx' else None
        if device is None:
            out.append(line)
            continue
        params = device['params']
        key = (device['model'], device['gate'], device['bulk'], frozenset((device['drain'], device['source'])),
               value(params['w']), value(params['l']))
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(device)

    groups_of = {}
    for key in groups:
        groups_of[key[:4] + key[5:]] = groups_of.get(key[:4] + key[5:], 0) + 1

    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        drain, source = first['drain'], first['source']
        totals = {'ad': 0.0, 'as': 0.0, 'pd': 0.0, 'ps': 0.0}
        for finger in fingers:
            params = finger['params']
            same = finger['drain'] == drain
            totals['ad'] += value(params.get('ad' if same else 'as', '0'))
            totals['as'] += value(params.get('as' if same else 'ad', '0'))
            totals['pd'] += value(params.get('pd' if same else 'ps', '0'))
            totals['ps'] += value(params.get('ps' if same else 'pd', '0'))
        params = OrderedDict(first['params'])
        for key, total in totals.items():
            if key in params:
                params[key] = '%.6g' % total
        params['w'] = '%.6gu' % (value(first['params']['w']) * len(fingers) * 1e6)
        params['ng'] = str(len(fingers))
        text_params = ' '.join('%s=%s' % pair for pair in params.items())
        short = item[:4] + item[5:]
        name = (names.get(short) if groups_of[short] == 1 else None) or first['name']
        lines.append('%s %s %s %s %s %s %s' % (name, drain, first['gate'], source, first['bulk'],
                                                first['model'], text_params))
    return '\n'.join(lines)


def main(argv):
    if len(argv) != 4:
        sys.exit('usage: merge_fingers.py EXTRACTED.spice SCHEMATIC.spice OUT.spice')
    text, schematic = open(argv[1]).read(), open(argv[2]).read()
    for path, netlist in ((argv[1], text), (argv[2], schematic)):
        if '.subckt' not in netlist.lower():
            sys.exit('%s holds no subcircuit' % path)
    merged = merge(text, schematic)
    header = '* Generated by scripts/merge_fingers.py from %s: parallel fingers joined\n' % argv[1]
    open(argv[3], 'w').write(header + merged)


if __name__ == '__main__':
    main(sys.argv)
