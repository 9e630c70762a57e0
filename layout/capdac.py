# Layout of the stage-2 capacitive DAC, drawn with klayout.db

import klayout.db as db

from devices import bar, drop, gate_stub, mim, mirrored, mos, rect, ring, riser, to_rail, via, wire, write_cell

# Floorplan (um): the s2p half lies left of x = 0 and is mirrored to make the s2n half. From the bottom: the Cd2
# row with a dummy unit at each end, the NMOS ring (gate logic at the outer end, switches beside the axis, gate
# tracks above them), the PMOS ring (gate tracks below its row). Risers between the paired switches carry bp,
# vcm and tp up through both rings.

UNIT = 6.92
CD2_SIDE = UNIT
UNIT_PITCH = UNIT + 1.6
CAP_Y = 1.0
EDGE = 17.5
VSS_EDGE = 9.5
NMOS_Y = 10.7
PMOS_Y = 31.4
VDD_EDGE = 38.6
NMOS_RING = db.DBox(-EDGE, VSS_EDGE, EDGE, 24.0)
PMOS_RING = db.DBox(-EDGE, 25.0, EDGE, VDD_EDGE)
LANDING_Y = 9.4

# Gate and supply tracks (met2, bottom edge), above the NMOS straps and below the PMOS straps
NMOS_TRACKS = {"vcm": 17.8, "vrefn": 18.6, "g1": 19.4, "p1": 20.2, "p2": 21.0, "p2b": 21.8, "x": 22.6}
PMOS_TRACKS = {"x": 26.0, "p2b": 26.8, "p2": 27.6, "p1b": 28.4, "g2": 29.2, "vrefp": 30.0}
TRACK = 0.4

# Riser centres
G1_X = -14.035
G2_X = -9.95
VREFN_X = -6.75
VREFP_X = -6.85
BP_X = -5.235
VCM_X = -3.835
TP_X = -2.435
S2_X = -0.95
X_JOIN = -16.0
P2B_JOIN = -16.8


def columns(device):
    return sorted(device["source"] + device["drain"], key=lambda column: column.left)


def track(cell, y, x0, x1):
    return wire(cell, "m2", x0, y, x1, y + TRACK)


def landing(cell, x, y):
    drop(cell, x, db.DBox(0, y, 0, y + TRACK))


def logic(cell):
    # XNR1N, XNR1M, XNA1N, XNA1M
    nor_m = mos(cell, -15.0, NMOS_Y, "nfet_01v8", 0.65, 0.15, 1)
    nor_n = mos(cell, -13.8, NMOS_Y, "nfet_01v8", 0.65, 0.15, 1)
    nand_n = mos(cell, -12.4, NMOS_Y, "nfet_01v8", 1.3, 0.15, 1)
    nand_m = mos(cell, -11.2, NMOS_Y, "nfet_01v8", 1.3, 0.15, 1)
    # One implant window covers each pair, since the devices' own windows would stand closer than the implant
    # spacing.
    rect(cell, "nsdm", (-15.125, NMOS_Y - 0.125, -12.945, NMOS_Y + 0.775))
    rect(cell, "nsdm", (-12.525, NMOS_Y - 0.125, -10.345, NMOS_Y + 1.425))
    to_rail(cell, [columns(nor_m)[0], columns(nor_n)[1], columns(nand_n)[0]], VSS_EDGE + 0.5)

    # XNR1P, XNR1Q, XNA1P, XNA1Q
    nor_p = mos(cell, -16.5, PMOS_Y, "pfet_01v8", 2, 0.15, 1, flip=True)
    nor_q = mos(cell, -15.3, PMOS_Y, "pfet_01v8", 2, 0.15, 1, flip=True)
    nand_p = mos(cell, -10.915, PMOS_Y, "pfet_01v8", 1, 0.15, 1, flip=True)
    nand_q = mos(cell, -9.715, PMOS_Y, "pfet_01v8", 1, 0.15, 1, flip=True)
    rect(cell, "psdm", (-16.625, PMOS_Y - 0.125, -14.445, PMOS_Y + 2.125))
    rect(cell, "psdm", (-11.04, PMOS_Y - 0.125, -8.86, PMOS_Y + 1.125))
    to_rail(cell, [columns(nor_p)[0], columns(nand_p)[0], columns(nand_q)[1]], VDD_EDGE - 0.5)

    # g1x and g2x inside the series pairs
    bar(cell, [columns(nor_p)[1], columns(nor_q)[0]], PMOS_Y + 0.1)
    bar(cell, [columns(nand_n)[1], columns(nand_m)[0]], NMOS_Y + 0.1)

    # g1 and g2 outputs, up and down to their switch gates
    bar(cell, [columns(nor_m)[1], columns(nor_n)[0]], NMOS_Y + 0.1)
    bar(cell, [columns(nor_q)[1]], PMOS_Y + 0.1, reach=[G1_X + 0.2])
    bar(cell, [columns(nand_m)[1]], NMOS_Y + 0.1, reach=[G2_X + 0.2])
    bar(cell, [columns(nand_p)[1], columns(nand_q)[0]], PMOS_Y + 0.1)
    for x in (G1_X, G2_X):
        riser(cell, x, NMOS_Y + 0.1, PMOS_Y + 0.6)
        drop(cell, x, db.DBox(0, NMOS_Y + 0.1, 0, NMOS_Y + 0.6))
        drop(cell, x, db.DBox(0, PMOS_Y + 0.1, 0, PMOS_Y + 0.6))
    landing(cell, G1_X, NMOS_TRACKS["g1"])
    landing(cell, G2_X, PMOS_TRACKS["g2"])

    # gates
    for device, name in ((nor_m, "x"), (nor_n, "p2b"), (nand_n, "p2"), (nand_m, "x")):
        gate_stub(cell, device, NMOS_TRACKS[name])
    for device, name in ((nor_p, "p2b"), (nor_q, "x"), (nand_p, "p2"), (nand_q, "x")):
        gate_stub(cell, device, PMOS_TRACKS[name])


def switches(cell):
    # XBNP, XBCPN, XTCPN, XTSPN
    row_n = [mos(cell, -6.3 + 1.4 * k, NMOS_Y, "nfet_01v8_lvt", w, 0.15, 1) for k, w in enumerate((2, 3, 3, 6))]
    # XBPP, XBCPP, XTCPP, XTSPP
    row_p = [mos(cell, -6.4 + 1.4 * k, PMOS_Y, "pfet_01v8_lvt", w, 0.35, 1, flip=True)
             for k, w in enumerate((3, 3, 3, 6))]

    # one implant and lvtn window for each row
    for kind, lvt, y, height in (("nsdm", (-6.48, -1.19), NMOS_Y, 6), ("psdm", (-6.58, -1.09), PMOS_Y, 6)):
        rect(cell, kind, (lvt[0] + 0.055, y - 0.125, lvt[1] - 0.055, y + height + 0.125))
        rect(cell, "lvtn", (lvt[0], y - 0.18, lvt[1], y + height + 0.18))

    # bp, vcm, tp between the pairs, s2p beyond the last; vrefn and vrefp beyond the first
    for row, y in ((row_n, NMOS_Y + 0.1), (row_p, PMOS_Y + 0.1)):
        for left, right, x in zip(row, row[1:], (BP_X, VCM_X, TP_X)):
            bar(cell, [columns(left)[1], columns(right)[0]], y)
            drop(cell, x, db.DBox(0, y, 0, y + 0.5))
        bar(cell, [columns(row[3])[1]], y, reach=[S2_X + 0.2])
        drop(cell, S2_X, db.DBox(0, y, 0, y + 0.5))
    bar(cell, [columns(row_n[0])[0]], NMOS_Y + 0.1, reach=[VREFN_X - 0.2])
    drop(cell, VREFN_X, db.DBox(0, NMOS_Y + 0.1, 0, NMOS_Y + 0.6))
    riser(cell, VREFN_X, NMOS_Y + 0.1, NMOS_TRACKS["vrefn"] + TRACK)
    landing(cell, VREFN_X, NMOS_TRACKS["vrefn"])
    bar(cell, [columns(row_p[0])[0]], PMOS_Y + 0.1, reach=[VREFP_X - 0.2])
    drop(cell, VREFP_X, db.DBox(0, PMOS_Y + 0.1, 0, PMOS_Y + 0.6))
    riser(cell, VREFP_X, PMOS_TRACKS["vrefp"], PMOS_Y + 0.6)
    landing(cell, VREFP_X, PMOS_TRACKS["vrefp"])

    riser(cell, BP_X, NMOS_Y + 0.1, PMOS_Y + 0.6)
    riser(cell, VCM_X, NMOS_Y + 0.1, PMOS_Y + 0.6)
    landing(cell, VCM_X, NMOS_TRACKS["vcm"])
    riser(cell, TP_X, LANDING_Y, PMOS_Y + 0.6)
    riser(cell, S2_X, NMOS_Y + 0.1, PMOS_Y + 0.6)

    # gates: g1 and g2 from the logic, the phases from the tracks
    for device, name in zip(row_n, ("g1", "p1", "p1", "p2")):
        gate_stub(cell, device, NMOS_TRACKS[name])
    for device, name in zip(row_p, ("g2", "p1b", "p1b", "p2b")):
        gate_stub(cell, device, PMOS_TRACKS[name])


def tracks(cell):
    # phases and references run across the axis; x stops short of it (decb here, dec in the mirror)
    for tracks_y in (NMOS_TRACKS, PMOS_TRACKS):
        for name, y in tracks_y.items():
            if name not in ("x", "g1", "g2"):
                track(cell, y, -EDGE, 0)
    track(cell, NMOS_TRACKS["x"], -EDGE, -10.5)
    track(cell, PMOS_TRACKS["x"], -EDGE, -9.0)
    track(cell, NMOS_TRACKS["g1"], G1_X - 0.2, -5.7)
    track(cell, PMOS_TRACKS["g2"], G2_X - 0.2, -5.7)

    # x and p2b joined beyond the devices, p2 on the axis
    for x, name in ((X_JOIN, "x"), (P2B_JOIN, "p2b"), (0, "p2")):
        riser(cell, x, NMOS_TRACKS[name], PMOS_TRACKS[name] + TRACK)
        landing(cell, x, NMOS_TRACKS[name])
        landing(cell, x, PMOS_TRACKS[name])


def capacitors(cell):
    # XCDP beside the axis, a dummy unit outside it with both plates on vss
    unit = mim(cell, -0.8 - CD2_SIDE, CAP_Y, CD2_SIDE, contact=None)
    dummy = mim(cell, -0.8 - UNIT - UNIT_PITCH, CAP_Y, UNIT, contact="left")

    # tp from the top plate up to the riser, bp where the riser meets the plate
    wire(cell, "m4", TP_X - 0.2, unit["top"].top - 0.5, TP_X + 0.2, LANDING_Y + TRACK)
    via(cell, db.DBox(TP_X - 0.2, LANDING_Y, TP_X + 0.2, LANDING_Y + TRACK), "m3", "m4")
    riser(cell, BP_X, unit["bottom"].top - 0.5, NMOS_Y + 0.6)

    # dummy plates joined, then up to the NMOS ring
    wire(cell, "m4", dummy["strip"].left, CAP_Y + 2.0, dummy["top"].left + 0.5, CAP_Y + 4.0)
    wire(cell, "m3", -14.0, dummy["bottom"].top - 0.5, -12.0, VSS_EDGE + 0.5)
    via(cell, db.DBox(-14.0, VSS_EDGE, -12.0, VSS_EDGE + 0.5), "m1", "m3")


def half_side(cell):
    logic(cell)
    switches(cell)
    tracks(cell)
    capacitors(cell)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("capdac")

    # The s2p half is drawn once, placed as is and mirrored about x = 0, then flattened.
    mirrored(top, half_side)
    ring(top, "p", NMOS_RING, 0.5)
    ring(top, "n", PMOS_RING, 0.5)
    top.flatten(True)

    # ports
    def on_track(tracks_y, name, x0, x1):
        return ("m2", db.DBox(x0, tracks_y[name], x1, tracks_y[name] + TRACK))

    ports = {
        "dec": on_track(NMOS_TRACKS, "x", 16.0, 17.0),
        "decb": on_track(NMOS_TRACKS, "x", -17.0, -16.0),
        "p1": on_track(NMOS_TRACKS, "p1", -1.0, 1.0),
        "p1b": on_track(PMOS_TRACKS, "p1b", -1.0, 1.0),
        "p2": on_track(NMOS_TRACKS, "p2", -3.0, -2.0),
        "p2b": on_track(NMOS_TRACKS, "p2b", -1.0, 1.0),
        "vrefp": on_track(PMOS_TRACKS, "vrefp", -1.0, 1.0),
        "vrefn": on_track(NMOS_TRACKS, "vrefn", -1.0, 1.0),
        "vcm": on_track(NMOS_TRACKS, "vcm", -1.0, 1.0),
        "s2p": ("m3", db.DBox(S2_X - 0.2, 14.0, S2_X + 0.2, 15.0)),
        "s2n": ("m3", db.DBox(-S2_X - 0.2, 14.0, -S2_X + 0.2, 15.0)),
        "vdd": ("m1", db.DBox(-5.0, VDD_EDGE - 0.5, 5.0, VDD_EDGE)),
        "vss": ("m1", db.DBox(-5.0, VSS_EDGE, 5.0, VSS_EDGE + 0.5)),
    }
    write_cell(top, ports)


if __name__ == "__main__":
    main()
