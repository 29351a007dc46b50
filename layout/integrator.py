import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

draw.begin('integrator')
from draw import *  # noqa: E402,F401,F403

# klayout -rd out=... overrides this
OUT = globals().get('out', 'build/layout/integrator.gds')

# FLOORPLAN (um), mirrored about x = 0 with the n side on the left
WIDTH = 80.0
CF_Y = -40.0             # C1, C2
CF_SIZE = 36.5
VSS_RAIL = 1.0
TAIL_Y = 3.0             # M3
PAIR_B_Y = 7.0           # M1/M2, lower row
PAIR_A_Y = 14.0          # M1/M2, upper row
TAP_Y = 21.0
SINK_Y = 22.5            # M46 | M10/M11 | M44
NCASC_Y = 26.0           # M8 | M45 M43 | M9
NWELL_Y = 31.0
PCASC_Y = 32.0           # M6 | M42 | M7
FOLD_Y = 37.2            # M41 | M4/M5 | M41
VDD_RAIL = 43.0
OFF_TRACKS = dict(phi1=44.7, phi2=45.3)
STRIP_P_Y = 46.5         # switches and drivers
STRIP_NWELL = 49.0
STRIP_N_Y = 50.3
ON_TRACKS = dict(phi1=52.9, phi2=53.5)
RESET_LINES = dict(reset_off=51.7, reset_on=53.3)
CMO_LINE = 54.8
TOP_RAIL = 55.2
SENSE_PIN = 55.8
SENSE_Y = 57.5           # C6 C4 | C3 C5

# Metal3 verticals, left half
X_SUM = 10.35
X_FOLD = 5.0
X_OUT = 10.0
X_BOT = 12.0
X_TAIL = (2.0, 7.5)
X_VBN = 14.0
X_CMREF = -0.6           # the replica lines run beside the axis
X_REPFOLD = 0.6
X_REPBOT = -1.6
X_REPPAIR = 1.6
X_REFOUT = 18.0
X_REFCM = 22.0
X_SUM_RESET = 27.0
X_CAP = 30.6
X_RESET_ON = 32.0
X_RESET_OFF = 34.0


# RAILS AND TAPS
for y in (VSS_RAIL, VDD_RAIL, TOP_RAIL):
    box('Metal1', -WIDTH / 2, y - 1.0, WIDTH / 2, y + 1.0)
tap('ptap1', -WIDTH / 2 + 0.5, WIDTH / 2 - 0.5, VSS_RAIL)
tap('ptap1', -WIDTH / 2 + 0.5, WIDTH / 2 - 0.5, TOP_RAIL)
tap('ptap1', -15.0, 15.0, TAP_Y)
tap('ntap1', -30.0, 30.0, VDD_RAIL)
box('NWell', -31.0, NWELL_Y, 31.0, STRIP_NWELL)
for side in (-1, 1):
    box('Metal1', side * 15.0, VSS_RAIL, side * 16.0, TAP_Y)
    # the two vss rails meet on Metal2 over the vdd rail
    x = side * (WIDTH / 2 - 1.0)
    box('Metal2', x - 0.5, VSS_RAIL - 0.5, x + 0.5, TOP_RAIL + 0.5)
    for y in (VSS_RAIL - 0.3, VSS_RAIL + 0.3, TOP_RAIL - 0.3, TOP_RAIL + 0.3):
        via(x, y, 'Metal1', 'Metal2')
label('vss', 'Metal1', 0, VSS_RAIL)
label('vdd', 'Metal1', 0, VDD_RAIL)


# TAIL M3
tail = Mos('nmos', -11.19, TAIL_Y, 2.0, 1.0, 16)
strap(tail, range(0, 17, 2), VSS_RAIL)
TAIL_TRACK = TAIL_Y + 1.0
hwire('Metal2', tail.col(1), tail.col(15), TAIL_TRACK)
drop(tail, range(1, 17, 2), TAIL_TRACK)
vbn_strip = gate_bar(tail, range(16), 'top')
label('vbn', 'Metal1', 0, vbn_strip)
via(tail.gate(15), vbn_strip, 'Metal1', 'Metal2')
hwire('Metal2', tail.gate(15), X_VBN, vbn_strip)
via(X_VBN, vbn_strip, 'Metal2', 'Metal3')


# INPUT PAIR M1/M2
# Two rows of eight two-finger units, the lower row in the swapped order, so the pair is a
# common centroid in x and y. A units (M1) take their gates below the row, B units (M2) above,
# so sump and sumn each get two strips of equal length.
pair_rows = {}
for name, y, swapped in (('upper', PAIR_A_Y, False), ('lower', PAIR_B_Y, True)):
    row = Mos('nmos', -11.19, y, 5.0, 1.0, 16)
    order = pattern(8, swapped)
    units = {device: [u for u in range(8) if order[u] == device] for device in 'AB'}
    for u in units['A']:
        sump_strip = gate_bar(row, [2 * u, 2 * u + 1], 'bottom')
    for u in units['B']:
        sumn_strip = gate_bar(row, [2 * u, 2 * u + 1], 'top')
    for strip in (sump_strip, sumn_strip):
        box('Metal1', row.gate(0) - 0.5, strip - 0.13, row.gate(15) + 0.5, strip + 0.13)

    # foldn and foldp change track between the rows
    low, middle, high = y + 1.2, y + 2.5, y + 3.8
    foldn, foldp = (low, high) if name == 'upper' else (high, low)
    hwire('Metal2', row.col(0), row.col(16), middle)
    hwire('Metal2', row.col(1), row.col(15), foldn)
    hwire('Metal2', row.col(1), row.col(15), foldp)
    drop(row, range(0, 17, 2), middle)
    drop(row, [2 * u + 1 for u in units['A']], foldn)
    drop(row, [2 * u + 1 for u in units['B']], foldp)
    pair_rows[name] = dict(sump=sump_strip, sumn=sumn_strip, tail=middle, foldn=foldn, foldp=foldp)

    # dummies: gate, source and drain on vss
    for dummy in (Mos('nmos', -13.37, y, 5.0, 1.0, 1), Mos('nmos', 11.69, y, 5.0, 1.0, 1, mirror=True)):
        strip = gate_bar(dummy, [0], 'top' if name == 'upper' else 'bottom')
        box('Metal1', dummy.col(0) - 0.08, strip - 0.13, dummy.col(1) + 0.08, strip + 0.13)
        strap(dummy, [0, 1], TAP_Y if name == 'upper' else VSS_RAIL)

for x in X_TAIL:
    for side in (-1, 1):
        vwire('Metal3', side * x, TAIL_TRACK, pair_rows['upper']['tail'])
        for y in (TAIL_TRACK, pair_rows['upper']['tail'], pair_rows['lower']['tail']):
            via(side * x, y, 'Metal2', 'Metal3')

# Both summing-node lines span both rows (the sump line ends in a stub), so they load sump and sumn alike.
for net, side in (('sump', -1), ('sumn', 1)):
    x = side * X_SUM
    for strips in pair_rows.values():
        via(x, strips[net], 'Metal1', 'Metal3')
    vwire('Metal3', x, CF_Y + CF_SIZE + 2.3, pair_rows['upper']['sumn'] + 0.2)
    label(net, 'Metal3', x, 0.0)


# SINKS M10/M11 INTERDIGITATED, REPLICA M46 AND M44 AT THE ENDS
sink = Mos('nmos', -12.57, SINK_Y, 2.0, 1.0, 18)
strap(sink, range(1, 18, 2), TAP_Y)
order = pattern(8)
SINK_TRACKS = dict(botn=SINK_Y + 0.3, botp=SINK_Y + 1.0, replica=SINK_Y + 1.7)
hwire('Metal2', -X_BOT - 0.15, X_BOT + 0.15, SINK_TRACKS['botn'])
hwire('Metal2', -X_BOT - 0.15, X_BOT + 0.15, SINK_TRACKS['botp'])
drop(sink, [2 + 2 * u for u in range(8) if order[u] == 'A'], SINK_TRACKS['botn'])
drop(sink, [2 + 2 * u for u in range(8) if order[u] == 'B'], SINK_TRACKS['botp'])
hwire('Metal2', sink.col(0), X_REPBOT + 0.15, SINK_TRACKS['replica'])
hwire('Metal2', X_REPPAIR - 0.15, sink.col(18), SINK_TRACKS['replica'])
drop(sink, [0, 18], SINK_TRACKS['replica'])
cmi_strip = gate_bar(sink, range(1, 17), 'top')
gate_bar(sink, [0], 'top')
gate_bar(sink, [17], 'top')
label('cmi', 'Metal1', 0, cmi_strip)
for x, end in ((X_CMREF, sink.gate(0)), (X_VBN, sink.gate(17))):
    via(end, cmi_strip, 'Metal1', 'Metal2')
    hwire('Metal2', end, x, cmi_strip)
    via(x, cmi_strip, 'Metal2', 'Metal3')
vwire('Metal3', X_VBN, vbn_strip, cmi_strip)


# NMOS CASCODES M8/M9, REPLICA M45 AND M43
ncasc = [Mos.side('nmos', -14.3, NCASC_Y, 4.0, 1.0, 8, side) for side in (-1, 1)]
rep_45 = Mos('nmos', -2.2, NCASC_Y, 4.0, 1.0, 1)
rep_43 = Mos('nmos', 0.52, NCASC_Y, 4.0, 1.0, 1, mirror=True)
LOW, HIGH = NCASC_Y + 1.0, NCASC_Y + 2.6
for mos in ncasc:
    hwire('Metal2', mos.x, mos.right(), LOW)
    hwire('Metal2', mos.x, mos.right(), HIGH)
    drop(mos, range(0, 9, 2), LOW)
    drop(mos, range(1, 9, 2), HIGH)
for mos, x_source, x_drain in ((rep_45, X_REPBOT, X_CMREF), (rep_43, X_REPPAIR, X_REPFOLD)):
    hwire('Metal2', min(mos.col(0), x_source) - 0.3, max(mos.col(0), x_source) + 0.3, LOW)
    hwire('Metal2', min(mos.col(1), x_drain) - 0.3, max(mos.col(1), x_drain) + 0.3, HIGH)
    drop(mos, [0], LOW)
    drop(mos, [1], HIGH)
    via(x_source, LOW, 'Metal2', 'Metal3')
    via(x_drain, HIGH, 'Metal2', 'Metal3')
    via(x_source, SINK_TRACKS['replica'], 'Metal2', 'Metal3')
    vwire('Metal3', x_source, SINK_TRACKS['replica'], LOW)
for side, bottom in ((-1, 'botn'), (1, 'botp')):
    via(side * X_BOT, LOW, 'Metal2', 'Metal3')
    via(side * X_BOT, SINK_TRACKS[bottom], 'Metal2', 'Metal3')
    vwire('Metal3', side * X_BOT, SINK_TRACKS[bottom], LOW)
    via(side * X_OUT, HIGH, 'Metal2', 'Metal3')
for mos in ncasc + [rep_45, rep_43]:
    vcn_strip = gate_bar(mos, range(mos.fingers), 'top')
box('Metal1', -14.3, vcn_strip - 0.13, 14.3, vcn_strip + 0.13)
label('vcn', 'Metal1', 0, vcn_strip)
NCASC_HIGH = HIGH


# PMOS CASCODES M6/M7, REPLICA M42 ON THE AXIS
pcasc = [Mos.side('pmos', -11.0, PCASC_Y, 4.0, 0.5, 8, side) for side in (-1, 1)]
rep_42 = Mos('pmos', -0.59, PCASC_Y, 4.0, 0.5, 1)
LOW, HIGH = PCASC_Y + 1.0, PCASC_Y + 2.6
for mos in pcasc:
    hwire('Metal2', mos.x, mos.right(), LOW)
    hwire('Metal2', mos.x, mos.right(), HIGH)
    drop(mos, range(0, 9, 2), LOW)
    drop(mos, range(1, 9, 2), HIGH)
hwire('Metal2', X_CMREF - 0.3, rep_42.col(0) + 0.3, HIGH)
hwire('Metal2', rep_42.col(1) - 0.3, X_REPFOLD + 0.3, LOW)
drop(rep_42, [0], HIGH)
drop(rep_42, [1], LOW)
for mos in pcasc + [rep_42]:
    vcp_strip = gate_bar(mos, range(mos.fingers), 'bottom')
box('Metal1', -11.0, vcp_strip - 0.13, 11.0, vcp_strip + 0.13)
label('vcp', 'Metal1', 0, vcp_strip)
PCASC_LOW, PCASC_HIGH = LOW, HIGH


# FOLD SOURCES M4/M5 INTERDIGITATED, REPLICA M41 SPLIT OVER THE ENDS
fold = Mos('pmos', -23.61, FOLD_Y, 4.0, 1.0, 34)
strap(fold, range(1, 34, 2), VDD_RAIL)
order = pattern(16)
FOLD_TRACKS = dict(foldn=FOLD_Y + 0.8, foldp=FOLD_Y + 1.6, repfold=FOLD_Y + 2.4)
hwire('Metal2', fold.col(2), fold.col(32), FOLD_TRACKS['foldn'])
hwire('Metal2', fold.col(2), fold.col(32), FOLD_TRACKS['foldp'])
hwire('Metal2', fold.col(0), fold.col(34), FOLD_TRACKS['repfold'])
drop(fold, [2 + 2 * u for u in range(16) if order[u] == 'A'], FOLD_TRACKS['foldn'])
drop(fold, [2 + 2 * u for u in range(16) if order[u] == 'B'], FOLD_TRACKS['foldp'])
drop(fold, [0, 34], FOLD_TRACKS['repfold'])
vbp_strip = gate_bar(fold, range(34), 'bottom')
label('vbp', 'Metal1', 0, vbp_strip)


# CORE VERTICALS
for side, net in ((-1, 'foldn'), (1, 'foldp')):
    x = side * X_FOLD
    for y in (pair_rows['upper'][net], pair_rows['lower'][net], PCASC_LOW, FOLD_TRACKS[net]):
        via(x, y, 'Metal2', 'Metal3')
    vwire('Metal3', x, pair_rows['lower'][net], FOLD_TRACKS[net])
for side, net in ((-1, 'outn'), (1, 'outp')):
    via(side * X_OUT, PCASC_HIGH, 'Metal2', 'Metal3')
    vwire('Metal3', side * X_OUT, NCASC_HIGH, SENSE_PIN)
    label(net, 'Metal3', side * X_OUT, VDD_RAIL + 2.5)
via(X_CMREF, PCASC_HIGH, 'Metal2', 'Metal3')
via(X_REPFOLD, PCASC_LOW, 'Metal2', 'Metal3')
via(X_REPFOLD, FOLD_TRACKS['repfold'], 'Metal2', 'Metal3')
vwire('Metal3', X_REPFOLD, NCASC_HIGH, FOLD_TRACKS['repfold'])


# CMFB SWITCHES
# One set a side. The transmission gates share diffusion as vcm | refX_out | outX (phi1 finger,
# then phi2 finger), the NMOS pair as cmref | refX_cm | cmo.
GAP = dict(refcm=47.3, cmref=48.0, refout=48.65, vcm=49.3, cmo=49.6)
for side in (-1, 1):
    gates_n = Mos.side('nmos', -11.17, STRIP_N_Y, 1.0, 0.13, 2, side)     # M18, M24 | M16, M22
    gates_p = Mos.side('pmos', -11.17, STRIP_P_Y, 1.0, 0.13, 2, side)     # M19, M25 | M17, M23
    pair = Mos.side('nmos', -15.5, STRIP_N_Y, 1.0, 0.13, 2, side)         # M21, M27 | M20, M26
    for k in range(3):
        box('Metal1', gates_n.col(k) - 0.08, gates_p.top, gates_n.col(k) + 0.08, STRIP_N_Y)
        box('Metal1', pair.col(k) - 0.08, GAP['refcm'] - 0.2, pair.col(k) + 0.08, STRIP_N_Y)
    for phase, k in (('phi1', 0), ('phi2', 1)):
        for mos in (gates_n, pair):
            x = mos.gate(k)
            box('GatPoly', x - 0.065, mos.top, x + 0.065, mos.top + 0.65)
            via(x, mos.top + 0.5, 'GatPoly', 'Metal1')
            box('Metal1', x - 0.08, mos.top + 0.4, x + 0.08, ON_TRACKS[phase])
            via(x, ON_TRACKS[phase], 'Metal1', 'Metal2')
        x = gates_p.gate(k)
        box('GatPoly', x - 0.065, gates_p.y - 0.65, x + 0.065, gates_p.y)
        via(x, gates_p.y - 0.5, 'GatPoly', 'Metal1')
        box('Metal1', x - 0.08, OFF_TRACKS[phase], x + 0.08, gates_p.y - 0.4)
        via(x, OFF_TRACKS[phase], 'Metal1', 'Metal2')

    via(gates_n.col(0), GAP['vcm'], 'Metal1', 'Metal4')
    via(gates_n.col(2), GAP['vcm'], 'Metal1', 'Metal3')
    via(gates_n.col(1), GAP['refout'], 'Metal1', 'Metal2')
    hwire('Metal2', gates_n.col(1), side * X_REFOUT, GAP['refout'])
    via(side * X_REFOUT, GAP['refout'], 'Metal2', 'Metal3')
    vwire('Metal3', side * X_REFOUT, GAP['refout'], SENSE_PIN)

    via(pair.col(0), GAP['cmref'], 'Metal1', 'Metal4')
    via(pair.col(1), GAP['refcm'], 'Metal1', 'Metal2')
    hwire('Metal2', pair.col(1), side * X_REFCM, GAP['refcm'])
    via(side * X_REFCM, GAP['refcm'], 'Metal2', 'Metal3')
    vwire('Metal3', side * X_REFCM, GAP['refcm'], SENSE_PIN + 0.5)
    via(pair.col(2), GAP['cmo'], 'Metal1', 'Metal3')
    vwire('Metal3', pair.col(2), GAP['cmo'], CMO_LINE)
    via(pair.col(2), CMO_LINE, 'Metal3', 'Metal4')
    if side > 0:
        x_cmref, x_vcm, x_cmo = pair.col(0), gates_n.col(0), pair.col(2)

hwire('Metal4', -x_cmref, x_cmref, GAP['cmref'])
vwire('Metal3', X_CMREF, cmi_strip, GAP['cmref'])
via(X_CMREF, GAP['cmref'], 'Metal3', 'Metal4')
hwire('Metal4', -x_vcm, x_vcm, GAP['vcm'])
label('vcm', 'Metal4', 0, GAP['vcm'])
hwire('Metal4', -x_cmo, x_cmo, CMO_LINE)
for phase in ('phi1', 'phi2'):
    hwire('Metal2', -16.0, 16.0, OFF_TRACKS[phase])
    hwire('Metal2', -16.0, 16.0, ON_TRACKS[phase])


# PHASE AND RESET DRIVERS
IN_Y, OUT_Y = 48.9, 49.8


def inverter(x, fingers):
    """NMOS above PMOS with their gates joined across the gap and the input pad on the left."""
    n = Mos('nmos', x, STRIP_N_Y, 1.0, 0.13, fingers)
    p = Mos('pmos', x, STRIP_P_Y, 2.0, 0.13, fingers)
    for k in range(fingers):
        box('GatPoly', n.gate(k) - 0.065, p.top, n.gate(k) + 0.065, STRIP_N_Y)
    box('GatPoly', n.col(0), IN_Y - 0.15, n.gate(fingers - 1) + 0.065, IN_Y + 0.15)
    via(n.col(0), IN_Y, 'GatPoly', 'Metal1')
    box('Metal1', n.col(0) - 0.2, IN_Y - 0.15, n.col(0) + 0.2, IN_Y + 0.15)
    strap(n, range(0, fingers + 1, 2), TOP_RAIL)
    strap(p, range(0, fingers + 1, 2), VDD_RAIL)
    box('Metal1', n.col(1) - 0.08, p.top, n.col(1) + 0.08, STRIP_N_Y)
    return n


def pin(net, mos):
    via(mos.col(0), IN_Y, 'Metal1', 'Metal2')
    box('Metal2', mos.col(0) - 0.2, IN_Y - 0.2, mos.col(0) + 0.2, IN_Y + 0.2)
    label(net, 'Metal2', mos.col(0), IN_Y)


def riser(x, y1, y2, top):
    """Metal3 from a Metal1 pad at y1 to a line on the top metal at y2."""
    via(x, y1, 'Metal1', 'Metal3')
    vwire('Metal3', x, min(y1, y2), max(y1, y2))
    if top == 'Metal2':
        via(x, y2, 'Metal2', 'Metal3')
    else:
        via(x, y2, 'Metal3', top)


phi1_off = inverter(-7.6, 1)      # M33, M34
phi1_on = inverter(-5.1, 1)       # M35, M36
reset_off = inverter(-2.6, 1)     # M29, M30
reset_on = inverter(1.6, 2)       # M31, M32, each as two fingers
phi2_off = inverter(4.1, 1)       # M37, M38
phi2_on = inverter(6.6, 1)        # M39, M40
pin('phi1', phi1_off)
pin('reset', reset_off)
pin('phi2', phi2_off)
for first, second in ((phi1_off, phi1_on), (phi2_off, phi2_on)):
    box('Metal1', first.col(1) - 0.08, IN_Y - 0.13, second.col(0), IN_Y + 0.13)
riser(phi1_off.col(1), OUT_Y, OFF_TRACKS['phi1'], 'Metal2')
riser(phi1_on.col(1), OUT_Y, ON_TRACKS['phi1'], 'Metal2')
riser(phi2_off.col(1), OUT_Y, OFF_TRACKS['phi2'], 'Metal2')
riser(phi2_on.col(1), OUT_Y, ON_TRACKS['phi2'], 'Metal2')
riser(reset_off.col(1), OUT_Y, RESET_LINES['reset_off'], 'Metal4')
riser(reset_on.col(0), IN_Y, RESET_LINES['reset_off'], 'Metal4')
riser(reset_on.col(1), OUT_Y, RESET_LINES['reset_on'], 'Metal4')

# power-down clamp M28 on cmo
clamp = Mos('nmos', -0.405, STRIP_N_Y, 1.0, 0.13, 1)
strap(clamp, [0], TOP_RAIL)
box('GatPoly', clamp.gate(0) - 0.065, IN_Y - 0.15, clamp.gate(0) + 0.065, clamp.y)
box('GatPoly', clamp.col(0), IN_Y - 0.15, clamp.gate(0) + 0.065, IN_Y + 0.15)
via(clamp.col(0), IN_Y, 'GatPoly', 'Metal1')
box('Metal1', clamp.col(0) - 0.2, IN_Y - 0.15, clamp.col(0) + 0.2, IN_Y + 0.15)
pin('pd', clamp)
box('Metal1', clamp.col(1) - 0.08, OUT_Y - 0.2, clamp.col(1) + 0.08, clamp.y)
riser(clamp.col(1), OUT_Y, CMO_LINE, 'Metal4')


# CMFB CAPACITORS C6 C4 | C3 C5
# The sense pair sits inside and the refresh pair outside, each pair a mirror image.
sense = pcell('cmim', w='10u', l='10u')
for side in (-1, 1):
    for edge, x_top in ((12.5, X_OUT), (25.5, X_REFOUT)):
        place(sense, -edge if side < 0 else edge - 10.0, SENSE_Y)
        via(side * x_top, SENSE_PIN, 'Metal3', 'TopMetal1')
        box('TopMetal1', side * x_top - 1.05, SENSE_PIN, side * x_top + 1.05, SENSE_Y + 1.0)
    via(side * X_REFCM, SENSE_PIN + 0.5, 'Metal3', 'Metal5')
    box('Metal5', side * X_REFCM - 0.3, SENSE_PIN + 0.2, side * X_REFCM + 0.3, SENSE_Y)
box('Metal5', -2.0, SENSE_Y, 2.0, SENSE_Y + 10.0)
box('Metal4', -0.3, CMO_LINE, 0.3, SENSE_Y + 1.0)
via(0.0, SENSE_Y + 0.7, 'Metal4', 'Metal5')
label('cmo', 'Metal4', 0, CMO_LINE)


# INTEGRATION CAPACITORS C1 AND C2
feedback = pcell('cmim', w=um(CF_SIZE), l=um(CF_SIZE))
CF_PIN = CF_Y + CF_SIZE + 2.3
for side, plate in ((-1, 'capn'), (1, 'capp')):
    place(feedback, -1.0 - CF_SIZE if side < 0 else 1.0, CF_Y)
    via(side * X_SUM, CF_PIN, 'Metal3', 'TopMetal1')
    box('TopMetal1', side * X_SUM - 1.05, CF_Y + CF_SIZE - 1.0, side * X_SUM + 1.05, CF_PIN)
    via(side * X_CAP, CF_PIN, 'Metal3', 'Metal5')
    box('Metal5', side * X_CAP - 0.3, CF_Y + CF_SIZE, side * X_CAP + 0.3, CF_PIN + 0.2)
    label(plate, 'Metal5', side * X_CAP, CF_PIN)


# RESET SWITCHES M12/M13 AND M14/M15
# They sit beside the core, with the reset lines outside them and the summing node inside.
for side in (-1, 1):
    n = Mos.side('nmos', -29.0, PAIR_A_Y, 4.0, 0.5, 1, side)
    p = Mos.side('pmos', -29.5, PCASC_Y, 4.0, 0.5, 2, side)
    for mos, plate_cols in ((n, [0]), (p, [0, 2])):
        low, high = mos.y + 1.0, mos.y + 3.0
        hwire('Metal2', min(side * X_CAP, mos.col(0)) - 0.15, max(side * X_CAP, mos.col(0)) + 0.15, low)
        hwire('Metal2', min(mos.col(0), mos.col(mos.fingers)), max(mos.col(0), mos.col(mos.fingers)), low)
        hwire('Metal2', min(side * X_SUM_RESET, mos.col(1)) - 0.15, max(side * X_SUM_RESET, mos.col(1)) + 0.15, high)
        drop(mos, plate_cols, low)
        drop(mos, [1], high)
        via(side * X_CAP, low, 'Metal2', 'Metal3')
        via(side * X_SUM_RESET, high, 'Metal2', 'Metal3')
    vwire('Metal3', side * X_CAP, CF_PIN, p.y + 1.0)
    vwire('Metal3', side * X_SUM_RESET, n.y + 3.0, p.y + 3.0)
    via(side * X_SUM_RESET, n.y + 3.0, 'Metal3', 'Metal4')
    via(side * X_SUM, n.y + 3.0, 'Metal3', 'Metal4')
    hwire('Metal4', side * X_SUM, side * X_SUM_RESET, n.y + 3.0)
    for mos, fingers, end, x, line in ((n, [0], 'top', X_RESET_ON, 'reset_on'), (p, [0, 1], 'bottom', X_RESET_OFF, 'reset_off')):
        strip = gate_bar(mos, fingers, end)
        hwire('Metal1', mos.gate(0), side * x, strip, 0.26)
        via(side * x, strip, 'Metal1', 'Metal3')
        vwire('Metal3', side * x, strip, RESET_LINES[line])
        via(side * x, RESET_LINES[line], 'Metal3', 'Metal4')
for y in RESET_LINES.values():
    hwire('Metal4', -X_RESET_OFF, X_RESET_OFF, y)

write(OUT)
