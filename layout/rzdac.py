# Layout of the return-to-zero resistive DAC, drawn with klayout.db

import klayout.db as db

from devices import bar, drop, gate_stub, mirrored, mos, pad, rect, resistor, riser, tap, to_rail, via, wire, write_cell

# Floorplan (um): the p half (d, xp) lies left of x = 0 and is mirrored to make the n half. From the bottom: the
# Rdac row as int1's Rin row, a p-tap strip, the NMOS row, a channel of gate tracks, the PMOS row and an n-tap
# strip. The switches sit at the outer end beside Rdac's heads, the decode between them and the axis. Each half's
# selp net drives the PMOS switch of the other half, so those two tracks cross on the axis.

EDGE = 46.5
RES_X = -42.85
RES_Y = 1.2
RES_PITCH = 1.89
VSS_Y = 8.8
NMOS_Y = 10.2
PMOS_Y = 22.4
VDD_Y = 33.0
TRACK = 0.4

# Channel tracks (met2, bottom edge). An NMOS gate reaches its track from below and a PMOS gate from above, so
# nets with only NMOS gates lie low and nets with only PMOS gates high.
TRACKS = {"refn": 16.2, "rzwb": 17.0, "d": 17.8, "rzw": 18.6, "sel_own": 19.4, "sel_other": 20.2, "rzwd": 21.0}

# Bars in the device rows (met2, bottom edge above the row's diffusion)
DRAIN_BAR = 0.1
VCM_BAR = 0.9
REF_BAR = 1.7
SERIES_BAR = 2.5  # the nand's series node, above the reference bars

# Riser centres
XP_X = -43.85
VCM_X = -34.0
RZWB_X = -20.6
RZWD_X = -18.0
SEL_X = -13.0
REFN_X = -10.6
SEL_END = -1.2


def track(cell, name, x0, x1):
    return wire(cell, "m2", x0, TRACKS[name], x1, TRACKS[name] + TRACK)


def output(cell, x, name, lower, upper):
    """Drain bars of an NMOS and a PMOS group to a riser that lands on the track of their net."""
    bar(cell, lower, NMOS_Y + DRAIN_BAR, reach=[x + 0.2])
    bar(cell, upper, PMOS_Y + DRAIN_BAR, reach=[x + 0.2])
    riser(cell, x, NMOS_Y + DRAIN_BAR, PMOS_Y + DRAIN_BAR + 0.5)
    for y, height in ((NMOS_Y + DRAIN_BAR, 0.5), (PMOS_Y + DRAIN_BAR, 0.5), (TRACKS[name], TRACK)):
        drop(cell, x, db.DBox(0, y, 0, y + height))


def switches(cell):
    # XMCNP, XMNP
    vcm_n = mos(cell, -42.0, NMOS_Y, "nfet_01v8_lvt", 5, 0.15, 4)
    ref_n = mos(cell, -38.5, NMOS_Y, "nfet_01v8", 4.5, 0.15, 4)
    # XMCPP, XMPP
    vcm_p = mos(cell, -42.0, PMOS_Y, "pfet_01v8_lvt", 10, 0.35, 16, flip=True)
    ref_p = mos(cell, -30.0, PMOS_Y, "pfet_01v8_lvt", 7, 0.35, 8, flip=True)

    # xp down to Rdac's head, vcm joined between the rows, the references on to the axis
    for y, devices in ((NMOS_Y, (vcm_n, ref_n)), (PMOS_Y, (vcm_p, ref_p))):
        vcm, ref = devices
        bar(cell, vcm["drain"] + ref["drain"], y + DRAIN_BAR, reach=[XP_X - 0.2])
        bar(cell, vcm["source"], y + VCM_BAR, reach=[0])
        bar(cell, ref["source"], y + REF_BAR, reach=[0])
        drop(cell, XP_X, db.DBox(0, y + DRAIN_BAR, 0, y + DRAIN_BAR + 0.5))
        drop(cell, VCM_X, db.DBox(0, y + VCM_BAR, 0, y + VCM_BAR + 0.5))
    riser(cell, XP_X, RES_Y + RES_PITCH - 0.25, PMOS_Y + DRAIN_BAR + 0.5)
    riser(cell, VCM_X, NMOS_Y + VCM_BAR, PMOS_Y + VCM_BAR + 0.5)

    for device, name in ((vcm_n, "rzwb"), (ref_n, "refn"), (vcm_p, "rzwd"), (ref_p, "sel_other")):
        gate_stub(cell, device, TRACKS[name])


def decode(cell):
    # XGCN and XGCP (rzw to rzwb), XGDN and XGDP (rzwb to rzwd): one finger of each in this half. Each PMOS sits
    # with its gate strap centred over that of its NMOS, so that both gate stubs land on one via.
    rzwb_n = mos(cell, -22.0, NMOS_Y, "nfet_01v8", 1.5, 0.15, 1)
    rzwb_p = mos(cell, -22.015, PMOS_Y, "pfet_01v8", 5.4, 0.18, 1, flip=True)
    rzwd_n = mos(cell, -19.8, NMOS_Y, "nfet_01v8", 4, 0.15, 1)
    rzwd_p = mos(cell, -20.05, PMOS_Y, "pfet_01v8", 7.2, 0.18, 2, flip=True)
    # XGAN2, XGAN1, XGAP2, XGAP1: the nand of rzw and d
    nand_d = mos(cell, -16.6, NMOS_Y, "nfet_01v8", 4, 0.15, 2)
    nand_rzw = mos(cell, -14.75, NMOS_Y, "nfet_01v8", 4, 0.15, 2)
    pull_d = mos(cell, -16.395, PMOS_Y, "pfet_01v8", 7.2, 0.18, 1, flip=True)
    pull_rzw = mos(cell, -14.545, PMOS_Y, "pfet_01v8", 7.2, 0.18, 1, flip=True)
    # XGEN, XGEP
    refn_n = mos(cell, -12.2, NMOS_Y, "nfet_01v8", 3, 0.15, 1)
    refn_p = mos(cell, -12.45, PMOS_Y, "pfet_01v8", 5.4, 0.18, 2, flip=True)

    to_rail(cell, nand_d["source"] + [device["source"][0] for device in (rzwb_n, rzwd_n, refn_n)], VSS_Y + 0.2)
    to_rail(cell, rzwd_p["source"] + refn_p["source"] + [device["source"][0] for device in (rzwb_p, pull_d, pull_rzw)],
            VDD_Y + 0.3)
    bar(cell, nand_d["drain"] + nand_rzw["source"], NMOS_Y + SERIES_BAR)

    output(cell, RZWB_X, "rzwb", rzwb_n["drain"], rzwb_p["drain"])
    output(cell, RZWD_X, "rzwd", rzwd_n["drain"], rzwd_p["drain"])
    output(cell, SEL_X, "sel_own", nand_rzw["drain"], pull_d["drain"] + pull_rzw["drain"])
    output(cell, REFN_X, "refn", refn_n["drain"], refn_p["drain"])

    for device, name in ((rzwb_n, "rzw"), (rzwb_p, "rzw"), (rzwd_n, "rzwb"), (rzwd_p, "rzwb"), (nand_d, "d"),
                         (pull_d, "d"), (nand_rzw, "rzw"), (pull_rzw, "rzw"), (refn_n, "sel_own"),
                         (refn_p, "sel_own")):
        gate_stub(cell, device, TRACKS[name])


def tracks(cell):
    # rzw, rzwb and rzwd run across the axis; d, refn and the selp pair stop short of it
    track(cell, "rzw", -21.9, 0)
    track(cell, "rzwb", -41.2, 0)
    track(cell, "rzwd", -37.0, 0)
    track(cell, "refn", -37.7, REFN_X + 0.2)
    track(cell, "d", -17.5, -15.7)
    track(cell, "sel_own", SEL_X - 0.2, SEL_END)
    track(cell, "sel_other", -27.5, SEL_END)


def half_side(cell):
    switches(cell)
    decode(cell)
    tracks(cell)


def cross_selects(cell):
    """Each half's selp track on to the other half's PMOS switch track, by met3 over the axis."""
    own, other = TRACKS["sel_own"], TRACKS["sel_other"]
    top = TRACKS["rzwd"]
    # selpa: left own track over to the right half's other track
    wire(cell, "m2", SEL_END, own, 0.6, own + TRACK)
    wire(cell, "m2", 0.2, other, -SEL_END, other + TRACK)
    wire(cell, "m3", 0.2, own, 0.6, other + TRACK)
    via(cell, db.DBox(0.2, own, 0.6, own + TRACK), "m2", "m3")
    via(cell, db.DBox(0.2, other, 0.6, other + TRACK), "m2", "m3")
    # selpb: right own track up, over the axis and down to the left half's other track
    wire(cell, "m3", 1.3, own, 1.7, top + TRACK)
    wire(cell, "m3", -1.7, top, 1.7, top + TRACK)
    wire(cell, "m3", -1.7, other, -1.3, top + TRACK)
    via(cell, db.DBox(1.3, own, 1.7, own + TRACK), "m2", "m3")
    via(cell, db.DBox(-1.7, other, -1.3, other + TRACK), "m2", "m3")


def dac_resistors(cell):
    # dummy, XRP, XRN, dummy; xp and xn reach their heads by the risers
    low_dummy, positive, negative, high_dummy = resistor(cell, RES_X, RES_Y, 1.41, 85.7, count=4, across=True)
    pad(cell, XP_X, positive["a"].center().y, "m1", "m3")
    pad(cell, -XP_X, negative["b"].center().y, "m1", "m3")

    # dummies to the vss strip at both ends
    for sign, end in ((-1, "a"), (1, "b")):
        for dummy in (low_dummy, high_dummy):
            head = dummy[end]
            y = head.center().y
            wire(cell, "m1", min(sign * EDGE, head.left), y - 0.25, max(sign * EDGE, head.right), y + 0.25)
        x = sign * (EDGE - 0.25)
        wire(cell, "m1", x - 0.25, low_dummy[end].center().y - 0.25, x + 0.25, VSS_Y + 0.1)
    return positive, negative


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rzdac")

    # The p half is drawn once, placed as is and mirrored about x = 0, then flattened.
    mirrored(top, half_side)
    cross_selects(top)
    positive, negative = dac_resistors(top)
    tap(top, "p", db.DBox(-EDGE, VSS_Y, EDGE, VSS_Y + 0.5))
    tap(top, "n", db.DBox(-EDGE, VDD_Y, EDGE, VDD_Y + 0.5))
    rect(top, "nwell", (-EDGE - 0.18, PMOS_Y - 0.5, EDGE + 0.18, VDD_Y))
    top.flatten(True)

    # ports
    def on_row(y, x0, x1):
        return ("m2", db.DBox(x0, y, x1, y + 0.5))

    def on_track(name, x0, x1):
        return ("m2", db.DBox(x0, TRACKS[name], x1, TRACKS[name] + TRACK))

    ports = {
        "d": on_track("d", -17.0, -16.4),
        "db": on_track("d", 16.4, 17.0),
        "rzw": on_track("rzw", -1.0, 1.0),
        "vrefp": on_row(PMOS_Y + REF_BAR, -1.0, 1.0),
        "vrefn": on_row(NMOS_Y + REF_BAR, -1.0, 1.0),
        "vcm": on_row(NMOS_Y + VCM_BAR, -1.0, 1.0),
        "s1p": ("m1", positive["b"]),
        "s1n": ("m1", negative["a"]),
        "vdd": ("m1", db.DBox(-5.0, VDD_Y, 5.0, VDD_Y + 0.5)),
        "vss": ("m1", db.DBox(-5.0, VSS_Y, 5.0, VSS_Y + 0.5)),
    }
    write_cell(top, ports)


if __name__ == "__main__":
    main()
