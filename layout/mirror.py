import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

draw.begin('mirror')
from draw import *  # noqa: E402,F401,F403

# klayout -rd out=... overrides this
OUT = globals().get('out', 'build/layout/mirror.gds')

# FLOORPLAN (um)
N_X, N_Y = 6.0, 33.5       # NMOS unit array, lower left dummy
P_X, P_Y = 134.0, 33.5     # PMOS unit array
COLUMNS, ROWS = 15, 7      # units and their ring of dummies
CENTRE = (7, 3)            # I2
CASCODE_COLUMNS, CASCODE_ROWS = 13, 5   # I1 and I2 cascodes
RAIL_A, RAIL_B, RAIL_C = 1.0, 8.8, 14.3      # vss
RAIL_D, RAIL_E = 19.2, 28.9                  # vdd
R1_Y, R2_Y, R2_TOP = 3.0, 5.3, 7.3           # bias rows, bottom up
R3_Y, R4_Y, R5_Y = 9.9, 12.05, 15.3
R6_Y, R7_Y = 20.3, 23.3
BIAS_LEFT, BIAS_RIGHT = 6.0, 198.0


# HELPERS

def tracks(mos, nets, heights):
    """Metal2 tracks over a row, one a net: nets names each column's net, heights each track's height over the row."""
    ys = {}
    for net, height in heights.items():
        columns = [k for k, name in enumerate(nets) if name == net]
        y = mos.y + height
        # a single column still gets 0.8 um of track (M2.d)
        reach = 0.145 if len(columns) > 1 else 0.4
        hwire('Metal2', mos.col(columns[0]) - reach, mos.col(columns[-1]) + reach, y, 0.2)
        drop(mos, columns, y)
        ys[net] = y
    return ys


def riser(x, y1, y2, bottom='Metal2', top='Metal2'):
    """Metal3 at x from a pad on one metal at y1 to a pad on another at y2."""
    vwire('Metal3', x, min(y1, y2) - 0.1, max(y1, y2) + 0.1)
    for y, name in ((y1, bottom), (y2, top)):
        if name == 'Metal2' or name == 'Metal1':
            via(x, y, name, 'Metal3')
        elif name != 'Metal3':
            via(x, y, 'Metal3', name)


def ring(kind, x1, y1, x2, y2):
    """Taps one um wide just inside the box, with their Metal1."""
    for y in (y1 + 0.5, y2 - 0.5):
        tap(kind, x1, x2, y)
    # the sides stop short of the ends, whose contacts would otherwise crowd theirs (Cnt.b)
    for x in (x1, x2 - 1.0):
        place(pcell(kind, w='1u', l=um(y2 - y1 - 2.8)), x, y1 + 1.4)
        box('Metal1', x, y1 + 1.0, x + 1.0, y2 - 1.0)


def tie_gate(mos, strip):
    """A dummy's gate strip joined to its first column."""
    box('Metal1', mos.col(0) - 0.08, mos.top - 0.1, mos.gate(0) - mos.length / 2 + 0.1, strip + 0.13)


# UNIT ARRAYS
# One finger a unit, each on its own diffusion so that I2 and the I1 units see the same
# surroundings. I2 sits at the centre, the 64 I1 units fill the rest of the 13 x 5 core, and the
# ring of dummies has its gates, sources and drains on the rail.

def unit_array(kind, x0, y0, finger, length, pitch, heights, nets, gate_x, mid_x):
    rail, mid1, mid2 = nets
    row_pitch = finger + 1.0
    rows = []
    for r in range(ROWS):
        y = y0 + r * row_pitch
        units = [Mos(kind, x0 + c * pitch, y, finger, length, 1) for c in range(COLUMNS)]
        live = [0 < c < COLUMNS - 1 and 0 < r < ROWS - 1 for c in range(COLUMNS)]
        strip = [gate_bar(mos, [0], 'top') for mos in units][0]
        track = {net: y + height for net, height in zip((rail, mid1, mid2), heights)}
        for c, mos in enumerate(units):
            if not live[c]:
                tie_gate(mos, strip)
                drop(mos, [0, 1], track[rail])
            else:
                drop(mos, [0], track[rail])
                drop(mos, [1], track[mid2] if (c, r) == CENTRE else track[mid1])
        right = x0 + COLUMNS * pitch - 0.32
        hwire('Metal2', x0 - 1.25, right + 1.25, track[rail], 0.2)
        for x in (x0 - 1.1, right + 1.1):
            via(x, track[rail], 'Metal1', 'Metal2')
        if any(live):
            first, last = units[1], units[-2]
            box('Metal1', first.gate(0) - length / 2, strip - 0.13, last.gate(0) + length / 2, strip + 0.13)
            end = first if gate_x < x0 else last
            via(end.gate(0), strip, 'Metal1', 'Metal2')
            hwire('Metal2', min(gate_x, end.gate(0)) - 0.15, max(gate_x, end.gate(0)) + 0.15, strip)
            via(gate_x, strip, 'Metal2', 'Metal3')
            hwire('Metal2', min(mid_x[0], first.col(1)) - 0.15, max(mid_x[0], last.col(1)) + 0.15, track[mid1], 0.2)
            via(mid_x[0], track[mid1], 'Metal2', 'Metal3')
            if r == CENTRE[1]:
                centre = units[CENTRE[0]]
                hwire('Metal2', min(mid_x[1], centre.col(1)) - 0.15, max(mid_x[1], centre.col(1)) + 0.15, track[mid2], 0.2)
                via(mid_x[1], track[mid2], 'Metal2', 'Metal3')
        else:
            box('Metal1', units[0].gate(0) - length / 2, strip - 0.13, units[-1].gate(0) + length / 2, strip + 0.13)
        rows.append(dict(strip=strip, track=track))
    return rows


# CASCODE ROWS
# The same map as the units: 13 cascodes a row, the I2 cascode at the centre of the middle row.

def cascode_rows(kind, x0, y0, finger, length, pitch, nets, mid_x, out_x, gate_x):
    mid1, out1, mid2, out2 = nets
    heights = (0.2, 0.625, 1.05, 1.475)
    rows = []
    for r in range(CASCODE_ROWS):
        y = y0 + r * (finger + 1.0)
        units = [Mos(kind, x0 + c * pitch, y, finger, length, 1) for c in range(CASCODE_COLUMNS)]
        track = {net: y + height for net, height in zip(nets, heights)}
        for mos in units:
            strip = gate_bar(mos, [0], 'top')
        box('Metal1', min(gate_x - 0.2, units[0].gate(0) - length / 2), strip - 0.13,
            max(gate_x + 0.2, units[-1].gate(0) + length / 2), strip + 0.13)
        via(gate_x, strip, 'Metal1', 'Metal3')
        centre = r == CASCODE_ROWS // 2
        for c, mos in enumerate(units):
            inner = centre and c == CASCODE_COLUMNS // 2
            drop(mos, [0], track[mid2] if inner else track[mid1])
            drop(mos, [1], track[out2] if inner else track[out1])
        hwire('Metal2', min(mid_x[0], units[0].col(0)) - 0.15, max(mid_x[0], units[-1].col(0)) + 0.15, track[mid1], 0.2)
        hwire('Metal2', units[0].col(1) - 0.145, units[-1].col(1) + 0.145, track[out1], 0.2)
        via(mid_x[0], track[mid1], 'Metal2', 'Metal3')
        via(out_x[0], track[out1], 'Metal2', 'Metal3')
        if centre:
            inner = units[CASCODE_COLUMNS // 2]
            hwire('Metal2', min(mid_x[1], inner.col(0)) - 0.15, max(mid_x[1], inner.col(0)) + 0.15, track[mid2], 0.2)
            via(mid_x[1], track[mid2], 'Metal2', 'Metal3')
            via(out_x[1], track[out2], 'Metal2', 'Metal3')
            hwire('Metal2', out_x[1] - 0.4, out_x[1] + 0.4, track[out2], 0.2)
        rows.append(dict(strip=strip, track=track))
    return rows


# NMOS OUTPUTS XM25 XM27, CASCODES XM26 XM28
N_PITCH = 8.0
N_RIGHT = N_X + COLUMNS * N_PITCH - 0.32
NC_X = N_X + 8.0
NC_Y = N_Y + ROWS * 2.25 + 2.0
N_GATE_X = N_X - 2.4
N_MID_X = (NC_X + 26.2, NC_X + 26.8)
N_OUT_X = (NC_X + 5 * 2.0 + 1.53, NC_X + 6 * 2.0 + 1.53)
N_CASC_X = NC_X - 0.8

ring('ptap1', N_X - 1.6, N_Y - 1.8, N_RIGHT + 1.6, NC_Y - 0.3)
n_units = unit_array('nmos', N_X, N_Y, 1.25, 7.0, N_PITCH, (0.2, 0.625, 1.05),
                     ('vss', 'i1n_mid', 'i2n_mid'), N_GATE_X, N_MID_X)
n_cascodes = cascode_rows('nmos', NC_X, NC_Y + 0.5, 2.0, 1.0, 2.0, ('i1n_mid', 'i1n', 'i2n_mid', 'i2n'),
                          N_MID_X, N_OUT_X, N_CASC_X)
live = n_units[1:-1]
vwire('Metal3', N_GATE_X, live[0]['strip'] - 0.2, live[-1]['strip'] + 0.2)
vwire('Metal3', N_MID_X[0], live[0]['track']['i1n_mid'] - 0.1, n_cascodes[-1]['track']['i1n_mid'] + 0.1)
vwire('Metal3', N_MID_X[1], n_units[3]['track']['i2n_mid'] - 0.1, n_cascodes[2]['track']['i2n_mid'] + 0.1)


# PMOS OUTPUTS XM29 XM31, CASCODES XM30 XM32
P_PITCH = 4.0
P_RIGHT = P_X + COLUMNS * P_PITCH - 0.32
PC_X = P_X + 35.5
PC_Y = P_Y + ROWS * 2.5 + 2.0
P_GATE_X = P_RIGHT + 2.4
P_MID_X = (PC_X - 0.6, PC_X - 1.2)
P_OUT_X = (PC_X + 5 * 1.5 + 1.03, PC_X + 6 * 1.5 + 1.03)
P_CASC_X = PC_X + CASCODE_COLUMNS * 1.5 + 0.5

ring('ntap1', P_X - 1.6, P_Y - 1.8, P_RIGHT + 1.6, PC_Y - 0.3)
p_units = unit_array('pmos', P_X, P_Y, 1.5, 3.0, P_PITCH, (0.25, 0.75, 1.25),
                     ('vdd', 'i1p_mid', 'i2p_mid'), P_GATE_X, P_MID_X)
p_cascodes = cascode_rows('pmos', PC_X, PC_Y + 0.5, 2.0, 0.5, 1.5, ('i1p_mid', 'i1p', 'i2p_mid', 'i2p'),
                          P_MID_X, P_OUT_X, P_CASC_X)
live = p_units[1:-1]
vwire('Metal3', P_GATE_X, live[0]['strip'] - 0.2, live[-1]['strip'] + 0.2)
vwire('Metal3', P_MID_X[0], live[0]['track']['i1p_mid'] - 0.1, p_cascodes[-1]['track']['i1p_mid'] + 0.1)
vwire('Metal3', P_MID_X[1], p_units[3]['track']['i2p_mid'] - 0.1, p_cascodes[2]['track']['i2p_mid'] + 0.1)
TOP_EDGE = PC_Y + 0.5 + CASCODE_ROWS * 3.0 + 2.0
box('NWell', P_X - 2.5, RAIL_E, P_RIGHT + 2.5, TOP_EDGE - 0.5)


# BIAS ROWS

for y in (RAIL_A, RAIL_B, RAIL_C):
    tap('ptap1', BIAS_LEFT, BIAS_RIGHT, y)
for y in (RAIL_D, RAIL_E):
    tap('ntap1', BIAS_LEFT, BIAS_RIGHT, y)
box('NWell', BIAS_LEFT - 0.5, RAIL_D - 1.0, BIAS_RIGHT + 0.5, RAIL_E + 1.0)


def row(kind, x, y, finger, length, nets, heights, rail=None, gate='top', mirror=False):
    """A device as one PCell row: nets names each column's net, and those on the rail are strapped to it."""
    mos = Mos(kind, x, y, finger, length, len(nets) - 1, mirror)
    if rail:
        strap(mos, [k for k, net in enumerate(nets) if net == rail[0]], rail[1])
    ys = tracks(mos, nets, heights)
    strip = gate_bar(mos, range(mos.fingers), gate) if gate else None
    return mos, ys, strip


def diode(x, track, strip):
    """Drain track to gate strip, on Metal2 at x."""
    via(x, strip, 'Metal1', 'Metal2')
    vwire('Metal2', x, min(track, strip) - 0.1, max(track, strip) + 0.1)


def alternate(fingers, inner, outer):
    """Columns of a row whose even columns are one net and odd columns another."""
    return [outer if k % 2 == 0 else inner for k in range(fingers + 1)]


# R1: XM4 XM5 XM16 interdigitated, XM39 at the end, sources on rail A
FEEDERS = ['feed_low', 'ngate', 'feed_low', 'pbias_low', 'feed_low', 'feed_low',
           'feed_low', 'feed_low', 'pbias_low', 'feed_low', 'ngate', 'feed_low']
nets = ['vss' if k % 2 == 0 else FEEDERS[k // 2] for k in range(25)] + ['timer_low']
r1, r1_tracks, ngate_strip = row('nmos', 8.0, R1_Y, 1.25, 7.0, nets,
                                 dict(feed_low=0.2, pbias_low=0.625, ngate=1.05, timer_low=1.05), ('vss', RAIL_A))
diode(r1.gate(12), r1_tracks['ngate'], ngate_strip)


# R2: XM3 XM6 XM15 on iref, XM7 XM14 XM13 XM20 on pdb, XM38
xm3, xm3_tracks, iref_strip = row('nmos', 26.0, R2_Y, 2.0, 1.0, alternate(16, 'iref', 'ngate'), dict(ngate=0.2, iref=1.475))
diode(xm3.gate(7), xm3_tracks['iref'], iref_strip)
xm6, xm6_tracks, _ = row('nmos', 52.0, R2_Y, 2.0, 1.0, alternate(16, 'feed_high', 'feed_low'), dict(feed_low=0.2, feed_high=1.05))
xm15, xm15_tracks, _ = row('nmos', 76.0, R2_Y, 2.0, 1.0, alternate(4, 'pbias_high', 'pbias_low'), dict(pbias_low=0.2, pbias_high=1.475))
box('Metal1', xm3.gate(0) - 0.5, iref_strip - 0.13, xm15.gate(3) + 0.5, iref_strip + 0.13)
label('iref', 'Metal1', xm3.gate(4), iref_strip)
riser(31.0, r1_tracks['ngate'], xm3_tracks['ngate'])
riser(53.0, r1_tracks['feed_low'], xm6_tracks['feed_low'])
riser(77.0, r1_tracks['pbias_low'], xm15_tracks['pbias_low'])

xm7, xm7_tracks, pdb_strip = row('nmos', 83.0, R2_Y, 2.0, 1.0, ['feed_high', 'pgate'], dict(feed_high=1.05, pgate=0.2))
hwire('Metal2', xm6.col(15), xm7.col(0), xm6_tracks['feed_high'], 0.2)
xm14, xm14_tracks, _ = row('nmos', 86.0, R2_TOP - 1.0, 1.0, 0.5, ['pbias_high', 'pcasc'], dict(pbias_high=0.475, pcasc=0.05))
hwire('Metal2', xm15.col(3), xm14.col(0), xm15_tracks['pbias_high'], 0.2)
xm13, xm13_tracks, _ = row('nmos', 88.0, R2_TOP - 1.0, 1.0, 0.5, ['pcasc', 'pbias_top'], dict(pcasc=0.05, pbias_top=0.475))
hwire('Metal2', xm14.col(1), xm13.col(0), xm14_tracks['pcasc'], 0.2)
xm20, xm20_tracks, _ = row('nmos', 90.0, R2_Y, 2.0, 0.5, ['ncasc', 'nline_high', 'ncasc'], dict(ncasc=0.2, nline_high=1.05))
box('Metal1', xm7.gate(0) - 0.5, pdb_strip - 0.13, xm20.gate(1) + 0.25, pdb_strip + 0.13)

xm38 = Mos('nmos', 190.0, R2_TOP - 0.5, 0.5, 0.5, 1)
timer_strip = gate_bar(xm38, [0], 'top')
strap(xm38, [0], R2_Y + 0.625)
hwire('Metal2', xm38.col(0) - 0.15, r1.col(25) + 0.15, r1_tracks['timer_low'], 0.2)
riser(xm38.col(0), r1_tracks['timer_low'], R2_Y + 0.625, top='Metal1')


# R3 AND R4: XM22 IN TWO ROWS SHARING ONE GATE STRIP, THE PD CLAMPS AND THE WAKE INVERTERS ON RAIL B
xm22a, xm22a_tracks, ngate_out_strip = row('nmos', 8.0, R3_Y, 1.25, 7.0, alternate(16, 'ngate_out', 'vss'),
                                           dict(ngate_out=1.05), ('vss', RAIL_B))
xm22b, xm22b_tracks, _ = row('nmos', 8.0, R4_Y, 1.25, 7.0, alternate(16, 'ngate_out', 'vss'),
                             dict(ngate_out=0.2), ('vss', RAIL_C), gate='bottom')
diode(xm22a.gate(8), xm22a_tracks['ngate_out'], ngate_out_strip)
diode(xm22b.gate(8), xm22b_tracks['ngate_out'], ngate_out_strip)

CLAMP_TOP = R3_Y + 1.0
clamps = {}
x = 128.0
for name, net, finger, length in (('XM24', 'ngate_out', 1.0, 0.13), ('XM23', 'ncasc', 1.0, 0.13),
                                  ('XM17', 'pcasc', 1.0, 0.13), ('XM2', 'pdb', 0.5, 0.5),
                                  ('XM41', 'wake_timer', 0.5, 0.13)):
    mos = Mos('nmos', x, CLAMP_TOP - finger, finger, length, 1)
    strap(mos, [0], RAIL_B)
    if name != 'XM24':
        via(mos.col(1), CLAMP_TOP - 0.25, 'Metal1', 'Metal3')
    clamps[name] = mos
    pd_strip = gate_bar(mos, [0], 'top')
    x = mos.right() + 0.6
box('Metal1', clamps['XM24'].gate(0) - 0.1, pd_strip - 0.13, clamps['XM41'].gate(0) + 0.1, pd_strip + 0.13)
hwire('Metal2', xm22a.col(15), clamps['XM24'].col(1) + 0.15, xm22a_tracks['ngate_out'], 0.2)
via(clamps['XM24'].col(1), CLAMP_TOP - 0.25, 'Metal1', 'Metal2')
box('Metal2', clamps['XM24'].col(1) - 0.145, CLAMP_TOP - 0.35, clamps['XM24'].col(1) + 0.145, xm22a_tracks['ngate_out'] + 0.1)

inverters = {}
for name, x in (('XM43', 160.0), ('XM45', 170.0)):
    mos = Mos('nmos', x, CLAMP_TOP - 0.5, 0.5, 8.0, 1)
    strap(mos, [0], RAIL_B)
    via(mos.col(1), CLAMP_TOP - 0.25, 'Metal1', 'Metal3')
    inverters[name] = (mos, gate_bar(mos, [0], 'top'))


# R5: XM21, THE NCASC DIODE
xm21, xm21_tracks, ncasc_strip = row('nmos', 8.0, R5_Y, 2.0, 1.0, alternate(128, 'ncasc', 'ngate_out'),
                                     dict(ngate_out=0.2, ncasc=1.475))
diode(xm21.gate(64), xm21_tracks['ncasc'], ncasc_strip)
riser(20.0, xm22b_tracks['ngate_out'], xm21_tracks['ngate_out'])


# R6: XM8 AND XM18 INTERDIGITATED, SOURCES ON RAIL D
DIODES = 'BBABBABBABBAABBABBABBABB'
nets = ['vdd' if k % 2 == 0 else ('pdiode_mid' if DIODES[k // 2] == 'A' else 'nline_mid') for k in range(49)]
r6, r6_tracks, pgate_strip = row('pmos', 8.0, R6_Y, 1.5, 3.0, nets, dict(pdiode_mid=0.25, nline_mid=0.75), ('vdd', RAIL_D))
box('Metal1', r6.gate(47), pgate_strip - 0.13, 193.9, pgate_strip + 0.13)


# R7: XM19 XM9 XM12 XM11 ON PCASC, GATES BELOW, SOURCES ON RAIL E
xm19, xm19_tracks, pcasc_strip = row('pmos', 26.0, R7_Y, 2.0, 0.5, alternate(32, 'nline_high', 'nline_mid'),
                                     dict(nline_mid=0.2, nline_high=1.475), gate='bottom')
xm9, xm9_tracks, _ = row('pmos', 56.0, R7_Y, 2.0, 0.5, alternate(16, 'pgate', 'pdiode_mid'),
                         dict(pdiode_mid=0.2, pgate=1.05), gate='bottom')
xm12, xm12_tracks, _ = row('pmos', 72.0, R7_Y, 2.0, 0.5, alternate(4, 'pbias_top', 'pbias_mid'),
                           dict(pbias_mid=0.625, pbias_top=1.05), gate='bottom')
xm11, xm11_tracks, _ = row('pmos', 77.0, R7_Y, 2.0, 4.0, ['vdd', 'pbias_mid'], dict(pbias_mid=0.625), ('vdd', RAIL_E), gate='bottom')
box('Metal1', xm19.gate(0) - 0.25, pcasc_strip - 0.13, 82.5, pcasc_strip + 0.13)
hwire('Metal2', xm12.col(4), xm11.col(1), xm12_tracks['pbias_mid'], 0.2)
riser(30.0, r6_tracks['nline_mid'], xm19_tracks['nline_mid'])
riser(57.0, r6_tracks['pdiode_mid'], xm9_tracks['pdiode_mid'])
riser(60.0, pgate_strip, xm9_tracks['pgate'], bottom='Metal1')

xm33, xm33_tracks, pd_bar = row('pmos', 100.0, R7_Y, 2.0, 0.5, ['ncasc', 'nline_high', 'ncasc'],
                                    dict(ncasc=0.2, nline_high=1.475), gate='bottom')
xm1 = Mos('pmos', 103.0, R7_Y, 0.5, 0.5, 1)
strap(xm1, [0], RAIL_E)
gate_bar(xm1, [0], 'bottom')
xm10 = Mos('pmos', 105.5, R7_Y, 1.0, 0.13, 1)
strap(xm10, [0], RAIL_E)
pdb_bar = gate_bar(xm10, [0], 'bottom')
box('Metal1', xm10.gate(0) - 0.8, pdb_bar - 0.13, xm10.gate(0) + 0.15, pdb_bar + 0.13)
box('Metal1', xm33.gate(0) - 0.25, pd_bar - 0.13, xm1.gate(0) + 0.25, pd_bar + 0.13)
hwire('Metal2', xm19.col(31), xm33.col(1), xm19_tracks['nline_high'], 0.2)
hwire('Metal2', xm12.col(3), xm13.col(1) + 0.145, xm12_tracks['pbias_top'], 0.2)
riser(xm10.col(1), pgate_strip, R7_Y + 0.5, bottom='Metal1', top='Metal1')
riser(xm33.col(0), ncasc_strip, xm33_tracks['ncasc'], bottom='Metal1')

# wake timer and bypass drivers, each above its twin in R3
wake = {}
for name, x, finger, length in (('XM42', 160.0, 0.5, 8.0), ('XM44', 170.0, 0.5, 8.0),
                                ('XM40', 179.6, 1.5, 3.0), ('XM37', 184.2, 1.5, 3.0)):
    mos = Mos('pmos', x, R7_Y, finger, length, 1)
    strap(mos, [0], RAIL_E)
    wake[name] = (mos, gate_bar(mos, [0], 'bottom'))
xm37, timer_bar = wake['XM37']
box('Metal1', wake['XM40'][0].gate(0) - 1.5, timer_bar - 0.13, 191.2, timer_bar + 0.13)
box('Metal1', xm37.col(1) - 0.08, timer_bar, xm37.col(1) + 0.08, xm37.y + 0.1)
riser(xm38.col(1), xm38.y + 0.25, timer_bar, bottom='Metal1', top='Metal1')

xm34, xm34_tracks, bypass_b_bar = row('pmos', 193.5, R7_Y, 1.0, 1.0, ['pgate', 'pgate_filtered'],
                                      dict(pgate=0.2, pgate_filtered=0.8), gate='bottom')
xm35, xm35_tracks, bypass_bar = row('nmos', 192.2, R2_Y, 2.0, 1.0, ['pgate', 'pgate_filtered'],
                                    dict(pgate=0.2, pgate_filtered=1.05))


# SWITCH AND TIMER LINES
# Metal3 rises from each device and Metal4 carries the line across the rows.

def line(y, x1, x2):
    hwire('Metal4', x1 - 0.2, x2 + 0.2, y)


def join(x, y, bottom='Metal3'):
    via(x, y, bottom, 'Metal4')


PDB_LINE, PD_LINE, WAKE_LINE, BYPASS_LINE, BYPASS_B_LINE = 7.75, 11.35, 10.65, 16.5, 20.0
PCASC_LINE, TIMER_LINE = 26.5, 24.05

# pdb: R2 switches, XM38, XM2, XM1, XM10
box('Metal1', xm20.gate(1), pdb_strip - 0.13, 92.5, pdb_strip + 0.13)
join(92.3, pdb_strip, 'Metal1')
box('Metal1', 189.6, timer_strip - 0.13, xm38.gate(0), timer_strip + 0.13)
join(189.8, timer_strip, 'Metal1')
riser(clamps['XM2'].col(1), PDB_LINE, CLAMP_TOP - 0.25, bottom='Metal3', top='Metal3')
join(clamps['XM2'].col(1), PDB_LINE)
via(xm1.col(1), R7_Y + 0.25, 'Metal1', 'Metal3')
riser(xm1.col(1), PDB_LINE, R7_Y + 0.25, bottom='Metal3', top='Metal3')
join(xm1.col(1), PDB_LINE)
via(xm10.gate(0) - 0.55, pdb_bar, 'Metal1', 'Metal3')
riser(xm10.gate(0) - 0.55, PDB_LINE, pdb_bar, bottom='Metal3', top='Metal3')
join(xm10.gate(0) - 0.55, PDB_LINE)
line(PDB_LINE, 92.3, 189.8)

# pd: the clamps of R3, XM33 and XM1
box('Metal1', clamps['XM41'].gate(0), pd_strip - 0.13, 135.4, pd_strip + 0.13)
join(135.2, pd_strip, 'Metal1')
via(102.5, pd_bar, 'Metal1', 'Metal3')
box('Metal1', 102.2, pd_bar - 0.13, 102.8, pd_bar + 0.13)
riser(102.5, PD_LINE, pd_bar, bottom='Metal3', top='Metal3')
join(102.5, PD_LINE)
line(PD_LINE, 102.5, 135.2)
label('pd', 'Metal4', 120.0, PD_LINE)

# ncasc: XM20 and XM23 reach the XM21 strip
riser(xm20.col(0), xm20_tracks['ncasc'], ncasc_strip, top='Metal1')
riser(clamps['XM23'].col(1), CLAMP_TOP - 0.25, ncasc_strip, bottom='Metal3', top='Metal1')

# pcasc: XM13 XM14 and XM17 to the R7 strip and the cascode line of the PMOS rows
riser(82.3, pcasc_strip, PCASC_LINE, bottom='Metal1', top='Metal3')
join(82.3, PCASC_LINE)
riser(87.4, xm14_tracks['pcasc'], PCASC_LINE, top='Metal3')
join(87.4, PCASC_LINE)
riser(clamps['XM17'].col(1), CLAMP_TOP - 0.25, PCASC_LINE, bottom='Metal3', top='Metal3')
join(clamps['XM17'].col(1), PCASC_LINE)
join(P_CASC_X, PCASC_LINE)
hwire('Metal4', 82.1, P_CASC_X + 0.2, PCASC_LINE)
vwire('Metal3', P_CASC_X, PCASC_LINE - 0.2, p_cascodes[-1]['strip'] + 0.2)

# pbias_top, nline_high, pgate from R2 up
riser(xm13.col(1), xm13_tracks['pbias_top'], xm12_tracks['pbias_top'])
riser(xm20.col(1), xm20_tracks['nline_high'], xm19_tracks['nline_high'])
riser(xm7.col(1), xm7_tracks['pgate'], pgate_strip, top='Metal1')

# wake timer: XM43/XM42 gates, XM41, XM40 and XC1
xm43, wake_bar_n = inverters['XM43']
xm45, bypass_bar_n = inverters['XM45']
xm42, wake_bar_p = wake['XM42']
xm44, bypass_bar_p = wake['XM44']
xm40, _ = wake['XM40']
x = xm43.gate(0)
via(x, wake_bar_n, 'Metal1', 'Metal3')
via(x, wake_bar_p, 'Metal1', 'Metal3')
vwire('Metal3', x, WAKE_LINE - 0.2, TIMER_LINE + 0.2)
join(x, WAKE_LINE)
join(x, TIMER_LINE)
join(clamps['XM41'].col(1), WAKE_LINE)
box('Metal3', clamps['XM41'].col(1) - 0.2, WAKE_LINE - 0.2, clamps['XM41'].col(1) + 0.2, WAKE_LINE + 0.2)
line(WAKE_LINE, clamps['XM41'].col(1), x)
via(xm40.col(1), TIMER_LINE, 'Metal1', 'Metal4')

# bypass: XM43/XM42 drains to XM45/XM44 gates, XM35 and XM36
x = xm43.col(1)
via(x, R7_Y + 0.25, 'Metal1', 'Metal3')
vwire('Metal3', x, CLAMP_TOP - 0.35, R7_Y + 0.35)
join(x, BYPASS_LINE)
x = xm45.gate(0)
via(x, bypass_bar_n, 'Metal1', 'Metal3')
via(x, bypass_bar_p, 'Metal1', 'Metal3')
vwire('Metal3', x, bypass_bar_n - 0.2, bypass_bar_p + 0.2)
join(x, BYPASS_LINE)
via(xm35.gate(0), bypass_bar, 'Metal1', 'Metal3')
riser(xm35.gate(0), bypass_bar, BYPASS_LINE, bottom='Metal3', top='Metal3')
join(xm35.gate(0), BYPASS_LINE)

# bypass_b: XM45/XM44 drains to XM34
x = xm45.col(1)
via(x, R7_Y + 0.25, 'Metal1', 'Metal3')
vwire('Metal3', x, CLAMP_TOP - 0.35, R7_Y + 0.35)
join(x, BYPASS_B_LINE)
via(xm34.gate(0), bypass_b_bar, 'Metal1', 'Metal3')
riser(xm34.gate(0), BYPASS_B_LINE, bypass_b_bar, bottom='Metal3', top='Metal3')
join(xm34.gate(0), BYPASS_B_LINE)
line(BYPASS_B_LINE, x, xm34.gate(0))

# pgate and pgate_filtered at the right end
riser(xm35.col(0), xm35_tracks['pgate'], pgate_strip, top='Metal1')
riser(xm34.col(0), pgate_strip, xm34_tracks['pgate'], bottom='Metal1')
for mos, ys in ((xm34, xm34_tracks), (xm35, xm35_tracks)):
    hwire('Metal2', mos.col(1), P_GATE_X + 0.15, ys['pgate_filtered'], 0.2)
    via(P_GATE_X, ys['pgate_filtered'], 'Metal2', 'Metal3')


# FILTER RESISTORS XR1 XR2
# Serpentines of the kit's PCell with a dummy stripe at each end. A dummy's two heads are joined
# and tied to vss, so LVS drops it as a shorted device.
STRIPE_PITCH = 0.68
XR1_X, XR2_X, FILTER_Y = 199.5, -9.0, 2.5
PLUS_Y = FILTER_Y - 0.28


def serpentine(x, length, bends):
    cell = pcell('rhigh', w='0.5u', l=um(length), b=str(bends), ps='0.18u')
    place(cell, x, FILTER_Y)
    # the dummies run the serpentine's full height, so that their heads line up with its ends
    dummy = pcell('rhigh', w='0.5u', l=um(cell.dbbox().top - 0.61), b='0', ps='0.18u')
    for end in (x - STRIPE_PITCH, x + (bends + 1) * STRIPE_PITCH):
        place(dummy, end, FILTER_Y)
        head = end + 0.25
        top = FILTER_Y + dummy.dbbox().top - 0.33
        for y in (PLUS_Y, top):
            via(head, y, 'Metal1', 'Metal2')
        vwire('Metal2', head, PLUS_Y - 0.1, top + 0.1, 0.2)
        box('Metal1', end + 0.02, RAIL_A, end + 0.48, PLUS_Y)
    minus = (x + bends * STRIPE_PITCH + 0.25, FILTER_Y + cell.dbbox().top - 0.33)
    return (x + 0.25, PLUS_Y), minus


tap('ptap1', -11.0, 6.0, RAIL_A)
tap('ptap1', 198.0, 236.0, RAIL_A)
xr2_plus, xr2_minus = serpentine(XR2_X, 47.99, 6)
xr1_plus, xr1_minus = serpentine(XR1_X, 51.99, 18)


# BYPASS XM36 AND THE NGATE LINES ON THE LEFT
X_NGATE_OUT = 2.0
xm36, xm36_tracks, xm36_bar = row('nmos', 0.0, 34.0, 1.0, 0.5, ['ngate_out', 'ngate_filtered'],
                                  dict(ngate_out=0.2, ngate_filtered=0.8))
via(xr2_plus[0], xr2_plus[1], 'Metal1', 'Metal3')
hwire('Metal3', xr2_plus[0] - 0.15, X_NGATE_OUT + 0.15, xr2_plus[1])
vwire('Metal3', X_NGATE_OUT, xr2_plus[1] - 0.15, xm36_tracks['ngate_out'] + 0.1)
hwire('Metal2', X_NGATE_OUT - 0.15, xm21.col(0), xm21_tracks['ngate_out'], 0.2)
via(X_NGATE_OUT, xm21_tracks['ngate_out'], 'Metal2', 'Metal3')
hwire('Metal2', xm36.col(0), X_NGATE_OUT + 0.15, xm36_tracks['ngate_out'], 0.2)
via(X_NGATE_OUT, xm36_tracks['ngate_out'], 'Metal2', 'Metal3')
hwire('Metal2', xm36.col(1), N_GATE_X + 0.15, xm36_tracks['ngate_filtered'], 0.2)
via(N_GATE_X, xm36_tracks['ngate_filtered'], 'Metal2', 'Metal3')
via(xr2_minus[0], xr2_minus[1], 'Metal1', 'Metal3')
hwire('Metal3', xr2_minus[0] - 0.15, N_GATE_X + 0.15, xr2_minus[1])
vwire('Metal3', N_GATE_X, xm36_tracks['ngate_filtered'] - 0.1, xr2_minus[1] + 0.15)
via(xm36.gate(0), xm36_bar, 'Metal1', 'Metal3')
riser(xm36.gate(0), BYPASS_LINE, xm36_bar, bottom='Metal3', top='Metal3')
join(xm36.gate(0), BYPASS_LINE)
line(BYPASS_LINE, xm36.gate(0), xm35.gate(0))


# PGATE LINES ON THE RIGHT
via(xr1_plus[0], xr1_plus[1], 'Metal1', 'Metal4')
line(xr1_plus[1], xm35.col(0), xr1_plus[0])
via(xm35.col(0), xr1_plus[1], 'Metal3', 'Metal4')
vwire('Metal3', xm35.col(0), xr1_plus[1] - 0.15, xm35_tracks['pgate'] + 0.1)
via(xr1_minus[0], xr1_minus[1], 'Metal1', 'Metal4')
line(xr1_minus[1], P_GATE_X, xr1_minus[0])
via(P_GATE_X, xr1_minus[1], 'Metal3', 'Metal4')
vwire('Metal3', P_GATE_X, xm35_tracks['pgate_filtered'] - 0.15, xr1_minus[1] + 0.15)


# WAKE CAPACITOR XC1
XC1_X, XC1_Y = 215.5, 26.5
place(pcell('cmim', w='16.5u', l='16.5u'), XC1_X, XC1_Y)
line(TIMER_LINE, xm43.gate(0), 223.0)
via(223.0, TIMER_LINE, 'Metal4', 'TopMetal1')
box('TopMetal1', 221.95, TIMER_LINE - 0.6, 224.05, XC1_Y + 1.0)
box('Metal1', 233.5, RAIL_A, 234.5, 29.0)
via(234.0, 28.5, 'Metal1', 'Metal5')
box('Metal5', XC1_X + 16.0, 28.0, 234.3, 29.0)


# SUPPLIES
# vss runs up the left edge to the NMOS ring, vdd up the right edge to the PMOS ring.
for y in (RAIL_A, RAIL_B, RAIL_C):
    box('Metal1', 4.4, y - 0.6, BIAS_LEFT, y + 0.6)
box('Metal1', 4.4, RAIL_A - 0.6, 5.4, N_Y - 1.8)
box('Metal1', BIAS_RIGHT - 1.0, RAIL_D - 0.6, BIAS_RIGHT, P_Y - 0.8)
box('Metal1', P_RIGHT + 1.0, P_Y - 1.8, BIAS_RIGHT, P_Y - 0.8)
label('vss', 'Metal1', 100.0, RAIL_A)
label('vdd', 'Metal1', 100.0, RAIL_D)
via(N_CASC_X, ncasc_strip, 'Metal1', 'Metal3')
vwire('Metal3', N_CASC_X, ncasc_strip - 0.2, n_cascodes[-1]['strip'] + 0.2)


# OUTPUTS
# They rise over the cascode rows to the top edge, which faces the steering cell.
for net, x, rows, row in (('i1n', N_OUT_X[0], n_cascodes, 0), ('i2n', N_OUT_X[1], n_cascodes, 2),
                          ('i1p', P_OUT_X[0], p_cascodes, 0), ('i2p', P_OUT_X[1], p_cascodes, 2)):
    vwire('Metal3', x, rows[row]['track'][net] - 0.1, TOP_EDGE)
    label(net, 'Metal3', x, TOP_EDGE - 0.3)

write(OUT)
