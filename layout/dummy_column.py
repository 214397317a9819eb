"""Dummy column of Seltide for sky130A."""
import gdstk

from draw import *  # noqa: F401,F403

# DEVICE SIZES
# Width and length in um of every drawn device, named as in the cell netlist.
SIZES = {
    # dummy cell
    "pull_down": (0.84, 0.15),
    "pull_up": (0.42, 0.15),
    "access": (0.42, 0.18),
    "reset": (0.64, 0.15),
    "flip_sense": (0.42, 0.15),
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
