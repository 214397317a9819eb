"""Draws the dummy column and the sense amplifier of Seltide for sky130A."""
import datetime
import os
import sys

import gdstk

# DEVICE SIZES
# Width and length in um of every drawn device, named as in the cell netlists.
SIZES = {
    # dummy cell
    "pull_down": (0.84, 0.15),
    "pull_up": (0.42, 0.15),
    "access": (0.42, 0.18),
    "reset": (0.64, 0.15),
    "flip_sense": (0.42, 0.15),
    # sense amplifier
    "isolation": (0.55, 0.15),
    "latch_n_left": (1.0, 0.5),
    "latch_n_right": (1.0, 0.5),
    "latch_p_left": (0.64, 0.5),
    "latch_p_right": (0.64, 0.5),
    "tail": (1.0, 0.15),                  # drawn as two halves in parallel
    "sense_enable_invert_p": (0.84, 0.15),  # enable_invert_p and _n of the sense amplifier
    "sense_enable_invert_n": (0.64, 0.15),
    "low_p": (0.42, 0.15),
    "low_p_enable": (1.2, 0.15),
    "low_n": (0.84, 0.15),
    "low_n_enable": (0.42, 0.15),
    "rail_p": (0.42, 0.15),               # data and other of each rail NAND
    "rail_n": (0.84, 0.15),
    # dummy column periphery
    "precharge": (0.64, 0.15),
    "equalize": (0.42, 0.15),
    "write_invert_data_p": (0.84, 0.15),
    "write_invert_data_n": (0.42, 0.15),
    "write_pull_down": (2.0, 0.15),       # data and enable devices of both sides
    "trigger_p_enable": (2.0, 0.15),
    "trigger_p_bitline": (2.0, 0.35),     # lvt
    "trigger_p_hold": (0.42, 0.15),
    "trigger_n_bitline": (0.42, 0.5),
    "trigger_n_hold": (0.42, 0.5),        # on the bitline device's diffusion, so of its width
    "trigger_n_enable": (0.42, 0.15),
    "trigger_invert_p": (0.84, 0.15),
    "trigger_invert_n": (1.5, 0.15),
    "off_p": (2.0, 0.15),
    "off_n": (1.0, 0.15),
    "sae_p": (4.0, 0.15),                 # two fingers
    "sae_n": (2.0, 0.15),                 # two fingers
    "write_invert_p": (0.42, 0.15),
    "write_invert_n": (0.42, 0.15),
    "isolate_p_trigger": (3.0, 0.15),
    "isolate_p_write": (1.0, 0.15),
    "isolate_n": (1.5, 0.15),             # trigger and write devices in series
    "done_precharge": (0.42, 0.15),
    "done_sense_p": (1.0, 0.15),
    "done_sense_n": (0.5, 0.15),
}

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
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5)}
PIN = {LI: (67, 16), M1: (68, 16), M2: (69, 16)}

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


# DUMMY CELL
# One 6T cell with its reset and flip-sense devices, VSS on the lower edge and VDDA on the upper edge. The column
# mirrors every other cell, so taps, rails and implants on an edge are drawn whole and shared with the neighbour.
def dummy_cell():
    cell = gdstk.Cell("dummy_cell")
    w_access, l_access = SIZES["access"]
    w_down, l_down = SIZES["pull_down"]
    w_up, l_up = SIZES["pull_up"]
    w_reset, l_reset = SIZES["reset"]
    w_flip, l_flip = SIZES["flip_sense"]

    # columns of the lower diffusion, left to right
    x_bl = 0.0
    x_access_left = x_bl + 0.285
    x_q = x_access_left + l_access
    x_down_left = x_q + 0.5
    x_vss = x_down_left + l_down
    x_down_right = x_vss + 0.28
    x_qb = x_down_right + l_down
    x_access_right = x_qb + 0.5
    x_blb = x_access_right + l_access
    x_end = x_blb + 0.285

    # heights
    y_bottom = 0.235                      # pull-down diffusion, clear of the mirrored endcaps
    y_top = y_bottom + w_down
    y_access = y_top - w_access
    y_pad_a = y_top + 0.19                # word-line and right gate contacts
    y_pad_c = y_pad_a + 0.42              # left gate contact
    y_up = y_pad_c + 0.17 + 0.235         # pull-up diffusion
    height = snap(y_up + w_up + 0.235 + 0.005)
    y_mid = (y_access + y_top) / 2

    # LOWER DIFFUSION
    box(cell, DIFF, x_bl, y_access, x_end, y_top)
    box(cell, DIFF, x_down_left - 0.25, y_bottom, x_qb + 0.25, y_top)
    box(cell, NSDM, x_down_left - 0.375, -0.11, x_end + 1.115, y_top + 0.125)
    box(cell, NSDM, x_bl - 0.125, y_access - 0.125, x_end + 1.115, y_top + 0.125)
    for x in (x_bl + 0.145, x_q + 0.14, x_qb + 0.36, x_blb + 0.14):
        licon(cell, x, y_mid)
    x_vss_contact = x_vss + 0.14
    vss_contacts = contact_positions(y_bottom, w_down)
    for y in vss_contacts:
        licon(cell, x_vss_contact, y)
    x_q_col = x_q + 0.14
    x_qb_col = x_qb + 0.36

    # GATES
    box(cell, POLY, x_access_left, y_access - 0.13, x_access_left + l_access, y_pad_a + 0.22)
    box(cell, POLY, x_access_right, y_access - 0.13, x_access_right + l_access, y_pad_a + 0.22)
    box(cell, POLY, x_down_left, y_bottom - 0.13, x_down_left + l_down, y_up + w_up + 0.13)
    box(cell, POLY, x_down_right, y_bottom - 0.13, x_down_right + l_down, y_up + w_up + 0.13)
    # word-line contacts, set outward so the Q and QB columns pass
    x_wl_left = x_access_left - 0.1
    x_wl_right = x_access_right + l_access + 0.1
    for x in (x_wl_left, x_wl_right):
        box(cell, POLY, x - 0.165, y_pad_a - 0.05, x + 0.165, y_pad_a + 0.22)
        licon(cell, x, y_pad_a + 0.085)
        box(cell, LI, x - 0.165, y_pad_a, x + 0.165, y_pad_a + 0.17)
        mcon(cell, x, y_pad_a + 0.085)
    # right gate (Q) at level A, left gate (QB) at level C
    x_right_contact = x_down_right + 0.045 + 0.085
    box(cell, POLY, x_right_contact - 0.165, y_pad_a - 0.05, x_right_contact + 0.165, y_pad_a + 0.22)
    licon(cell, x_right_contact, y_pad_a + 0.085)
    x_left_contact = x_down_left + l_down / 2
    box(cell, POLY, x_left_contact - 0.135, y_pad_c - 0.08, x_left_contact + 0.135, y_pad_c + 0.25)
    licon(cell, x_left_contact, y_pad_c + 0.085)
    box(cell, NPC, x_bl, y_pad_a - 0.1, x_end + 0.08, y_pad_c + 0.27)

    # UPPER DIFFUSION
    x_up_left = x_down_left - 0.285
    x_up_right = x_down_right + l_down + 0.285
    box(cell, DIFF, x_up_left, y_up, x_up_right, y_up + w_up)
    box(cell, PSDM, x_up_left - 0.125, y_up - 0.125, x_up_right + 0.125, 2 * height - y_up + 0.125)
    box(cell, NWELL, x_bl - 0.18, y_up - 0.18, x_up_right + 0.18, 2 * height - y_up + 0.18)
    y_up_mid = y_up + w_up / 2
    x_up_q = x_down_left - 0.14
    x_up_qb = x_down_right + l_down + 0.14
    for x in (x_up_q, x_vss_contact, x_up_qb):
        licon(cell, x, y_up_mid)

    # TAPS
    # p tap on the lower edge and n tap on the upper edge, each shared with the mirrored neighbour
    box(cell, TAP, x_bl, -0.145, x_bl + 0.41, 0.145)
    box(cell, PSDM, x_bl - 0.125, -0.27, x_bl + 0.535, 0.27)
    box(cell, TAP, x_bl, height - 0.145, x_bl + 0.41, height + 0.145)
    box(cell, NSDM, x_bl - 0.125, height - 0.27, x_bl + 0.535, height + 0.27)
    for y in (0.0, height):
        licon(cell, x_bl + 0.205, y)
        box(cell, LI, x_bl + 0.12, y - 0.165, x_bl + 0.29, y + 0.165)
        mcon(cell, x_bl + 0.205, y)

    # LOCAL INTERCONNECT
    # bitline contacts
    for x in (x_bl + 0.145, x_blb + 0.14):
        box(cell, LI, x - 0.085, y_mid - 0.165, x + 0.085, y_mid + 0.165)
    # VSS down to the rail
    box(cell, LI, x_vss_contact - 0.085, -0.165, x_vss_contact + 0.085, vss_contacts[-1] + 0.165)
    mcon(cell, x_vss_contact, 0.0)
    # VDDA up to the rail
    box(cell, LI, x_vss_contact - 0.085, y_up_mid - 0.165, x_vss_contact + 0.085, height + 0.165)
    mcon(cell, x_vss_contact, height)
    # Q column, its jumper to the right gate, and the pull-up drain
    box(cell, LI, x_q_col - 0.085, y_mid - 0.165, x_q_col + 0.085, y_up_mid + 0.085)
    box(cell, LI, x_q_col - 0.085, y_pad_a, x_right_contact + 0.085, y_pad_a + 0.17)
    box(cell, LI, x_right_contact - 0.085, y_pad_a - 0.08, x_right_contact + 0.085, y_pad_a + 0.25)
    box(cell, LI, x_q_col - 0.085, y_up_mid - 0.165, x_up_q + 0.085, y_up_mid + 0.085)
    box(cell, LI, x_up_q - 0.085, y_up_mid - 0.165, x_up_q + 0.085, y_up_mid + 0.165)
    # QB column, its jumper to the left gate, the reset drain and the flip-sense gate, and the pull-up drain
    x_flip_gate = x_end + 0.34 + 0.285
    box(cell, LI, x_qb_col - 0.085, y_mid - 0.165, x_qb_col + 0.085, y_up_mid + 0.085)
    box(cell, LI, x_left_contact - 0.165, y_pad_c, x_flip_gate + l_flip / 2 + 0.165, y_pad_c + 0.17)
    box(cell, LI, x_up_qb - 0.085, y_up_mid - 0.165, x_qb_col + 0.085, y_up_mid + 0.085)
    box(cell, LI, x_up_qb - 0.085, y_up_mid - 0.165, x_up_qb + 0.085, y_up_mid + 0.165)

    # RESET DEVICE
    # QB | RST | VSS, below and right of the bitline contact
    x_reset = x_end + 0.27
    x_reset_gate = x_reset + 0.285
    box(cell, DIFF, x_reset, y_bottom, x_reset_gate + l_reset + 0.285, y_bottom + w_reset)
    x_reset_qb = x_reset + 0.145
    x_reset_vss = x_reset_gate + l_reset + 0.14
    reset_contacts = contact_positions(y_bottom, w_reset)
    for y in reset_contacts:
        licon(cell, x_reset_qb, y)
        licon(cell, x_reset_vss, y)
    box(cell, LI, x_reset_qb - 0.085, reset_contacts[0] - 0.165, x_reset_qb + 0.085, y_pad_c + 0.17)
    box(cell, LI, x_reset_vss - 0.085, -0.165, x_reset_vss + 0.085, reset_contacts[-1] + 0.165)
    mcon(cell, x_reset_vss, 0.0)
    # RST contact above the device
    x_rst = x_reset_gate + 0.115 + 0.085
    y_rst = y_top + 0.07 + 0.085
    box(cell, POLY, x_rst - 0.165, y_rst - 0.135, x_rst + 0.165, y_rst + 0.135)
    box(cell, POLY, x_reset_gate, y_bottom - 0.13, x_reset_gate + l_reset, y_rst + 0.135)
    licon(cell, x_rst, y_rst)
    box(cell, LI, x_rst - 0.085, y_rst - 0.165, x_rst + 0.085, y_rst + 0.165)
    mcon(cell, x_rst, y_rst)

    # FLIP-SENSE DEVICE
    # VSS | QB | DONE, above the reset device, its gate contact on the QB jumper
    x_flip = x_flip_gate - 0.285
    y_flip = y_pad_c + 0.17 + 0.215
    box(cell, DIFF, x_flip, y_flip, x_flip_gate + l_flip + 0.285, y_flip + w_flip)
    box(cell, NSDM, x_flip - 0.125, y_flip - 0.125, x_flip_gate + l_flip + 0.41, 2 * height - y_flip + 0.125)
    x_flip_contact = x_flip_gate + l_flip / 2
    box(cell, POLY, x_flip_gate, y_pad_c - 0.08, x_flip_gate + l_flip, y_flip + w_flip + 0.13)
    box(cell, POLY, x_flip_contact - 0.135, y_pad_c - 0.08, x_flip_contact + 0.135, y_pad_c + 0.25)
    licon(cell, x_flip_contact, y_pad_c + 0.085)
    box(cell, NPC, x_flip_contact - 0.235, y_rst - 0.185, x_rst + 0.185, y_pad_c + 0.27)
    y_flip_mid = y_flip + w_flip / 2
    x_flip_vss = x_flip + 0.145
    x_flip_done = x_flip_gate + l_flip + 0.14
    for x in (x_flip_vss, x_flip_done):
        licon(cell, x, y_flip_mid)
        box(cell, LI, x - 0.085, y_flip_mid - 0.165, x + 0.085, y_flip_mid + 0.165)
        mcon(cell, x, y_flip_mid)

    # METAL TRACKS
    # M2 runs along the column with BLD, BLBD, RST, DONE, then the VSS and VDDA straps. The bitlines and DONE keep
    # well clear of their neighbours, which would otherwise add more than the wire itself to their load.
    # M1 carries the word line and the edge rails.
    x_bld = x_bl + 0.145
    x_blbd = x_blb + 0.14
    x_rst_track = x_rst
    x_done_track = x_rst + 0.6
    x_vss_track = x_done_track + 1.0
    x_vdda_track = x_vss_track + 0.4
    tracks = {"BLD": x_bld, "BLBD": x_blbd, "RST": x_rst_track, "DONE": x_done_track, "VSS": x_vss_track,
              "VDDA": x_vdda_track}
    x_right = x_vdda_track + 0.16
    x_left = -1.0
    for x in (x_bld, x_blbd):
        mcon(cell, x, y_mid)
        via(cell, x, y_mid)
        box(cell, M1, x - 0.165, y_mid - 0.135, x + 0.165, y_mid + 0.135)
    box(cell, M1, x_left, y_pad_a - 0.045, x_wl_right + 0.145, y_pad_a + 0.215)
    for y in (0.0, height):
        box(cell, M1, x_left + 0.2, y - 0.17, x_right, y + 0.17)
    via(cell, x_vss_track, 0.0)
    via(cell, x_vdda_track, height)
    # RST pad to its track
    via(cell, x_rst_track, y_rst)
    box(cell, M1, x_rst_track - 0.13, y_rst - 0.16, x_rst_track + 0.13, y_rst + 0.16)
    # flip-sense drain to the DONE track, source under it to the VSS track
    via(cell, x_done_track, y_flip_mid)
    box(cell, M1, x_flip_done - 0.115, y_flip_mid - 0.16, x_done_track + 0.16, y_flip_mid + 0.16)
    y_flip_vss = y_pad_c + 0.085
    box(cell, M1, x_flip_vss - 0.115, y_flip_vss - 0.13, x_flip_vss + 0.115, y_flip_mid + 0.145)
    box(cell, M1, x_flip_vss - 0.115, y_flip_vss - 0.13, x_vss_track + 0.16, y_flip_vss + 0.13)
    via(cell, x_vss_track, y_flip_vss)
    for x in tracks.values():
        box(cell, M2, x - 0.13, -0.16, x + 0.13, height + 0.16)
    geometry = {"height": height, "tracks": tracks, "y_wordline": y_pad_a + 0.085, "x_left": x_left,
                "x_right": x_right}
    return cell, geometry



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
    if kind == "plvt":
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


def branch(cell, point, track, via_at_track=True):
    """M2 drop from a contact or pad to an M1 track at the same x."""
    x, y = point
    v1(cell, x, y)
    vwire(cell, M2, x, y, track)
    if via_at_track:
        v1(cell, x, track, track=True)


def bridge(cell, points, track):
    """Branches from every point to one M1 track, and the track across them. A branch within a via of
    another reaches the track through the overlap of their M2."""
    placed = []
    for point in points:
        shared = any(abs(point[0] - x) < 0.33 for x in placed)
        branch(cell, point, track, not shared)
        if not shared:
            placed.append(point[0])
    xs = [point[0] for point in points]
    hwire(cell, M1, min(xs), max(xs), track)
    return min(xs), max(xs)



# SENSE AMPLIFIER
# Row of n devices over the VSS rail, a routing channel, row of p devices under the VDD rail. The latch sits in
# the middle, each pair mirrored about x = 0 with a shorted dummy at both ends, the isolation devices and tail
# halves beside it, and the rail logic of T on the left and F on the right. The SAE inverter sits at the left end.
def sense_amp():
    cell = gdstk.Cell("sense_amp")
    y_n = 1.28                            # n row bottom
    y_tail_track = 0.44
    w_latch_n = max(SIZES["latch_n_left"][0], SIZES["latch_n_right"][0])
    # SA and SAB run between two VSS shields, so each sees the same neighbours. SAE lies below them, so the
    # tail's SAE drops never run beside the isolation drops to SA and SAB, whose lengths differ by a track.
    tracks = [snap(y_n + w_latch_n + 0.84 + 0.4 * index) for index in range(10)]
    y_sae, y_shield_low, y_sa, y_sab, y_shield_high, y_saeb, y_one, y_t, y_f, y_isob = tracks
    y_p = snap(y_isob + 0.84)             # p row bottom
    w_p_max = max(SIZES["isolation"][0], SIZES["latch_p_left"][0], SIZES["latch_p_right"][0])
    y_vdd = snap(y_p + max(w_p_max, SIZES["latch_p_left"][0] + 0.385 + 0.185) + 0.31 + 0.2)

    # LATCH
    # S | dummy | S | pair | SA and its mirror image, S being TAIL in the n row and VDD in the p row
    latch = {}
    for kind, y, prefix in (("n", y_n, "latch_n"), ("p", y_p, "latch_p")):
        for side, sign in (("left", -1), ("right", 1)):
            width, length = SIZES[f"{prefix}_{side}"]
            dummy_pad = "bottom" if kind == "n" else "top"
            pair_pad = "top" if kind == "n" else "bottom"
            if sign < 0:
                device = mos(cell, kind, -0.2 - span([length, length]), y, width, [length, length],
                             [dummy_pad, pair_pad])
            else:
                device = mos(cell, kind, 0.2, y, width, [length, length], [pair_pad, dummy_pad])
                device["nodes"] = device["nodes"][::-1]
                device["gates"] = device["gates"][::-1]
            latch[kind, side] = device
    # TAIL halves (n) and isolation devices (p) beside the latch
    x_side = -0.2 - span([SIZES["latch_n_left"][1]] * 2) - 0.4
    w_tail, l_tail = SIZES["tail"]
    tail = mirrored(cell, "n", x_side - span([l_tail]), y_n, w_tail / 2, [l_tail], ["top"])
    w_iso, l_iso = SIZES["isolation"]
    isolation = mirrored(cell, "p", x_side - span([l_iso]), y_p, w_iso, [l_iso], ["bottom"])
    # RAIL LOGIC
    # Threshold NOR, its enable devices and the rail NAND, with the n and p gates of a net in line. Outward
    # from the tail, n row VSS | SAB | ONE, then VSS | SAEB | ONE, p row ONE_STACK | SAB | ONE, then
    # VDD | SAEB | ONE_STACK with the two ONE_STACK contacts joined on M1.
    x_logic = tail[0]["box"][0] - 0.4
    w_low_n, l_low_n = SIZES["low_n"]
    w_low_p, l_low_p = SIZES["low_p"]
    low_n = mirrored(cell, "n", x_logic - span([l_low_n]), y_n, w_low_n, [l_low_n], ["top"])
    x_low_gate = low_n[0]["gate_x"][0]
    low_p = mirrored(cell, "p", x_low_gate - span([l_low_p]) / 2, y_p, w_low_p, [l_low_p], ["bottom"])
    w_enable_p, l_enable_p = SIZES["low_p_enable"]
    w_enable_n, l_enable_n = SIZES["low_n_enable"]
    low_p_enable = mirrored(cell, "p", low_p[0]["box"][0] - 0.4 - span([l_enable_p]), y_p, w_enable_p,
                            [l_enable_p], ["bottom"])
    x_enable_gate = low_p_enable[0]["gate_x"][0]
    low_n_enable = mirrored(cell, "n", x_enable_gate - span([l_enable_n]) / 2, y_n, w_enable_n, [l_enable_n],
                            ["top"])
    w_rail_n, l_rail_n = SIZES["rail_n"]
    w_rail_p, l_rail_p = SIZES["rail_p"]
    x_rail = min(low_p_enable[0]["box"][0], low_n_enable[0]["box"][0]) - 0.4 - span([l_rail_p] * 2)
    # n stack T | data | . | other | VSS, p row T | data | VDD | other | T
    rail_n = mirrored(cell, "n", x_rail, y_n, w_rail_n, [l_rail_n] * 2, ["top"] * 2, [True, None, True])
    rail_p = mirrored(cell, "p", x_rail, y_p, w_rail_p, [l_rail_p] * 2, ["bottom"] * 2)
    # SAE inverter, VDD or VSS | SAE | SAEB
    w_invert_p, l_invert_p = SIZES["sense_enable_invert_p"]
    w_invert_n, l_invert_n = SIZES["sense_enable_invert_n"]
    x_invert = rail_p[0]["box"][0] - 0.4 - span([l_invert_p])
    invert_p = mos(cell, "p", x_invert, y_p, w_invert_p, [l_invert_p], ["bottom"])
    invert_n = mos(cell, "n", x_invert, y_n, w_invert_n, [l_invert_n], ["top"])
    x_min = x_invert - 0.8
    x_max = -x_min

    # WELLS, IMPLANTS, TAPS
    box(cell, NSDM, x_min - 0.125, y_n - 0.125, x_max + 0.125, y_n + w_latch_n + 0.125)
    box(cell, PSDM, x_min - 0.125, y_p - 0.125, x_max + 0.125, y_p + w_p_max + 0.125)
    box(cell, NWELL, x_min - 0.18, y_p - 0.18, x_max + 0.18, y_vdd + 0.325)
    tap_rail(cell, "n", x_min, x_max, 0.0)
    tap_rail(cell, "p", x_min, x_max, y_vdd)

    # SUPPLIES
    def to_rail(point, rail):
        vwire(cell, M1, point[0], point[1], rail)

    for half in (0, 1):
        to_rail(tail[half]["nodes"][0], 0.0)
        to_rail(low_n[half]["nodes"][0], 0.0)
        to_rail(low_n_enable[half]["nodes"][0], 0.0)
        to_rail(rail_n[half]["nodes"][2], 0.0)
        for index in (0, 1):
            to_rail(latch["p", ("left", "right")[half]]["nodes"][index], y_vdd)
        to_rail(latch["p", ("left", "right")[half]]["gates"][0], y_vdd)
        to_rail(low_p_enable[half]["nodes"][0], y_vdd)
        to_rail(rail_p[half]["nodes"][1], y_vdd)
        # ONE_STACK and ZERO_STACK
        first, second = low_p_enable[half]["nodes"][1], low_p[half]["nodes"][0]
        y_stack = y_p + min(w_low_p, w_enable_p) / 2
        hwire(cell, M1, first[0], second[0], y_stack)
    to_rail(invert_n["nodes"][0], 0.0)
    to_rail(invert_p["nodes"][0], y_vdd)

    # TAIL
    points = []
    for side in ("left", "right"):
        device = latch["n", side]
        points += [device["nodes"][0], device["nodes"][1], device["gates"][0]]
    points += [tail[0]["nodes"][1], tail[1]["nodes"][1]]
    for point in points:
        vwire(cell, M1, point[0], point[1], y_tail_track)
    hwire(cell, M1, min(p[0] for p in points), max(p[0] for p in points), y_tail_track)

    # LATCH NODES
    # drains of a side and the opposite gates share one M2 line across the channel
    for side, other, track in (("left", "right", y_sa), ("right", "left", y_sab)):
        drain_n, drain_p = latch["n", side]["nodes"][2], latch["p", side]["nodes"][2]
        gate_n, gate_p = latch["n", other]["gates"][1], latch["p", other]["gates"][1]
        for low, high in ((drain_n, drain_p), (gate_n, gate_p)):
            v1(cell, *low)
            v1(cell, *high)
            vwire(cell, M2, low[0], low[1], high[1])
            v1(cell, low[0], track, track=True)
    # SA to the left isolation drain and the right threshold NOR, SAB the mirror
    branch(cell, isolation[0]["nodes"][1], y_sa)
    bridge(cell, [low_n[1]["gates"][0], low_p[1]["gates"][0]], y_sa)
    hwire(cell, M1, isolation[0]["nodes"][1][0], low_n[1]["gates"][0][0], y_sa)
    branch(cell, isolation[1]["nodes"][1], y_sab)
    bridge(cell, [low_n[0]["gates"][0], low_p[0]["gates"][0]], y_sab)
    hwire(cell, M1, low_n[0]["gates"][0][0], isolation[1]["nodes"][1][0], y_sab)

    # RAIL NETS
    # ONE and ZERO from the threshold NORs to the data gates
    for half in (0, 1):
        bridge(cell, [low_n[half]["nodes"][1], low_p[half]["nodes"][1], low_n_enable[half]["nodes"][1],
                      rail_n[half]["gates"][0], rail_p[half]["gates"][0]], y_one)
    # T (left outputs, right other gates) and F (the mirror)
    for half, track in ((0, y_t), (1, y_f)):
        bridge(cell, [rail_n[half]["nodes"][0], rail_p[half]["nodes"][0], rail_p[half]["nodes"][2],
                      rail_n[1 - half]["gates"][1], rail_p[1 - half]["gates"][1]], track)
    # SAE to the tail halves and the inverter, SAEB from it to the enable devices
    bridge(cell, [tail[0]["gates"][0], tail[1]["gates"][0], invert_n["gates"][0], invert_p["gates"][0]], y_sae)
    # SAE runs on to the mirror of the inverter, so the drops to SA and SAB cross it alike
    hwire(cell, M1, 0.0, -invert_p["gate_x"][0], y_sae)
    bridge(cell, [invert_n["nodes"][1], invert_p["nodes"][1]] +
           [device[half]["gates"][0] for device in (low_n_enable, low_p_enable) for half in (0, 1)], y_saeb)
    # ISOB
    bridge(cell, [isolation[0]["gates"][0], isolation[1]["gates"][0]], y_isob)
    # SHIELDS, tied to the VSS rail beyond both ends of the rows
    for x in (x_min + 0.4, x_max - 0.4):
        v1(cell, x, 0.0)
        vwire(cell, M2, x, 0.0, y_shield_high)
        for track in (y_shield_low, y_shield_high):
            v1(cell, x, track, track=True)
    for track in (y_shield_low, y_shield_high):
        hwire(cell, M1, x_min + 0.4, x_max - 0.4, track)

    # PORTS
    label(cell, M1, "SAE", tail[0]["gates"][0][0], y_sae)
    label(cell, M1, "ISOB", 0.0, y_isob)
    label(cell, M1, "T", 0.0, y_t)
    label(cell, M1, "F", 0.0, y_f)
    label(cell, M1, "BL", *isolation[0]["nodes"][0])
    label(cell, M1, "BLB", *isolation[1]["nodes"][0])
    label(cell, M1, "VDD", 0.0, y_vdd)
    label(cell, M1, "VSS", 0.0, 0.0)
    return cell


# DUMMY COLUMN
# Sixteen dummy cells stacked from y = 0, every other one mirrored. Under them the periphery, a p row under the
# VDD rail, a routing channel, and an n row over the VSS rail. The column's BLD, BLBD and DONE tracks run down
# into the channel.
def dummy_column():
    cell = gdstk.Cell("dummy_column")
    unit, geometry = dummy_cell()
    height = geometry["height"]
    column = geometry["tracks"]
    for row in range(16):
        if row % 2 == 0:
            cell.add(gdstk.Reference(unit, (0, row * height)))
        else:
            cell.add(gdstk.Reference(unit, (0, (row + 1) * height), x_reflection=True))
    for row in range(16):
        y = row * height + (geometry["y_wordline"] if row % 2 == 0 else height - geometry["y_wordline"])
        box(cell, M1, geometry["x_left"], y - 0.13, geometry["x_left"] + 0.3, y + 0.13)
        label(cell, M1, f"WL{row}", geometry["x_left"] + 0.15, y)

    # PERIPHERY ROWS
    y_vdd = -0.8
    def width_of(name):
        return SIZES[name][0]

    def length_of(name):
        return SIZES[name][1]

    y_p = snap(y_vdd - 0.5 - max(width_of("precharge"), width_of("trigger_p_enable"),
                                  width_of("trigger_p_bitline"), width_of("off_p"),
                                  width_of("sae_p") / 2, width_of("isolate_p_trigger") / 2))
    tracks = {}
    order = ["DONE", "DB", "WE", "TRIGGER", "RDENB", "WEB", "OFF", "SAE", "ISOB", "DET",
             "BLD", "BLBD", "TB", "TS", "PCB"]
    for index, net in enumerate(reversed(order)):
        tracks[net] = snap(y_p - 0.84 - 0.4 * index)
    y_n_top = snap(min(tracks.values()) - 0.84)
    # the write driver's grounded gate has its contact under the row, so the rail sits lower
    y_vss = snap(y_n_top - max(width_of("write_pull_down"), width_of("trigger_invert_n"), width_of("off_n"),
                               width_of("sae_n") / 2,
                               width_of("isolate_n")) - 1.0)
    p_devices = {}
    n_devices = {}
    spans = {}

    def join(net, points, x_column=None):
        spans[net] = bridge(cell, points, tracks[net])
        if x_column is not None:
            hwire(cell, M1, x_column, spans[net][0], tracks[net])

    def p_device(name, x, lengths, pads, width=None, kind="p"):
        device = mos(cell, kind, x, y_p, width or width_of(name), lengths, pads)
        p_devices[name] = device
        return device

    def n_device(name, x, lengths, pads, contacted=None, width=None):
        width = width or width_of(name)
        device = mos(cell, "n", x, y_n_top - width, width, lengths, pads, contacted)
        n_devices[name] = device
        return device

    # precharge under the column, its BLD contact on the column's BLD track
    x = column["BLD"] - 0.15
    precharge = p_device("precharge", x, [length_of("precharge")] * 2, ["bottom"] * 2)
    write = n_device("write_pull_down", x, [length_of("write_pull_down")] * 4, ["top", "top", "top", "bottom"],
                     [True, False, True, False, True])
    # inverters and gates right of the column tracks, p over n
    x = column["DONE"] + 0.6
    equalize = p_device("equalize", x, [length_of("equalize")], ["bottom"])
    x = equalize["box"][2] + 0.4
    write_invert_p = p_device("write_invert_data_p", x, [length_of("write_invert_data_p")], ["bottom"])
    write_invert_n = n_device("write_invert_data_n", x, [length_of("write_invert_data_n")], ["top"])
    x = write_invert_p["box"][2] + 0.4
    done_precharge = p_device("done_precharge", x, [length_of("done_precharge")], ["bottom"])
    x = done_precharge["box"][2] + 0.4
    done_p = p_device("done_sense_p", x, [length_of("done_sense_p")], ["bottom"])
    done_n = n_device("done_sense_n", x, [length_of("done_sense_n")], ["top"])
    x = done_p["box"][2] + 0.4
    trigger_enable_p = p_device("trigger_p_enable", x, [length_of("trigger_p_enable")], ["bottom"])
    trigger_enable_n = n_device("trigger_n_enable", x, [length_of("trigger_n_enable")], ["top"])
    x = trigger_enable_p["box"][2] + 0.6
    trigger_bitline_p = p_device("trigger_p_bitline", x, [length_of("trigger_p_bitline")], ["bottom"], kind="plvt")
    trigger_n = n_device("trigger_n_bitline", x, [length_of("trigger_n_bitline"), length_of("trigger_n_hold")],
                         ["top", "top"], [True, False, True])
    x = trigger_bitline_p["box"][2] + 0.6
    trigger_hold_p = p_device("trigger_p_hold", x, [length_of("trigger_p_hold")], ["bottom"])
    x = max(trigger_hold_p["box"][2], trigger_n["box"][2]) + 0.4
    trigger_invert_p = p_device("trigger_invert_p", x, [length_of("trigger_invert_p")], ["bottom"])
    trigger_invert_n = n_device("trigger_invert_n", x, [length_of("trigger_invert_n")], ["top"])
    x = trigger_invert_p["box"][2] + 0.4
    off_p = p_device("off_p", x, [length_of("off_p")], ["bottom"])
    off_n = n_device("off_n", x, [length_of("off_n")], ["top"])
    x = off_p["box"][2] + 0.4
    sae_p = p_device("sae_p", x, [length_of("sae_p")] * 2, ["bottom"] * 2, width=width_of("sae_p") / 2)
    sae_n = n_device("sae_n", x, [length_of("sae_n")] * 2, ["top"] * 2, width=width_of("sae_n") / 2)
    x = sae_p["box"][2] + 0.4
    write_enable_p = p_device("write_invert_p", x, [length_of("write_invert_p")], ["bottom"])
    write_enable_n = n_device("write_invert_n", x, [length_of("write_invert_n")], ["top"])
    x = write_enable_p["box"][2] + 0.4
    isolate_p = p_device("isolate_p_trigger", x, [length_of("isolate_p_trigger")] * 2, ["bottom"] * 2,
                         width=width_of("isolate_p_trigger") / 2)
    isolate_n = n_device("isolate_n", x, [length_of("isolate_n")] * 2, ["top", "top"], [True, False, True])
    x = max(isolate_p["box"][2], isolate_n["box"][2]) + 0.4
    isolate_write_p = p_device("isolate_p_write", x, [length_of("isolate_p_write")], ["bottom"])
    x_max = isolate_write_p["box"][2] + 1.2
    x_min = geometry["x_left"]

    # WELLS, IMPLANTS, TAPS
    p_top = max(device["box"][3] for device in p_devices.values())
    n_bottom = min(device["box"][1] for device in n_devices.values())
    box(cell, PSDM, x_min + 0.6, y_p - 0.125, x_max - 0.4, p_top + 0.125)
    box(cell, NWELL, x_min + 0.42, y_p - 0.18, x_max - 0.22, y_vdd + 0.325)
    box(cell, NSDM, x_min + 0.6, n_bottom - 0.125, x_max - 0.4, y_n_top + 0.125)
    tap_rail(cell, "p", x_min + 0.6, x_max - 0.4, y_vdd)
    tap_rail(cell, "n", x_min + 0.6, x_max - 0.4, y_vss)

    # SUPPLIES
    def up(point):
        vwire(cell, M1, point[0], point[1], y_vdd)

    def down(point):
        vwire(cell, M1, point[0], point[1], y_vss)

    up(precharge["nodes"][1])
    for device in (write_invert_p, done_precharge, done_p, trigger_enable_p, trigger_invert_p, off_p,
                   write_enable_p, isolate_write_p):
        up(device["nodes"][1])
    up(sae_p["nodes"][1])
    up(isolate_p["nodes"][1])
    down(write["nodes"][2])
    for device in (write_invert_n, done_n, trigger_enable_n, trigger_invert_n, off_n, write_enable_n):
        down(device["nodes"][1])
    down(trigger_n["nodes"][2])
    down(sae_n["nodes"][1])
    down(isolate_n["nodes"][2])
    # the write driver's right data gate, tied low
    down(write["gates"][3])
    # the column's VSS, from the first cell's lower rail round the right end to the VSS rail
    hwire(cell, M1, geometry["x_right"] - 0.2, x_max - 0.6, 0.0, width=0.34)
    v1(cell, x_max - 0.6, 0.0)
    vwire(cell, M2, x_max - 0.6, 0.0, y_vss)
    v1(cell, x_max - 0.6, y_vss)

    # SIGNALS
    # the data complement gate is tied low by its own source and the p gate by an M2 line to it
    gate_n = write_invert_n["gates"][0]
    source_n = write_invert_n["nodes"][1]
    vwire(cell, M1, source_n[0], source_n[1], gate_n[1])
    hwire(cell, M1, gate_n[0], source_n[0], gate_n[1])
    gate_p = write_invert_p["gates"][0]
    v1(cell, *gate_p)
    v1(cell, *gate_n)
    vwire(cell, M2, gate_p[0], gate_p[1], gate_n[1])
    join("DB", [write_invert_p["nodes"][0], write_invert_n["nodes"][0], write["gates"][0]])
    join("WE", [write["gates"][1], write["gates"][2], write_enable_n["gates"][0], write_enable_p["gates"][0]])
    join("PCB", [precharge["gates"][0], precharge["gates"][1], equalize["gates"][0], done_precharge["gates"][0]])
    # the column tracks of the bitlines run down to their channel tracks
    for net, points in (("BLD", [precharge["nodes"][0], write["nodes"][0], equalize["nodes"][0]]),
                        ("BLBD", [precharge["nodes"][2], write["nodes"][4], equalize["nodes"][1],
                                  trigger_bitline_p["gates"][0], trigger_n["gates"][0]])):
        vwire(cell, M2, column[net], -0.16, tracks[net])
        v1(cell, column[net], tracks[net], track=True)
        join(net, points, column[net])
    vwire(cell, M2, column["DONE"], -0.16, tracks["DONE"])
    v1(cell, column["DONE"], tracks["DONE"], track=True)
    join("DONE", [done_precharge["nodes"][0], done_p["gates"][0], done_n["gates"][0]], column["DONE"])
    join("DET", [done_p["nodes"][0], done_n["nodes"][0]])
    # read trigger
    join("RDENB", [trigger_enable_p["gates"][0], trigger_enable_n["gates"][0]])
    join("TS", [trigger_enable_p["nodes"][0], trigger_bitline_p["nodes"][1], trigger_hold_p["nodes"][1]])
    join("TRIGGER", [trigger_enable_n["nodes"][0], trigger_bitline_p["nodes"][0], trigger_hold_p["nodes"][0],
                  trigger_n["nodes"][0], trigger_invert_p["gates"][0], trigger_invert_n["gates"][0]])
    join("TB", [trigger_hold_p["gates"][0], trigger_n["gates"][1], trigger_invert_p["nodes"][0],
                  trigger_invert_n["nodes"][0], off_p["gates"][0], off_n["gates"][0], sae_p["gates"][0],
                  sae_p["gates"][1], sae_n["gates"][0], sae_n["gates"][1], isolate_p["gates"][0],
                  isolate_p["gates"][1], isolate_n["gates"][0]])
    join("OFF", [off_p["nodes"][0], off_n["nodes"][0]])
    join("SAE", [sae_p["nodes"][0], sae_p["nodes"][2], sae_n["nodes"][0], sae_n["nodes"][2]])
    join("WEB", [write_enable_p["nodes"][0], write_enable_n["nodes"][0], isolate_n["gates"][1],
                  isolate_write_p["gates"][0]])
    join("ISOB", [isolate_p["nodes"][0], isolate_p["nodes"][2], isolate_n["nodes"][0],
                  isolate_write_p["nodes"][0]])

    # PORTS
    for net in ("PCB", "WE", "RDENB", "SAE", "ISOB", "OFF", "DET"):
        label(cell, M1, net, spans[net][0], tracks[net])
    y_label = 16 * height - 1.0
    for net in ("BLD", "BLBD", "DONE", "RST", "VDDA"):
        box(cell, M2, column[net] - 0.13, y_label - 0.2, column[net] + 0.13, y_label + 0.2)
        label(cell, M2, net, column[net], y_label)
    label(cell, M1, "VDD", x_max - 1.0, y_vdd)
    label(cell, M1, "VSS", x_max - 1.0, y_vss)
    return cell, tracks


# OUTPUT
def write(cell, path):
    """One GDS file holding the cell and the cells it uses."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    # a fixed date keeps the file the same from run to run
    lib.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    write(sense_amp(), os.path.join(folder, "sense_amp.gds"))
    write(dummy_column()[0], os.path.join(folder, "dummy_column.gds"))


if __name__ == "__main__":
    main()
