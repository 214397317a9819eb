"""Sense amplifier of Seltide for sky130A."""
import gdstk

from draw import *  # noqa: F401,F403

# DEVICE SIZES
# Width and length in um of every drawn device, named as in the cell netlist.
SIZES = {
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
}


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
