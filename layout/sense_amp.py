"""Sense amplifier of Seltide for sky130A."""
import gdstk

from draw import *  # noqa: F401,F403

HVTP = (78, 44)

# DEVICE SIZES
# Width and length in um of every drawn device, named as in the cell netlist.
SIZES = {
    "tail": (0.42, 0.5),
    "input": (1.5, 0.5),                  # both inputs and their dummies, on one diffusion
    "latch_n_left": (0.84, 0.4),          # with the dummy on its diffusion
    "latch_n_right": (0.84, 0.4),
    "latch_p": (0.42, 0.15),              # latch_p and precharge of both sides
    "threshold_p": (0.42, 0.15),          # one_p and zero_p, with the rail NAND pull-ups
    "threshold_n": (0.5, 0.15),           # one_n and zero_n, with the rail NAND stacks
    "done_p": (0.5, 0.15),
    "done_n": (0.42, 0.15),               # with the QB stack on one diffusion
    "out_p": (0.42, 0.15),
    "q_p": (0.64, 0.15),                  # hvt
    "q_n": (0.84, 0.15),
}

PITCH = 5.6                               # one data column
EDGE = PITCH / 2


# WIRING
def m1h(cell, x0, x1, y, width=0.14):
    """M1 track between two via or pad centres, at the least width."""
    box(cell, M1, min(x0, x1) - 0.07, y - width / 2, max(x0, x1) + 0.07, y + width / 2)


def m1v(cell, x, y0, y1, width=0.14):
    box(cell, M1, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def m1t(cell, x0, x1, y, width=0.14):
    """M1 track ending at the wires it joins."""
    box(cell, M1, min(x0, x1) - 0.07, y - width / 2, max(x0, x1) + 0.07, y + width / 2)


def m2v(cell, x, y0, y1, width=0.14):
    """M2 line between via pads, at the least width, so that long drops carry little capacitance."""
    box(cell, M2, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def m2h(cell, x0, x1, y):
    box(cell, M2, min(x0, x1) - 0.13, y - 0.13, max(x0, x1) + 0.13, y + 0.13)


def node(device, index):
    return device["nodes"][index]


def gate(device, index):
    return device["gates"][index]


# SENSE AMPLIFIER
# One data column wide, stacked along the bitlines. From the top: VSS, the tail, the input pair, the NMOS
# latch, the PMOS latch with its precharge, VDD, the completion NAND's pull-ups, the rail thresholds and
# NANDs, VSS, the NMOS of the output and completion, and the output PMOS on VDDIO. Matched rows are mirror
# images about x = 0, with off dummies at the ends of the input and latch NMOS diffusions.
def sense_amp():
    cell = gdstk.Cell("sense_amp")
    n, p = "n", "p"

    # HEIGHTS, bottom up
    y_vddio = 0.0
    w_out = SIZES["out_p"][0]
    w_row8 = max(w_out, SIZES["q_p"][0])  # the Q PMOS sets the row's height and its well
    y_row8 = 0.51
    y_pad8 = y_row8 + w_row8 + 0.385
    y_pdb = y_pad8 + 0.46
    y_qb = y_pdb + 0.42
    y_f_low = y_qb + 0.45
    y_pad7 = y_f_low + 0.46
    y_row7 = y_pad7 + 0.385
    w_qn = SIZES["q_n"][0]
    y_vss_low = y_row7 + w_qn + 0.51
    y_row6 = y_vss_low + 0.51
    w_thn = SIZES["threshold_n"][0]
    y_pad6 = y_row6 + w_thn + 0.385
    y_logic = y_pad6 + 0.46               # ONE, ZERO and T in M1, F in M2
    y_pad5 = y_logic + 0.46
    y_row5 = y_pad5 + 0.385
    w_thp = SIZES["threshold_p"][0]
    y_strap = y_row5 + w_thp + 0.3
    y_pad_done = y_strap + 0.46
    y_done = y_pad_done + 0.385
    w_done = SIZES["done_p"][0]
    y_vdd = y_done + w_done + 0.51
    y_row4 = y_vdd + 0.51
    w_lp = SIZES["latch_p"][0]
    y_pad4 = y_row4 + w_lp + 0.385        # precharge gates
    y_sab = y_pad4 + 0.46
    y_sa = y_sab + 0.46
    y_row3 = y_sa + 0.5
    w_ln = max(SIZES["latch_n_left"][0], SIZES["latch_n_right"][0])
    y_row2 = y_row3 + w_ln + 1.0
    w_in = SIZES["input"][0]
    y_pad2 = y_row2 + w_in + 0.385
    y_sae = y_pad2 + 0.7                  # clear of the input pads' poly and NPC
    y_row1 = y_sae + 0.385
    w_tail = SIZES["tail"][0]
    y_vss_top = y_row1 + w_tail + 0.51
    y_top = y_vss_top + 0.34

    # ROW 1, tail: TAIL | SAE | VSS, with TAIL on the centre line
    l_tail = SIZES["tail"][1]
    tail = mos(cell, n, -0.15, y_row1, w_tail, [l_tail], ["bottom"])

    # ROW 2, input pair: VSS | dummy | DRAIN_BL | BL | TAIL | BLB | DRAIN_BLB | dummy | VSS
    l_in = SIZES["input"][1]
    inputs = mos(cell, n, -span([l_in] * 4) / 2, y_row2, w_in, [l_in] * 4, ["top"] * 4)

    # ROW 3, latch NMOS: VSS | dummy | DRAIN_BL | SA | SAB and its mirror image, each side at its own width
    w_left, l_ln = SIZES["latch_n_left"]
    w_right = SIZES["latch_n_right"][0]
    latch_n_left = mos(cell, n, -0.25 - span([l_ln] * 2), y_row3, w_left, [l_ln] * 2, ["top", None])
    latch_n_right = mos(cell, n, 0.25, y_row3, w_right, [l_ln] * 2, [None, "top"])
    for key in ("nodes", "gates", "gate_x"):
        latch_n_right[key] = latch_n_right[key][::-1]

    # ROW 4, latch PMOS and precharge: SAB | SAE | VDD | SA | SAB and its mirror image
    l_lp = SIZES["latch_p"][1]
    latch_p_left, latch_p_right = mirrored(cell, p, -0.25 - span([l_lp] * 2), y_row4, w_lp, [l_lp] * 2,
                                           ["top", None])

    # ROW 5, completion pull-ups: VDD | F | DONE | T | VDD
    l_done = SIZES["done_p"][1]
    done_p = mos(cell, p, -span([l_done] * 2) / 2, y_done, w_done, [l_done] * 2, ["bottom"] * 2)

    # ROW 6, threshold and rail pull-ups:
    # ONE | SAB | VDD | ONE | T | F | VDD | T | F | ZERO | VDD | SA | ZERO
    l_thp = SIZES["threshold_p"][1]
    logic_p = mos(cell, p, -span([l_thp] * 6) / 2, y_row5, w_thp, [l_thp] * 6, ["bottom"] * 6)

    # ROW 7, threshold and rail NMOS: ONE | SAB | VSS | ONE | . | F | T and its mirror image
    l_thn = SIZES["threshold_n"][1]
    logic_n_left, logic_n_right = mirrored(cell, n, -0.135 - span([l_thn] * 3, [True, True, False, True]),
                                           y_row6, w_thn, [l_thn] * 3, ["top"] * 3, [True, True, False, True])

    # ROW 8, QB stack and completion stack: QB | F | . | PDB | VSS | T | . | F | DONE, then VSS | QB | Q
    w_dn, l_dn = SIZES["done_n"]
    stacks = mos(cell, n, -2.125, y_row7, w_dn, [l_dn] * 4, ["bottom"] * 4, [True, False, True, False, True])
    l_qn = SIZES["q_n"][1]
    q_n = mos(cell, n, 1.145, y_row7, w_qn, [l_qn], ["bottom"])

    # ROW 9, output PMOS on VDDIO: QB | F | VDDIO | PDB | QB, then VDDIO | QB | Q
    l_out = SIZES["out_p"][1]
    out_p = mos(cell, p, -2.125, y_row8, w_out, [l_out] * 2, ["top"] * 2)
    w_qp, l_qp = SIZES["q_p"]
    q_p = mos(cell, p, 1.145, y_row8, w_qp, [l_qp], ["top"])
    box(cell, HVTP, q_p["box"][0] - 0.18, q_p["box"][1] - 0.18, q_p["box"][2] + 0.18, q_p["box"][3] + 0.18)

    # WELLS, IMPLANTS, TAPS
    x_left, x_right = -EDGE + 0.2, EDGE - 0.2
    # one implant box a row, so that no gap under the implant spacing is left between diffusions
    for layer, row in ((NSDM, (tail,)), (NSDM, (inputs,)), (NSDM, (latch_n_left, latch_n_right)),
                       (NSDM, (logic_n_left, logic_n_right)), (NSDM, (stacks, q_n)),
                       (PSDM, (latch_p_left, latch_p_right)), (PSDM, (done_p,)), (PSDM, (logic_p,)),
                       (PSDM, (out_p, q_p))):
        x0 = min(device["box"][0] for device in row)
        y0 = min(device["box"][1] for device in row)
        x1 = max(device["box"][2] for device in row)
        y1 = max(device["box"][3] for device in row)
        box(cell, layer, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box(cell, NWELL, -EDGE, y_row5 - 0.18 - 0.2, EDGE, y_row4 + w_lp + 0.18 + 0.2)
    box(cell, NWELL, -EDGE, y_vddio - 0.325, EDGE, y_row8 + w_row8 + 0.38)
    # taps end inside the cell so that their wells do too, and the rails run on across the cell edge
    for kind, y in (("p", y_vddio), ("n", y_vss_low), ("p", y_vdd), ("n", y_vss_top)):
        tap_rail(cell, kind, -EDGE + 0.18, EDGE - 0.18, y)
        box(cell, M1, -EDGE, y - 0.17, EDGE, y + 0.17)

    # SUPPLIES
    m1v(cell, node(tail, 1)[0], node(tail, 1)[1], y_vss_top)
    for device in (latch_p_left, latch_p_right):
        m1v(cell, node(device, 1)[0], node(device, 1)[1], y_vdd)
    for index in (0, 2):
        m1v(cell, node(done_p, index)[0], y_strap, y_vdd)
    for index in (1, 3, 5):
        m1v(cell, node(logic_p, index)[0], node(logic_p, index)[1], y_strap)
    # the outer pull-up sources pass beside the completion pull-ups to VDD
    for index in (1, 5):
        m1v(cell, node(logic_p, index)[0], y_strap, y_vdd)
    m1t(cell, node(logic_p, 1)[0], node(logic_p, 5)[0], y_strap)
    for device in (logic_n_left, logic_n_right):
        m1v(cell, node(device, 1)[0], node(device, 1)[1], y_vss_low)
    m1v(cell, node(stacks, 2)[0], node(stacks, 2)[1], y_vss_low)
    m1v(cell, node(q_n, 0)[0], node(q_n, 0)[1], y_vss_low)
    m1v(cell, node(out_p, 1)[0], node(out_p, 1)[1], y_vddio)
    m1v(cell, node(q_p, 0)[0], node(q_p, 0)[1], y_vddio)

    # DUMMIES
    # Outer sources and gates of the dummies meet on a VSS column at each end, which reaches the top rail
    # by an M2 jumper across the SAE track.
    for sign, latch in ((-1, latch_n_left), (1, latch_n_right)):
        outer_input = node(inputs, 0 if sign < 0 else 4)
        outer_latch = node(latch, 0)
        x_column = outer_input[0]
        # the latch dummy's gate pad and outer source meet at the pad's height, as tall as the pad
        dummy_latch = gate(latch, 0)
        m1v(cell, outer_latch[0], outer_latch[1], dummy_latch[1], width=0.26)
        m1h(cell, outer_latch[0], dummy_latch[0], dummy_latch[1], width=0.37)
        m1v(cell, x_column, dummy_latch[1], y_pad2, width=0.26)
        dummy_input = gate(inputs, 0 if sign < 0 else 3)
        m1h(cell, dummy_input[0], x_column, dummy_input[1])
        v1(cell, x_column, y_pad2)
        m2v(cell, x_column, y_pad2, y_vss_top)
        v1(cell, x_column, y_vss_top, track=True)

    # TAIL
    v1(cell, *node(tail, 0))
    v1(cell, *node(inputs, 2))
    m2v(cell, 0.0, node(inputs, 2)[1], node(tail, 0)[1])

    # INNER DRAINS
    y_drain = y_row3 + w_ln + 0.46
    for upper, lower in ((node(inputs, 1), node(latch_n_left, 1)), (node(inputs, 3), node(latch_n_right, 1))):
        m1v(cell, upper[0], upper[1], y_drain)
        m1h(cell, upper[0], lower[0], y_drain)
        m1v(cell, lower[0], lower[1], y_drain)

    # SAE
    # One track across the cell at the tail's gates, and an M2 drop straight onto each precharge gate.
    box(cell, M1, -EDGE, y_sae - 0.13, EDGE, y_sae + 0.13)
    for device in (latch_p_left, latch_p_right):
        x_drop = gate(device, 0)[0]
        v1(cell, x_drop, y_sae)
        m2v(cell, x_drop, y_pad4, y_sae)
        v1(cell, *gate(device, 0))

    # LATCH NODES
    # The latch gates of one side are one poly line from the PMOS to the NMOS, contacted once on that side's
    # M1 track. The inner drains of a side meet on an M2 line, which crosses the other side's track.
    for track, poly_p, poly_n, drain_p, drain_n, outer_p in (
            (y_sa, latch_p_left, latch_n_left, latch_p_right, latch_n_right, latch_p_right),
            (y_sab, latch_p_right, latch_n_right, latch_p_left, latch_n_left, latch_p_left)):
        x_gate = poly_n["gate_x"][1]
        half = max(SIZES["latch_n_left"][1], SIZES["latch_p"][1]) / 2
        box(cell, POLY, x_gate - half, poly_p["box"][3] + 0.13, x_gate + half, poly_n["box"][1] - 0.13)
        box(cell, POLY, poly_p["gate_x"][1] - l_lp / 2, poly_p["box"][3], poly_p["gate_x"][1] + l_lp / 2,
            poly_p["box"][3] + 0.13)
        box(cell, POLY, x_gate - 0.15, track - 0.165, x_gate + 0.15, track + 0.165)
        licon(cell, x_gate, track)
        box(cell, NPC, x_gate - 0.185, track - 0.185, x_gate + 0.185, track + 0.185)
        box(cell, LI, x_gate - 0.085, track - 0.165, x_gate + 0.085, track + 0.165)
        mcon(cell, x_gate, track)
        box(cell, M1, x_gate - 0.13, track - 0.185, x_gate + 0.13, track + 0.185)
        low, high = node(drain_p, 2), node(drain_n, 2)
        v1(cell, *low)
        v1(cell, *high)
        m2v(cell, low[0], low[1], high[1])
        v1(cell, low[0], track, track=True)
        # both outer drops reach the upper track, so each side sees the same SAE drop beside it
        outer = node(outer_p, 0)
        v1(cell, *outer)
        m2v(cell, outer[0], outer[1], y_sa)
        v1(cell, outer[0], track, track=True)
        m1h(cell, outer[0], x_gate, track)

    # SA AND SAB DOWN TO THE THRESHOLDS
    for outer_p, pad_p, pad_n in ((node(latch_p_left, 0), gate(logic_p, 0), gate(logic_n_left, 0)),
                                  (node(latch_p_right, 0), gate(logic_p, 5), gate(logic_n_right, 0))):
        m2v(cell, outer_p[0], outer_p[1], y_logic)
        v1(cell, *pad_p)
        v1(cell, *pad_n)
        m2h(cell, outer_p[0], pad_p[0], pad_p[1])
        m2v(cell, pad_p[0], pad_p[1], y_logic)
        m2h(cell, pad_p[0], pad_n[0], y_logic)
        m2v(cell, pad_n[0], pad_n[1], y_logic)

    # ONE AND ZERO
    for contact_p, contact_n, pad_p, pad_n in (
            (node(logic_p, 0), node(logic_n_left, 0), gate(logic_p, 1), gate(logic_n_left, 1)),
            (node(logic_p, 6), node(logic_n_right, 0), gate(logic_p, 4), gate(logic_n_right, 1))):
        m1v(cell, contact_p[0], contact_p[1], y_logic)
        m1v(cell, contact_n[0], contact_n[1], y_logic)
        m1v(cell, pad_p[0], pad_p[1], y_logic)
        m1v(cell, pad_n[0], pad_n[1], y_logic)
        m1t(cell, contact_n[0], pad_n[0], y_logic)
        m1t(cell, contact_p[0], pad_p[0], y_logic)

    # T, in M1 across the logic channel
    t_p, t_pad_p = node(logic_p, 2), gate(logic_p, 3)
    t_n, t_pad_n = node(logic_n_left, 3), gate(logic_n_right, 2)
    m1v(cell, t_p[0], t_p[1], y_logic)
    m1v(cell, t_n[0], t_n[1], y_logic)
    m1v(cell, t_pad_p[0], t_pad_p[1], y_logic)
    m1v(cell, t_pad_n[0], t_pad_n[1], y_logic)
    m1t(cell, t_p[0], t_pad_n[0], y_logic)

    # F, in M2 along the lower pads, so that it crosses T and does not run over it
    f_p, f_pad_p = node(logic_p, 4), gate(logic_p, 2)
    f_n, f_pad_n = node(logic_n_right, 3), gate(logic_n_left, 2)
    for point in (f_p, f_pad_p, f_n, f_pad_n):
        v1(cell, *point)
    for point in (f_p, f_n, f_pad_p):
        m2v(cell, point[0], point[1], y_pad6 - 0.07 if point[1] > y_pad6 else y_pad6 + 0.07)
    box(cell, M2, f_pad_n[0], y_pad6 - 0.07, f_p[0] + 0.07, y_pad6 + 0.07)
    # as tall as the via pad up to the drop from the upper pad, so that no notch is left between them
    box(cell, M2, f_pad_n[0], y_pad6 - 0.16, f_pad_p[0] + 0.07, y_pad6 + 0.16)

    # COMPLETION PULL-UPS, gates straight above the rail pull-ups of the same net
    for pad_low, pad_high in ((f_pad_p, gate(done_p, 0)), (t_pad_p, gate(done_p, 1))):
        v1(cell, *pad_low)
        v1(cell, *pad_high)
        m2v(cell, pad_low[0], pad_low[1], pad_high[1])

    # DONE, from the pull-ups down to the completion stack
    x_done = 1.3
    done_high, done_low = node(done_p, 1), node(stacks, 4)
    v1(cell, *done_high)
    m2h(cell, done_high[0], x_done, done_high[1])
    m2v(cell, x_done, done_low[1], done_high[1])
    v1(cell, *done_low)
    m2h(cell, done_low[0], x_done, done_low[1])

    # T AND F DOWN TO THE OUTPUT ROWS
    t_stack = gate(stacks, 2)
    v1(cell, *t_n)
    v1(cell, *t_stack)
    m2v(cell, t_n[0], t_stack[1], t_n[1])
    m2h(cell, t_n[0], t_stack[0], t_stack[1])
    f_stack = gate(stacks, 3)
    v1(cell, *f_stack)
    m2v(cell, f_n[0], f_stack[1], f_n[1])
    m2h(cell, f_n[0], f_stack[0], f_stack[1])

    # OUTPUT CHANNEL
    # From the top: F, QB, PDB. QB's two halves meet at the gates of the Q inverter.
    box(cell, M1, -EDGE, y_pdb - 0.13, EDGE, y_pdb + 0.13)
    # F
    f_out_n, f_out_p = gate(stacks, 0), gate(out_p, 0)
    m2v(cell, f_stack[0], f_stack[1], y_f_low)
    v1(cell, f_stack[0], y_f_low, track=True)
    m1v(cell, f_out_n[0], f_out_n[1], y_f_low, width=0.26)
    m1t(cell, f_out_n[0], f_stack[0], y_f_low)
    v1(cell, *f_out_p)
    m2v(cell, f_out_p[0], f_out_p[1], y_f_low)
    v1(cell, f_out_p[0], y_f_low)
    # QB
    qb_n, qb_p, qb_p_inner = node(stacks, 0), node(out_p, 0), node(out_p, 2)
    q_gate_n, q_gate_p = gate(q_n, 0), gate(q_p, 0)
    m1v(cell, qb_n[0], qb_n[1], y_qb)
    m1v(cell, q_gate_n[0], q_gate_n[1], y_qb)
    for point in (qb_p, qb_p_inner, q_gate_p):
        v1(cell, *point)
        m2v(cell, point[0], point[1], y_qb)
        v1(cell, point[0], y_qb, track=True)
    m1h(cell, qb_n[0], q_gate_n[0], y_qb)
    # PDB
    pdb_n, pdb_p = gate(stacks, 1), gate(out_p, 1)
    v1(cell, *pdb_n)
    m2v(cell, pdb_n[0], pdb_n[1], y_pdb)
    v1(cell, pdb_n[0], y_pdb, track=True)
    m1v(cell, pdb_p[0], pdb_p[1], y_pdb)
    # Q
    q_high, q_low = node(q_n, 1), node(q_p, 1)
    v1(cell, *q_high)
    v1(cell, *q_low)
    m2v(cell, q_high[0], q_low[1], q_high[1])

    # BITLINES, down from the top edge on M2
    for device_gate in (gate(inputs, 1), gate(inputs, 2)):
        v1(cell, *device_gate)
        box(cell, M2, device_gate[0] - 0.13, device_gate[1] - 0.16, device_gate[0] + 0.13, y_top)

    # PORTS
    label(cell, M2, "BL", gate(inputs, 1)[0], y_top - 0.3)
    label(cell, M2, "BLB", gate(inputs, 2)[0], y_top - 0.3)
    label(cell, M1, "SAE", 0.0, y_sae)
    label(cell, M1, "PDB", 0.0, y_pdb)
    label(cell, M1, "DONE", *done_low)
    label(cell, M1, "Q", *q_low)
    label(cell, M1, "VDD", 0.0, y_vdd)
    label(cell, M1, "VDDIO", 0.0, y_vddio)
    label(cell, M1, "VSS", 0.0, y_vss_top)
    label(cell, M1, "VSS", 0.0, y_vss_low)
    return cell
