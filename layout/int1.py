# Layout of the first integrator, drawn with klayout.db

import klayout.db as db

from devices import (
    bar, drop, middle, mim, mirrored, mos, pad, rect, resistor, ring, riser, tap, to_rail, via, widen_li, wire,
    write_cell,
)

# Floorplan (um): the P half (x1, outp) lies left of x = 0 and is mirrored to make the N half. From the top:
# PMOS row, NMOS row around the input quad, channel with RZ and the cms and vcm lines, C1 array between the
# s1 and o1 buses with CC, CS and the sense resistors beside it, Rin and the reset switches at the bottom.

PMOS_Y = 182.0
UPPER_Y = 159.85
LOWER_Y = 142.7
CHANNEL_Y = 135.5
ARRAY_Y = 16.5
RIN_Y = 4.6
UNIT = 26.05
UNIT_PITCH = UNIT + 1.6
VDD_EDGE = 194.85
VSS_EDGE = 140.5
X1_X = -10.3
TAIL_Y = UPPER_Y + 12.55


def half_side(cell):
    # XMB4P, XML1, XM5P, XMK1
    copy = mos(cell, -71.0, PMOS_Y, "pfet_01v8_lvt", 11.25, 3, 2, flip=True)
    load = mos(cell, -63.0, PMOS_Y, "pfet_01v8_lvt", 11.25, 3, 6, flip=True)
    driver = mos(cell, -41.0, PMOS_Y, "pfet_01v8_lvt", 12, 0.6, 22, flip=True)
    trim = mos(cell, -19.5, PMOS_Y, "pfet_01v8_lvt", 5, 2, 2, flip=True)
    for device in (copy, load, driver, trim):
        to_rail(cell, device["source"], VDD_EDGE)
    bar(cell, load["drain"] + trim["drain"], PMOS_Y + 1.0, reach=[X1_X + 0.25])
    bar(cell, driver["drain"], PMOS_Y + 6.0)

    # XMB4P gate on the ib strap, drain down to vbo
    wire(cell, "m1", copy["gate"].right, copy["gate"].bottom, load["gate"].left, copy["gate"].top)
    copy_x = middle(copy["drain"][0])
    pad(cell, copy_x, PMOS_Y + 4.25, "m1", "m3")
    riser(cell, copy_x, UPPER_Y + 15.0, PMOS_Y + 4.5)
    drop(cell, copy_x, db.DBox(0, UPPER_Y + 15.0, 0, UPPER_Y + 15.5))

    # x1 to the output gate
    gate = driver["gate"]
    wire(cell, "m1", gate.right, gate.bottom, -20.165, gate.top)
    wire(cell, "m1", -20.465, gate.bottom, -20.165, PMOS_Y + 1.5)
    via(cell, db.DBox(-20.465, PMOS_Y + 1.0, -20.165, PMOS_Y + 1.5), "m1", "m2")

    # ib and cmi lines
    for device, x, y in ((load, -53.0, PMOS_Y - 2.9), (trim, -17.0, PMOS_Y - 1.8)):
        wire(cell, "m1", x - 0.25, y, x + 0.25, device["gate"].top)
        via(cell, db.DBox(x - 0.25, y, x + 0.25, y + 0.5), "m1", "m2")
        wire(cell, "m2", x - 0.25, y, 0, y + 0.5)

    # XM6P in two rows of 15 fingers, XMTA; every vbn mirror keeps 10 um fingers
    sink_high = mos(cell, -57.61, UPPER_Y + 3.75, "nfet_01v8", 10, 2, 15)
    sink_low = mos(cell, -57.61, UPPER_Y - 9.25, "nfet_01v8", 10, 2, 15, flip=True)
    tail = mos(cell, -20.45, UPPER_Y, "nfet_01v8", 10, 2, 4)
    # Taps between the sink rows and under the tail keep the middle of the NMOS row within 15 um of a
    # substrate contact.
    tap(cell, "p", db.DBox(-67.0, UPPER_Y + 2.0, -22.0, UPPER_Y + 2.5))
    tap(cell, "p", db.DBox(-21.0, UPPER_Y - 1.65, -10.95, UPPER_Y - 1.15))
    to_rail(cell, sink_high["source"], UPPER_Y + 2.4)
    to_rail(cell, sink_low["source"], UPPER_Y + 2.1)
    to_rail(cell, tail["source"], UPPER_Y - 1.25)
    bar(cell, sink_high["drain"], UPPER_Y + 8.0)
    bar(cell, sink_low["drain"], UPPER_Y - 4.5)
    bar(cell, tail["source"], UPPER_Y + 2.0, reach=[-22.75])
    via(cell, db.DBox(-22.75, UPPER_Y + 2.0, -22.25, UPPER_Y + 2.5), "m1", "m2")
    bar(cell, tail["drain"], UPPER_Y + 5.0, reach=[0])

    # XMB5P, a diode on vbo beside the sinks
    sink_bias = mos(cell, -65.5, UPPER_Y + 3.75, "nfet_01v8", 10, 2, 1)
    to_rail(cell, sink_bias["source"], UPPER_Y + 2.4)
    column, strap = sink_bias["drain"][0], sink_bias["gate"]
    wire(cell, "m1", column.left, column.top - 0.01, column.right, strap.top)
    wire(cell, "m1", strap.left, strap.bottom, column.right, strap.top)
    wire(cell, "m1", -64.5, strap.bottom, -64.0, UPPER_Y + 15.5)
    via(cell, db.DBox(-64.5, UPPER_Y + 15.0, -64.0, UPPER_Y + 15.5), "m1", "m2")

    # vbo line for the sinks, joined across the axis
    wire(cell, "m1", -41.25, sink_high["gate"].bottom, -40.75, UPPER_Y + 15.5)
    via(cell, db.DBox(-41.25, UPPER_Y + 15.0, -40.75, UPPER_Y + 15.5), "m1", "m2")
    wire(cell, "m2", copy_x - 0.25, UPPER_Y + 15.0, 0, UPPER_Y + 15.5)

    # vbn line for the tails, under the vbo line
    wire(cell, "m1", -15.95, tail["gate"].bottom, -15.45, TAIL_Y + 0.5)
    via(cell, db.DBox(-15.95, TAIL_Y, -15.45, TAIL_Y + 0.5), "m1", "m2")
    wire(cell, "m2", -19.6, TAIL_Y, 0, TAIL_Y + 0.5)
    pad(cell, -41.0, sink_low["gate"].bottom + 0.25, "m1", "m3")
    riser(cell, -41.0, sink_low["gate"].bottom, UPPER_Y + 15.5)
    drop(cell, -41.0, db.DBox(0, UPPER_Y + 15.0, 0, UPPER_Y + 15.5))

    # x1 riser and XRZP
    riser(cell, X1_X, CHANNEL_Y - 0.25, PMOS_Y + 1.5)
    drop(cell, X1_X, db.DBox(0, PMOS_Y + 1.0, 0, PMOS_Y + 1.5))
    zero, = resistor(cell, -21.85, CHANNEL_Y, 2.85, 10, across=True)
    pad(cell, X1_X, CHANNEL_Y, "m1", "m3")

    # zp to XCCP
    pad(cell, middle(zero["a"]), CHANNEL_Y, "m1", "m4")
    wire(cell, "m4", -48.0, CHANNEL_Y - 0.5, middle(zero["a"]) + 0.25, CHANNEL_Y + 0.5)
    miller = mim(cell, -60.0, 104.6, 24.5, contact=None)
    wire(cell, "m4", -48.0, miller["top"].top - 0.1, -47.0, CHANNEL_Y + 0.5)
    wire(cell, "m3", miller["bottom"].right, 110.0, -33.0, 124.0)

    # o1p bus
    wire(cell, "m3", -33.0, 17.0, -31.0, PMOS_Y + 6.5)
    for y in (UPPER_Y - 4.5, UPPER_Y + 8.0, PMOS_Y + 6.0):
        drop(cell, -32.0, db.DBox(0, y, 0, y + 0.5), width=2.0)

    # XRSPA..E, outp at the bottom, cms at the top
    sense = resistor(cell, -69.0, 43.55, 0.69, 83.45, count=5)
    for left, right, end in ((0, 1, "b"), (2, 3, "b"), (1, 2, "a"), (3, 4, "a")):
        first, second = sense[left][end], sense[right][end]
        y = first.center().y
        wire(cell, "m1", first.left, y - 0.25, second.right, y + 0.25)
    head = sense[4]["b"]
    wire(cell, "m1", head.left, 128.0, -62.45, 128.5)
    pad(cell, -62.7, 128.25, "m1", "m3")
    riser(cell, -62.7, 96.5, CHANNEL_Y + 2.9)
    drop(cell, -62.7, db.DBox(0, CHANNEL_Y + 2.4, 0, CHANNEL_Y + 2.9))
    head = sense[0]["a"]
    wire(cell, "m1", head.left, 40.2, head.right, head.top)
    via(cell, db.DBox(head.left, 40.2, head.right, 40.7), "m1", "m2")
    wire(cell, "m2", head.left, 40.2, -31.0, 40.7)
    drop(cell, -32.0, db.DBox(0, 40.2, 0, 40.7), width=2.0)

    # XCSP
    sense_cap = mim(cell, -44.0, 93.0, 8, contact=None)
    wire(cell, "m3", sense_cap["bottom"].right, 95.0, -33.0, 99.0)
    wire(cell, "m4", -62.9, 96.5, sense_cap["top"].left + 0.5, 97.5)
    drop(cell, -62.7, db.DBox(0, 96.5, 0, 97.5), "m3", "m4")

    # XMVPN, XMSPN in an n-well island, XMVNN, XMSNN in a p-tap island
    vcm_p = mos(cell, -70.0, 7.0, "pfet_01v8_lvt", 12, 0.35, 2, flip=True)
    short_p = mos(cell, -67.0, 7.0, "pfet_01v8_lvt", 4, 0.35, 2, flip=True)
    vcm_n = mos(cell, -59.5, 7.0, "nfet_01v8_lvt", 6, 0.15, 2, flip=True)
    short_n = mos(cell, -56.5, 7.0, "nfet_01v8_lvt", 2, 0.15, 2, flip=True)
    ring(cell, "n", db.DBox(-74.2, 4.6, -64.2, 20.2), 0.5)
    ring(cell, "p", db.DBox(-62.6, 4.6, -50.0, 14.6), 0.5)

    # switch gates to rstb and rst
    for first, second, x, y in ((vcm_p, short_p, -67.65, 1.9), (vcm_n, short_n, -57.4, 2.8)):
        wire(cell, "m1", first["gate"].right, first["gate"].bottom, second["gate"].left, first["gate"].top)
        pad(cell, x, first["gate"].top - 0.25, "m1", "m3")
        riser(cell, x, y, first["gate"].top)
        drop(cell, x, db.DBox(0, y, 0, y + 0.5))

    # switch terminals: o1p, s1n, vcm
    bar(cell, short_p["source"] + short_n["source"], 7.0, reach=[-48.0])
    for first, second, x in ((vcm_p, short_p, -68.9), (vcm_n, short_n, -57.4)):
        bar(cell, first["drain"] + second["drain"], 8.5)
        pad(cell, x, 8.75, "m2", "m4")
    for device, x, y in ((vcm_p, -71.0, 12.0), (vcm_n, -60.5, 10.5)):
        bar(cell, device["source"], y, reach=[x - 0.2])
        riser(cell, x, 1.0, y + 0.5)
        drop(cell, x, db.DBox(0, y, 0, y + 0.5))
        drop(cell, x, db.DBox(0, 1.0, 0, 1.5))

    # o1p and s1n to the switches
    wire(cell, "m3", -48.5, 17.0, -31.0, 17.5)
    riser(cell, -48.25, 7.0, 17.5, width=0.5)
    drop(cell, -48.25, db.DBox(0, 7.0, 0, 7.5), width=0.5)
    wire(cell, "m4", -69.6, 8.3, -43.3, 9.2)
    wire(cell, "m4", -44.3, 8.3, -43.3, 16.0)
    wire(cell, "m4", -44.3, 15.0, -28.5, 16.0)

    # vdd rail, island vss
    wire(cell, "m3", -74.7, 10.0, -73.7, 178.5)
    via(cell, db.DBox(-74.2, 10.0, -73.7, 18.0), "m1", "m3")
    wire(cell, "m1", -74.7, 178.0, -72.4, 178.5)
    via(cell, db.DBox(-74.7, 178.0, -73.7, 178.5), "m1", "m3")
    wire(cell, "m1", -51.5, 0.25, -51.0, 4.7)


def rings(cell):
    ring(cell, "n", db.DBox(-72.4, 178.0, 72.4, 195.3), 0.5)

    # NMOS ring, whose bottom side is also the top of the edge ring
    tap(cell, "p", db.DBox(-76.0, VSS_EDGE - 0.5, 76.0, VSS_EDGE))
    tap(cell, "p", db.DBox(-67.5, 175.85, 67.5, 176.35))
    for x in (-67.5, 67.0):
        tap(cell, "p", db.DBox(x, VSS_EDGE, x + 0.5, 175.85), 200)

    # edge ring
    tap(cell, "p", db.DBox(-76.0, 0.0, 76.0, 0.5))
    for x in (-76.0, 75.5):
        tap(cell, "p", db.DBox(x, 0.5, x + 0.5, VSS_EDGE - 0.5), 200)


def bias(cell):
    # XMB1, XMB2, XMC3, XMC4
    ib_diode = mos(cell, -7.37, PMOS_Y, "pfet_01v8_lvt", 11.25, 3, 2, flip=True)
    vbn_source = mos(cell, 0.5, PMOS_Y, "pfet_01v8_lvt", 11.25, 3, 2, flip=True, mirror=True)
    cmo_diode = mos(cell, -13.4, PMOS_Y, "pfet_01v8_lvt", 5, 2, 2, flip=True)
    cmd_diode = mos(cell, 8.53, PMOS_Y, "pfet_01v8_lvt", 5, 2, 2, flip=True, mirror=True)
    for device in (ib_diode, vbn_source, cmo_diode, cmd_diode):
        to_rail(cell, device["source"], VDD_EDGE)
    bar(cell, ib_diode["drain"], PMOS_Y + 4.0, reach=[0.15])
    bar(cell, vbn_source["drain"], PMOS_Y + 4.0, reach=[19.355])
    bar(cell, cmo_diode["drain"], PMOS_Y + 2.5, reach=[-13.3, -7.8])
    bar(cell, cmd_diode["drain"], PMOS_Y + 2.5, reach=[13.3, 7.8])

    # ib on the axis, cmo and cmd either side
    wire(cell, "m1", ib_diode["gate"].right, ib_diode["gate"].bottom, vbn_source["gate"].left, ib_diode["gate"].top)
    wire(cell, "m1", -0.15, PMOS_Y - 2.9, 0.15, PMOS_Y + 4.5)
    for y in (PMOS_Y - 2.9, PMOS_Y + 4.0):
        via(cell, db.DBox(-0.15, y, 0.15, y + 0.5), "m1", "m2")
    for device, x in ((cmo_diode, -7.95), (cmd_diode, 7.95)):
        gate = device["gate"]
        wire(cell, "m1", min(gate.left, x - 0.15), gate.bottom, max(gate.right, x + 0.15), gate.top)
        wire(cell, "m1", x - 0.15, gate.bottom, x + 0.15, PMOS_Y + 3.0)
        via(cell, db.DBox(x - 0.15, PMOS_Y + 2.5, x + 0.15, PMOS_Y + 3.0), "m1", "m2")


def quad(cell):
    # XMINB, XMIPB below (BAAB), XMIPA, XMINA above (ABBA)
    lower = mos(cell, -7.305, LOWER_Y, "nfet_01v8_lvt", 13.75, 1.5, 8, dummies=True, groups=[2, 4, 2])
    upper = mos(cell, -7.305, UPPER_Y, "nfet_01v8_lvt", 13.75, 1.5, 8, dummies=True, flip=True, groups=[2, 4, 2])
    runs = [
        (bar(cell, lower["drain"][0::3], LOWER_Y + 3.0, reach=[-X1_X + 0.25]), -X1_X),
        (bar(cell, lower["source"], LOWER_Y + 7.0), 0),
        (bar(cell, lower["drain"][1:3], LOWER_Y + 11.0, reach=[X1_X - 0.25]), X1_X),
        (bar(cell, upper["source"], UPPER_Y + 5.0), 0),
        (bar(cell, upper["drain"][1:3], UPPER_Y + 8.0, reach=[-X1_X + 0.25]), -X1_X),
        (bar(cell, upper["drain"][0::3], UPPER_Y + 11.5, reach=[X1_X - 0.25]), X1_X),
    ]
    for run, x in runs:
        drop(cell, x, run)
    riser(cell, 0, LOWER_Y + 7.0, UPPER_Y + 5.5)

    # a1n below, a1p above, between the rows
    inn = wire(cell, "m2", -21.8, LOWER_Y + 14.75, 5.59, LOWER_Y + 15.25)
    inp = wire(cell, "m2", -5.59, LOWER_Y + 15.65, 21.8, LOWER_Y + 16.15)
    for strap, line in zip(lower["gates"], (inn, inp, inn)):
        x = middle(strap)
        wire(cell, "m1", x - 0.25, strap.bottom, x + 0.25, line.top)
        via(cell, db.DBox(x - 0.25, line.bottom, x + 0.25, line.top), "m1", "m2")
    for strap, line, offsets in zip(upper["gates"], (inp, inn, inp), ([0], [-2.0, 2.0], [0])):
        for offset in offsets:
            x = middle(strap) + offset
            wire(cell, "m1", x - 0.25, line.bottom, x + 0.25, strap.top)
            via(cell, db.DBox(x - 0.25, line.bottom, x + 0.25, line.top), "m1", "m2")
    return inp, inn


def cmfb(cell):
    # XMC1, XMC2, XMCT, XMB3 beside the lower quad row
    pair_o = mos(cell, -15.47, LOWER_Y, "nfet_01v8_lvt", 2, 2, 2)
    pair_d = mos(cell, 10.6, LOWER_Y, "nfet_01v8_lvt", 2, 2, 2, mirror=True)
    current = mos(cell, -21.54, LOWER_Y, "nfet_01v8", 10, 2, 2)
    diode = mos(cell, 18.96, LOWER_Y, "nfet_01v8", 10, 2, 1, mirror=True)
    to_rail(cell, current["source"] + diode["source"], VSS_EDGE - 0.1)

    # ctail under the lower row
    ctail = wire(cell, "m2", -19.4, LOWER_Y - 1.6, 15.6, LOWER_Y - 1.1)
    for column in current["drain"] + pair_o["source"] + pair_d["source"]:
        wire(cell, "m1", column.left, ctail.bottom, column.right, column.bottom + 0.01)
        via(cell, db.DBox(column.left, ctail.bottom, column.right, ctail.top), "m1", "m2")

    # cms and vcm gates down, cmo and cmd drains up
    for device, sign, line in ((pair_o, -1, CHANNEL_Y + 2.4), (pair_d, 1, CHANNEL_Y + 3.3)):
        strap = device["gate"]
        pad(cell, sign * 11.7, strap.bottom + 0.25, "m1", "m3")
        riser(cell, sign * 11.7, line, strap.bottom + 0.5)
        drop(cell, sign * 11.7, db.DBox(0, line, 0, line + 0.5))
        x = middle(device["drain"][0])
        pad(cell, x, LOWER_Y + 1.0, "m1", "m3")
        riser(cell, x, LOWER_Y + 0.75, PMOS_Y + 3.0)
        drop(cell, x, db.DBox(0, PMOS_Y + 2.5, 0, PMOS_Y + 3.0))

    # vbn: XMB3 drain and gate, XMCT gate, on the tail line
    x = middle(diode["drain"][0])
    pad(cell, x, LOWER_Y + 2.5, "m1", "m3")
    pad(cell, x, diode["gate"].bottom + 0.25, "m1", "m3")
    wire(cell, "m1", x, diode["gate"].bottom, diode["gate"].left + 0.3, diode["gate"].top)
    riser(cell, x, LOWER_Y + 2.25, PMOS_Y + 4.5)
    pad(cell, -x, current["gate"].bottom + 0.25, "m1", "m3")
    riser(cell, -x, current["gate"].bottom, TAIL_Y + 0.5)
    for sign, y in ((1, TAIL_Y), (-1, TAIL_Y), (1, PMOS_Y + 4.0)):
        drop(cell, sign * x, db.DBox(0, y, 0, y + 0.5))

    # cms and vcm lines in the channel
    wire(cell, "m2", -62.9, CHANNEL_Y + 2.4, 62.9, CHANNEL_Y + 2.9)
    wire(cell, "m2", 11.5, CHANNEL_Y + 3.3, 71.2, CHANNEL_Y + 3.8)
    riser(cell, 71.0, 12.5, CHANNEL_Y + 3.8)
    drop(cell, 71.0, db.DBox(0, CHANNEL_Y + 3.3, 0, CHANNEL_Y + 3.8))


def capacitors(cell):
    # XC1P and XC1N rows P, N, N, P from the bottom
    rows = [ARRAY_Y + 3.6 + k * UNIT_PITCH for k in range(4)]
    for y in rows:
        for x in (-26.85, 0.8):
            mim(cell, x, y, UNIT, contact=None)

    # Plates join low in each row and tops high, so that met4 lies over met3 only where the s1 bus crosses the
    # plate link: Magic counts every such overlap as wiring capacitance from s1 to o1.
    for y, side in ((rows[0], 1), (rows[1], -1), (rows[2], -1), (rows[3], 1)):
        wire(cell, "m3", -0.8, y + 4.0, 0.8, y + 6.0)
        wire(cell, "m4", -0.9, y + 14.0, 0.9, y + 22.0)
        wire(cell, "m3", side * 26.85, y + 4.0, side * 33.0, y + 6.0)
        wire(cell, "m4", side * 26.75, y + 14.0, side * 30.0, y + 22.0)

    # s1 buses
    wire(cell, "m4", 28.5, 15.0, 30.0, rows[3] + 22.0)
    wire(cell, "m4", -30.0, 15.0, -28.5, rows[2] + 22.0)

    # vss guard strips at the pitch of the rows
    low, high = ARRAY_Y, rows[3] + UNIT_PITCH
    for y in (low, high):
        for x in (-26.85, 0.8):
            mim(cell, x, y, UNIT, contact=None, height=2.0)
        wire(cell, "m4", -0.9, y + 0.1, 0.9, y + 1.9)
    wire(cell, "m3", -27.05, low - 0.95, 27.05, low + 2.2)
    via(cell, db.DBox(-26.0, low - 0.85, 26.0, low - 0.35), "m3", "m4")
    wire(cell, "m4", -0.5, 0.0, 0.5, low + 1.0)
    via(cell, db.DBox(-0.5, 0.0, 0.5, 0.5), "m1", "m4")
    wire(cell, "m3", -27.05, high - 0.2, 27.05, high + 2.95)
    via(cell, db.DBox(-26.0, high + 2.35, 26.0, high + 2.85), "m3", "m4")
    wire(cell, "m4", -0.5, high + 1.0, 0.5, VSS_EDGE)
    via(cell, db.DBox(-0.5, VSS_EDGE - 0.5, 0.5, VSS_EDGE), "m1", "m4")


def input_resistors(cell):
    # dummy, XRINPA, XRINNA, XRINNB, XRINPB, dummy
    low_dummy, pa, na, nb, pb, high_dummy = resistor(cell, -42.85, RIN_Y, 1.41, 85.7, count=6, across=True)

    def reach(head, x):
        y = head.center().y
        return wire(cell, "m1", min(x, head.left), y - 0.25, max(x, head.right), y + 0.25)

    # rinp link, vinn, s1n
    for segment in (pa, pb):
        reach(segment["a"], -45.95)
        y = segment["a"].center().y
        via(cell, db.DBox(-45.9, y - 0.25, -45.4, y + 0.25), "m1", "m2")
    wire(cell, "m2", -45.9, pa["a"].center().y - 0.25, -45.4, pb["a"].center().y + 0.25)
    vinn = reach(na["a"], -47.5)
    pad(cell, -43.8, nb["a"].center().y, "m1", "m4")

    # vinp, rinn link, s1p
    vinp = reach(pa["b"], 47.5)
    wire(cell, "m1", na["b"].left, na["b"].center().y, na["b"].right, nb["b"].center().y)
    pad(cell, 43.8, pb["b"].center().y, "m1", "m4")

    # dummies to vss
    for sign, end in ((-1, "a"), (1, "b")):
        for segment in (low_dummy, high_dummy):
            reach(segment[end], sign * 49.0)
        wire(cell, "m1", sign * 48.5, 0.25, sign * 49.0, high_dummy[end].center().y + 0.25)
    return vinp, vinn


def reset(cell):
    # XMRI, XMRP in the left switch islands
    inverter_n = mos(cell, -53.0, 7.0, "nfet_01v8", 1, 0.15, 1, flip=True, mirror=True)
    inverter_p = mos(cell, -72.8, 7.0, "pfet_01v8", 2, 0.15, 1, flip=True)

    # rst gates join the XMVNN and XMSNN strap; the drain goes down to rstb
    source, drain = inverter_n["source"][0], inverter_n["drain"][0]
    wire(cell, "m1", source.left, 7.25, -50.4, 7.75)
    wire(cell, "m1", -56.21, 6.4, inverter_n["gate"].right, 6.73)
    wire(cell, "m1", drain.left, drain.top - 0.01, drain.right, 8.8)
    pad(cell, middle(drain), 8.55, "m1", "m3")
    riser(cell, middle(drain), 1.9, 8.8)
    drop(cell, middle(drain), db.DBox(0, 1.9, 0, 2.4))

    # rst gate down, drain over to the rstb riser of the PMOS switches
    source, drain, gate = inverter_p["source"][0], inverter_p["drain"][0], inverter_p["gate"]
    wire(cell, "m1", -73.75, 7.5, source.right, 8.0)
    pad(cell, middle(gate), gate.top - 0.25, "m1", "m3")
    riser(cell, middle(gate), 2.8, gate.top)
    drop(cell, middle(gate), db.DBox(0, 2.8, 0, 3.3))
    wire(cell, "m1", drain.left, drain.top - 0.01, drain.right, 11.0)
    via(cell, db.DBox(drain.left, 10.5, drain.right, 11.0), "m1", "m2")
    wire(cell, "m2", drain.left, 10.5, -67.45, 11.0)
    riser(cell, -67.65, 6.73, 11.0)
    drop(cell, -67.65, db.DBox(0, 10.5, 0, 11.0))

    # vcm, rstb and rst under the input resistors
    wire(cell, "m2", -71.2, 1.0, 71.2, 1.5)
    wire(cell, "m2", -67.85, 1.9, 67.85, 2.4)
    wire(cell, "m2", -72.65, 2.8, 57.6, 3.3)


# Power-down row above the PMOS ring (um). Every switch is a minimum device at the top of the riser of the net it
# parks: PMOS pull-ups in an n-well that joins the ring's, NMOS pull-downs on their own p-tap tied to the NMOS
# ring's top side. pdb runs over the PMOS gates, pd under the NMOS gates.
PD_PMOS_Y = 196.0
PD_NMOS_Y = 196.9
PDB_Y = 197.35
PD_Y = 195.8
PD_TAP_Y = 198.0


def pd_pull_up(cell, riser_x, mirror=False):
    """PMOS from vdd to the riser's net, drain column run sideways to a pad on the riser."""
    x = riser_x + 0.47 if mirror else riser_x - 1.2
    device = mos(cell, x, PD_PMOS_Y, "pfet_01v8", 0.42, 0.15, 1, mirror=mirror)
    source, drain, gate = device["source"][0], device["drain"][0], device["gate"]
    wire(cell, "m1", source.left, VDD_EDGE + 0.15, source.right, source.top)
    widen_li(cell, device, PD_PMOS_Y - 0.05)
    wire(cell, "m1", min(drain.left, riser_x), drain.bottom, max(drain.right, riser_x), drain.top)
    pad(cell, riser_x, PD_PMOS_Y + 0.25, "m1", "m3")
    stub = middle(gate)
    wire(cell, "m1", stub - 0.15, gate.bottom, stub + 0.15, PDB_Y + 0.4)
    via(cell, db.DBox(stub - 0.15, PDB_Y, stub + 0.15, PDB_Y + 0.4), "m1", "m2")
    return device


def pd_pull_down(cell, riser_x):
    """NMOS from the riser's net to vss, gate strap below on the pd line."""
    device = mos(cell, riser_x - 1.2, PD_NMOS_Y, "nfet_01v8", 0.42, 0.15, 1, flip=True)
    source, drain, gate = device["source"][0], device["drain"][0], device["gate"]
    wire(cell, "m1", source.left, source.bottom, source.right, PD_TAP_Y + 0.1)
    widen_li(cell, device, PD_NMOS_Y + 0.47)
    wire(cell, "m1", drain.left, drain.bottom, riser_x, drain.top)
    pad(cell, riser_x, PD_NMOS_Y + 0.21, "m1", "m3")
    stub = middle(gate)
    wire(cell, "m1", stub - 0.15, PD_Y, stub + 0.15, gate.top)
    via(cell, db.DBox(stub - 0.15, PD_Y, stub + 0.15, PD_Y + 0.4), "m1", "m2")
    return device


def power_down(cell):
    # risers of the parked nets: cmo, x1, ib, x2 from below, vbn and vbo further right
    for x, bottom in ((-13.035, 184.5), (-10.3, 183.0), (10.3, 183.0)):
        riser(cell, x, bottom, PD_PMOS_Y + 0.5)
    via(cell, db.DBox(-0.25, PMOS_Y + 4.0, 0.25, PMOS_Y + 4.5), "m2", "m3")
    riser(cell, 0, PMOS_Y + 4.0, PD_PMOS_Y + 0.5)
    riser(cell, 19.105, PMOS_Y + 4.0, PD_NMOS_Y + 0.46)
    drop(cell, 21.5, db.DBox(0, UPPER_Y + 15.0, 0, UPPER_Y + 15.5))
    riser(cell, 21.5, UPPER_Y + 15.0, PD_NMOS_Y + 0.46)

    # pull-ups on vdd, with the n-well bridged to the ring's
    for x in (-13.035, -10.3, 0):
        pd_pull_up(cell, x)
    pd_pull_up(cell, 10.3, mirror=True)
    rect(cell, "nwell", (-14.415, VDD_EDGE, 13.21, PD_PMOS_Y + 0.6))

    # pd inverter: output up to the pdb line, input over to the pd line by a met3 jumper
    inverter_p = mos(cell, 12.3, PD_PMOS_Y, "pfet_01v8", 0.42, 0.15, 1)
    source, drain, gate = inverter_p["source"][0], inverter_p["drain"][0], inverter_p["gate"]
    widen_li(cell, inverter_p, PD_PMOS_Y - 0.05)
    wire(cell, "m1", source.left, VDD_EDGE + 0.15, source.right, source.top)
    wire(cell, "m1", drain.left, drain.bottom, 13.7, drain.top)
    wire(cell, "m1", 13.4, drain.bottom, 13.7, PDB_Y + 0.4)
    via(cell, db.DBox(13.4, PDB_Y, 13.7, PDB_Y + 0.4), "m1", "m2")
    stub = middle(gate)
    wire(cell, "m1", stub - 0.15, gate.bottom, stub + 0.15, PD_TAP_Y + 0.6)
    via(cell, db.DBox(stub - 0.15, PD_TAP_Y + 0.2, stub + 0.15, PD_TAP_Y + 0.6), "m1", "m2")
    wire(cell, "m2", stub - 0.15, PD_TAP_Y + 0.2, 14.1, PD_TAP_Y + 0.6)
    riser(cell, 13.9, PD_Y, PD_TAP_Y + 0.6)
    drop(cell, 13.9, db.DBox(0, PD_Y, 0, PD_Y + 0.4))
    drop(cell, 13.9, db.DBox(0, PD_TAP_Y + 0.2, 0, PD_TAP_Y + 0.6))
    inverter_n = mos(cell, 14.2, PD_NMOS_Y, "nfet_01v8", 0.42, 0.15, 1, flip=True)
    source, drain, gate = inverter_n["source"][0], inverter_n["drain"][0], inverter_n["gate"]
    wire(cell, "m1", source.left, source.bottom, source.right, PD_TAP_Y + 0.1)
    wire(cell, "m1", drain.left, drain.bottom, drain.right, PDB_Y + 0.4)
    via(cell, db.DBox(middle(drain) - 0.15, PDB_Y, middle(drain) + 0.15, PDB_Y + 0.4), "m1", "m2")
    stub = middle(gate)
    wire(cell, "m1", stub - 0.15, PD_Y, stub + 0.15, gate.top)
    via(cell, db.DBox(stub - 0.15, PD_Y, stub + 0.15, PD_Y + 0.4), "m1", "m2")
    widen_li(cell, inverter_n, PD_NMOS_Y + 0.47)

    # pull-downs on vbn and vbo
    for x in (19.105, 21.5):
        pd_pull_down(cell, x)

    # pdb and pd lines, the p-tap and its vss riser from the NMOS ring
    wire(cell, "m2", -14.1, PDB_Y, 15.0, PDB_Y + 0.4)
    pd_line = wire(cell, "m2", 13.7, PD_Y, 20.9, PD_Y + 0.4)
    tap(cell, "p", db.DBox(13.8, PD_TAP_Y, 24.0, PD_TAP_Y + 0.5))
    pad(cell, 23.5, PD_TAP_Y + 0.25, "m1", "m3")
    pad(cell, 23.5, VSS_EDGE + 35.6, "m1", "m3")
    riser(cell, 23.5, VSS_EDGE + 35.6, PD_TAP_Y + 0.5)
    return pd_line


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("int1")

    # The P half is drawn once, placed as is and mirrored about x = 0, then flattened.
    mirrored(top, half_side)
    rings(top)
    bias(top)
    inp, inn = quad(top)
    cmfb(top)
    capacitors(top)
    vinp, vinn = input_resistors(top)
    reset(top)
    pd_line = power_down(top)
    top.flatten(True)

    # ports
    ports = {
        "vinp": ("m1", db.DBox(46.5, vinp.bottom, 47.5, vinp.top)),
        "vinn": ("m1", db.DBox(-47.5, vinn.bottom, -46.5, vinn.top)),
        "s1p": ("m4", db.DBox(28.5, 40.0, 30.0, 41.0)),
        "s1n": ("m4", db.DBox(-30.0, 40.0, -28.5, 41.0)),
        "a1p": ("m2", db.DBox(21.0, inp.bottom, 21.8, inp.top)),
        "a1n": ("m2", db.DBox(-21.8, inn.bottom, -21.0, inn.top)),
        "o1p": ("m3", db.DBox(-33.0, 30.0, -31.0, 31.0)),
        "o1n": ("m3", db.DBox(31.0, 30.0, 33.0, 31.0)),
        "cm1o": ("m3", db.DBox(-13.235, 160.0, -12.835, 161.0)),
        "cm1i": ("m2", db.DBox(-1.0, PMOS_Y - 1.8, 1.0, PMOS_Y - 1.3)),
        "vcm": ("m2", db.DBox(-1.0, 1.0, 1.0, 1.5)),
        "rst": ("m2", db.DBox(-1.0, 2.8, 1.0, 3.3)),
        "pd": ("m2", db.DBox(16.5, pd_line.bottom, 17.5, pd_line.top)),
        "ib1": ("m2", db.DBox(-30.0, PMOS_Y - 2.9, -29.0, PMOS_Y - 2.4)),
        "vdd": ("m1", db.DBox(-10.0, 194.8, 10.0, 195.3)),
        "vss": ("m1", db.DBox(-10.0, 0.0, 10.0, 0.5)),
    }
    write_cell(top, ports)


if __name__ == "__main__":
    main()
