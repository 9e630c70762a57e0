# Device shapes on sky130A for the block layout scripts, drawn with klayout.db

import math
import os

import klayout.db as db

# sky130A layers (GDS number, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "rpm": (86, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "m1": (68, 20),
    "via1": (68, 44),
    "m2": (69, 20),
    "via2": (69, 44),
    "m3": (70, 20),
    "via3": (70, 44),
    "m4": (71, 20),
    "capm": (89, 44),
}
LABEL_TYPE = 5
METALS = ["li", "m1", "m2", "m3", "m4"]

# cut above each metal: name, size, space, least enclosure, enclosure on the long side
CUTS = {
    "li": ("mcon", 170, 190, 30, 60),
    "m1": ("via1", 150, 170, 55, 85),
    "m2": ("via2", 200, 200, 65, 85),
    "m3": ("via3", 200, 200, 65, 90),
}

GRID = 5
MOS_MODELS = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
    "pfet_01v8_lvt": ("p", True),
}
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return int(value // GRID * GRID)


def box(x0, y0, x1, y1):
    return db.Box(x0, y0, x1, y1)


def nm_box(shape):
    return db.Box(nm(shape.left), nm(shape.bottom), nm(shape.right), nm(shape.top))


def um(shape):
    return db.DBox(shape.left / 1000, shape.bottom / 1000, shape.right / 1000, shape.top / 1000)


def rect(cell, layer, shape):
    """Draw one rectangle given in um (DBox or x0, y0, x1, y1)."""
    if not isinstance(shape, db.DBox):
        shape = db.DBox(*shape)
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(shape)
    return shape


def label(cell, layer, shape, text):
    """Put a net name on a metal shape (um), at its centre."""
    number = LAYERS[layer][0]
    center = shape.center()
    cell.shapes(cell.layout().layer(number, LABEL_TYPE)).insert(db.DText(text, center.x, center.y))


def array(lo, hi, size, space, margin):
    """Positions of cuts of one size along [lo, hi] with a margin at each end, centred."""
    room = hi - lo - 2 * margin
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    span = count * (size + space) - space
    start = lo + snap((hi - lo - span) / 2)
    return [start + n * (size + space) for n in range(count)]


def cuts(shapes, layer, area, size, space, margin_x, margin_y=None):
    """Fill a box (nm) with a grid of square cuts."""
    margin_y = margin_x if margin_y is None else margin_y
    for x in array(area.left, area.right, size, space, margin_x):
        for y in array(area.bottom, area.top, size, space, margin_y):
            shapes.append((layer, box(x, y, x + size, y + size)))


def place(cell, shapes, trans):
    for layer, shape in shapes:
        cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(shape.transformed(trans))


def outline(shapes):
    whole = db.Box()
    for _, shape in shapes:
        whole += shape
    return whole


# Vias

def via(cell, shape, bottom, top):
    """Stack cuts from metal bottom up to metal top inside one um box, drawn on every metal between."""
    area = nm_box(shape)
    lo, hi = METALS.index(bottom), METALS.index(top)
    shapes = [(metal, area) for metal in METALS[lo:hi + 1]]
    for metal in METALS[lo:hi]:
        cut, size, space, least, long_side = CUTS[metal]
        margins = (long_side, least) if area.width() >= area.height() else (least, long_side)
        placed = len(shapes)
        cuts(shapes, cut, area, size, space, *margins)
        if len(shapes) == placed:
            raise ValueError(f"{shape} is too small for {cut}")
    place(cell, shapes, db.Trans())
    return shape


# Transistors

def mos(cell, x, y, model, w, l, nf, dummies=False, flip=False, mirror=False, groups=None):
    """Multi-finger MOS with vertical gates, w per finger; (x, y) is the lower left of the real fingers' diffusion.

    Columns run source, drain, source... from the left, or from the right with mirror. The gate strap lies
    above the diffusion, or below it with flip. A dummy finger at each end has its gate and its outer
    diffusion tied by li to the neighbouring column, on the side away from the strap, so it is a shorted
    device. Groups splits the strap into runs of that many fingers, for gates on different nets. Returns um
    boxes: source and drain (met1 columns, in column order), gate (first met1 strap), gates (all straps), diff
    (with the dummies) and box (all layers), and the finger pitch.
    """
    kind, low_vt = MOS_MODELS[model]
    width, length = nm(w), nm(l)
    pitch = length + 290
    shapes = []

    first, last = (-1, nf + 1) if dummies else (0, nf)
    diff = box(first * pitch - 60, 0, last * pitch + 230, width)
    shapes.append(("diff", diff))
    shapes.append(("nsdm" if kind == "n" else "psdm", diff.enlarged(125, 125)))
    if kind == "p":
        shapes.append(("nwell", diff.enlarged(180, 180)))
    if low_vt:
        shapes.append(("lvtn", diff.enlarged(180, 180)))

    # gates
    straps, first_finger = [], 0
    for count in groups or [nf]:
        strap = box(first_finger * pitch + 230, width + 270, (first_finger + count - 1) * pitch + 230 + length, width + 600)
        grow = max(0, math.ceil((270 - strap.width()) / 2 / GRID) * GRID)
        straps.append(strap.enlarged(grow, 0))
        first_finger += count
    for finger in range(nf):
        left = finger * pitch + 230
        shapes.append(("poly", box(left, -130, left + length, width + 600)))
    contacts = []
    for strap in straps:
        shapes += [("poly", strap), ("li", strap), ("m1", strap)]
        cuts(contacts, "licon", box(strap.left, width + 350, strap.right, width + 520), 170, 170, 50, 0)
        cuts(shapes, "mcon", box(strap.left, width + 350, strap.right, width + 520), 170, 190, 30, 0)
    shapes += contacts
    shapes.append(("npc", outline(contacts).enlarged(100, 100)))

    # source and drain columns
    licons = array(0, width, 170, 170, 60)
    li_low, li_high = licons[0] - 80, licons[-1] + 170 + 80
    columns = []
    for column in range(nf + 1):
        left = column * pitch
        for yc in licons:
            shapes.append(("licon", box(left, yc, left + 170, yc + 170)))
        bottom = -600 if dummies and column in (0, nf) else li_low
        shapes.append(("li", box(left, bottom, left + 170, li_high)))
        mcons = array(li_low, li_high, 170, 190, 0)
        for yc in mcons:
            shapes.append(("mcon", box(left, yc, left + 170, yc + 170)))
        metal = box(left - 45, mcons[0] - 60, left + 215, mcons[-1] + 230)
        shapes.append(("m1", metal))
        columns.append(metal)

    # dummy fingers, tied to their inner column at the bottom
    if dummies:
        for finger, outer, inner in ((-1, -1, 0), (nf, nf + 1, nf)):
            left = finger * pitch + 230
            gate = box(left, -600, left + length, width + 130)
            # a short dummy widens its pad outwards, away from the first real gate
            reach = max(length, 270)
            pad = box(left + length - reach, -600, left + length, -270) if finger < 0 else box(left, -600, left + reach, -270)
            shapes += [("poly", gate), ("poly", pad)]
            middle = pad.left + snap((pad.width() - 170) / 2)
            contact = box(middle, -520, middle + 170, -350)
            shapes += [("licon", contact), ("npc", contact.enlarged(100, 100))]
            outer_x = outer * pitch
            for yc in licons:
                shapes.append(("licon", box(outer_x, yc, outer_x + 170, yc + 170)))
            shapes.append(("li", box(outer_x, -600, outer_x + 170, li_high)))
            xs = [outer_x, outer_x + 170, inner * pitch, inner * pitch + 170]
            shapes.append(("li", box(min(xs), -600, max(xs), -270)))

    orientation = [[db.Trans.R0, db.Trans.M90], [db.Trans.M0, db.Trans.R180]][flip][mirror]
    core = box(-60, 0, nf * pitch + 230, width).transformed(db.Trans(orientation, 0, 0))
    trans = db.Trans(orientation, nm(x) - core.left, nm(y) - core.bottom)
    place(cell, shapes, trans)
    return {
        "source": [um(column.transformed(trans)) for column in columns[0::2]],
        "drain": [um(column.transformed(trans)) for column in columns[1::2]],
        "gate": um(straps[0].transformed(trans)),
        "gates": [um(strap.transformed(trans)) for strap in straps],
        "diff": um(diff.transformed(trans)),
        "box": um(outline(shapes).transformed(trans)),
        "pitch": pitch / 1000,
    }


# Taps and rings

def tap(cell, kind, shape, contact_margin=120):
    """Substrate p-tap or n-well n-tap strip with contacts up to met1 (um box, short side at least 0.29)."""
    area = nm_box(shape)
    shapes = [("tap", area), ("li", area), ("m1", area)]
    shapes.append(("psdm" if kind == "p" else "nsdm", area.enlarged(125, 125)))
    if kind == "n":
        shapes.append(("nwell", area.enlarged(180, 180)))
    along_x = area.width() >= area.height()
    margins = (contact_margin, 60) if along_x else (60, contact_margin)
    cuts(shapes, "licon", area, 170, 170, *margins)
    cuts(shapes, "mcon", area, 170, 190, *margins)
    place(cell, shapes, db.Trans())
    return shape


def ring(cell, kind, shape, width=0.29):
    """Tap ring whose outer edge is the um box; an n ring also fills its inside with n-well."""
    x0, y0, x1, y1 = shape.left, shape.bottom, shape.right, shape.top
    # The side strips keep their contacts 0.2 from the corners, clear of the rows above and below.
    sides = {
        "bottom": tap(cell, kind, db.DBox(x0, y0, x1, y0 + width)),
        "top": tap(cell, kind, db.DBox(x0, y1 - width, x1, y1)),
        "left": tap(cell, kind, db.DBox(x0, y0 + width, x0 + width, y1 - width), 200),
        "right": tap(cell, kind, db.DBox(x1 - width, y0 + width, x1, y1 - width), 200),
    }
    if kind == "n":
        rect(cell, "nwell", shape.enlarged(0.18, 0.18))
    sides["inner"] = shape.enlarged(-width, -width)
    return sides


# High-resistance poly

def resistor(cell, x, y, w, l, count=1, across=False):
    """A row of count res_high_po segments at the pitch w + 0.48 under one implant window.

    Segments are vertical, side by side to the right: x is the centre line of the first, y the lower end of
    the bodies (um). With across they lie horizontal, stacked upwards: y is then the centre line of the
    first and x the left end of the bodies. Returns a list with, for each segment, um boxes a and b (met1
    heads at the low and the high end) and body.
    """
    if w not in RES_WIDTHS:
        raise ValueError(f"res_high_po width {w} is not one that Magic extracts")
    width, length = nm(w), nm(l)
    pitch = width + 480
    shapes, segments = [], []
    for index in range(count):
        left = index * pitch - width // 2
        right = left + width
        shapes += [("poly", box(left, -2080, right, length + 2080)), ("polyres", box(left, 0, right, length))]
        heads = (box(left + 50, -2050, right - 50, 55), box(left + 50, length - 55, right - 50, length + 2050))
        for low, metal in zip((-2000, length), heads):
            for slot in array(left, right, 190, 520, 80):
                shapes.append(("licon", box(slot, low, slot + 190, low + 2000)))
            shapes.append(("li", box(left, low - 80, right, low + 2080)))
            shapes.append(("m1", metal))
            cuts(shapes, "mcon", metal, 170, 190, 40, 60)
        segments.append((heads, box(left, 0, right, length)))

    # one window for the row, so that neighbours share it
    poly = outline([shape for shape in shapes if shape[0] == "poly"])
    side = max(200, (1270 - poly.width()) // 2 + 5)
    shapes += [("rpm", poly.enlarged(side, 200)), ("psdm", poly.enlarged(110, 110)), ("npc", poly.enlarged(95, 95))]

    trans = db.Trans(db.Trans.M45 if across else db.Trans.R0, nm(x), nm(y))
    place(cell, shapes, trans)
    return [{"a": um(a.transformed(trans)), "b": um(b.transformed(trans)), "body": um(body.transformed(trans))}
            for (a, b), body in segments]


# MIM capacitor

def mim(cell, x, y, side, contact="right", height=None):
    """cap_mim_m3_1 of side um (at most 30; height for a strip) with its capm lower left at (x, y).

    The met3 bottom plate reaches out on the contact side to a via3 column and a met4 strip; with contact
    None the plate is left plain, for units that are joined on met3. Returns um boxes: top (met4 plate),
    bottom (met3 plate), strip (met4 on the bottom plate, if any), capm and box.
    """
    size = nm(side)
    capm = box(0, 0, size, nm(height) if height else size)
    plate = capm.enlarged(200, 200)
    top = capm.enlarged(-100, -100)
    shapes = [("capm", capm), ("m4", top)]
    cuts(shapes, "via3", capm, 200, 200, 200)
    strip = None
    if contact:
        strip = box(size + 435, 0, size + 765, capm.top)
        plate = plate + box(plate.left, plate.bottom, size + 790, plate.top)
        shapes.append(("m4", strip))
        cuts(shapes, "via3", strip, 200, 200, 65, 200)
    shapes.append(("m3", plate))

    trans = db.Trans(db.Trans.M90 if contact == "left" else db.Trans.R0, nm(x) + (size if contact == "left" else 0), nm(y))
    place(cell, shapes, trans)
    return {
        "top": um(top.transformed(trans)),
        "bottom": um(plate.transformed(trans)),
        "strip": um(strip.transformed(trans)) if strip else None,
        "capm": um(capm.transformed(trans)),
        "box": um(outline(shapes).transformed(trans)),
    }


# Wiring

def grid(value):
    return round(value * 200) / 200


def wire(cell, layer, x0, y0, x1, y1):
    """Rectangle between two corners in um, on the 5 nm grid."""
    x0, x1 = sorted((grid(x0), grid(x1)))
    y0, y1 = sorted((grid(y0), grid(y1)))
    return rect(cell, layer, (x0, y0, x1, y1))


def bar(cell, columns, y, reach=(), height=0.5):
    """Met2 run from y up across met1 columns and on to the x positions in reach, with a via on each column."""
    xs = [edge for column in columns for edge in (column.left, column.right)] + list(reach)
    run = wire(cell, "m2", min(xs), y, max(xs), y + height)
    for column in columns:
        via(cell, db.DBox(column.left, run.bottom, column.right, run.top), "m1", "m2")
    return run


def riser(cell, x, y0, y1, layer="m3", width=0.4):
    return wire(cell, layer, x - width / 2, y0, x + width / 2, y1)


def drop(cell, x, run, bottom="m2", top="m3", width=0.4):
    """Vias where a vertical run centred on x crosses a horizontal one."""
    return via(cell, db.DBox(grid(x - width / 2), run.bottom, grid(x + width / 2), run.top), bottom, top)


def pad(cell, x, y, bottom, top, size=0.5):
    """Via stack on a square centred on (x, y)."""
    return via(cell, db.DBox(grid(x - size / 2), grid(y - size / 2), grid(x + size / 2), grid(y + size / 2)), bottom, top)


def middle(shape):
    return grid(shape.center().x)


def middle_y(shape):
    return grid(shape.center().y)


def gate_stub(cell, device, y, height=0.4):
    """Gate strap to the met2 track at y, by met1 and one via."""
    x, strap = middle(device["gate"]), device["gate"]
    wire(cell, "m1", x - 0.15, min(strap.bottom, y), x + 0.15, max(strap.top, y + height))
    via(cell, db.DBox(x - 0.15, y, x + 0.15, y + height), "m1", "m2")


def to_rail(cell, columns, y):
    """Run met1 columns up or down to a rail edge at y."""
    for column in columns:
        wire(cell, "m1", column.left, y, column.right, column.bottom + 0.01 if y < column.bottom else column.top - 0.01)


def widen_li(cell, device, y):
    """Run each one-contact column's li on to y, away from the strap, above li's least area."""
    for column in device["source"] + device["drain"]:
        wire(cell, "li", column.left + 0.045, min(y, column.bottom), column.right - 0.045, max(y, column.top))


# Cells

def mirrored(top, draw):
    """Draw one half into a cell of its own with draw(cell), and place it in top as is and mirrored about x = 0."""
    half = top.layout().create_cell("half")
    draw(half)
    for orientation in (db.Trans.R0, db.Trans.M90):
        top.insert(db.CellInstArray(half.cell_index(), db.Trans(orientation, 0, 0)))


def write_cell(top, ports):
    """Label the ports (name: (layer, um box)) and write build/gds/NAME.gds."""
    for name, (layer, shape) in ports.items():
        label(top, layer, shape, name)
    os.makedirs("build/gds", exist_ok=True)
    top.layout().write(f"build/gds/{top.name}.gds")
