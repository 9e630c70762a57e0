# Layout of the bias generator, drawn with klayout.db

import klayout.db as db

from devices import (
    bar, drop, middle, middle_y, mos, pad, resistor, ring, riser, to_rail, via, widen_li, wire, write_cell,
)

# Floorplan (um): a p-tap ring holds the NMOS row (XMO1, XMS2, XM2A, XM2B, XM1, XM2C, XM2D, XMO2) beside the XRS
# row, and above them the small NMOS switches, each at the riser of the net it drives. The n-tap ring above holds
# XMS1, the XM3/XM4 mirror and the pd inverter's PMOS. Nets cross between the rings on met3 risers.

WIDTH = 60.75
NMOS_Y = 2.0
RES_X = 41.0
RES_Y = 3.4
SEGMENT = 13.41
ST_LINK_Y = 18.2
PD_LINE_Y = 19.3
SWITCH_Y = 21.3
P_TOP = 23.8
N_BOTTOM = 24.8
PDB_LINE_Y = 25.9
PD_TOP_Y = 26.6
PMOS_Y = 27.9
N_TOP = 32.0
VSS_EDGE = 0.45
TAP_EDGE = P_TOP - 0.45
VDD_EDGE = N_TOP - 0.45

X_ST = 21.935
X_VBP = 27.0
X_VBN = 31.5
X_PD = 33.5
X_PDB = 47.5



def gate_stub(cell, device, y):
    """Met1 stub from a strap below its device down to a met2 line at y, with its via."""
    stub = middle(device["gate"])
    wire(cell, "m1", stub - 0.15, y, stub + 0.15, device["gate"].top)
    via(cell, db.DBox(stub - 0.15, y, stub + 0.15, y + 0.4), "m1", "m2")
    return stub


def switch(cell, riser_x, model, w, l, y, rail):
    """Single-finger MOS, strap below, source up to the rail, drain run sideways to a pad on the riser."""
    device = mos(cell, riser_x - l - 1.05, y, model, w, l, 1, flip=True)
    source, drain = device["source"][0], device["drain"][0]
    to_rail(cell, [source], rail)
    widen_li(cell, device, y + w + 0.05)
    wire(cell, "m1", drain.left, drain.bottom, riser_x, drain.top)
    pad(cell, riser_x, middle_y(drain), "m1", "m3")
    return device


def ring_taps(cell):
    ring(cell, "p", db.DBox(0, 0, WIDTH, P_TOP), 0.5)
    ring(cell, "n", db.DBox(0, N_BOTTOM, WIDTH, N_TOP), 0.5)


def core(cell):
    # Every device is an island of two fingers at one spacing, so that XM1 and the XM2 units around it see
    # the same diffusion ends and neighbours.
    row, x = [], 1.5
    for _ in range(8):
        device = mos(cell, x, NMOS_Y, "nfet_01v8_lvt", 13.75, 1.5, 2)
        row.append(device)
        x = device["diff"].right + 0.8
    out1, leg, first, second, diode, third, fourth, out2 = row
    units = (first, second, third, fourth)
    grounded = out1["source"] + leg["source"] + diode["source"] + out2["source"]
    to_rail(cell, grounded, VSS_EDGE)

    # vbn strap along the row, XM1 a diode
    strap = diode["gate"]
    wire(cell, "m1", out1["gate"].left, strap.bottom, out2["gate"].right, strap.top)
    column = diode["drain"][0]
    wire(cell, "m1", column.left, column.top - 0.01, column.right, strap.top)
    pad(cell, X_VBN, middle_y(strap), "m1", "m3")

    # drains and the XM2 sources
    rs = bar(cell, [column for unit in units for column in unit["source"]], NMOS_Y + 0.5)
    bar(cell, [column for unit in units for column in unit["drain"]], NMOS_Y + 2.0)
    st = bar(cell, leg["drain"], NMOS_Y + 3.5, reach=[X_ST + 0.2])
    drop(cell, X_ST, st)
    ib1 = bar(cell, out1["drain"], NMOS_Y + 5.0, reach=[1.0])
    ib2 = bar(cell, out2["drain"], NMOS_Y + 5.0, reach=[38.5])
    return rs, st, ib1, ib2


def sense_resistor(cell, rs):
    # dummy, XRSA, XRSB, XRSC, XRSD, dummy
    segments = resistor(cell, RES_X, RES_Y, 2.85, SEGMENT, count=6)
    low_dummy, first, second, third, fourth, high_dummy = segments

    # rs at XRSA's foot, then up and down the row to vss at XRSD's foot
    wire(cell, "m2", rs.right, rs.bottom, first["a"].right, rs.top)
    via(cell, db.DBox(first["a"].left, rs.bottom, first["a"].right, rs.top), "m1", "m2")
    for one, other, end in ((first, second, "b"), (second, third, "a"), (third, fourth, "b")):
        head = one[end]
        y = head.center().y
        wire(cell, "m1", head.left, y - 0.25, other[end].right, y + 0.25)

    # dummies shorted over their bodies, to vss with XRSD's foot
    for dummy in (low_dummy, high_dummy):
        wire(cell, "m1", dummy["a"].left, dummy["a"].bottom, dummy["a"].right, dummy["b"].top)
    for head in (low_dummy["a"], fourth["a"], high_dummy["a"]):
        wire(cell, "m1", head.left, VSS_EDGE, head.right, head.bottom + 0.01)


def switches(cell):
    # XMDS, XMDN, XMDI on the pd line
    parks = [switch(cell, x, "nfet_01v8", 0.42, 0.15, SWITCH_Y, TAP_EDGE) for x in (X_ST, X_VBN, X_PDB)]
    for device in parks:
        gate_stub(cell, device, PD_LINE_Y)
    line = wire(cell, "m2", middle(parks[0]["gate"]) - 0.15, PD_LINE_Y, middle(parks[-1]["gate"]) + 0.15, PD_LINE_Y + 0.4)
    drop(cell, X_PD, line)

    # XMS3, gate on st
    kick = switch(cell, X_VBP, "nfet_01v8", 1, 0.5, SWITCH_Y, TAP_EDGE)
    stub = gate_stub(cell, kick, ST_LINK_Y)
    link = wire(cell, "m2", X_ST - 0.2, ST_LINK_Y, stub + 0.15, ST_LINK_Y + 0.4)
    drop(cell, X_ST, link)
    return line


def mirror_row(cell):
    # XM3 and XM4 as ABBA, 2.5 um fingers
    pair = mos(cell, 23.0, PMOS_Y, "pfet_01v8_lvt", 2.5, 2, 8, flip=True)
    to_rail(cell, pair["source"], VDD_EDGE)
    first, second, third, fourth = pair["drain"]
    strap = pair["gate"]
    wire(cell, "m1", first.left, strap.top, first.right, first.bottom + 0.01)
    vbp = bar(cell, [first, fourth], PMOS_Y + 0.1, reach=[X_VBP - 0.2])
    vbn = bar(cell, [second, third], PMOS_Y + 1.5, reach=[X_VBN + 0.2])
    drop(cell, X_VBN, vbn)

    # XMS1, a long weak pull-up on st
    leg = mos(cell, 1.5, PMOS_Y, "pfet_01v8", 0.42, 20, 1, flip=True)
    source, drain = leg["source"][0], leg["drain"][0]
    to_rail(cell, [source], VDD_EDGE)
    widen_li(cell, leg, PMOS_Y + 0.47)
    wire(cell, "m1", drain.left, drain.bottom, drain.right, PMOS_Y + 1.35)
    pad(cell, X_ST, PMOS_Y + 1.1, "m1", "m3")
    gate_stub(cell, leg, PD_TOP_Y)

    # XMDP on vbp, gate on pdb
    park = mos(cell, 43.0, PMOS_Y, "pfet_01v8", 0.42, 0.15, 1, flip=True, mirror=True)
    source, drain = park["source"][0], park["drain"][0]
    to_rail(cell, [source], VDD_EDGE)
    widen_li(cell, park, PMOS_Y + 0.47)
    wire(cell, "m1", drain.left, drain.bottom, drain.right, vbp.top)
    wire(cell, "m2", vbp.right, vbp.bottom, drain.right, vbp.top)
    via(cell, db.DBox(drain.left, vbp.bottom, drain.right, vbp.top), "m1", "m2")
    park_stub = gate_stub(cell, park, PDB_LINE_Y)
    drop(cell, X_VBP, vbp)

    # XMDQ, the inverter's pull-up on pdb
    inverter = switch(cell, X_PDB, "pfet_01v8", 0.84, 0.15, PMOS_Y, VDD_EDGE)
    inverter_stub = gate_stub(cell, inverter, PD_TOP_Y)

    # pd and pdb lines under the straps
    pd_line = wire(cell, "m2", middle(leg["gate"]) - 0.15, PD_TOP_Y, inverter_stub + 0.15, PD_TOP_Y + 0.4)
    drop(cell, X_PD, pd_line)
    pdb_line = wire(cell, "m2", park_stub - 0.15, PDB_LINE_Y, X_PDB + 0.2, PDB_LINE_Y + 0.4)
    drop(cell, X_PDB, pdb_line)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bias")

    ring_taps(top)
    rs, st, ib1, ib2 = core(top)
    sense_resistor(top, rs)
    pd_line = switches(top)
    mirror_row(top)

    # risers from the NMOS row and the switches up to the PMOS row
    for x, bottom, top_y in (
        (X_ST, st.bottom, PMOS_Y + 1.35),
        (X_VBP, NMOS_Y + 2.0, PMOS_Y + 0.6),
        (X_VBN, NMOS_Y + 14.0, PMOS_Y + 2.0),
        (X_PD, PD_LINE_Y, PD_TOP_Y + 0.4),
        (X_PDB, SWITCH_Y, PMOS_Y + 0.5),
    ):
        riser(top, x, bottom, top_y)
    drop(top, X_VBP, db.DBox(0, NMOS_Y + 2.0, 0, NMOS_Y + 2.5))

    # ports, and st for the start-up bench
    ports = {
        "ib1": ("m2", ib1),
        "ib2": ("m2", ib2),
        "pd": ("m2", db.DBox(X_PD + 1.0, pd_line.bottom, X_PD + 2.0, pd_line.top)),
        "vdd": ("m1", db.DBox(20.0, N_TOP - 0.5, 30.0, N_TOP)),
        "vss": ("m1", db.DBox(20.0, 0.0, 30.0, 0.5)),
        "st": ("m2", st),
    }
    write_cell(top, ports)


if __name__ == "__main__":
    main()
