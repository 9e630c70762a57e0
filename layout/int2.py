# Layout of the second integrator, drawn with klayout.db

import klayout.db as db

from devices import (
    bar, drop, grid, middle, middle_y, mim, mirrored, mos, pad, ring, riser, to_rail, via, wire, write_cell,
)

# Floorplan (um): the P half (s2p, o2n) lies left of x = 0 and is mirrored to make the N half. From the bottom:
# the switch bank (NMOS in a p-tap ring, PMOS in an n-tap ring, each with its phase lines), channel A with the
# tracks that join the bank's risers, the Cs2/Ci2 array in its ring of dummies with the CMFB capacitors beside
# it, then OTA2: two NMOS rows in a p-tap ring and one PMOS row in an n-tap ring.

RING_X = 42.5
WELL_X = 43.5
VSS_SPINE = -42.25
VDD_SPINE = -43.25

# switch bank
BANK_TOP = 11.4
NMOS_Y = 5.2
PMOS_Y = 13.2
WELL_BOTTOM = 12.0
WELL_TOP = 23.5
N_LINES = {"p1": 1.0, "p1e": 1.7, "p2": 2.4, "p2e": 3.1, "rst": 3.8}
P_LINES = {"rstb": 19.3, "p2eb": 20.0, "p2b": 20.7, "p1eb": 21.4, "p1b": 22.1}
LINE = 0.4

# channel A, one m2 track a net
TRACKS = {"vcm": 24.2, "o2n": 25.0, "cm2o": 25.8, "vbcm": 26.6, "s2p": 27.4, "ctp": 28.2}
TRACK = 0.5
DUMMY_VSS_Y = 29.1

# capacitor array
# Bottom plates of different nets keep 1.2 um apart and unrelated met3 keeps 1.34 um from a MIM (capm.2b,
# capm.11), so units of different nets sit 1.6 um apart and every foreign riser passes 1.4 um clear.
UNIT = 6.92
AY = 34.0
ROW_PITCH = UNIT + 1.0
COLUMNS = (-8.52, -17.04, -25.56)
JOIN_Y = AY + 2 * ROW_PITCH - 1.0 + 1.4
DUMMY = 2.0
CBP_X = -14.0
CTP_X = -12.8
S2P_X = -1.0
O2N_X = -30.8

# OTA2
OTA_BOTTOM = 55.6
LOWER_Y = OTA_BOTTOM + 1.2
LOWER_LINES = {net: OTA_BOTTOM + 6.3 + 0.8 * k for k, net in enumerate(("cm2i", "vbcm", "vbnc", "pd"))}
UPPER_Y = OTA_BOTTOM + 10.0
UPPER_LINES = {net: OTA_BOTTOM + 15.1 + 0.8 * k for k, net in enumerate(("a2n", "a2p", "vbnc"))}
OTA_RING_TOP = OTA_BOTTOM + 18.2
OTA_WELL_BOTTOM = OTA_BOTTOM + 18.8
PMOS_LINES = {net: OTA_BOTTOM + 19.8 + 0.8 * k for k, net in enumerate(("pd", "pdb", "vbpc", "ib"))}
OTA_PMOS_Y = OTA_BOTTOM + 23.6
OTA_WELL_TOP = OTA_BOTTOM + 32.8
FOLD_X = -9.0


def gate_to_line(cell, gate, line_y, x=None, height=LINE):
    """m1 stub from a gate strap to an m2 line above or below it, with the via on the line."""
    x = middle(gate) if x is None else x
    wire(cell, "m1", x - 0.15, min(line_y, gate.bottom), x + 0.15, max(line_y + height, gate.top))
    via(cell, db.DBox(x - 0.15, line_y, x + 0.15, line_y + height), "m1", "m2")



def line(cell, x0, x1, y, height=LINE):
    return wire(cell, "m2", x0, y, x1, y + height)


def riser_drop(cell, x, bottom, top, drops):
    """m3 riser from bottom to top with a via2 on each m2 run in drops (y, height)."""
    riser(cell, x, bottom, top)
    for y, height in drops:
        drop(cell, x, db.DBox(0, y, 0, y + height))


# Switch bank

def switch(cell, outer, inner, width, fingers, gates, middle_net_outer=True):
    """Transmission gate between two risers at x = outer and inner, NMOS below and PMOS above.

    With two fingers the middle column takes the net of the outer riser if middle_net_outer, else the inner.
    Returns the y of the bar that each riser must drop on, for the NMOS and the PMOS.
    """
    drops = {outer: [], inner: []}
    for model, length, y, gate_line, flip in (
        ("nfet_01v8_lvt", 0.15, NMOS_Y, N_LINES[gates[0]], True),
        ("pfet_01v8_lvt", 0.35, PMOS_Y, P_LINES[gates[1]], False),
    ):
        span = fingers * (length + 0.29) + 0.29
        device = mos(cell, grid((outer + inner) / 2 - span / 2), y, model, width / fingers, length, fingers, flip=flip)
        gate_to_line(cell, device["gate"], gate_line)
        source, drain = device["source"], device["drain"]
        if fingers == 1:
            bar(cell, source, y + 0.3, reach=[outer - 0.2], height=0.4)
            bar(cell, drain, y + 0.3, reach=[inner + 0.2], height=0.4)
            drops[outer].append(y + 0.3)
            drops[inner].append(y + 0.3)
        else:
            near, far = (outer, inner) if middle_net_outer else (inner, outer)
            bar(cell, source, y + 0.3, reach=[far - 0.2, far + 0.2], height=0.4)
            bar(cell, drain, y + 1.3, reach=[near - 0.2, near + 0.2], height=0.4)
            drops[far].append(y + 0.3)
            drops[near].append(y + 1.3)
    return drops


def bank_half(cell):
    """Left half of the bank, from the axis outwards.

    A (net, x) entry is a riser, a (switch, w, fingers, gates[, middle on outer]) entry the transmission gate
    between the risers either side of it, and None a break between risers that share no switch.
    """
    chain = [
        ("o2n", -4.0), ("rc", 2, 1, ("rst", "rstb")), ("s2p", -6.2), ("s4", 10, 2, ("p2e", "p2eb"), False),
        ("ctp", -9.0), ("s2", 5, 1, ("p1e", "p1eb")), ("vcm", -11.2), ("s3", 10, 2, ("p2", "p2b"), True),
        ("cbp", CBP_X), ("s1", 5, 1, ("p1", "p1b")), ("o1n", -16.2), None,
        ("vcm", -17.6), ("ro", 2, 1, ("rst", "rstb")), ("o2n", -19.8), None,
        ("o2n", O2N_X), ("m2o", 1, 1, ("p1", "p1b")), ("cron", -33.0), ("m1o", 1, 1, ("p2", "p2b")),
        ("vcm", -35.2), None,
        ("vbcm", -36.6), ("m1c", 1, 1, ("p2", "p2b")), ("crcn", -38.8), ("m2c", 1, 1, ("p1", "p1b")),
        ("cm2o", -41.0),
    ]
    risers = [entry for entry in chain if entry and len(entry) == 2]
    drops = {x: [] for _, x in risers}
    for index, entry in enumerate(chain):
        if entry is None or len(entry) == 2:
            continue
        _, width, fingers, gates, *rest = entry
        inner, outer = chain[index - 1][1], chain[index + 1][1]
        for x, ys in switch(cell, outer, inner, width, fingers, gates, *rest).items():
            drops[x] += [(y, 0.4) for y in ys]

    # phase lines inside the rings
    for y in N_LINES.values():
        line(cell, -RING_X + 1.0, 0, y)
    for y in P_LINES.values():
        line(cell, -RING_X + 1.0, 0, y)

    # risers up to their tracks, or on up to the array and the CMFB capacitors
    ends = {"o1n": PMOS_Y + 1.7, "cbp": AY + 0.5, "cron": 32.6, "crcn": 30.6, "cm2o": 36.6}
    for net, x in risers:
        bottom = min(y for y, _ in drops[x])
        top = ends.get(net, TRACKS.get(net, 0) + TRACK)
        track = [(TRACKS[net], TRACK)] if net in TRACKS else []
        riser_drop(cell, x, bottom, top, drops[x] + track)

    # channel A tracks
    line(cell, -35.4, 0, TRACKS["vcm"], TRACK)
    line(cell, O2N_X - 0.2, -3.8, TRACKS["o2n"], TRACK)
    line(cell, -41.2, 0, TRACKS["cm2o"], TRACK)
    line(cell, -36.8, 0, TRACKS["vbcm"], TRACK)
    line(cell, -6.4, S2P_X + 0.25, TRACKS["s2p"], TRACK)
    line(cell, CTP_X - 0.2, -8.8, TRACKS["ctp"], TRACK)
    riser_drop(cell, CTP_X, TRACKS["ctp"], AY - 1.4, [(TRACKS["ctp"], TRACK)])


# Capacitor array

def dummy(cell, x, y, width, height):
    """Dummy MIM strip; returns its bottom plate."""
    return mim(cell, x, y, width, contact=None, height=height)["bottom"]


def tie(cell, plate, x, y0, y1):
    """Both plates of a dummy onto an m3 tab running from the plate to y1, with the via3 on the tab."""
    top_edge = plate.top - 0.5 if y1 > plate.top else plate.bottom + 0.5
    wire(cell, "m3", x - 0.25, min(y0, y1), x + 0.25, max(y0, y1))
    wire(cell, "m4", x - 0.25, min(top_edge, y1), x + 0.25, max(top_edge, y1))


def array_half(cell):
    rows = (AY, AY + ROW_PITCH)
    for x in COLUMNS:
        for y in rows:
            mim(cell, x, y, UNIT, contact=None)
        # plates of the two rows joined in each column
        wire(cell, "m3", x - 0.2, rows[0] + UNIT, x + UNIT + 0.2, rows[1])
        wire(cell, "m4", x + 2.96, rows[0] + UNIT - 0.2, x + 3.96, rows[1] + 0.2)

    # Ci2 columns joined above the top row: o2n on m3 out to its spine, s2p on m4
    for x in (COLUMNS[0], COLUMNS[2]):
        wire(cell, "m3", x - 0.2, rows[1] + UNIT, x + UNIT + 0.2, JOIN_Y + 0.5)
        wire(cell, "m4", x + 0.1, rows[1] + UNIT - 0.2, x + UNIT - 0.1, JOIN_Y + 0.5)
    wire(cell, "m3", O2N_X - 0.2, JOIN_Y, COLUMNS[0] + UNIT + 0.2, JOIN_Y + 0.5)
    wire(cell, "m4", COLUMNS[2] + 0.1, JOIN_Y, COLUMNS[0] + UNIT - 0.1, JOIN_Y + 0.5)

    # s2p down the axis gap to its track
    wire(cell, "m4", S2P_X - 0.25, TRACKS["s2p"], S2P_X + 0.25, rows[1] + 4.0)
    for y in rows:
        wire(cell, "m4", S2P_X - 0.25, y + 2.0, COLUMNS[0] + UNIT - 0.5, y + 4.0)
    via(cell, db.DBox(S2P_X - 0.25, TRACKS["s2p"], S2P_X + 0.25, TRACKS["s2p"] + TRACK), "m2", "m4")

    # Cs2 out of the bottom: cbp riser into the plate, ctp through a via3 below it
    via(cell, db.DBox(CTP_X - 0.25, AY - 1.9, CTP_X + 0.25, AY - 1.4), "m3", "m4")
    wire(cell, "m4", CTP_X - 0.25, AY - 1.9, CTP_X + 0.25, AY + 1.0)

    # dummy ring: bottom pieces either side of the Cs2 exit, left strip, top piece
    low = AY - 1.6 - DUMMY
    high = JOIN_Y + 1.9
    left_end, right_start = CBP_X - 1.6, CTP_X + 1.65
    pieces = [
        dummy(cell, COLUMNS[2], low, left_end - COLUMNS[2], DUMMY),
        dummy(cell, right_start, low, COLUMNS[0] + UNIT - right_start, DUMMY),
    ]
    strip = dummy(cell, COLUMNS[2] - 1.6 - DUMMY, AY, DUMMY, 2 * ROW_PITCH - 1.0)
    top = dummy(cell, COLUMNS[2], high, COLUMNS[0] + UNIT - COLUMNS[2], DUMMY)

    # ties: bottom pieces to the vss line, the strip round the corner to the left piece, the top piece to
    # OTA2's ring
    for plate in pieces:
        x = middle(plate)
        tie(cell, plate, x, plate.bottom, DUMMY_VSS_Y)
        via(cell, db.DBox(x - 0.25, DUMMY_VSS_Y, x + 0.25, DUMMY_VSS_Y + 0.5), "m2", "m4")
    wire(cell, "m3", strip.left, pieces[0].bottom, strip.right, strip.bottom + 0.5)
    wire(cell, "m3", strip.left, pieces[0].bottom, pieces[0].left + 1.0, pieces[0].bottom + 1.0)
    wire(cell, "m4", strip.left + 0.3, pieces[0].bottom, strip.left + 1.3, strip.bottom + 0.6)
    via(cell, db.DBox(strip.left + 0.3, pieces[0].bottom + 0.1, strip.left + 1.3, pieces[0].bottom + 0.9), "m3", "m4")
    x = middle(top)
    tie(cell, top, x, top.top, OTA_BOTTOM + 0.5)
    via(cell, db.DBox(x - 0.25, OTA_BOTTOM, x + 0.25, OTA_BOTTOM + 0.5), "m1", "m3")
    via(cell, db.DBox(x - 0.25, top.top + 0.15, x + 0.25, top.top + 0.65), "m3", "m4")
    line(cell, VSS_SPINE - 0.2, 0, DUMMY_VSS_Y, 0.5)


def cmfb_capacitors(cell):
    # Crn low with cron on its right, CC2n above it with cm2o under its left edge
    refresh = mim(cell, -39.2, 30.3, 4.32, contact=None)
    via(cell, db.DBox(-33.25, 32.1, -32.75, 32.6), "m3", "m4")
    wire(cell, "m4", refresh["top"].right - 0.5, 32.1, -32.75, 32.6)
    fixed = mim(cell, -40.7, 36.3, 6.17, contact=None)
    via(cell, db.DBox(O2N_X - 0.25, 39.0, O2N_X + 0.25, 39.5), "m3", "m4")
    wire(cell, "m4", fixed["top"].right - 0.5, 39.0, O2N_X + 0.25, 39.5)

    # o2n spine from channel A past the array to OTA2's outputs
    riser(cell, O2N_X, TRACKS["o2n"], OTA_PMOS_Y + 3.5)


# OTA2

def ota_half(cell):
    # xmkn on cm2i, its sources down to the ring
    sink = mos(cell, -27.5, LOWER_Y, "nfet_01v8_lvt", 4, 0.5, 2)
    to_rail(cell, sink["source"], OTA_BOTTOM + 0.5)
    gate_to_line(cell, sink["gate"], LOWER_LINES["cm2i"], height=0.5)
    bar(cell, sink["drain"], LOWER_Y + 0.3, reach=[-24.8], height=0.4)

    # xmncn: o2n drains on the spine, sinkn sources down to xmkn
    cascode = mos(cell, -31.5, UPPER_Y, "nfet_01v8_lvt", 4, 1, 4)
    gate_to_line(cell, cascode["gate"], UPPER_LINES["vbnc"], height=0.5)
    bar(cell, cascode["drain"], UPPER_Y + 1.3, reach=[O2N_X - 0.2], height=0.4)
    bar(cell, cascode["source"], UPPER_Y + 0.3, reach=[-24.8], height=0.4)
    riser_drop(cell, -25.0, LOWER_Y + 0.3, UPPER_Y + 0.7, [(LOWER_Y + 0.3, 0.4), (UPPER_Y + 0.3, 0.4)])
    drop(cell, O2N_X, db.DBox(0, UPPER_Y + 1.3, 0, UPPER_Y + 1.7))

    # xmcn and xmsn: foldn on one bar, o2n drains on the spine
    pmos_cascode = mos(cell, -31.5, OTA_PMOS_Y, "pfet_01v8_lvt", 8, 1, 4, flip=True)
    source = mos(cell, -25.3, OTA_PMOS_Y, "pfet_01v8_lvt", 8, 1, 12, flip=True)
    to_rail(cell, source["source"], OTA_WELL_TOP - 0.5)
    gate_to_line(cell, pmos_cascode["gate"], PMOS_LINES["vbpc"], height=0.5)
    gate_to_line(cell, source["gate"], PMOS_LINES["ib"], height=0.5)
    bar(cell, pmos_cascode["source"] + source["drain"], OTA_PMOS_Y + 1.0, reach=[FOLD_X - 0.2, FOLD_X + 0.2])
    bar(cell, pmos_cascode["drain"], OTA_PMOS_Y + 3.0, reach=[O2N_X - 0.2])
    drop(cell, O2N_X, db.DBox(0, OTA_PMOS_Y + 3.0, 0, OTA_PMOS_Y + 3.5))

    # gate lines that span both halves
    line(cell, -31.0, 0, LOWER_LINES["cm2i"], 0.5)
    line(cell, -31.0, 0, UPPER_LINES["vbnc"], 0.5)
    line(cell, -31.0, 0, PMOS_LINES["vbpc"], 0.5)
    line(cell, -25.0, 0, PMOS_LINES["ib"], 0.5)


def ota_center(cell):
    # xmpd, xmpbn, xmpbc: drains ib, vbcm, vbnc on one gate strap
    mirror = mos(cell, -4.015, OTA_PMOS_Y, "pfet_01v8_lvt", 8, 1, 6, flip=True)
    to_rail(cell, mirror["source"], OTA_WELL_TOP - 0.5)
    gate_to_line(cell, mirror["gate"], PMOS_LINES["ib"], x=-1.0, height=0.5)
    ib_column, vbcm_column, vbnc_column = mirror["drain"]
    bar(cell, [ib_column], OTA_PMOS_Y + 2.0, reach=[-2.8, -2.4])
    bar(cell, [vbcm_column], OTA_PMOS_Y + 3.0, reach=[-0.2, 0.2])
    bar(cell, [vbnc_column], OTA_PMOS_Y + 4.0, reach=[2.36, 2.76])
    riser_drop(cell, -2.6, PMOS_LINES["ib"], OTA_PMOS_Y + 2.5, [(PMOS_LINES["ib"], 0.5), (OTA_PMOS_Y + 2.0, 0.5)])

    # xmpbp, the vbpc diode
    diode = mos(cell, -7.5, OTA_PMOS_Y, "pfet_01v8_lvt", 3, 1, 1, flip=True)
    to_rail(cell, diode["source"], OTA_WELL_TOP - 0.5)
    gate_to_line(cell, diode["gate"], PMOS_LINES["vbpc"], height=0.5)
    bar(cell, diode["drain"], OTA_PMOS_Y + 1.0, reach=[-6.3, -5.9])
    riser_drop(cell, -6.1, PMOS_LINES["vbpc"], OTA_PMOS_Y + 1.5, [(PMOS_LINES["vbpc"], 0.5), (OTA_PMOS_Y + 1.0, 0.5)])

    # pair, B A A B with dummy ends: xmin outside on a2n, xmip inside on a2p
    pair = mos(cell, -3.305, UPPER_Y, "nfet_01v8_lvt", 3, 0.5, 8, dummies=True, groups=[2, 4, 2])
    columns = pair["drain"]
    bar(cell, pair["source"], UPPER_Y + 0.2, reach=[-1.3, -0.9])
    bar(cell, columns[1:3], UPPER_Y + 1.1, reach=[FOLD_X - 0.2])
    bar(cell, columns[0::3], UPPER_Y + 2.0, reach=[-FOLD_X + 0.2])
    for x, y in ((FOLD_X, UPPER_Y + 1.1), (-FOLD_X, UPPER_Y + 2.0)):
        riser_drop(cell, x, y, OTA_PMOS_Y + 1.5, [(y, 0.5), (OTA_PMOS_Y + 1.0, 0.5)])
    a2n_line = line(cell, -2.6, 2.6, UPPER_LINES["a2n"], 0.5)
    a2p_line = line(cell, -1.0, 4.0, UPPER_LINES["a2p"], 0.5)
    for strap in pair["gates"][0::2]:
        gate_to_line(cell, strap, UPPER_LINES["a2n"], height=0.5)
    gate_to_line(cell, pair["gates"][1], UPPER_LINES["a2p"], height=0.5)

    # tail, xmnbn, xmnbp on vbcm
    tail = mos(cell, -2.12, LOWER_Y, "nfet_01v8_lvt", 4, 0.5, 5)
    vbcm_diode = mos(cell, -5.0, LOWER_Y, "nfet_01v8_lvt", 4, 0.5, 1)
    vbpc_sink = mos(cell, 3.6, LOWER_Y, "nfet_01v8_lvt", 4, 0.5, 1)
    for device in (tail, vbcm_diode, vbpc_sink):
        to_rail(cell, device["source"], OTA_BOTTOM + 0.5)
        gate_to_line(cell, device["gate"], LOWER_LINES["vbcm"], height=0.5)
    bar(cell, tail["drain"], LOWER_Y + 0.3, reach=[-1.3, -0.9], height=0.4)
    riser_drop(cell, -1.1, LOWER_Y + 0.3, UPPER_Y + 0.6, [(LOWER_Y + 0.3, 0.4), (UPPER_Y + 0.2, 0.5)])
    bar(cell, vbcm_diode["drain"], LOWER_Y + 0.3, reach=[-4.3, -3.9], height=0.4)
    riser_drop(cell, -4.1, LOWER_Y + 0.3, LOWER_LINES["vbcm"] + 0.5, [(LOWER_Y + 0.3, 0.4), (LOWER_LINES["vbcm"], 0.5)])
    bar(cell, vbpc_sink["drain"], LOWER_Y + 0.3, reach=[4.3, 4.7], height=0.4)
    riser_drop(cell, 4.5, LOWER_Y + 0.3, PMOS_LINES["vbpc"] + 0.5, [(LOWER_Y + 0.3, 0.4), (PMOS_LINES["vbpc"], 0.5)])

    # xmnbc, the vbnc diode
    vbnc_diode = mos(cell, -9.0, LOWER_Y, "nfet_01v8_lvt", 1.5, 2, 1)
    to_rail(cell, vbnc_diode["source"], OTA_BOTTOM + 0.5)
    gate_to_line(cell, vbnc_diode["gate"], LOWER_LINES["vbnc"], height=0.5)
    bar(cell, vbnc_diode["drain"], LOWER_Y + 0.3, reach=[-6.8, -6.4], height=0.4)
    riser_drop(cell, -6.6, LOWER_Y + 0.3, LOWER_LINES["vbnc"] + 0.5, [(LOWER_Y + 0.3, 0.4), (LOWER_LINES["vbnc"], 0.5)])

    # vbcm from the bank up the axis, vbnc from xmpbc down to both lines
    riser_drop(cell, 0, TRACKS["vbcm"], OTA_PMOS_Y + 3.5,
               [(TRACKS["vbcm"], TRACK), (LOWER_LINES["vbcm"], 0.5), (OTA_PMOS_Y + 3.0, 0.5)])
    riser_drop(cell, 2.56, LOWER_LINES["vbnc"], OTA_PMOS_Y + 4.5,
               [(LOWER_LINES["vbnc"], 0.5), (UPPER_LINES["vbnc"], 0.5), (OTA_PMOS_Y + 4.0, 0.5)])
    line(cell, -9.2, 12.3, LOWER_LINES["vbnc"], 0.5)
    line(cell, -5.2, 10.6, LOWER_LINES["vbcm"], 0.5)

    # power-down: pull-ups on ib and vbpc, pull-downs on vbcm and vbnc, and the pd inverter
    pull_ib = mos(cell, 4.7, OTA_PMOS_Y, "pfet_01v8", 0.42, 0.15, 1, flip=True)
    pull_vbpc = mos(cell, 6.1, OTA_PMOS_Y, "pfet_01v8", 0.42, 0.15, 1, flip=True)
    inverter_p = mos(cell, 7.5, OTA_PMOS_Y, "pfet_01v8", 0.84, 0.15, 1, flip=True)
    for device in (pull_ib, pull_vbpc, inverter_p):
        to_rail(cell, device["source"], OTA_WELL_TOP - 0.5)
    gate_to_line(cell, pull_ib["gate"], PMOS_LINES["pdb"], height=0.5)
    gate_to_line(cell, pull_vbpc["gate"], PMOS_LINES["pdb"], height=0.5)
    gate_to_line(cell, inverter_p["gate"], PMOS_LINES["pd"], height=0.5)
    # Each drain column runs on above the diffusion, where its via fits.
    for device, net, x in ((pull_ib, "ib", 5.65), (pull_vbpc, "vbpc", 6.75), (inverter_p, "pdb", 7.9)):
        column = device["drain"][0]
        wire(cell, "m1", column.left, column.bottom, column.right, column.top + 0.6)
        run = bar(cell, [column], column.top + 0.1, reach=[x - 0.2, x + 0.2])
        if net == "pdb":
            pdb_run = run
        else:
            riser_drop(cell, x, PMOS_LINES[net], run.top, [(PMOS_LINES[net], 0.5), (run.bottom, 0.5)])

    pull_vbcm = mos(cell, 9.5, LOWER_Y, "nfet_01v8", 0.42, 0.15, 1)
    pull_vbnc = mos(cell, 11.0, LOWER_Y, "nfet_01v8", 0.42, 0.15, 1)
    inverter_n = mos(cell, 7.3, LOWER_Y, "nfet_01v8", 0.42, 0.15, 1)
    for device in (pull_vbcm, pull_vbnc, inverter_n):
        to_rail(cell, device["source"], OTA_BOTTOM + 0.5)
        gate_to_line(cell, device["gate"], LOWER_LINES["pd"], height=0.5)
    runs = []
    for device, x in ((inverter_n, 7.9), (pull_vbcm, 10.1), (pull_vbnc, 11.6)):
        column = device["drain"][0]
        wire(cell, "m1", column.left, column.bottom - 0.55, column.right, column.top)
        runs.append(bar(cell, [column], column.bottom - 0.5, reach=[x - 0.2, x + 0.2], height=0.4))
    riser_drop(cell, 7.9, runs[0].bottom, pdb_run.top,
               [(runs[0].bottom, 0.4), (PMOS_LINES["pdb"], 0.5), (pdb_run.bottom, 0.5)])
    riser_drop(cell, 10.1, runs[1].bottom, LOWER_LINES["vbcm"] + 0.5, [(runs[1].bottom, 0.4), (LOWER_LINES["vbcm"], 0.5)])
    riser_drop(cell, 11.6, runs[2].bottom, LOWER_LINES["vbnc"] + 0.5, [(runs[2].bottom, 0.4), (LOWER_LINES["vbnc"], 0.5)])

    # pd lines, joined by a riser
    pd_line = line(cell, 5.0, 12.0, LOWER_LINES["pd"], 0.5)
    line(cell, 4.8, 8.5, PMOS_LINES["pd"], 0.5)
    line(cell, 4.8, 8.5, PMOS_LINES["pdb"], 0.5)
    riser_drop(cell, 5.3, LOWER_LINES["pd"], PMOS_LINES["pd"] + 0.5, [(LOWER_LINES["pd"], 0.5), (PMOS_LINES["pd"], 0.5)])
    return a2p_line, a2n_line, pd_line


def rings(cell):
    ring(cell, "p", db.DBox(-RING_X, 0, RING_X, BANK_TOP), 0.5)
    ring(cell, "n", db.DBox(-WELL_X, WELL_BOTTOM, WELL_X, WELL_TOP), 0.5)
    ring(cell, "p", db.DBox(-RING_X, OTA_BOTTOM, RING_X, OTA_RING_TOP), 0.5)
    ring(cell, "n", db.DBox(-WELL_X, OTA_WELL_BOTTOM, WELL_X, OTA_WELL_TOP), 0.5)

    # vss and vdd spines on both edges
    for sign in (1, -1):
        x = sign * VSS_SPINE
        riser(cell, x, 4.0, OTA_BOTTOM + 10.0)
        for y in (4.0, OTA_BOTTOM + 9.5):
            pad(cell, x, y + 0.25, "m1", "m3")
        drop(cell, x, db.DBox(0, DUMMY_VSS_Y, 0, DUMMY_VSS_Y + 0.5))
        x = sign * VDD_SPINE
        riser(cell, x, 17.0, OTA_WELL_TOP - 6.0)
        for y in (17.0, OTA_WELL_TOP - 6.5):
            pad(cell, x, y + 0.25, "m1", "m3")


def bank_center(cell):
    # xrcmn, xrcmp between cm2o and vbcm
    for model, length, y, gate_line, flip in (
        ("nfet_01v8_lvt", 0.15, NMOS_Y, N_LINES["rst"], True),
        ("pfet_01v8_lvt", 0.35, PMOS_Y, P_LINES["rstb"], False),
    ):
        device = mos(cell, grid(-2.0 - (length + 0.58) / 2), y, model, 1, length, 1, flip=flip)
        gate_to_line(cell, device["gate"], gate_line)
        bar(cell, device["source"], y + 0.3, reach=[-3.2], height=0.4)
        bar(cell, device["drain"], y + 0.3, reach=[-0.8], height=0.4)
    for x, net in ((-3.0, "cm2o"), (-1.0, "vbcm")):
        riser_drop(cell, x, NMOS_Y + 0.3, TRACKS[net] + TRACK,
                   [(NMOS_Y + 0.3, 0.4), (PMOS_Y + 0.3, 0.4), (TRACKS[net], TRACK)])

    # reset inverter, sources up to the ring sides
    inverter_n = mos(cell, 1.0, NMOS_Y, "nfet_01v8", 0.65, 0.15, 1, flip=True)
    inverter_p = mos(cell, 1.0, PMOS_Y + 0.8, "pfet_01v8", 1.3, 0.15, 1, flip=True)
    to_rail(cell, inverter_n["source"], BANK_TOP - 0.5)
    to_rail(cell, inverter_p["source"], WELL_TOP - 0.5)
    gate_to_line(cell, inverter_n["gate"], N_LINES["rst"])
    gate = inverter_p["gate"]
    wire(cell, "m1", 0.05, gate.bottom, gate.right, gate.top)
    pad(cell, 0.3, middle_y(gate), "m1", "m3")
    riser_drop(cell, 0.3, N_LINES["rst"], middle_y(gate) + 0.25, [(N_LINES["rst"], LINE)])
    bar(cell, inverter_n["drain"], NMOS_Y + 0.1, reach=[2.5], height=0.4)
    bar(cell, inverter_p["drain"], PMOS_Y + 0.9, reach=[2.5], height=0.4)
    riser_drop(cell, 2.3, NMOS_Y + 0.1, P_LINES["rstb"] + LINE,
               [(NMOS_Y + 0.1, 0.4), (PMOS_Y + 0.9, 0.4), (P_LINES["rstb"], LINE)])


def half_side(cell):
    bank_half(cell)
    array_half(cell)
    cmfb_capacitors(cell)
    ota_half(cell)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("int2")

    # The P half is drawn once, placed as is and mirrored about x = 0, then flattened.
    mirrored(top, half_side)
    rings(top)
    bank_center(top)
    a2p_line, a2n_line, pd_line = ota_center(top)
    top.flatten(True)

    # ports
    def track(net, x0, x1):
        return db.DBox(x0, TRACKS[net], x1, TRACKS[net] + TRACK)

    ports = {
        "o1p": ("m3", db.DBox(16.0, PMOS_Y, 16.4, PMOS_Y + 1.0)),
        "o1n": ("m3", db.DBox(-16.4, PMOS_Y, -16.0, PMOS_Y + 1.0)),
        "s2p": ("m4", db.DBox(S2P_X - 0.25, AY - 3.0, S2P_X + 0.25, AY - 2.0)),
        "s2n": ("m4", db.DBox(-S2P_X - 0.25, AY - 3.0, -S2P_X + 0.25, AY - 2.0)),
        "a2p": ("m2", db.DBox(3.0, a2p_line.bottom, 4.0, a2p_line.top)),
        "a2n": ("m2", db.DBox(-2.6, a2n_line.bottom, -1.6, a2n_line.top)),
        "o2p": ("m3", db.DBox(-O2N_X - 0.2, OTA_BOTTOM + 14.0, -O2N_X + 0.2, OTA_BOTTOM + 15.0)),
        "o2n": ("m3", db.DBox(O2N_X - 0.2, OTA_BOTTOM + 14.0, O2N_X + 0.2, OTA_BOTTOM + 15.0)),
        "cm2o": ("m2", track("cm2o", -10.0, -9.0)),
        "cm2i": ("m2", db.DBox(-20.0, LOWER_LINES["cm2i"], -19.0, LOWER_LINES["cm2i"] + 0.5)),
        "vcm": ("m2", track("vcm", -10.0, -9.0)),
        "rst": ("m2", db.DBox(-10.0, N_LINES["rst"], -9.0, N_LINES["rst"] + LINE)),
        "pd": ("m2", db.DBox(11.0, pd_line.bottom, 12.0, pd_line.top)),
        "ib2": ("m2", db.DBox(-20.0, PMOS_LINES["ib"], -19.0, PMOS_LINES["ib"] + 0.5)),
        "vdd": ("m1", db.DBox(-10.0, OTA_WELL_TOP - 0.5, 10.0, OTA_WELL_TOP)),
        "vss": ("m1", db.DBox(-10.0, 0.0, 10.0, 0.5)),
    }
    for name in ("p1", "p1e", "p2", "p2e"):
        ports[name] = ("m2", db.DBox(-36.0, N_LINES[name], -35.0, N_LINES[name] + LINE))
    for name in ("p1b", "p1eb", "p2b", "p2eb"):
        ports[name] = ("m2", db.DBox(-36.0, P_LINES[name], -35.0, P_LINES[name] + LINE))
    write_cell(top, ports)


if __name__ == "__main__":
    main()
