"""Shared layers, device and wire helpers of the drawn core."""
import datetime
import os

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5)}
PIN = {LI: (67, 16), M1: (68, 16), M2: (69, 16), M3: (70, 16)}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# DRAWING HELPERS
def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    """Cut of the given size centred on (x, y), the centre taken to the grid."""
    x, y = snap(x), snap(y)
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def licon(cell, x, y):
    square(cell, LICON, x, y, 0.17)


def mcon(cell, x, y):
    square(cell, MCON, x, y, 0.17)


def via(cell, x, y):
    square(cell, VIA, x, y, 0.15)


def label(cell, layer, text, x, y):
    """Port label with its pin shape, on a metal that is already drawn there."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    box(cell, PIN[layer], x - 0.07, y - 0.07, x + 0.07, y + 0.07)


def contact_positions(y0, width):
    """Centres of a column of contacts at 0.34 um pitch across a diffusion from y0 of the given width."""
    count = int(round((width - 0.08 + 0.17) / 0.34, 6))
    span = 0.34 * count - 0.17
    return [snap(y0 + (width - span) / 2 + 0.085 + 0.34 * index) for index in range(count)]


def spread(first, last, pitch):
    """Centres at no less than the pitch, filling first to last."""
    count = int((last - first) / pitch + 1e-6) + 1
    if count == 1:
        return [snap((first + last) / 2)]
    step = (last - first) / (count - 1)
    return [snap(first + step * index) for index in range(count)]


# TRANSISTORS
# Diffusion runs along x and gates along y. Contacted nodes are wide enough that an M2 branch from a gate pad
# and one from its neighbouring contact pass each other.
def mos(cell, kind, x, y, width, lengths, pads, contacted=None):
    """A row of gates on one diffusion from (x, y). Returns contact and gate-pad centres."""
    count = len(lengths)
    if contacted is None:
        contacted = [True] * (count + 1)
    node_x = []
    gate_x = []
    cursor = x
    for index in range(count + 1):
        if index == 0:
            centre = cursor + 0.15
            cursor = centre + max(0.325, 0.4 - lengths[0] / 2)
        elif index == count:
            centre = cursor + max(0.325, 0.4 - lengths[-1] / 2)
            cursor = centre + 0.15
        elif contacted[index] is not False:
            centre = cursor + max(0.325, 0.4 - lengths[index - 1] / 2)
            cursor = centre + max(0.325, 0.4 - lengths[index] / 2)
        else:
            centre = cursor + 0.2
            cursor = cursor + 0.4
        node_x.append(snap(centre))
        if index < count:
            gate_x.append(snap(cursor + lengths[index] / 2))
            cursor += lengths[index]
    x_end = snap(cursor)
    top = y + width
    box(cell, DIFF, x, y, x_end, top)
    if kind in ("plvt", "nlvt"):
        box(cell, LVTN, x - 0.18, y - 0.18, x_end + 0.18, top + 0.18)
    contacts = contact_positions(y, width)
    y_mid = snap(y + width / 2)
    for centre, live in zip(node_x, contacted):
        if live is not True:
            continue
        for position in contacts:
            licon(cell, centre, position)
        for position in spread(contacts[0], contacts[-1], 0.36):
            mcon(cell, centre, position)
        box(cell, LI, centre - 0.085, contacts[0] - 0.165, centre + 0.085, contacts[-1] + 0.165)
        half = max((contacts[-1] - contacts[0]) / 2 + 0.145, 0.17)
        box(cell, M1, centre - 0.13, y_mid - half, centre + 0.13, y_mid + half)
    pad_centres = []
    for centre, length, side in zip(gate_x, lengths, pads):
        half = max(length / 2, 0.135)
        if side is None:
            box(cell, POLY, centre - length / 2, y - 0.13, centre + length / 2, top + 0.13)
            pad_centres.append(None)
            continue
        pad_y = snap(top + 0.385) if side == "top" else snap(y - 0.385)
        low, high = (y - 0.13, pad_y + 0.165) if side == "top" else (pad_y - 0.165, top + 0.13)
        box(cell, POLY, centre - length / 2, low, centre + length / 2, high)
        box(cell, POLY, centre - half, pad_y - 0.165, centre + half, pad_y + 0.165)
        licon(cell, centre, pad_y)
        box(cell, NPC, centre - 0.185, pad_y - 0.185, centre + 0.185, pad_y + 0.185)
        box(cell, LI, centre - 0.085, pad_y - 0.165, centre + 0.085, pad_y + 0.165)
        mcon(cell, centre, pad_y)
        box(cell, M1, centre - 0.13, pad_y - 0.185, centre + 0.13, pad_y + 0.185)
        pad_centres.append((centre, pad_y))
    # join neighbouring pad NPC so no gap under the minimum is left
    live_pads = [pad for pad in pad_centres if pad is not None]
    for first, second in zip(live_pads, live_pads[1:]):
        if first[1] == second[1]:
            box(cell, NPC, first[0], first[1] - 0.185, second[0], first[1] + 0.185)
    return {"nodes": [(centre, y_mid) if live is True else None for centre, live in zip(node_x, contacted)],
            "gates": pad_centres, "gate_x": gate_x, "box": (snap(x), snap(y), x_end, snap(top)),
            "contacts": contacts}


def span(lengths, contacted=None):
    """Diffusion length of mos() with these gates."""
    probe = gdstk.Cell("probe")
    device = mos(probe, "n", 0.0, 0.0, 0.42, lengths, [None] * len(lengths), contacted)
    return device["box"][2]


def tap_rail(cell, kind, x0, x1, y):
    """Substrate (kind n) or well (kind p) tap along x, centred on y, under an M1 rail of the same extent."""
    box(cell, TAP, x0, y - 0.145, x1, y + 0.145)
    if kind == "n":
        box(cell, PSDM, x0 - 0.125, y - 0.27, x1 + 0.125, y + 0.27)
    else:
        box(cell, NSDM, x0 - 0.125, y - 0.27, x1 + 0.125, y + 0.27)
        box(cell, NWELL, x0 - 0.18, y - 0.325, x1 + 0.18, y + 0.325)
    count = int((x1 - x0 - 0.24 + 0.17) // 0.34)
    start = snap(x0 + (x1 - x0 - (0.34 * count - 0.17)) / 2 + 0.085)
    for index in range(count):
        licon(cell, start + 0.34 * index, y)
    for position in spread(start, start + 0.34 * (count - 1), 0.36):
        mcon(cell, position, y)
    box(cell, LI, x0 + 0.04, y - 0.085, x1 - 0.04, y + 0.085)
    box(cell, M1, x0, y - 0.17, x1, y + 0.17)


# WIRES
def hwire(cell, layer, x0, x1, y, width=0.26):
    """Horizontal wire, long enough past its end points to enclose a via there."""
    x0, x1 = sorted((x0, x1))
    box(cell, layer, x0 - 0.16, y - width / 2, x1 + 0.16, y + width / 2)


def vwire(cell, layer, x, y0, y1, width=0.26):
    y0, y1 = sorted((y0, y1))
    box(cell, layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)


def v1(cell, x, y, track=False):
    """Via from M1 to M2 with both pads; on a horizontal M1 track its M1 pad lies along the track."""
    via(cell, x, y)
    if track:
        box(cell, M1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    else:
        box(cell, M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, M2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def v2(cell, x, y):
    """Via from M2 to M3 with both pads, the M2 pad long along y."""
    square(cell, VIA2, x, y, 0.2)
    box(cell, M2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    box(cell, M3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def mirrored(cell, kind, x, y, width, lengths, pads, contacted=None):
    """A device and its mirror image about x = 0; the image's nodes and gates are listed as the original's."""
    original = mos(cell, kind, x, y, width, lengths, pads, contacted)
    length = original["box"][2] - original["box"][0]
    image = mos(cell, kind, -x - length, y, width, lengths[::-1], pads[::-1],
                None if contacted is None else contacted[::-1])
    image["nodes"] = image["nodes"][::-1]
    image["gates"] = image["gates"][::-1]
    image["gate_x"] = image["gate_x"][::-1]
    return original, image


def branch(cell, point, track, via_at_track=True, width=0.26):
    """M2 drop from a contact or pad to an M1 track at the same x."""
    x, y = point
    v1(cell, x, y)
    vwire(cell, M2, x, y, track, width=width)
    if via_at_track:
        v1(cell, x, track, track=True)


def bridge(cell, points, track, width=0.26):
    """Branches from every point to one M1 track, and the track across them. A branch within a via of
    another reaches the track through the overlap of their M2. A narrower width draws the branches and
    the track at it, for a light net."""
    placed = []
    for point in points:
        shared = any(abs(point[0] - x) < 0.33 for x in placed)
        branch(cell, point, track, not shared, width)
        if not shared:
            placed.append(point[0])
    xs = [point[0] for point in points]
    hwire(cell, M1, min(xs), max(xs), track, width=width)
    return min(xs), max(xs)


# OUTPUT
def write(cell, path):
    """One GDS file holding the cell and the cells it uses."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    # a fixed date keeps the file the same from run to run
    lib.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))
