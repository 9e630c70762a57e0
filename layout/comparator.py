# Layout of the comparator, drawn with klayout.db

import klayout.db as db

from devices import mos, rect, tap, via, wire, write_cell

# Floorplan (um): three rows, each a p-tap rail, the NMOS of its gates, a channel of met3 tracks, the PMOS and an
# n-tap rail. Row 1 holds the StrongARM clock, the StrongARM between its mirrored output buffers, the SR latch and
# its drivers; row 2 the decision flip-flop beside the rzw replica, the window latch and the rzw gate; row 3 the
# flip-flop clock and the reset synchroniser. Every pin reaches its channel on a met2 riser; met4 joins a net's tracks
# in different channels, met2 spines at the ends join the rails.

PAD = 0.5
GAP = 1.0
TRACK = 0.4
TRACK_PITCH = 0.7
RAIL = 0.5
ROW_GAP = 1.0
N_PITCH = 0.44
P_PITCH = 0.47
PAIR_PITCH = 0.59
SHIELD_END = 33.17


# Devices and gates
# A device's nets alternate along its columns from the left, w is per finger, and pad is the side of the gate's riser.
# A stage is an NMOS and a PMOS (either may be None) whose columns start at one x, so that risers of a shared net
# line up.

def nmos(w, gate, nets, nf=1, l=0.15, pad="l"):
    return {"kind": "n", "w": w, "nf": nf, "l": l, "gate": gate, "nets": nets, "pad": pad}


def pmos(w, gate, nets, nf=1, l=0.18, pad="l"):
    return {"kind": "p", "w": w, "nf": nf, "l": l, "gate": gate, "nets": nets, "pad": pad}


def inv(a, y, wn=0.65, wp=2.34, nfn=1, nfp=1, lp=0.18):
    return [(nmos(wn / nfn, a, ("vss", y), nfn), pmos(wp / nfp, a, ("vdd", y), nfp, lp))]


def nand2(name, a, b, y):
    n1 = name + ".n1"
    return [(nmos(1.3, a, (y, n1)), pmos(2.34, a, (y, "vdd"))),
            (nmos(1.3, b, (n1, "vss")), pmos(2.34, b, ("vdd", y)))]


def nand3(name, a, b, c, y):
    n1, n2 = name + ".n1", name + ".n2"
    return [(nmos(1.95, a, (y, n1)), pmos(2.34, a, (y, "vdd"))),
            (nmos(1.95, b, (n1, n2)), pmos(2.34, b, ("vdd", y))),
            (nmos(1.95, c, (n2, "vss")), pmos(2.34, c, (y, "vdd")))]


def nor2(name, a, b, y, wn=0.65, wp=4.68, nfp=2, lp=0.18):
    n1 = name + ".n1"
    return [(nmos(wn, a, ("vss", y)), pmos(wp / nfp, a, ("vdd", n1), nfp, lp)),
            (nmos(wn, b, ("vss", y)), pmos(wp / nfp, b, (n1, y), nfp, lp))]


def tg(a, y, gn, gp):
    return [(nmos(0.65, gn, (a, y)), pmos(1.56, gp, (a, y), pad="r"))]


def dff(name, dat, ck, ckb, rst, rstb, q, qb, set_high=False):
    ma, mb, mf, sa = (f"{name}.{net}" for net in ("ma", "mb", "mf", "sa"))
    master = nor2(name + "m", ma, rst, mb) if set_high else nand2(name + "m", ma, rstb, mb)
    slave = nand2(name + "s", sa, rstb, q) if set_high else nor2(name + "s", sa, rst, q)
    # each latch's feedback gate sits beside its input gate, which keeps ma and sa short
    return (tg(dat, ma, ck, ckb) + tg(mf, ma, ckb, ck) + master + inv(mb, mf)
            + tg(mb, sa, ckb, ck) + tg(qb, sa, ck, ckb) + slave + inv(q, qb))


def mirror(stages):
    """The same stages drawn right to left, for the half beyond an axis."""
    flipped = []
    for stage in reversed(stages):
        devices = []
        for device in stage:
            if device:
                even, odd = device["nets"]
                nets = (even, odd) if device["nf"] % 2 == 0 else (odd, even)
                device = dict(device, nets=nets, pad="r" if device["pad"] == "l" else "l")
            devices.append(device)
        flipped.append(tuple(devices))
    return flipped


def strongarm():
    # Left half from the outside in: dummy and xp precharge, latch pair, outa precharge, input pair. The tail sits
    # on the axis; the other half is the mirror image with the nets of the other side.
    left = [
        (nmos(2, "vss", ("vss", "vss"), l=0.15, pad="r"), pmos(1, "cksa", ("vdd", "xp"), l=0.15)),
        (nmos(2, "outb", ("xp", "outa")), pmos(2, "outb", ("vdd", "outa"), l=0.15)),
        (None, pmos(1, "cksa", ("vdd", "outa"), l=0.15)),
        (nmos(2, "o2p", ("xp", "tail"), l=0.3), None),
        (nmos(2, "o2n", ("xn", "tail"), l=0.3), None),
    ]
    right = [
        (nmos(2, "vss", ("vss", "vss"), l=0.15, pad="r"), pmos(1, "cksa", ("vdd", "xn"), l=0.15)),
        (nmos(2, "outa", ("xn", "outb")), pmos(2, "outa", ("vdd", "outb"), l=0.15)),
        (None, pmos(1, "cksa", ("vdd", "outb"), l=0.15)),
        (nmos(2, "o2p", ("xp", "tail"), l=0.3), None),
        (nmos(2, "o2n", ("xn", "tail"), l=0.3), None),
    ]
    tail = [(nmos(2, "cksa", ("vss", "tail"), nf=2), None)]
    buffers = inv("outab", "outad") + inv("outa", "outab")
    mirrored_buffers = mirror(inv("outbb", "outbd") + inv("outb", "outbb"))
    return buffers + left + tail + mirror(right) + mirrored_buffers


ROWS = [
    # StrongARM clock, StrongARM, SR latch
    nor2("xcs0", "pd", "clk", "clks", wn=1, wp=6, lp=0.15)
    + nor2("xcs1", "clks", "rsti", "cka", wn=1, wp=6, lp=0.15)
    + inv("cka", "ckab", 1, 3, lp=0.15)
    + inv("ckab", "cksa", 2, 6, 1, 2, lp=0.15)
    + strongarm()
    + nand3("xsr1", "outad", "decbi", "vdd", "deci")
    + nand3("xsr2", "outbd", "deci", "rstib", "decbi")
    + inv("decbi", "dec", 1, 3.6)
    + inv("deci", "decb", 1, 3.6),
    # decision flip-flop and rzw replica side by side, window latch
    dff("xff", "dec", "ckf", "ckbf", "rsti", "rstib", "q", "qb")
    + inv("qb", "qbx") + inv("qbx", "db", 1, 3.6) + inv("q", "qx") + inv("qx", "d", 1, 3.6)
    + tg("ckf", "rx", "vdd", "vss")
    + nor2("xr1", "rx", "vss", "rn")
    + inv("rn", "rnb") + inv("rnb", "rd1") + inv("rd1", "rd2") + inv("rd2", "rpx") + inv("rpx", "rpre", 1, 3.6)
    + nand2("xze1", "ckf", "rpre", "zenb")
    + inv("zenb", "zen") + inv("rstib", "rsd")
    + tg("rsd", "zla", "zen", "zenb")
    + nor2("xz1", "zla", "rsti", "rzb")
    + inv("rzb", "rz")
    + tg("rz", "zla", "zenb", "zen")
    + nor2("xrw", "rpre", "rz", "rzw", wn=2, wp=14.4, nfp=4),
    # flip-flop clock, reset synchroniser
    nor2("xck1", "pd", "clk", "ckbf", wn=1, wp=10.8, nfp=3)
    + inv("ckbf", "ckf", 1, 3.6)
    + nor2("xrs0", "pd", "rst", "rstrb")
    + inv("rstrb", "rsta")
    + dff("xrs1", "vss", "ckf", "ckbf", "rsta", "rstrb", "s1", "xrs1.qb", set_high=True)
    + dff("xrs2", "s1", "ckf", "ckbf", "rsta", "rstrb", "s2", "xrs2.qb", set_high=True)
    + inv("s2", "s2b", 1, 3.6)
    + inv("s2b", "rsti", 3, 10.8, 2, 3)
    + inv("rsti", "rstib"),
]

PORTS = ["o2p", "o2n", "clk", "rst", "pd", "dec", "decb", "d", "db", "rzw", "rsti"]

# Channel tracks of each row from the bottom, each with its nets from left to right. A net in more than one channel
# is joined on met4 at x. The StrongARM's pairs take neighbouring tracks between vss shields, so that each side sees
# the same neighbours: with outa beside xn and outb beside vss, the drawn latch had more than 1 mV of offset.
TRACKS = [
    [  # row 1
        "pd cka outab outbb deci",
        "clks ckab outbd rstib",
        "clk rsti",
        "outad decbi decb",
        "vss vdd",
        "o2p",
        "o2n",
        "tail",
        "shield",
        "xp",
        "xn",
        "shield",
        "outa",
        "outb",
        "shield",
        "cksa dec",
    ],
    [  # row 2
        "vss rnb rd2 rpre rzw",
        "ckf zen",
        "dec rz",
        "xff.ma rstib rzb",
        "ckbf q qx vdd",
        "xff.mf xff.sa rsti",
        "xff.mb qb qbx d rn rd1 rpx zenb",
        "db rx rsd",
        "zla",
    ],
    [  # row 3
        "vss xrs1.mf xrs1.sa xrs2.ma xrs2.mb xrs2.qb s2b",
        "pd rstrb rsti",
        "ckbf s2",
        "clk ckf rstib",
        "rst rsta xrs2.sa",
        "xrs1.ma xrs1.mb xrs1.qb xrs2.mf",
        "s1",
    ],
]
JOINS = {"pd": -0.5, "clk": 1.9, "ckbf": 11.3, "ckf": 22.4, "rstib": 41.97, "dec": 44.37, "rsti": 46}


# Planning: columns and pads along each row

def pitch(device):
    return {0.15: N_PITCH, 0.18: P_PITCH, 0.3: PAIR_PITCH}[device["l"]]


def columns_x(device, x0):
    return [x0 + k * pitch(device) for k in range(device["nf"] + 1)]


def pad_x(device, x0):
    return x0 - PAD if device["pad"] == "l" else columns_x(device, x0)[-1] + PAD


def plan_row(stages):
    """Column 0 of each stage, packed so that risers of neighbours keep PAD apart and diffusions GAP."""
    placed, last_column, last_riser = [], {}, None
    for stage in stages:
        x0 = 0.0
        for device in filter(None, stage):
            if last_riser is not None:
                x0 = max(x0, last_riser + PAD + (PAD if device["pad"] == "l" else 0.0))
            if device["kind"] in last_column:
                x0 = max(x0, last_column[device["kind"]] + GAP)
        x0 = round(x0 * 200) / 200
        placed.append(x0)
        for device in filter(None, stage):
            cols = columns_x(device, x0)
            last_column[device["kind"]] = cols[-1]
            last_riser = max(last_riser or 0.0, cols[-1], pad_x(device, x0))
    return placed


def is_local(net):
    return "." in net and net.split(".")[-1] in ("n1", "n2")


def rail_of(device):
    return "vss" if device["kind"] == "n" else "vdd"


def pins(stages, placed):
    """(net, x, kind) of every riser a row needs in its channel."""
    found = []
    for stage, x0 in zip(stages, placed):
        for device in stage:
            if not device:
                continue
            for k, x in enumerate(columns_x(device, x0)):
                net = device["nets"][k % 2]
                if net != rail_of(device) and not is_local(net):
                    found.append((net, x, device["kind"]))
            found.append((device["gate"], pad_x(device, x0), device["kind"]))
    return found


def channel_spans(found, width):
    """Each net's reach along its track: its risers, its met4 join, the supply ties beyond the row's ends."""
    spans = {}
    for net, x, _ in found:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, x in JOINS.items():
        if net in spans:
            spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
    # a lone riser still needs met3's least area
    for net, (low, high) in spans.items():
        if high - low < 0.6:
            spans[net] = (low, low + 0.6)
    if "vss" in spans:
        spans["vss"] = (-1.2, spans["vss"][1])
    if "vdd" in spans:
        spans["vdd"] = (spans["vdd"][0], width + 1.2)
    return spans


def track_index(row, spans):
    """Each net's track in the row, checked for nets that would touch on one track."""
    index = {}
    for number, line in enumerate(TRACKS[row]):
        nets = [net for net in line.split() if net != "shield"]
        for net in nets:
            index[net] = number
        for left, right in zip(nets, nets[1:]):
            if spans[left][1] + PAD + TRACK >= spans[right][0]:
                raise ValueError(f"row {row + 1}: {left} and {right} meet on track {number}")
    missing = set(spans) - set(index)
    if missing:
        raise ValueError(f"row {row + 1}: no track for {sorted(missing)}")
    return index


# Drawing

def draw_device(cell, device, x0, y):
    model = ("nfet_01v8" if device["kind"] == "n" else "pfet_01v8")
    flip = device["kind"] == "p"
    shapes = mos(cell, x0 - 0.145, y, model, device["w"], device["l"], device["nf"], flip=flip)
    columns = sorted(shapes["source"] + shapes["drain"], key=lambda column: column.left)
    strap = shapes["gate"]
    px = pad_x(device, x0)
    wire(cell, "m1", min(px - 0.13, strap.left), strap.bottom, max(px + 0.13, strap.right), strap.top)
    via(cell, db.DBox(px - 0.13, strap.bottom, px + 0.13, strap.top), "m1", "m2")
    return columns, strap


def draw_row(cell, row, stages, placed, y0, tracks, spans, width):
    wn = max(device["w"] for stage in stages for device in stage if device and device["kind"] == "n")
    wp = max(device["w"] for stage in stages for device in stage if device and device["kind"] == "p")
    n_y = y0 + RAIL + 0.6
    channel = n_y + wn + 1.0
    track_y = {net: channel + index * TRACK_PITCH for net, index in tracks.items()}
    p_top = channel + len(TRACKS[row]) * TRACK_PITCH - 0.3 + 1.0 + wp
    top = p_top + 0.6 + RAIL

    # rails and well
    tap(cell, "p", db.DBox(-2.5, y0, width + 2.5, y0 + RAIL))
    tap(cell, "n", db.DBox(-2.5, top - RAIL, width + 2.5, top))
    rect(cell, "nwell", (-2.68, p_top - wp - 1.0, width + 2.68, top + 0.18))

    risers, bars = [], {}
    for stage, x0 in zip(stages, placed):
        for device in stage:
            if not device:
                continue
            n_side = device["kind"] == "n"
            y = n_y if n_side else p_top - device["w"]
            columns, strap = draw_device(cell, device, x0, y)
            for k, column in enumerate(columns):
                net = device["nets"][k % 2]
                x = columns_x(device, x0)[k]
                if net == rail_of(device):
                    edge = y0 + 0.25 if n_side else top - 0.25
                    wire(cell, "m1", column.left, edge, column.right, column.bottom + 0.01 if n_side else column.top - 0.01)
                elif is_local(net):
                    bars.setdefault(net, []).append(column)
                else:
                    end = column.top if n_side else column.bottom
                    foot = (end - 0.33, end) if n_side else (end, end + 0.33)
                    via(cell, db.DBox(column.left, foot[0], column.right, foot[1]), "m1", "m2")
                    risers.append((net, x, foot[0] if n_side else foot[1], n_side))
            px = pad_x(device, x0)
            risers.append((device["gate"], px, strap.bottom if n_side else strap.top, n_side))

    # series nodes, on met2 at the rail side of their columns
    for net, group in bars.items():
        side_n = group[0].bottom < channel
        y = n_y if side_n else p_top - TRACK
        left = min(column.left for column in group)
        right = max(column.right for column in group)
        wire(cell, "m2", left, y, right, y + TRACK)
        for column in group:
            via(cell, db.DBox(column.left, y, column.right, y + TRACK), "m1", "m2")

    # risers to the tracks; an N and a P riser of one net a few nm apart share one via
    landed = []
    for net, x, end, n_side in risers:
        ty = track_y[net]
        for other, ox, oend, o_side in risers:
            if other != net and abs(ox - x) < 0.435 and o_side != n_side:
                low, high = (end, ty) if n_side else (ty, end)
                olow, ohigh = (oend, track_y[other]) if o_side else (track_y[other], oend)
                if low < ohigh and olow < high:
                    print(f"riser clash: {net} and {other} near x = {x:.2f}")
        if n_side:
            wire(cell, "m2", x - 0.13, end, x + 0.13, ty + TRACK)
        else:
            wire(cell, "m2", x - 0.13, ty, x + 0.13, end)
        if not any(net == other and abs(x - ox) < 0.435 for other, ox in landed):
            via(cell, db.DBox(x - 0.165, ty, x + 0.165, ty + TRACK), "m2", "m3")
            landed.append((net, x))
    for net, (x0, x1) in spans.items():
        wire(cell, "m3", x0 - 0.2, track_y[net], x1 + 0.2, track_y[net] + TRACK)

    # vss shields, from the vss tie on
    shields = [channel + number * TRACK_PITCH for number, line in enumerate(TRACKS[row]) if line == "shield"]
    for ty in shields:
        wire(cell, "m3", -1.4, ty, SHIELD_END, ty + TRACK)

    # supply tracks to their rails at the row ends
    for net, x, rail_y in (("vss", -1.2, y0 + 0.1), ("vdd", width + 1.2, top - 0.45)):
        ties = ([track_y[net]] if net in track_y else []) + (shields if net == "vss" else [])
        if ties:
            wire(cell, "m2", x - 0.13, min(rail_y, *ties), x + 0.13, max(rail_y + 0.35, *ties) + TRACK)
            via(cell, db.DBox(x - 0.13, rail_y, x + 0.13, rail_y + 0.35), "m1", "m2")
            for ty in ties:
                via(cell, db.DBox(x - 0.165, ty, x + 0.165, ty + TRACK), "m2", "m3")

    for net, x in JOINS.items():
        if net in track_y:
            via(cell, db.DBox(x - 0.2, track_y[net], x + 0.2, track_y[net] + TRACK), "m3", "m4")
    return top, track_y, risers


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("comparator")

    placed = [plan_row(stages) for stages in ROWS]
    row_pins = [pins(stages, x0s) for stages, x0s in zip(ROWS, placed)]
    width = max(max(x for _, x, _ in found) for found in row_pins) + 0.5

    y0, tops = 0.0, []
    track_ys, row_spans = [], []
    for index, (stages, x0s, found) in enumerate(zip(ROWS, placed, row_pins)):
        spans = channel_spans(found, width)
        tracks = track_index(index, spans)
        row_spans.append(spans)
        row_top, track_y, _ = draw_row(top, index, stages, x0s, y0, tracks, spans, width)
        tops.append((y0, row_top))
        track_ys.append(track_y)
        y0 = row_top + ROW_GAP

    for net, x in JOINS.items():
        ys = [track_y[net] for track_y in track_ys if net in track_y]
        wire(top, "m4", x - 0.2, min(ys), x + 0.2, max(ys) + TRACK)

    # rail spines
    for x, rails in ((-2.0, [bottom + 0.1 for bottom, _ in tops]), (width + 2.0, [row_top - 0.45 for _, row_top in tops])):
        wire(top, "m2", x - 0.2, min(rails), x + 0.2, max(rails) + 0.35)
        for y in rails:
            via(top, db.DBox(x - 0.2, y, x + 0.2, y + 0.35), "m1", "m2")

    ports = {}
    for net in PORTS:
        row = next(index for index, spans in enumerate(row_spans) if net in spans)
        track_y, x = track_ys[row], row_spans[row][net][0]
        ports[net] = ("m3", db.DBox(x - 0.2, track_y[net], x + 0.2, track_y[net] + TRACK))
    ports["vss"] = ("m1", db.DBox(0.0, 0.0, 2.0, RAIL))
    ports["vdd"] = ("m1", db.DBox(0.0, tops[0][1] - RAIL, 2.0, tops[0][1]))
    write_cell(top, ports)


if __name__ == "__main__":
    main()
