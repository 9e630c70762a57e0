# Layout of the non-overlapping clock generator, drawn with klayout.db

import klayout.db as db

from devices import bar, drop, mirrored, mos, rect, riser, tap, to_rail, via, widen_li, wire, write_cell

# Floorplan (um): two logic rows, each a p-tap rail, the NMOS row, a channel of four met2 tracks, the PMOS row and
# an n-tap rail. The input buffer and delay chain fill the lower row. The upper row holds phase 2's path right of
# x = 0, drawn once and mirrored for phase 1, each running outwards from its nand. Every gate's output is a met3
# riser just right of its devices, from the NMOS drain bar to the PMOS one. The feedback lines cross at the axis.

HALF = 32.0
PHASE_ROW = 13.1
N_TOP = 3.0
P_BOTTOM = 7.7
N_BAR = N_TOP - 0.5
P_BAR = P_BOTTOM
STACK_BAR = N_TOP - 1.8
VSS_EDGE = 0.45
VDD_EDGE = 11.85
# channel tracks 1 to 4, from the bottom
TRACKS = (4.0, 4.8, 5.6, 6.4)
TRACK = 0.4

# risers at the axis: the feedback crossing and the enables from the lower row
FB_OUT_X = 0.6
FB_IN_X = 1.5
ENABLE_X = 2.4
NAND_X = 3.0

# front-end chain start, and Xb3 just right of the enable riser
FRONT_X = -26.0
LAST_X = 3.2

# inverter sizes: NMOS finger width and count, PMOS finger width and count, NMOS and PMOS length
SIZES = {
    "inv": (1, 1, 3.6, 1, 0.15, 0.18),
    "inv2": (2, 1, 3.0, 2, 0.15, 0.15),
    "inv3": (1.5, 2, 3.6, 3, 0.15, 0.18),
    "long": (0.42, 1, 1.26, 1, 0.5, 0.5),
    "pd": (0.42, 1, 1.0, 1, 0.15, 0.18),
    "nand": (2, 1, 3.6, 1, 0.15, 0.18),
}


def track(cell, row, number, x0, x1, layer="m2"):
    return wire(cell, layer, x0, row + TRACKS[number], x1, row + TRACKS[number] + TRACK)


def landing(cell, x, row, number, bottom="m2", top="m3"):
    drop(cell, x, db.DBox(0, row + TRACKS[number], 0, row + TRACKS[number] + TRACK), bottom, top)


def link(cell, row, number, riser_x, gate_x):
    """A net on one track, from its driver's riser to the gate lines it feeds."""
    track(cell, row, number, min(riser_x - 0.2, gate_x - 0.15), max(riser_x + 0.2, gate_x + 0.15))
    landing(cell, riser_x, row, number)


def gate_line(cell, row, nmos, pmos, number):
    """Met1 from the NMOS strap up to the PMOS strap, with a via on the input track."""
    x = nmos["diff"].left + 0.29 + nmos["length"] / 2
    wire(cell, "m1", x - 0.15, nmos["gate"].bottom, x + 0.15, pmos["gate"].top)
    y = row + TRACKS[number]
    via(cell, db.DBox(x - 0.15, y, x + 0.15, y + TRACK), "m1", "m2")
    return x


def output(cell, row, drains_n, drains_p, x):
    """Drain bars to a met3 riser at x."""
    for columns, y in ((drains_n, row + N_BAR), (drains_p, row + P_BAR)):
        drop(cell, x, bar(cell, columns, y, reach=[x + 0.2]))
    riser(cell, x, row + N_BAR, row + P_BAR + 0.5)


def pair(cell, x, row, size, grounded=True):
    """NMOS and PMOS of one gate input, gates aligned, sources on the rails."""
    wn, nfn, wp, nfp, ln, lp = SIZES[size]
    nmos = mos(cell, x, row + N_TOP - wn, "nfet_01v8", wn, ln, nfn)
    pmos = mos(cell, x, row + P_BOTTOM, "pfet_01v8", wp, lp, nfp, flip=True)
    nmos["length"] = ln
    if grounded:
        to_rail(cell, nmos["source"], row + VSS_EDGE)
    to_rail(cell, pmos["source"], row + VDD_EDGE)
    if wn < 1:
        widen_li(cell, nmos, row + N_TOP - wn - 0.05)
    return nmos, pmos


def inverter(cell, x, row, size, into):
    """Inverter at x with its input on track into; returns its gate line, its riser and the next free x."""
    nmos, pmos = pair(cell, x, row, size)
    gate = gate_line(cell, row, nmos, pmos, into)
    riser_x = max(nmos["diff"].right, pmos["diff"].right) + 0.3
    output(cell, row, nmos["drain"], pmos["drain"], riser_x)
    return gate, riser_x, riser_x + 0.5


def nand(cell, x, row, a_track, b_track):
    """Nand2: the b input (bottom of the stack) at x, the a input beside it."""
    bottom_n, bottom_p = pair(cell, x, row, "nand")
    top_n, top_p = pair(cell, x + 1.4, row, "nand", grounded=False)
    b = gate_line(cell, row, bottom_n, bottom_p, b_track)
    a = gate_line(cell, row, top_n, top_p, a_track)
    bar(cell, bottom_n["drain"] + top_n["source"], row + STACK_BAR)
    riser_x = top_p["diff"].right + 0.3
    output(cell, row, top_n["drain"], bottom_p["drain"] + top_p["drain"], riser_x)
    return a, b, riser_x, riser_x + 0.5


def chain(cell, x, row, sizes, riser_x):
    """Inverters in a line, each fed on track 1 from the one before."""
    for size in sizes:
        gate, next_riser, x = inverter(cell, x, row, size, 0)
        link(cell, row, 0, riser_x, gate)
        riser_x = next_riser
    return riser_x, x


def phase_half(cell):
    """Phase 2's path, outwards from its nand; the mirror is phase 1's."""
    row = PHASE_ROW
    risers = {}

    # nand of en and fbin, then the early phase and its complement
    a, b, riser_x, x = nand(cell, NAND_X, row, 0, 1)
    track(cell, row, 0, ENABLE_X - 0.2, a + 0.15)
    track(cell, row, 1, FB_IN_X - 0.2, b + 0.15)
    riser_x, x = chain(cell, x, row, ["inv"], riser_x)
    x_riser = riser_x
    gate, riser_x, x = inverter(cell, x, row, "inv", 1)
    riser_x, x = chain(cell, x, row, ["inv3"], riser_x)
    risers["e"] = riser_x
    gate, risers["eb"], x = inverter(cell, x, row, "inv2", 1)
    link(cell, row, 1, x_riser, gate)

    # late phase: lu, lu2 to both lateb and lu3, then late
    riser_x, x = chain(cell, x, row, ["inv", "inv"], riser_x)
    lu2 = riser_x
    gate, risers["lateb"], x = inverter(cell, x, row, "inv2", 0)
    riser_x, x = chain(cell, x, row, ["inv", "inv3"], lu2)
    link(cell, row, 0, lu2, gate)
    risers["late"] = riser_x

    # feedback delay, then back to the axis on track 3
    riser_x, x = chain(cell, x, row, ["inv", "inv", "long", "long", "inv"], riser_x)
    link(cell, row, 2, riser_x, FB_OUT_X - 0.05)
    return risers


def front(cell):
    """pd inverter, the clock's nand, Xb2, the four delay stages and Xb3, left to right."""
    gate, riser_x, x = inverter(cell, FRONT_X, 0, "pd", 0)
    pd = track(cell, 0, 0, gate - 1.0, gate + 0.15)
    a, b, nand_riser, x = nand(cell, x, 0, 1, 0)
    link(cell, 0, 0, riser_x, b)
    clk = track(cell, 0, 1, b - 0.5, a + 0.15)
    riser_x, x = chain(cell, x, 0, ["inv"] + ["long"] * 8, nand_riser)
    assert riser_x < -ENABLE_X - 0.8, riser_x

    # Xb3 beyond the enable risers: c4 to phase 2's nand, c4b back to phase 1's
    gate, last, _ = inverter(cell, LAST_X, 0, "inv", 0)
    link(cell, 0, 0, riser_x, gate)
    link(cell, 0, 1, last, -ENABLE_X)
    for x, number in ((ENABLE_X, 0), (-ENABLE_X, 1)):
        riser(cell, x, TRACKS[number], PHASE_ROW + TRACKS[0] + TRACK)
        landing(cell, x, 0, number)
        landing(cell, x, PHASE_ROW, 0)
    return pd, clk


def crossing(cell):
    """fb1 from phase 1's end to phase 2's nand on met2, fb2 the other way on met4, equal in length."""
    row = PHASE_ROW
    for sign, layer in ((-1, "m2"), (1, "m4")):
        out_x, in_x = sign * FB_OUT_X, -sign * FB_IN_X
        riser(cell, out_x, row + TRACKS[2], row + TRACKS[3] + TRACK)
        riser(cell, in_x, row + TRACKS[1], row + TRACKS[3] + TRACK)
        track(cell, row, 3, min(out_x, in_x) - 0.2, max(out_x, in_x) + 0.2, layer)
        landing(cell, out_x, row, 2)
        landing(cell, in_x, row, 1)
        for end in (out_x, in_x):
            if layer == "m2":
                landing(cell, end, row, 3)
            else:
                landing(cell, end, row, 3, "m3", "m4")


def rails(cell):
    for row in (0, PHASE_ROW):
        tap(cell, "p", db.DBox(-HALF, row, HALF, row + 0.5))
        tap(cell, "n", db.DBox(-HALF, row + VDD_EDGE - 0.05, HALF, row + VDD_EDGE + 0.45))
        rect(cell, "nwell", (-HALF - 0.18, row + P_BOTTOM - 0.7, HALF + 0.18, row + VDD_EDGE))

    # vss joined at the left end, vdd at the right, on met2 over the other rail
    for x, y0, y1 in ((-HALF + 0.5, 0, PHASE_ROW + 0.5), (HALF - 0.5, VDD_EDGE - 0.05, PHASE_ROW + VDD_EDGE + 0.45)):
        wire(cell, "m2", x - 0.3, y0, x + 0.3, y1)
        for y in (y0, y1 - 0.5):
            via(cell, db.DBox(x - 0.3, y, x + 0.3, y + 0.5), "m1", "m2")


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("clockgen")

    # Phase 2's half is drawn once, placed as is and mirrored about x = 0 for phase 1, then flattened.
    risers = {}
    mirrored(top, lambda half: risers.update(phase_half(half)))
    pd, clk = front(top)
    crossing(top)
    rails(top)
    top.flatten(True)

    # phase ports on their risers, the complements higher up so that the labels stay apart
    ports = {"clk": ("m2", clk), "pd": ("m2", pd)}
    for name, riser_name, y in (("e", "e", 3.1), ("eb", "eb", 7.0), ("", "late", 3.1), ("b", "lateb", 7.0)):
        for phase, x in (("p1", -risers[riser_name]), ("p2", risers[riser_name])):
            ports[phase + name] = ("m3", db.DBox(x - 0.2, PHASE_ROW + y, x + 0.2, PHASE_ROW + y + 0.5))
    ports["vdd"] = ("m1", db.DBox(-5.0, PHASE_ROW + VDD_EDGE - 0.05, 5.0, PHASE_ROW + VDD_EDGE + 0.45))
    ports["vss"] = ("m1", db.DBox(-5.0, PHASE_ROW, 5.0, PHASE_ROW + 0.5))
    write_cell(top, ports)


if __name__ == "__main__":
    main()
