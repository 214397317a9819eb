"""Dummy column of Seltide for sky130A."""
import math

import gdstk

from draw import *  # noqa: F401,F403

# DEVICE SIZES
# Width and length in um of every drawn device, named as in the cell netlist.
SIZES = {
    # dummy cell
    "pull_down": (0.84, 0.15),
    "pull_up": (0.42, 1.0),
    "access": (0.42, 1.0),
    "reset": (0.64, 0.15),
    "flip_sense": (0.42, 0.15),
    # segment strip
    "precharge_segment": (0.42, 0.15),
    "restore_p": (0.42, 0.15),
    "detect_enable": (1.5, 0.15),
    "detect_p": (1.5, 0.35),                # low threshold
    "detect_weak": (0.42, 2.0),             # with detect_n and detect_clear on one diffusion
    "detect_n": (0.42, 0.15),
    "detect_clear": (0.42, 0.15),
    "flag": (1.5, 0.15),                    # low threshold
    "restore_n": (0.42, 0.15),
    # column periphery
    "precharge_bld": (0.64, 0.15),
    "write": (1.0, 0.15),
    "done_precharge": (0.42, 0.15),
    "done_sense_p": (1.0, 0.15),
    "done_sense_n": (0.5, 0.15),
    "enable_invert_p": (0.42, 0.15),
    "enable_invert_n": (0.42, 0.15),
    "trigger_reset": (0.84, 0.15),
    "trigger_keep": (0.42, 1.0),
    "trigger_hold": (0.42, 0.15),           # with trigger_hold_enable on one diffusion
    "off_p": (8.0, 0.15),                   # fingers of at most 2 um
    "off_p_enable": (1.0, 0.15),
    "off_n": (4.5, 0.15),                   # with off_n_enable on one diffusion
    "fire_p": (2.0, 0.15),                  # with fire_p_enable on one diffusion
    "fire_n": (0.42, 0.15),                 # both NMOS of the NOR on one diffusion
    "sae_invert_p": (0.84, 0.15),
    "sae_invert_n": (1.5, 0.15),
    "sae_p": (4.0, 0.15),                   # fingers of at most 2 um
    "sae_n": (1.0, 0.15),
    "restored_p": (0.84, 0.15),             # both PMOS of the NOR on one diffusion
    "restored_n": (0.42, 0.15),             # both NMOS of the NOR on one diffusion
}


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
    x_tap = -0.5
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
    # the pull-up gates widen outward over the upper diffusion to the pull-up length
    # the left one starts on the top of its gate contact, so no notch is left between them
    box(cell, POLY, x_down_left + l_down - l_up, y_pad_c + 0.25, x_down_left + l_down, y_up + w_up + 0.13)
    box(cell, POLY, x_down_right, y_up - 0.13, x_down_right + l_up, y_up + w_up + 0.13)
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
    x_up_left = x_down_left + l_down - l_up - 0.285
    x_up_right = x_down_right + l_up + 0.285
    box(cell, DIFF, x_up_left, y_up, x_up_right, y_up + w_up)
    box(cell, PSDM, x_up_left - 0.125, y_up - 0.125, x_up_right + 0.125, 2 * height - y_up + 0.125)
    box(cell, NWELL, x_tap - 0.18, y_up - 0.18, x_up_right + 0.18, 2 * height - y_up + 0.18)
    y_up_mid = y_up + w_up / 2
    x_up_q = x_down_left + l_down - l_up - 0.14
    x_up_qb = x_down_right + l_up + 0.14
    for x in (x_up_q, x_vss_contact, x_up_qb):
        licon(cell, x, y_up_mid)

    # TAPS
    # p tap on the lower edge and n tap on the upper edge, each shared with the mirrored neighbour, left of the
    # bitline contact and clear of the long pull-up's implant
    box(cell, TAP, x_tap, -0.145, x_tap + 0.41, 0.145)
    box(cell, PSDM, x_tap - 0.125, -0.27, x_tap + 0.535, 0.27)
    box(cell, TAP, x_tap, height - 0.145, x_tap + 0.41, height + 0.145)
    box(cell, NSDM, x_tap - 0.125, height - 0.27, x_tap + 0.535, height + 0.27)
    for y in (0.0, height):
        licon(cell, x_tap + 0.205, y)
        box(cell, LI, x_tap + 0.12, y - 0.165, x_tap + 0.29, y + 0.165)
        mcon(cell, x_tap + 0.205, y)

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
    # RST runs clear of BLBD, so a segment carries less of it
    x_rst_track = x_rst + 0.3
    x_done_track = x_rst_track + 0.6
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
    # BLBD rises to M3 at its contact, where the column runs each segment's line
    v2(cell, x_blbd, y_mid)
    box(cell, M1, x_left, y_pad_a - 0.045, x_wl_right + 0.145, y_pad_a + 0.215)
    for y in (0.0, height):
        box(cell, M1, x_left + 0.2, y - 0.17, x_right, y + 0.17)
    via(cell, x_vss_track, 0.0)
    via(cell, x_vdda_track, height)
    # RST pad to its track
    via(cell, x_rst_track, y_rst)
    box(cell, M1, x_rst - 0.13, y_rst - 0.16, x_rst_track + 0.13, y_rst + 0.16)
    # flip-sense drain to the DONE track, source under it to the VSS track
    via(cell, x_done_track, y_flip_mid)
    box(cell, M1, x_flip_done - 0.115, y_flip_mid - 0.16, x_done_track + 0.16, y_flip_mid + 0.16)
    y_flip_vss = y_pad_c + 0.085
    box(cell, M1, x_flip_vss - 0.115, y_flip_vss - 0.13, x_flip_vss + 0.115, y_flip_mid + 0.145)
    box(cell, M1, x_flip_vss - 0.115, y_flip_vss - 0.13, x_vss_track + 0.16, y_flip_vss + 0.13)
    via(cell, x_vss_track, y_flip_vss)
    for net, x in tracks.items():
        if net != "BLBD":
            box(cell, M2, x - 0.13, -0.16, x + 0.13, height + 0.16)
    geometry = {"height": height, "tracks": tracks, "y_bitline": y_mid, "y_wordline": y_pad_a + 0.085, "x_left": x_left,
                "x_right": x_right}
    return cell, geometry


# DUMMY COLUMN
# Sixteen dummy cells stacked from y = 0, every other one mirrored. BLBD is cut into four segments of four rows.
# Beside each segment's rows lies its strip: p devices under a VDD rail, a channel of M1 tracks with M2 drops,
# and n devices over a VSS rail, so the segment line stays within its own rows. The lines that the strips
# share run up the column on M2 right of the strips. Under the cells lie the shared periphery in the same
# three rows.
# Empty tracks either side of the segment line keep its coupling low.
STRIP_TRACKS = ["PCB", None, "BLBD", None, "RDENB", "RESTORE_LOW", "CHAIN_HIGH", "TRIGGERB", "FLAG", "TIE", "CHAIN_LOW"]
# They lie 1 um apart, since neighbours at 0.6 um put 4 to 6 fF of coupling on each. TRIGGERB runs on M3 between
# the supplies, above the M2 of the others.
SHARED = ["PCB", "RDENB", "RESTORE_LOW", "CHAIN", "VDD", "TRIGGERB", "VSS"]
# TRIGGERB, WLEN and OFF move against each other, so empty tracks lie between them.
PERIPHERY_TRACKS = ["PCB", "RDEN", "RDENB", "DONE", "TRIGGERB", None, "WLEN", None, "OFF", "FIRED", "SAEB", "SAE",
                    "RESTORE_LOW", "RESTORED"]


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

    # SEGMENTS
    # Each segment is one M3 line from its lowest contact to its highest, above the M2 of the column, so that it
    # couples less to RST, BLD and the word lines.
    x_blbd = column["BLBD"]
    for index in range(4):
        low = 4 * index * height + geometry["y_bitline"]
        high = (4 * index + 4) * height - geometry["y_bitline"]
        box(cell, M3, x_blbd - 0.15, low - 0.165, x_blbd + 0.15, high + 0.165)

    def width_of(name):
        return SIZES[name][0]

    def length_of(name):
        return SIZES[name][1]

    drops = []

    def join(net, points, track, width=0.26):
        """Branches from the points to an M1 track, kept for the check of crossing drops."""
        for point in points:
            drops.append((net, point[0], min(point[1], track), max(point[1], track)))
        return bridge(cell, points, track, width)

    def straight(net, top, bottom):
        v1(cell, *top)
        v1(cell, *bottom)
        vwire(cell, M2, top[0], top[1], bottom[1])
        drops.append((net, top[0], bottom[1], top[1]))

    def fingered(kind, name, x, y):
        """A device split into fingers of at most 2 um, drains on the even nodes and the supply on the odd."""
        width, length = SIZES[name]
        count = math.ceil(round(width / 2.0, 6))
        side = "bottom" if kind != "n" else "top"
        return mos(cell, kind, x, y, width / count, [length] * count, [side] * count)

    # STRIPS
    x_strip = snap(geometry["x_right"] + 0.8)          # the segment's own M2 line
    x_device = snap(x_strip + 0.5)
    strip_devices = []
    for index in range(4):
        y_base = 4 * index * height
        y_vdd = snap(y_base + 10.4)
        y_p = snap(y_vdd - 0.5 - 1.5)
        tracks = {net: snap(y_p - 0.84 - 0.4 * k) for k, net in enumerate(STRIP_TRACKS) if net}
        y_n_top = snap(min(tracks.values()) - 0.84)
        y_vss = snap(y_n_top - max(width_of("flag"), width_of("detect_n")) - 0.8)
        devices = {}
        x = x_device
        devices["precharge"] = mos(cell, "p", x, y_p, width_of("precharge_segment"),
                                   [length_of("precharge_segment")], ["bottom"])
        x = devices["precharge"]["box"][2] + 0.4
        devices["restore_p"] = mos(cell, "p", x, y_p, width_of("restore_p"), [length_of("restore_p")], ["bottom"])
        x = devices["restore_p"]["box"][2] + 0.5
        devices["detect_p"] = mos(cell, "plvt", x, y_p, width_of("detect_p"), [length_of("detect_p")], ["bottom"])
        x = devices["detect_p"]["box"][2] + 0.6
        devices["enable"] = mos(cell, "p", x, y_p, width_of("detect_enable"), [length_of("detect_enable")],
                                ["bottom"])
        x = x_device
        devices["restore_n"] = mos(cell, "n", x, y_n_top - width_of("restore_n"), width_of("restore_n"),
                                   [length_of("restore_n")], ["top"])
        # the detector's FLAG node lies under the low-threshold PMOS's, so no other drop runs beside the segment's
        x = devices["restore_n"]["box"][2] + 1.2
        n_width = width_of("detect_n")
        devices["detect_n"] = mos(cell, "n", x, y_n_top - n_width, n_width,
                                  [length_of("detect_clear"), length_of("detect_n"), length_of("detect_weak")],
                                  ["top", "top", "top"], [True, True, False, True])
        x = devices["detect_n"]["box"][2] + 0.6
        devices["flag"] = mos(cell, "nlvt", x, y_n_top - width_of("flag"), width_of("flag"), [length_of("flag")],
                              ["top"])
        x_end = max(device["box"][2] for device in devices.values())
        strip_devices.append({"devices": devices, "tracks": tracks, "y_vdd": y_vdd, "y_vss": y_vss,
                              "y_p": y_p, "y_n_top": y_n_top, "x_end": x_end})
    x_shared0 = snap(max(strip["x_end"] for strip in strip_devices) + 0.8)
    pitch = {"PCB": 1.0, "RDENB": 1.0, "RESTORE_LOW": 1.0, "CHAIN": 1.0, "VDD": 1.0, "TRIGGERB": 1.0, "VSS": 0.0}
    shared = {}
    x = x_shared0
    for net in SHARED:
        shared[net] = snap(x)
        x += pitch[net]
    x_strip_end = snap(shared["VSS"] + 0.6)

    spans = {}
    for index, strip in enumerate(strip_devices):
        devices, tracks = strip["devices"], strip["tracks"]
        y_vdd, y_vss = strip["y_vdd"], strip["y_vss"]
        pre, rp, en, dp = devices["precharge"], devices["restore_p"], devices["enable"], devices["detect_p"]
        dn, fl, rn = devices["detect_n"], devices["flag"], devices["restore_n"]
        # wells, implants and rails
        p_top = max(device["box"][3] for device in (pre, rp, en, dp))
        n_bottom = min(device["box"][1] for device in (dn, fl, rn))
        box(cell, PSDM, x_device - 0.4, strip["y_p"] - 0.125, x_strip_end - 0.4, p_top + 0.125)
        box(cell, NWELL, x_device - 0.6, strip["y_p"] - 0.18, x_strip_end - 0.22, y_vdd + 0.325)
        box(cell, NSDM, x_device - 0.4, n_bottom - 0.125, x_strip_end - 0.4, strip["y_n_top"] + 0.125)
        tap_rail(cell, "p", x_device - 0.4, x_strip_end - 0.4, y_vdd)
        tap_rail(cell, "n", x_device - 0.4, x_strip_end - 0.4, y_vss)
        for node in (pre["nodes"][1], rp["nodes"][1], en["nodes"][1]):
            vwire(cell, M1, node[0], node[1], y_vdd)
        for node in (dn["nodes"][0], dn["nodes"][3], fl["nodes"][1]):
            vwire(cell, M1, node[0], node[1], y_vss)
        # the detector's supply, from the enable PMOS to the low-threshold PMOS beside it
        hwire(cell, M1, dp["nodes"][1][0], en["nodes"][0][0], en["nodes"][0][1])
        # the segment line leaves its top row on M3 for the strip's own M2 line
        y_jog = snap(tracks["BLBD"] + 0.8)
        v2(cell, x_strip, y_jog)
        box(cell, M3, x_blbd - 0.165, y_jog - 0.165, x_strip + 0.165, y_jog + 0.165)
        vwire(cell, M2, x_strip, y_jog, tracks["BLBD"], width=0.14)
        v1(cell, x_strip, tracks["BLBD"], track=True)
        drops.append((f"BLBD{index}", x_strip, tracks["BLBD"], y_jog))
        # local nets
        blbd = f"BLBD{index}"
        spans[(index, "BLBD")] = join(blbd, [pre["nodes"][0], rp["gates"][0], dp["gates"][0], dn["gates"][1],
                                             rn["gates"][0]], tracks["BLBD"], width=0.14)
        hwire(cell, M1, x_strip, spans[(index, "BLBD")][0], tracks["BLBD"], width=0.14)
        # the narrow track leaves notches between via pads that lie close, so those pads are joined
        xs = sorted([x_strip] + [point[0] for point in (pre["nodes"][0], rp["gates"][0], dp["gates"][0],
                                                        dn["gates"][1], rn["gates"][0])])
        for left, right in zip(xs, xs[1:]):
            if right - left < 0.6:
                box(cell, M1, left, tracks["BLBD"] - 0.13, right, tracks["BLBD"] + 0.13)
        join(f"FLAG{index}", [dp["nodes"][0], dn["nodes"][1], fl["gates"][0]], tracks["FLAG"])
        # shared nets, each reaching its line right of the strips
        for net, points in (("PCB", [pre["gates"][0]]), ("RDENB", [en["gates"][0], dn["gates"][0]]),
                            ("TRIGGERB", [fl["nodes"][0]]), ("RESTORE_LOW", [rp["nodes"][0]]),
                            ("TIE", [dn["gates"][2]])):
            if net == "RESTORE_LOW" and index == 3:
                points = points + [rn["nodes"][0]]
            low, high = join(net, points, tracks[net])
            target = shared["VDD"] if net == "TIE" else shared[net]
            hwire(cell, M1, low, target, tracks[net])
            v1(cell, target, tracks[net], track=True)
            if net == "TRIGGERB":
                v2(cell, target, tracks[net])
        # the restore chain: the NMOS of each segment in series, segment 0 at VSS and segment 3 at RESTORE_LOW
        if index < 3:
            join(f"CHAIN{index}", [rn["nodes"][0]], tracks["CHAIN_HIGH"])
            hwire(cell, M1, rn["nodes"][0][0], shared["CHAIN"], tracks["CHAIN_HIGH"])
            v1(cell, shared["CHAIN"], tracks["CHAIN_HIGH"], track=True)
        if index > 0:
            join(f"CHAIN{index - 1}", [rn["nodes"][1]], tracks["CHAIN_LOW"])
            hwire(cell, M1, rn["nodes"][1][0], shared["CHAIN"], tracks["CHAIN_LOW"])
            v1(cell, shared["CHAIN"], tracks["CHAIN_LOW"], track=True)
            below = strip_devices[index - 1]["tracks"]["CHAIN_HIGH"]
            vwire(cell, M2, shared["CHAIN"], below, tracks["CHAIN_LOW"])
        else:
            vwire(cell, M1, rn["nodes"][1][0], rn["nodes"][1][1], y_vss)
        # supplies to their shared lines
        v1(cell, shared["VDD"], y_vdd)
        v1(cell, shared["VSS"], y_vss)
        label(cell, M1, blbd, x_strip, tracks["BLBD"])

    # PERIPHERY
    y_vdd = -0.8
    y_p = snap(y_vdd - 0.5 - 2.0)
    tracks = {net: snap(y_p - 0.84 - 0.4 * k) for k, net in enumerate(PERIPHERY_TRACKS) if net}
    y_n_top = snap(min(tracks.values()) - 0.84)
    y_vss = snap(y_n_top - width_of("off_n") - 1.0)
    band = (shared["PCB"] - 0.7, shared["VSS"] + 0.7)
    p_devices = {}
    n_devices = {}

    def clear_of_band(x, length):
        return snap(band[1]) if x < band[1] and x + length > band[0] else x

    def p_device(name, x, lengths=None, pads=None, contacted=None, kind="p"):
        width, length = SIZES[name]
        lengths = lengths or [length]
        x = clear_of_band(x, span(lengths, contacted) + 0.2)
        device = mos(cell, kind, x, y_p, width, lengths, pads or ["bottom"] * len(lengths), contacted)
        p_devices[name] = device
        return device

    def n_device(name, x, lengths=None, pads=None, contacted=None):
        width, length = SIZES[name]
        lengths = lengths or [length]
        x = clear_of_band(x, span(lengths, contacted) + 0.2)
        device = mos(cell, "n", x, y_n_top - width, width, lengths, pads or ["top"] * len(lengths), contacted)
        n_devices[name] = device
        return device

    def p_fingers(name, x):
        width, length = SIZES[name]
        count = math.ceil(round(width / 2.0, 6))
        x = clear_of_band(x, span([length] * count) + 0.2)
        device = mos(cell, "p", x, y_p, width / count, [length] * count, ["bottom"] * count)
        p_devices[name] = device
        return device

    gate = length_of("precharge_bld")
    x = column["BLD"] - 0.15
    precharge_bld = p_device("precharge_bld", x)
    write = n_device("write", x)
    done_precharge = p_device("done_precharge", column["DONE"] - 0.15)
    x = column["DONE"] - 0.15 + span([gate]) + 0.4
    done_p = p_device("done_sense_p", x)
    done_n = n_device("done_sense_n", x)
    x = max(done_p["box"][2], done_n["box"][2]) + 0.4
    restored_p = p_device("restored_p", x, [length_of("restored_p")] * 2, None, [True, False, True])
    restored_n = n_device("restored_n", restored_p["box"][2] + 0.4, [length_of("restored_n")] * 2)
    # The trigger's devices lie together right of the shared lines, so TRIGGERB stays short.
    x = snap(band[1])
    enable_p = p_device("enable_invert_p", x)
    enable_n = n_device("enable_invert_n", x)
    x = max(enable_p["box"][2], enable_n["box"][2]) + 0.4
    reset = p_device("trigger_reset", x)
    hold = n_device("trigger_hold", x, [length_of("trigger_hold")] * 2, None, [True, False, True])
    x = max(reset["box"][2], hold["box"][2]) + 0.4
    keep = p_device("trigger_keep", x)
    off_n = n_device("off_n", x + 1.3, [length_of("off_n")] * 2, None, [True, False, True])
    x = max(keep["box"][2], off_n["box"][2]) + 0.4
    off_p = p_fingers("off_p", x)
    x = off_p["box"][2] + 0.4
    off_p_enable = p_device("off_p_enable", x)
    x = off_p_enable["box"][2] + 0.4
    fire_p = p_device("fire_p", x, [length_of("fire_p")] * 2, None, [True, False, True])
    fire_n = n_device("fire_n", max(fire_p["box"][2] + 0.4, off_n["box"][2] + 0.4), [length_of("fire_n")] * 2)
    x = max(fire_p["box"][2], fire_n["box"][2]) + 0.4
    sae_invert_p = p_device("sae_invert_p", x)
    sae_invert_n = n_device("sae_invert_n", x)
    x = max(sae_invert_p["box"][2], sae_invert_n["box"][2]) + 0.4
    sae_p = p_fingers("sae_p", x)
    sae_n = n_device("sae_n", sae_p["box"][0])
    x_max = snap(max(max(d["box"][2] for d in p_devices.values()), max(d["box"][2] for d in n_devices.values()),
                     x_strip_end) + 1.2)
    x_min = geometry["x_left"]

    # wells, implants, taps
    p_top = max(device["box"][3] for device in p_devices.values())
    n_bottom = min(device["box"][1] for device in n_devices.values())
    box(cell, PSDM, x_min + 0.6, y_p - 0.125, x_max - 0.4, p_top + 0.125)
    box(cell, NWELL, x_min + 0.42, y_p - 0.18, x_max - 0.22, y_vdd + 0.325)
    box(cell, NSDM, x_min + 0.6, n_bottom - 0.125, x_max - 0.4, y_n_top + 0.125)
    tap_rail(cell, "p", x_min + 0.6, x_max - 0.4, y_vdd)
    tap_rail(cell, "n", x_min + 0.6, x_max - 0.4, y_vss)

    # supplies
    for device in (precharge_bld, done_precharge, done_p, enable_p, reset, keep, off_p_enable, sae_invert_p):
        vwire(cell, M1, device["nodes"][1][0], device["nodes"][1][1], y_vdd)
    vwire(cell, M1, fire_p["nodes"][0][0], fire_p["nodes"][0][1], y_vdd)
    vwire(cell, M1, restored_p["nodes"][0][0], restored_p["nodes"][0][1], y_vdd)
    for device in (off_p, sae_p):
        for point in device["nodes"][1::2]:
            vwire(cell, M1, point[0], point[1], y_vdd)
    for device in (write, done_n, enable_n, sae_invert_n, sae_n):
        vwire(cell, M1, device["nodes"][1][0], device["nodes"][1][1], y_vss)
    for point in (hold["nodes"][2], off_n["nodes"][2], fire_n["nodes"][1], restored_n["nodes"][1]):
        vwire(cell, M1, point[0], point[1], y_vss)
    # the cells' VSS, from the first cell's lower rail up to the lowest strip's VSS rail
    box(cell, M1, geometry["x_right"] - 0.2, -0.17, x_device - 0.1, strip_devices[0]["y_vss"] + 0.17)
    # the shared lines run from the top strip down to the periphery
    top = {net: max(strip["tracks"][net] for strip in strip_devices) for net in ("PCB", "RDENB", "TRIGGERB",
                                                                                  "RESTORE_LOW")}
    top["VDD"] = strip_devices[3]["y_vdd"]
    top["VSS"] = strip_devices[3]["y_vss"]
    bottom = {"PCB": tracks["PCB"], "RDENB": tracks["RDENB"], "TRIGGERB": tracks["TRIGGERB"],
              "RESTORE_LOW": tracks["RESTORE_LOW"], "VDD": y_vdd, "VSS": y_vss}
    for net, y_bottom in bottom.items():
        if net == "TRIGGERB":
            vwire(cell, M3, shared[net], y_bottom, top[net], width=0.3)
            v2(cell, shared[net], y_bottom)
        else:
            vwire(cell, M2, shared[net], y_bottom, top[net])
        if net in ("VDD", "VSS"):
            v1(cell, shared[net], y_bottom)
        else:
            v1(cell, shared[net], y_bottom, track=True)

    # signals
    vwire(cell, M2, column["BLD"], -0.16, precharge_bld["nodes"][0][1])
    straight("BLD", precharge_bld["nodes"][0], write["nodes"][0])
    vwire(cell, M2, column["DONE"], -0.16, tracks["DONE"])
    v1(cell, column["DONE"], tracks["DONE"], track=True)
    drops.append(("DONE", column["DONE"], tracks["DONE"], -0.16))
    periphery = {}

    def route(net, points, extra=()):
        low, high = join(net, points, tracks[net])
        xs = [low, high] + list(extra)
        hwire(cell, M1, min(xs), max(xs), tracks[net])
        periphery[net] = (min(xs), max(xs))

    route("PCB", [precharge_bld["gates"][0], done_precharge["gates"][0], restored_p["gates"][0],
                  restored_n["gates"][0]], [shared["PCB"]])
    route("DONE", [done_p["gates"][0], done_n["gates"][0], done_precharge["nodes"][0]], [column["DONE"]])
    straight("DET", done_p["nodes"][0], done_n["nodes"][0])
    route("RDENB", [enable_p["gates"][0], enable_n["gates"][0], fire_p["gates"][0], fire_n["gates"][1]],
          [shared["RDENB"]])
    route("RDEN", [enable_p["nodes"][0], enable_n["nodes"][0], reset["gates"][0], hold["gates"][1]])
    route("TRIGGERB", [reset["nodes"][0], keep["nodes"][0], hold["nodes"][0], off_n["gates"][1], fire_p["gates"][1],
                       fire_n["gates"][0]] + off_p["gates"], [shared["TRIGGERB"]])
    route("WLEN", [off_n["gates"][0], off_p_enable["gates"][0]])
    route("OFF", [keep["gates"][0], off_n["nodes"][0], off_p_enable["nodes"][0]] + off_p["nodes"][0::2])
    route("FIRED", [fire_p["nodes"][2], fire_n["nodes"][0], fire_n["nodes"][2], sae_invert_p["gates"][0],
                    sae_invert_n["gates"][0]])
    route("SAEB", [sae_invert_p["nodes"][0], sae_invert_n["nodes"][0], sae_n["gates"][0]] + sae_p["gates"])
    route("SAE", [hold["gates"][0], sae_n["nodes"][0]] + sae_p["nodes"][0::2])
    route("RESTORE_LOW", [restored_p["gates"][1], restored_n["gates"][1]], [shared["RESTORE_LOW"]])
    route("RESTORED", [restored_p["nodes"][2], restored_n["nodes"][0], restored_n["nodes"][2]])

    # no drop may cross another net's drop
    for first in range(len(drops)):
        for second in range(first + 1, len(drops)):
            a, b = drops[first], drops[second]
            if a[0] != b[0] and abs(a[1] - b[1]) < 0.39 and a[2] < b[3] + 0.46 and b[2] < a[3] + 0.46:
                raise ValueError(f"drops of {a[0]} and {b[0]} meet at x = {a[1]}")

    # PORTS
    for net in ("PCB", "RDENB", "WLEN", "SAE", "OFF", "RESTORED"):
        label(cell, M1, net, periphery[net][0], tracks[net])
    label(cell, M1, "WE", *write["gates"][0])
    label(cell, M2, "DET", done_p["nodes"][0][0], (done_p["nodes"][0][1] + done_n["nodes"][0][1]) / 2)
    y_label = 16 * height - 1.0
    for net in ("BLD", "DONE", "RST", "VDDA"):
        box(cell, M2, column[net] - 0.13, y_label - 0.2, column[net] + 0.13, y_label + 0.2)
        label(cell, M2, net, column[net], y_label)
    label(cell, M1, "VDD", x_max - 1.0, y_vdd)
    label(cell, M1, "VSS", x_max - 1.0, y_vss)
    return cell, tracks
