# PUF core slice layout

import argparse
import os
import pathlib

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
}

# Resistor segment lengths of the schematic (um)
DIODE_SEGMENT_L = 24.0
CROSS_SEGMENT_L = 24.75
# Magic wants the head contact to reach 2.16 um past the body (licon.1c with li.5)
RESISTOR_HEAD = 2.16

SD = 0.36          # source or drain strip
PITCH = 0.6        # met2 track pitch
TRACK = 0.3        # met2 track width
STUB = 0.26        # met1 stub width
PAD_RISE = 0.45    # gate contact centre past the diffusion
BAND_GAP = 0.95    # diffusion edge to the first gate track

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("puf_slice")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
tracks = {}


def nm(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(index[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Route on tracks, stubs and trunks

def reach(y, net, x, group="", margin=0.16):
    span = tracks.setdefault((round(y, 3), net, group), [x - margin, x + margin])
    span[0], span[1] = min(span[0], x - margin), max(span[1], x + margin)


def via1(x, y):
    square("via", x, y, 0.15)
    rect("met1", x - STUB / 2, y - 0.16, x + STUB / 2, y + 0.16)


def via2(x, y):
    square("via2", x, y, 0.2)
    square("met3", x, y, 0.34)


def stub(x, y_from, y_track, net, group=""):
    end = y_track + (0.16 if y_track > y_from else -0.16)
    rect("met1", x - STUB / 2, y_from, x + STUB / 2, end)
    via1(x, y_track)
    reach(y_track, net, x, group)


def trunk(x, net, ys):
    for y in ys:
        via2(x, y)
        reach(y, net, x, "", 0.2)
    rect("met3", x - 0.17, min(ys) - 0.2, x + 0.17, max(ys) + 0.2)


def draw_tracks():
    rows = {}
    for (y, net, group), (x1, x2) in tracks.items():
        rect("met2", x1, y - TRACK / 2, x2, y + TRACK / 2)
        rows.setdefault(y, []).append((x1, x2, net))
    for y, spans in rows.items():
        spans.sort()
        for left, right in zip(spans, spans[1:]):
            if left[2] != right[2] and right[0] < left[1] + 0.14:
                raise SystemExit(f"tracks {left[2]} and {right[2]} collide at y {y}")


def levels(start, nets, step=-PITCH):
    """Track heights by name; a|b share a height, and net~2 is a second track of net."""
    return {net: start + i * step for i, names in enumerate(nets) for net in names.split("|")}


# Draw devices

def contacts(y0, y1, cut, pitch):
    count = max(1, int((y1 - y0 - cut) / pitch + 1e-6) + 1)
    first = (y0 + y1) / 2 - (count - 1) * pitch / 2
    return [first + i * pitch for i in range(count)]


def mos(x, y, w, l, nets, gates, kind, lvt=False, pads=None, side="top", gate_band=None, sd_band=None, tap=()):
    """One diffusion with a gate between each two of its columns; returns each column's centre and met1 ends."""
    fingers = len(nets) - 1
    gates = gates if isinstance(gates, list) else [gates] * fingers
    width = (fingers + 1) * SD + fingers * l
    rect("diff", x, y, x + width, y + w)
    rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    if lvt:
        rect("lvtn", x - 0.18, y - 0.18, x + width + 0.18, y + w + 0.18)

    # Contact the source and drain columns
    columns = []
    for i, net in enumerate(nets):
        cx = x + i * (SD + l) + SD / 2
        cuts = contacts(y + 0.04, y + w - 0.04, 0.17, 0.34)
        for cy in cuts:
            square("licon", cx, cy, 0.17)
        li0, li1 = cuts[0] - 0.165, cuts[-1] + 0.165
        if li1 - li0 < 0.4:
            li0, li1 = (li0 + li1) / 2 - 0.2, (li0 + li1) / 2 + 0.2
        rect("li", cx - 0.085, li0, cx + 0.085, li1)
        if net in tap:
            rect("li", cx - 0.085, y - 0.47, cx + 0.085, li1)
        vias = contacts(li0, li1, 0.17, 0.36)
        for cy in vias:
            square("mcon", cx, cy, 0.17)
        m0, m1 = vias[0] - 0.145, vias[-1] + 0.145
        rect("met1", cx - STUB / 2, m0, cx + STUB / 2, m1)
        columns.append((cx, m0, m1))
        if sd_band is not None and net is not None and net in sd_band:
            stub(cx, m1, sd_band[net], net)

    # Contact the gates past the diffusion
    gate_x = [x + SD + i * (SD + l) for i in range(fingers)]
    pads = pads if pads is not None else [gx + l / 2 for gx in gate_x]
    sign = 1 if side == "top" else -1
    edge = y + w if side == "top" else y
    py = edge + sign * PAD_RISE
    for gx in gate_x:
        rect("poly", gx, y - 0.13 if side == "top" else y + w + 0.13, gx + l, py + sign * 0.165)
    bars = [(gate_x, pads)] if len(set(gates)) == 1 else [([gx], [px]) for gx, px in zip(gate_x, pads)]
    for starts, spots in bars:
        low = min(starts + [p - 0.135 for p in spots])
        high = max([gx + l for gx in starts] + [p + 0.135 for p in spots])
        rect("poly", low, py - 0.165, high, py + 0.165)
        rect("npc", min(spots) - 0.185, py - 0.185, max(spots) + 0.185, py + 0.185)
    for i, px in enumerate(pads):
        square("licon", px, py, 0.17)
        rect("li", px - 0.185, py - 0.085, px + 0.185, py + 0.085)
        square("mcon", px, py, 0.17)
        rect("met1", px - STUB / 2, py - 0.145, px + STUB / 2, py + 0.145)
        net = gates[min(i, fingers - 1)] if len(pads) == fingers else gates[0]
        if gate_band is not None:
            stub(px, py, gate_band[net], net)
    return columns


def tap_strip(x1, y1, x2, y2, kind, metal=False):
    rect("tap", x1, y1, x2, y2)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    along_x = x2 - x1 > y2 - y1
    if along_x:
        cy = (y1 + y2) / 2
        for cx in contacts(x1 + 0.12, x2 - 0.12, 0.17, 0.34):
            square("licon", cx, cy, 0.17)
        rect("li", x1, cy - 0.085, x2, cy + 0.085)
    else:
        cx = (x1 + x2) / 2
        for cy in contacts(y1 + 0.12, y2 - 0.12, 0.17, 0.34):
            square("licon", cx, cy, 0.17)
        rect("li", cx - 0.085, y1, cx + 0.085, y2)
        if metal:
            for cy in contacts(y1 + 0.1, y2 - 0.1, 0.17, 0.36):
                square("mcon", cx, cy, 0.17)
            rect("met1", cx - STUB / 2, y1 + 0.04, cx + STUB / 2, y2 - 0.04)


def resistor(xc, y0, body, top_net, bottom_net, top_band, bottom_band):
    rect("poly", xc - 0.5, y0 - RESISTOR_HEAD, xc + 0.5, y0 + body + RESISTOR_HEAD)
    # Mark exactly the body, since Magic reports the length of poly.res as l.
    rect("polyres", xc - 0.5, y0, xc + 0.5, y0 + body)
    for sign, base, net, band in ((1, y0 + body, top_net, top_band), (-1, y0, bottom_net, bottom_band)):
        near, far = base + sign * 0.08, base + sign * (RESISTOR_HEAD - 0.08)
        for dx in (-0.25, 0.25):
            rect("licon", xc + dx - 0.095, near, xc + dx + 0.095, far)
        rect("li", xc - 0.425, near, xc + 0.425, far)
        cuts = [base + sign * (0.2 + 0.085 + 0.36 * k) for k in range(5)]
        for cy in cuts:
            square("mcon", xc, cy, 0.17)
        start = base + sign * 0.14
        stub(xc, start, band[net], net)


# Place the blocks from the cell array at the top down to the resistors

CELL_PITCH = 6.0
CELL_WIDTH = 4.92
ROW_PITCH = 4.45
EDGE_X = 18.3
MIRROR = {"sens_p": "sens_n", "diode_p": "diode_n", "cross_p": "cross_n", "top_p": "top_n", "top_xp": "top_xn"}


def cell_left(column):
    return (column - 1.5) * CELL_PITCH - CELL_WIDTH / 2


def bit_cell(x, y, nets, group, names=None):
    """Row switch, pair device, pair device, row switch on one diffusion; the n half mirrors the p half."""
    dummy = names is None
    gate_levels = [y + 1.0 + BAND_GAP + k * PITCH for k in range(3)]
    tail_level = y - 0.7

    # Draw the diffusion with the wider switch ends
    rect("diff", x, y, x + 1.11, y + 1.0)
    rect("diff", x + 1.11, y, x + 3.81, y + 0.42)
    rect("diff", x + 3.81, y, x + CELL_WIDTH, y + 1.0)
    rect("nsdm", x - 0.125, y - 0.125, x + CELL_WIDTH + 0.125, y + 1.125)
    rect("lvtn", x - 0.18, y - 0.18, x + 0.69, y + 1.18)
    rect("lvtn", x + CELL_WIDTH - 0.69, y - 0.18, x + CELL_WIDTH + 0.18, y + 1.18)

    # Contact the columns, the tail and the two drain nodes
    wide, narrow = ([0.16, 0.5, 0.84], [0.32, 0.68]), ([0.5], [0.5])
    spots = [(x + 0.18, wide, nets["col_p"]), (x + 0.81, narrow, "drain_p"), (x + 2.46, ([0.21], [0.21]), nets["tail"]),
             (x + CELL_WIDTH - 0.81, narrow, "drain_n"), (x + CELL_WIDTH - 0.18, wide, nets["col_n"])]
    for cx, (cuts, vias), net in spots:
        for dy in cuts:
            square("licon", cx, y + dy, 0.17)
        for dy in vias:
            square("mcon", cx, y + dy, 0.17)
        low, high = y + min(cuts) - 0.165, y + max(cuts) + 0.165
        if high - low < 0.4:
            low, high = (low + high) / 2 - 0.2, (low + high) / 2 + 0.2
        rect("li", cx - 0.085, low, cx + 0.085, high)
        low, high = y + min(vias) - 0.145, y + max(vias) + 0.145
        if high - low < 0.4:
            low, high = (low + high) / 2 - 0.2, (low + high) / 2 + 0.2
        rect("met1", cx - STUB / 2, low, cx + STUB / 2, high)
        if net.startswith("drain") and not dummy:
            label("met1_label", names[net], cx, (low + high) / 2)
        elif net == nets["tail"] or dummy:
            stub(cx, high, tail_level, nets["tail"], group)

    # Contact the four gates
    py = y + 1.0 + PAD_RISE
    for gx, l, px, net, level in (
            (x + 0.36, 0.15, x + 0.835, nets["row"], 0), (x + 1.71, 0.5, x + 1.96, nets["ref_p"], 1),
            (x + 2.71, 0.5, x + 2.96, nets["ref_n"], 2),
            (x + CELL_WIDTH - 0.51, 0.15, x + CELL_WIDTH - 0.835, nets["row"], 0)):
        rect("poly", gx, y - 0.13, gx + l, py + 0.165)
        rect("poly", min(gx, px - 0.135), py - 0.165, max(gx + l, px + 0.135), py + 0.165)
        rect("npc", px - 0.185, py - 0.185, px + 0.185, py + 0.185)
        square("licon", px, py, 0.17)
        rect("li", px - 0.185, py - 0.085, px + 0.185, py + 0.085)
        square("mcon", px, py, 0.17)
        rect("met1", px - STUB / 2, py - 0.145, px + STUB / 2, py + 0.145)
        stub(px, py, gate_levels[level], net, group)
    return gate_levels, tail_level


def band_above(y, height, nets):
    return levels(y + height + BAND_GAP, nets, PITCH)


def base_below(level, count, height):
    """The diffusion bottom of a row whose gate tracks end one pitch under level."""
    return level - count * PITCH - BAND_GAP - height


def shield(band, names, extent):
    for name in names:
        for x in (-extent, extent):
            reach(band[name], name.split("~")[0], x)


def build():
    ports = []
    inner = []

    # Draw the cell array
    print("drawing the cell array")
    row_y = {3 - k: 60.0 - k * ROW_PITCH for k in range(4)}
    edge_levels = []
    for r, y in row_y.items():
        for column in range(-1, 5):
            x = cell_left(column)
            if 0 <= column <= 3:
                nets = {"row": f"row{r}", "ref_p": "ref_p", "ref_n": "ref_n", "tail": "tail",
                        "col_p": f"col_p{column}", "col_n": f"col_n{column}"}
                names = {"drain_p": f"r{r}c{column}_drain_p", "drain_n": f"r{r}c{column}_drain_n"}
                gate_levels, tail_level = bit_cell(x, y, nets, "", names)
            else:
                # Tie every terminal of a dummy to vss, so that LVS drops it.
                side = "left" if column < 0 else "right"
                bit_cell(x, y, {k: "vss" for k in ("row", "ref_p", "ref_n", "tail", "col_p", "col_n")}, side)
        for side, edge in (("left", -EDGE_X), ("right", EDGE_X)):
            for level in gate_levels + [tail_level]:
                via1(edge, level)
                reach(level, "vss", edge, side)
        for level, net in zip(gate_levels + [tail_level], [f"row{r}", "ref_p", "ref_n", "tail"]):
            for x in (-11.7, 11.7):
                reach(level, net, x)
        ports += [("met2_label", f"row{r}", 0.0, gate_levels[0])]
        edge_levels.append((gate_levels, tail_level))

    # Place the column switches
    # Their gates are contacted under the column lines, which leaves room for the source stubs.
    print("drawing the column switches")
    y_switch = row_y[0] - 3.3
    switch_band = levels(y_switch - 1.0, ["col", "vss_upper", "sens_p", "sens_n", "vss_lower"])
    for column in range(4):
        col_p, col_n = cell_left(column) + 0.18, cell_left(column) + CELL_WIDTH - 0.18
        gate = f"col{column}"
        band = {gate: switch_band["col"], "sens_p": switch_band["sens_p"], "sens_n": switch_band["sens_n"]}
        left = mos(col_p - 0.18, y_switch, 2.0, 0.15, [None, "sens_p"], gate, "n", lvt=True, pads=[col_p],
                      side="bottom", gate_band=band, sd_band=band)
        right = mos(col_n - 0.69, y_switch, 2.0, 0.15, ["sens_n", None], gate, "n", lvt=True, pads=[col_n],
                       side="bottom", gate_band=band, sd_band=band)
        for cx, column_metal in ((col_p, left[0]), (col_n, right[1])):
            rect("met1", cx - STUB / 2, column_metal[1], cx + STUB / 2, row_y[3] + 1.0)
        ports += [("met1_label", f"col_p{column}", col_p, y_switch + 2.6),
                  ("met1_label", f"col_n{column}", col_n, y_switch + 2.6),
                  ("met2_label", gate, (col_p + col_n) / 2, switch_band["col"])]
    # Tie the substrate between columns
    # The ties also shield each column line from the next one.
    for gap in range(-2, 3):
        x = gap * CELL_PITCH
        tap_strip(x - 0.205, y_switch - 0.2, x + 0.205, row_y[3] + 1.2, "p", metal=True)
        rect("met1", x - STUB / 2, switch_band["vss_upper"] - 0.16, x + STUB / 2, y_switch)
        via1(x, switch_band["vss_upper"])
        reach(switch_band["vss_upper"], "vss", x)
    for side, edge in (("left", -EDGE_X), ("right", EDGE_X)):
        tap_strip(edge - 0.205, switch_band["vss_lower"] - 0.3, edge + 0.205, row_y[3] + 3.5, "p", metal=True)
        for name in ("vss_upper", "vss_lower"):
            via1(edge, switch_band[name])
            reach(switch_band[name], "vss", edge)
    ports += [("met2_label", "sens_p", -0.8, switch_band["sens_p"]),
              ("met2_label", "sens_n", 0.8, switch_band["sens_n"]),
              ("met2_label", "vss", 0.0, switch_band["vss_upper"])]

    # Place the latch pair, footer and inverter
    print("drawing the sense amplifier")
    n_gate_nets = ["trig", "vss", "sens_p", "sens_n", "vss~2"]
    y_n = base_below(switch_band["vss_lower"], len(n_gate_nets), 2.0)
    n_gate = band_above(y_n, 2.0, n_gate_nets)
    n_sd = levels(y_n - 1.0, ["sens_p|sens_n", "foot", "vss", "trig_b"])
    mos(-1.04, y_n, 2.0, 0.5, ["sens_p", "foot", "sens_n"], ["sens_n", "sens_p"], "n", lvt=True,
        gate_band=n_gate, sd_band=n_sd)
    # Draw the footer as its two mirrored fingers
    mos(-2.91, y_n, 2.0, 0.15, ["vss", "foot"], "trig", "n", gate_band=n_gate, sd_band=n_sd, tap=("vss",))
    mos(2.04, y_n, 2.0, 0.15, ["foot", "vss"], "trig", "n", gate_band=n_gate, sd_band=n_sd, tap=("vss",))
    mos(3.71, y_n, 0.5, 0.15, ["trig_b", "vss"], "trig", "n", gate_band=n_gate, sd_band=n_sd, tap=("vss",))
    tap_strip(-3.4, y_n - 0.68, 5.0, y_n - 0.27, "p")

    # Mirror the PMOS switches about the equaliser
    y_p = base_below(n_sd["trig_b"], 4, 4.0)
    p_gate = band_above(y_p, 4.0, ["pre_n", "trig", "trig_b", "vss"])
    p_sd = levels(y_p - 1.0, ["trig_b", "vdd", "sens_p|sens_n", "diode_p|diode_n", "cross_p|cross_n",
                              "top_p|top_n", "top_xp|top_xn"])
    switches = [(1.0, 0.15, "sens_p", "pre_n", False), (2.0, 0.15, "diode_p", "pre_n", False),
                (2.0, 0.15, "cross_p", "pre_n", False), (4.0, 0.15, "cross_p", "trig_b", False),
                (4.0, 0.35, "top_p", "trig", True), (4.0, 0.35, "top_xp", "vss", True)]
    mos(-0.435, y_p, 1.0, 0.15, ["sens_p", "sens_n"], "pre_n", "p", gate_band=p_gate, sd_band=p_sd)
    edge = -0.435
    for w, l, drain, gate, lvt in switches:
        width = 2 * SD + l
        edge -= 1.0 if lvt else 0.8
        mos(edge - width, y_p, w, l, ["vdd", drain], gate, "p", lvt=lvt, gate_band=p_gate, sd_band=p_sd,
            tap=("vdd",))
        mos(-edge, y_p, w, l, [MIRROR[drain], "vdd"], gate, "p", lvt=lvt, gate_band=p_gate, sd_band=p_sd,
            tap=("vdd",))
        edge -= width
    outer = -edge + 1.0
    mos(outer, y_p, 1.0, 0.15, ["trig_b", "vdd"], "trig", "p", gate_band=p_gate, sd_band=p_sd, tap=("vdd",))
    outer += 0.87
    tap_strip(edge - 0.3, y_p - 0.68, outer + 0.3, y_p - 0.27, "n")
    rect("nwell", edge - 0.6, y_p - 0.9, outer + 0.6, y_p + 4.6)
    ports += [("met2_label", "pre_n", -1.0, p_gate["pre_n"]), ("met2_label", "trig", 1.0, p_gate["trig"]),
              ("met2_label", "vdd", 0.0, p_sd["vdd"])]
    inner += [("met2_label", f"xsa_{net}", x, p_sd[net])
              for net, x in (("diode_p", -1.6), ("diode_n", 1.6), ("cross_p", -2.4), ("cross_n", 2.4))]

    # Place the load as a cross-quad
    print("drawing the load")
    device = {"Dp": ("diode_p", "sens_p", "sens_p"), "Dn": ("diode_n", "sens_n", "sens_n"),
              "Xp": ("cross_p", "sens_p", "sens_n"), "Xn": ("cross_n", "sens_n", "sens_p"),
              "dummy": ("vdd", "vdd", "vdd")}
    load_rows = [["dummy", "Dp", "Xn", "Xp", "Dn", "dummy"], ["dummy", "Dn", "Xp", "Xn", "Dp", "dummy"]]
    load_gate_nets = ["vdd", "sens_p", "sens_n", "vdd~2"]
    load_nets = ["vdd", "diode_p", "cross_p", "sens_p", "sens_n", "cross_n", "diode_n", "vdd~2"]
    load_bands = []
    y_load = base_below(p_sd["top_xp"], len(load_gate_nets), 8.0)
    swap = {**MIRROR, **{n: p for p, n in MIRROR.items()}}
    for row, pattern in enumerate(load_rows):
        # The second row takes the mirrored track order, so stubs cross the same tracks on either side.
        order = [swap.get(name, name) for name in load_nets] if row else load_nets
        gate_order = [swap.get(name, name) for name in load_gate_nets] if row else load_gate_nets
        gate_band = band_above(y_load, 8.0, gate_order)
        sd_band = levels(y_load - 1.2, order)
        shield(gate_band, ["vdd~2"], 15.36)
        shield(sd_band, ["vdd~2"], 15.36)
        for i, name in enumerate(pattern):
            cx = (i - 2.5) * 5.6
            source, drain, gate = device[name]
            mos(cx - 1.54, y_load, 8.0, 1.0, [source, drain, source], gate, "p", lvt=True,
                pads=[cx - 0.68, cx + 0.68], gate_band=gate_band, sd_band=sd_band, tap=(source,))
            tap_strip(cx - 1.54, y_load - 0.68, cx + 1.54, y_load - 0.27, "n")
            rect("nwell", cx - 2.1, y_load - 1.06, cx + 2.1, y_load + 8.8)
        load_bands.append((gate_band, sd_band))
        y_load = base_below(sd_band["vdd~2"], len(load_gate_nets), 8.0)

    # Interleave the degeneration segments
    print("drawing the degeneration resistors")
    pattern = ["Dp", "Xn", "Xp", "Dn", "Dn", "Xp", "Xn", "Dp", "Dn", "Xp", "Xn", "Dp", "Dp", "Xn", "Xp", "Dn"]
    chains = {"Dp": ["top_p", "dp1", "dp2", "dp3", "diode_p"], "Dn": ["top_n", "dn1", "dn2", "dn3", "diode_n"],
              "Xp": ["top_xp", "xp1", "xp2", "xp3", "cross_p"], "Xn": ["top_xn", "xn1", "xn2", "xn3", "cross_n"]}
    order = {"Dp": [1, 8, 12, 13], "Xp": [3, 6, 10, 15]}
    order["Dn"] = [17 - p for p in order["Dp"]]
    order["Xn"] = [17 - p for p in order["Xp"]]
    body = {"D": DIODE_SEGMENT_L, "X": CROSS_SEGMENT_L}
    top_band = levels(load_bands[-1][1]["vdd~2"] - PITCH,
                      ["vss", "dp2", "xp2", "top_xp", "top_p", "diode_p", "cross_p",
                       "cross_n", "diode_n", "top_n", "top_xn", "xn2", "dn2", "vss~2"])
    y_res = top_band["vss~2"] - 0.9 - RESISTOR_HEAD - body["X"]
    bottom_band = levels(y_res - RESISTOR_HEAD - 0.9,
                         ["vss", "dp1", "xp1", "dp3", "xp3", "xn3", "dn3", "xn1", "dn1", "vss~2"])
    shield(top_band, ["vss", "vss~2"], 19.0)
    shield(bottom_band, ["vss", "vss~2"], 19.0)
    segments = ["dummy"] * 2 + pattern + ["dummy"] * 2
    for i, name in enumerate(segments):
        xc = (i - 9.5) * 2.0
        if name == "dummy":
            resistor(xc, y_res, body["D"], "vss", "vss", top_band, bottom_band)
            continue
        k = order[name].index(i - 1)
        nodes = chains[name]
        upper, lower = (nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k])
        resistor(xc, y_res, body[name[0]], upper, lower, top_band, bottom_band)
    span = (len(segments) / 2) * 2.0 + 0.3
    for layer in ("rpm", "psdm", "npc"):
        rect(layer, -span, y_res - RESISTOR_HEAD - 0.3, span, y_res + body["X"] + RESISTOR_HEAD + 0.3)

    # Join the bands with trunks
    print("joining the bands")
    (a_gate, a_sd), (b_gate, b_sd) = load_bands
    for sign, suffix in ((-1, "p"), (1, "n")):
        sens = f"sens_{suffix}"
        trunk(sign * 0.8, sens, [band[sens] for band in (switch_band, n_gate, n_sd, p_sd, a_gate, a_sd, b_gate, b_sd)])
        for x, net in ((1.6, f"diode_{suffix}"), (2.4, f"cross_{suffix}")):
            trunk(sign * x, net, [band[net] for band in (p_sd, a_sd, b_sd, top_band)])
        for x, net in ((3.2, f"top_{suffix}"), (4.0, f"top_x{suffix}")):
            trunk(sign * x, net, [p_sd[net], top_band[net]])
        trunk(sign * 4.8, "vdd", [p_sd["vdd"]] + [band[name] for band in (a_gate, a_sd, b_gate, b_sd)
                                                  for name in ("vdd", "vdd~2")])
        trunk(sign * 5.6, "vss", [switch_band["vss_upper"], switch_band["vss_lower"], n_gate["vss"],
                                  n_gate["vss~2"], n_sd["vss"], p_gate["vss"]]
              + [band[name] for band in (top_band, bottom_band) for name in ("vss", "vss~2")])
    trunk(0.0, "trig", [n_gate["trig"], p_gate["trig"]])
    trunk(6.4, "trig_b", [n_sd["trig_b"], p_gate["trig_b"], p_sd["trig_b"]])
    gate_rows = [gates for gates, _ in edge_levels]
    tail_rows = [tail for _, tail in edge_levels]
    trunk(-6.0, "ref_p", [row[1] for row in gate_rows])
    trunk(6.0, "ref_n", [row[2] for row in gate_rows])
    trunk(0.0, "tail", tail_rows)
    ports += [("met3_label", "ref_p", -6.0, gate_rows[-1][1]), ("met3_label", "ref_n", 6.0, gate_rows[-1][2]),
              ("met3_label", "tail", 0.0, tail_rows[-1])]
    for layer, text, x, y in ports + inner:
        label(layer, text, x, y)


def picture(gds, png, width=360):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(str(png), width, int(width * box.height() / box.width()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/puf_slice.gds")
    parser.add_argument("--png", help="also draw the written layout into this picture")
    args = parser.parse_args()
    build()
    draw_tracks()
    path = pathlib.Path(args.gds)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    box = top.dbbox()
    print(f"wrote {path}, {box.width():.2f} x {box.height():.2f} um")
    if args.png:
        picture(path, args.png)
        print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
