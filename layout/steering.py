import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

draw.begin('steering')
from draw import *  # noqa: E402,F401,F403

# klayout -rd out=... overrides this
OUT = globals().get('out', 'build/layout/steering.gds')

# FLOORPLAN (um), the sump side on the left of x = 0 and the sumn side on the right
X_LEFT, X_RIGHT = -19.3, 15.4      # digital rails
RAILS = dict(vddd_low=0.0, vss_low=8.6, vddd_high=17.2, vss_high=25.8)
BAND_Y = 28.4                      # bottom of the switch diffusions
GATE_Y = BAND_Y - 0.45             # gate bars
DEEP_Y = BAND_Y - 1.15             # contacts of the second single-finger gate
VDD_LINE = 26.85
LEVELS = dict(sump=29.6, sumn=29.6, vcm=30.3, i1p=31.0, i1n=31.0, i2p=31.0, i2n=31.0)
TOP_EDGE = 32.4
BOTTOM_EDGE = -0.7

# Offsets of a logic row from its vss rail, towards its vddd rail
N_EDGE, P_EDGE = 3.4, 4.8          # the NMOS and PMOS edges that face the gap
L1, L2, L3 = 3.7, 4.1, 4.5         # levels in the gap, L1 beside the NMOS
RAIL_GAP = 8.6


# LOGIC ROWS

class Row:
    """NMOS on the vss side of a middle gap, PMOS on the vddd side; side -1 turns the row upside down."""

    def __init__(self, vss, side):
        self.vss, self.side = vss, side
        self.vddd = vss + side * RAIL_GAP

    def at(self, offset):
        return self.vss + self.side * offset

    def nmos(self, x, width, length, fingers=1):
        y = self.at(N_EDGE) - width if self.side > 0 else self.at(N_EDGE)
        return Mos('nmos', x, y, width, length, fingers)

    def pmos(self, x, width, length, fingers=1):
        y = self.at(P_EDGE) if self.side > 0 else self.at(P_EDGE) - width
        return Mos('pmos', x, y, width, length, fingers)

    def gap(self, x, length):
        box('GatPoly', x, self.at(N_EDGE), x + length, self.at(P_EDGE))


def link(x, y1, y2):
    box('Metal1', x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


def jog(x1, x2, y):
    box('Metal1', min(x1, x2) - 0.08, y - 0.08, max(x1, x2) + 0.08, y + 0.08)


def contact(x, y):
    """Poly contact with enough Metal1 round it for M1.d."""
    box('GatPoly', x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    via(x, y, 'GatPoly', 'Metal1')
    box('Metal1', x - 0.23, y - 0.1, x + 0.23, y + 0.1)


def pin(x, y):
    via(x, y, 'Metal1', 'Metal2')
    return x, y


def input_pad(row, x, gate_left, gate_right):
    """Poly from a gate out to a contact at x on level L2."""
    y = row.at(L2)
    box('GatPoly', min(x - 0.15, gate_left), y - 0.15, max(x + 0.15, gate_right), y + 0.15)
    contact(x, y)
    return pin(x, y)


def inverter(row, x, p=(1.0, 0.13), n=(0.5, 0.13)):
    nmos, pmos = row.nmos(x, *n), row.pmos(x, *p)
    strap(nmos, [0], row.vss)
    strap(pmos, [0], row.vddd)
    length = min(p[1], n[1])
    row.gap(x + 0.34, length)
    a = input_pad(row, nmos.col(0), x + 0.34, x + 0.34 + length)
    xn, xp = nmos.col(1), pmos.col(1)
    if abs(xn - xp) < 1e-6:
        link(xn, row.at(N_EDGE), row.at(P_EDGE))
    else:
        link(xn, row.at(N_EDGE), row.at(L3))
        jog(xn, xp, row.at(L3))
        link(xp, row.at(L3), row.at(P_EDGE))
    return dict(a=a, y=pin(xn, row.at(L1)))


def two_input(row, x, p, n, series):
    """NAND (series 'n') or NOR (series 'p'): a drives the stacked device on the rail, b the one
    on the output."""
    nmos, pmos = row.nmos(x, n, 0.13, 2), row.pmos(x, p, 0.13, 2)
    stacked, parallel = (nmos, pmos) if series == 'n' else (pmos, nmos)
    strap(nmos, [0] if series == 'n' else [0, 2], row.vss)
    strap(pmos, [0, 2] if series == 'n' else [0], row.vddd)
    for k in range(2):
        row.gap(nmos.gate(k) - 0.065, 0.13)
    a = input_pad(row, nmos.col(0), nmos.gate(0) - 0.065, nmos.gate(0) + 0.065)
    b = input_pad(row, nmos.col(2), nmos.gate(1) - 0.065, nmos.gate(1) + 0.065)
    near, far = (row.at(P_EDGE), row.at(N_EDGE)) if series == 'n' else (row.at(N_EDGE), row.at(P_EDGE))
    level, out = (row.at(L1), row.at(L3)) if series == 'n' else (row.at(L3), row.at(L1))
    link(parallel.col(1), near, level)
    jog(parallel.col(1), stacked.col(2), level)
    link(stacked.col(2), level, far)
    return dict(a=a, b=b, y=pin(parallel.col(1), out))


def nand(row, x, p, n):
    return two_input(row, x, p, n, 'n')


def nor(row, x, p, n):
    return two_input(row, x, p, n, 'p')


def transmission(row, x, p, n):
    """Transmission gate; each device takes its gate on its far side, away from the gap."""
    nmos, pmos = row.nmos(x, n, 0.13), row.pmos(x, p, 0.13)
    for k in range(2):
        link(nmos.col(k), row.at(N_EDGE), row.at(P_EDGE))
    pins = dict(a=pin(nmos.col(0), row.at(L1)), b=pin(nmos.col(1), row.at(L3)))
    g = nmos.gate(0)
    for name, far, end in (('gp', row.at(P_EDGE + p), row.at(P_EDGE + p + 0.45)),
                           ('gn', row.at(N_EDGE - n), row.at(N_EDGE - n - 0.45))):
        box('GatPoly', g - 0.065, min(far, end), g + 0.065, max(far, end))
        contact(g, end)
        pins[name] = pin(g, end)
    return pins


NETS = {}


def connect(group, net, point):
    NETS.setdefault((group, net), []).append(point)


def riser(x, y_pin, y_track, width=0.29):
    """Metal2 from a pin up or down to its track. A short one grows past the pin for M2.d."""
    low, high = min(y_pin, y_track), max(y_pin, y_track)
    if high - low < 0.55:
        if y_track > y_pin:
            low = y_track - 0.55
        else:
            high = y_track + 0.55
    vwire('Metal2', x, low, high, width)


# RAILS AND WELLS
for name, y in RAILS.items():
    tap('ntap1' if name.startswith('vddd') else 'ptap1', X_LEFT, X_RIGHT, y)
row1 = Row(RAILS['vss_low'], -1)
row2 = Row(RAILS['vss_low'], 1)
row3 = Row(RAILS['vss_high'], -1)
box('NWell', X_LEFT - 0.3, BOTTOM_EDGE - 0.05, X_RIGHT + 0.3, row1.at(P_EDGE) + 0.31)
box('NWell', X_LEFT - 0.3, row2.at(P_EDGE) - 0.31, X_RIGHT + 0.3, row3.at(P_EDGE) + 0.31)
# One pSD over each PMOS strip, since the columns' own pSD leaves gaps under the minimum space (pSD.b).
for row in (row1, row2, row3):
    box('pSD', X_LEFT + 0.5, row.at(P_EDGE - 0.3), X_RIGHT - 0.5, row.at(P_EDGE + 2.3))

# the rails meet on Metal2 at the ends
for x, low, high in ((X_LEFT + 0.5, RAILS['vss_low'], RAILS['vss_high']),
                     (X_RIGHT - 0.4, RAILS['vddd_low'], RAILS['vddd_high'])):
    vwire('Metal2', x, low - 0.4, high + 0.4, 0.4)
    for y in (low - 0.3, low + 0.3, high - 0.3, high + 0.3):
        via(x, y, 'Metal1', 'Metal2')
label('vddd', 'Metal1', 0, RAILS['vddd_high'])
label('vss', 'Metal1', 0, RAILS['vss_high'])


# RECEIVERS AND PHASE GATING, BOTTOM ROW
PORTS = {}
for phase, x in (('phi1', -9.0), ('phi2', 4.6)):
    cell = nand(row1, x, 1.0, 1.0)                       # XM73-XM76 | XM79-XM82
    connect('receivers', 'latch_b', cell['a'])
    PORTS[phase] = cell['b']
    connect('receivers', phase + '_nand', cell['y'])
    buffer = inverter(row1, x + 2.0)                     # XM77/XM78 | XM83/XM84
    connect('receivers', phase + '_nand', buffer['a'])
    PORTS[phase + '_gated'] = buffer['y']

hit = inverter(row1, -5.6, p=(1.0, 0.13), n=(1.0, 0.13))        # XM1/XM2
hit_buf = inverter(row1, -4.25, p=(2.0, 0.13), n=(1.0, 0.13))   # XM3/XM4
arm = inverter(row1, -2.9)                                      # XM5/XM6
enable = nor(row1, -1.55, 2.0, 0.5)                             # XM7-XM10
run = inverter(row1, 0.45)                                      # XM11/XM12
run_buf = inverter(row1, 1.8)                                   # XM13/XM14
seen = inverter(row1, 3.15)                                     # XM35/XM36
PORTS.update(hit=hit['a'], arm=arm['a'], pd=enable['b'], run=run['a'], hit_seen=seen['y'])
for net, point in (('hit_b', hit['y']), ('hit_b', hit_buf['a']), ('hit_buf', hit_buf['y']),
                   ('arm_b', arm['y']), ('arm_b', enable['a']), ('enable', enable['y']),
                   ('run_b', run['y']), ('run_b', run_buf['a']), ('run_buf', run_buf['y']),
                   ('latch_b', seen['a'])):
    connect('receivers', net, point)

for net, (x, y) in PORTS.items():
    riser(x, y, BOTTOM_EDGE)
    label(net, 'Metal2', x, BOTTOM_EDGE + 0.2)


# HIT CAPTURE FLOP, MIDDLE ROW
capture = transmission(row2, -6.9, 0.5, 0.5)           # MA2, MA1
master = inverter(row2, -5.55, p=(0.5, 0.13), n=(0.3, 0.13))    # MA3/MA4
master_f = inverter(row2, -4.2, p=(2.0, 0.13), n=(0.5, 0.13))   # MA5/MA6
hold = transmission(row2, -2.85, 0.3, 0.3)             # MA8, MA7
transfer = transmission(row2, -1.5, 2.0, 1.0)          # MA10, MA9
clear = nand(row2, -0.15, 0.5, 1.0)                    # MA11-MA14
slave_f = inverter(row2, 1.75, p=(0.5, 0.13), n=(0.3, 0.13))    # MA15/MA16
keep = transmission(row2, 3.1, 0.5, 0.3)               # MA18, MA17
latch = inverter(row2, 4.45, p=(2.0, 0.13), n=(1.0, 0.13))      # MA19/MA20
latch_b = inverter(row2, 5.8, p=(2.0, 0.13), n=(2.0, 0.13))     # MA21/MA22
for net, point in (
        ('enable', capture['a']), ('m', capture['b']), ('m', master['a']), ('m_b', master['y']),
        ('m_b', master_f['a']), ('m_f', master_f['y']), ('m', hold['a']), ('m_f', hold['b']),
        ('m_f', transfer['a']), ('s', transfer['b']), ('enable', clear['a']), ('s', clear['b']),
        ('y', clear['y']), ('y', slave_f['a']), ('s_f', slave_f['y']), ('s_f', keep['a']),
        ('s', keep['b']), ('y', latch['a']), ('latch', latch['y']), ('latch', latch_b['a']),
        ('latch_b', latch_b['y'])):
    connect('flop', net, point)
# the clock lines of the four gates run above and below the row
for cell, p_clock, n_clock in ((capture, 'hit_buf', 'hit_b'), (hold, 'hit_b', 'hit_buf'),
                               (transfer, 'hit_b', 'hit_buf'), (keep, 'hit_buf', 'hit_b')):
    connect('flop_p', p_clock, cell['gp'])
    connect('flop_n', n_clock, cell['gn'])


# CHARGE AND RUNDOWN LOGIC, SWITCH DRIVERS, TOP ROW
charge = nor(row3, -8.7, 2.0, 0.5)                     # XM37-XM40
charge_b = inverter(row3, -6.9)                        # XM45/XM46
rundown = nor(row3, 5.5, 2.0, 0.5)                     # XM41-XM44
rundown_b = inverter(row3, 7.5)                        # XM47/XM48
for net, point in (('latch_b', charge['a']), ('run_buf', charge['b']), ('charge', charge['y']),
                   ('charge', charge_b['a']), ('charge_b', charge_b['y']),
                   ('latch_b', rundown['a']), ('run_b', rundown['b']), ('rundown', rundown['y']),
                   ('rundown', rundown_b['a']), ('rundown_b', rundown_b['y'])):
    connect('drivers', net, point)

# Each driver sits under the gate line it drives, and its output climbs straight to it on Metal2.
FOR_N = ((2.0, 0.13), (0.3, 0.5))      # PMOS and NMOS of a driver of an NMOS switch
FOR_P = ((0.3, 0.5), (1.0, 0.13))
DRIVERS = [  # output x, sizes, input, gate contact y
    (-15.0, FOR_P, 'charge_b', GATE_Y),      # XM55/XM56 p1_dump
    (-10.0, FOR_P, 'charge', GATE_Y),        # XM53/XM54 p1_sum
    (-4.5, FOR_N, 'rundown', GATE_Y),        # XM59/XM60 n2_dump
    (-2.3, FOR_N, 'rundown_b', DEEP_Y),      # XM57/XM58 n2_sum
    (2.3, FOR_N, 'charge_b', GATE_Y),        # XM49/XM50 n1_sum
    (4.5, FOR_N, 'charge', GATE_Y),          # XM51/XM52 n1_dump
    (11.3, FOR_P, 'rundown', DEEP_Y),        # XM61/XM62 p2_sum
    (13.9, FOR_P, 'rundown_b', GATE_Y),      # XM63/XM64 p2_dump
]
for x_out, (p, n), net, y_gate in DRIVERS:
    driver = inverter(row3, x_out - 0.15 - (n[1] + 0.38), p=p, n=n)
    connect('drivers', net, driver['a'])
    riser(x_out, driver['y'][1], y_gate)
    via(x_out, y_gate, 'Metal1', 'Metal2')


# TRACKS
# Metal3 across a row, one a net; Metal4 carries a net from row to row.
TRACKS = {
    'receivers': dict(phi1_nand=5.3, arm_b=5.3, run_b=5.3, phi2_nand=5.3, latch_b=5.8, enable=6.3,
                      hit_b=6.8, run_buf=6.8, hit_buf=7.3),
    'flop_n': dict(hit_buf=9.6, hit_b=10.2),
    'flop': dict(m_b=11.2, latch=11.2, enable=11.7, latch_b=11.7, m_f=12.2, s_f=12.2, m=13.7, s=13.7,
                 y=14.4),
    'flop_p': dict(hit_buf=15.0, hit_b=16.4),
    'drivers': dict(rundown_b=19.1, rundown=19.6, charge_b=20.1, charge=20.6, latch_b=22.8,
                    run_buf=23.3, run_b=23.8),
}
DROPS = dict(enable=-6.2, hit_buf=-2.3, hit_b=-1.6, run_b=1.5, run_buf=3.0, latch_b=7.0)

for (group, net), points in NETS.items():
    y_track = TRACKS[group][net]
    xs = [x for x, _ in points] + ([DROPS[net]] if net in DROPS else [])
    hwire('Metal3', min(xs) - 0.145, max(xs) + 0.145, y_track, 0.24)
    for x, y in points:
        riser(x, y, y_track)
        via(x, y_track, 'Metal2', 'Metal3')
    if net in DROPS:
        via(DROPS[net], y_track, 'Metal3', 'Metal4')

for net, x in DROPS.items():
    ys = [tracks[net] for tracks in TRACKS.values() if net in tracks]
    vwire('Metal4', x, min(ys) - 0.1, max(ys) + 0.1)


# STEERING SWITCHES
# Fingers of 0.5 um throughout. Counted from the outer end, PMOS column k on the left faces
# column k - 7 on the right and NMOS column k on the left faces column k + 3 on the right, so
# sump and sumn get the same drains and straps.
left_p = Mos('pmos', -17.82, BAND_Y, 0.5, 0.25, 16)                 # XM66 | XM65
right_p = Mos('pmos', 7.44, BAND_Y, 0.5, 0.25, 9, mirror=True)      # XM70, XM69 | XM85
left_n = Mos('nmos', -4.05, BAND_Y, 0.5, 0.25, 5)                   # XM72, XM71 | XM86
right_n = Mos('nmos', 0.6, BAND_Y, 0.5, 0.25, 8, mirror=True)       # XM68 | XM67
COLUMNS = [
    (left_p, 'i1p', range(0, 17, 2)), (left_p, 'vcm', [1, 3, 5, 7]), (left_p, 'sump', [9, 11, 13, 15]),
    (right_p, 'vcm', [0, 3, 5, 7, 9]), (right_p, 'i2p', [1]), (right_p, 'sumn', [2, 4, 6, 8]),
    (left_n, 'vcm', [0, 3, 5]), (left_n, 'i2n', [1]), (left_n, 'sump', [2, 4]),
    (right_n, 'i1n', [0, 2, 4, 6, 8]), (right_n, 'vcm', [1, 3]), (right_n, 'sumn', [5, 7]),
]
spans = {}
for mos, net, columns in COLUMNS:
    strap(mos, columns, LEVELS[net])
    xs = [mos.col(k) for k in columns]
    spans.setdefault(net, []).extend(xs)
    if len(columns) == 1:
        via(xs[0], LEVELS[net], 'Metal1', 'Metal3')
    else:
        drop(mos, columns, LEVELS[net])
for net in ('sump', 'sumn', 'vcm', 'i1p', 'i1n'):
    hwire('Metal2', min(spans[net]) - 0.15, max(spans[net]) + 0.15, LEVELS[net])

OUTLETS = dict(i1p=left_p.col(4), sump=-6.7, i2n=left_n.col(1), vcm=0.0,
               i1n=right_n.col(4), sumn=6.7, i2p=right_p.col(1))
for net, x in OUTLETS.items():
    if net not in ('i2n', 'i2p'):
        via(x, LEVELS[net], 'Metal2', 'Metal3')
    vwire('Metal3', x, LEVELS[net], TOP_EDGE)
    label(net, 'Metal3', x, TOP_EDGE - 0.2)


# SWITCH GATES
gate_bar(left_p, range(0, 8), 'bottom')       # p1_dump
gate_bar(left_p, range(8, 16), 'bottom')      # p1_sum
gate_bar(right_n, range(0, 4), 'bottom')      # n1_dump
gate_bar(right_n, range(4, 8), 'bottom')      # n1_sum
gate_bar(right_p, range(2, 9), 'bottom')      # vddd, XM85 held off
vss_bar = gate_bar(left_n, range(2, 5), 'bottom')    # vss, XM86 held off
link(-1.2, RAILS['vss_high'], vss_bar)

# The two single-finger gates of each pair take their contacts at different depths and jog
# apart to their drivers.
for mos, x_out in ((left_n, -4.5), (right_p, 13.9)):
    gate_bar(mos, [0], 'bottom')
    jog(mos.gate(0), x_out, GATE_Y)
for mos, x_out in ((left_n, -2.3), (right_p, 11.3)):
    x = mos.gate(1)
    box('GatPoly', x - 0.125, DEEP_Y - 0.15, x + 0.125, BAND_Y)
    contact(x, DEEP_Y)
    box('Metal1', min(x, x_out) - 0.13, DEEP_Y - 0.13, max(x, x_out) + 0.13, DEEP_Y + 0.13)

# XM85's gate reaches the vddd rail on Metal2 through a free column of the top row
X_HOLD = 9.1
via(X_HOLD, GATE_Y, 'Metal1', 'Metal2')
vwire('Metal2', X_HOLD, RAILS['vddd_high'], GATE_Y, 0.24)
via(X_HOLD, RAILS['vddd_high'], 'Metal1', 'Metal2')


# SWITCH WELLS, vdd
for x1, x2 in ((-20.0, -19.0), (14.6, 15.6)):
    tap('ntap1', x1, x2, BAND_Y + 0.25)
    x = (x1 + x2) / 2
    via(x, BAND_Y + 0.25, 'Metal1', 'Metal3')
    vwire('Metal3', x, VDD_LINE, BAND_Y + 0.25)
box('NWell', -20.3, BAND_Y - 0.5, -7.13, BAND_Y + 1.0)
box('NWell', 7.13, BAND_Y - 0.5, 15.9, BAND_Y + 1.0)
hwire('Metal3', -19.5, 15.1, VDD_LINE)
label('vdd', 'Metal3', 0, VDD_LINE)

write(OUT)
