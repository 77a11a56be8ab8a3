# Drawing functions shared by the PUF layout scripts
#
# Each script calls begin() with its cell's name, draws with the functions below at explicit
# coordinates, and calls finish() to route its met2 tracks and write the GDS.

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


# Magic wants the head contact to reach 2.16 um past the body (licon.1c with li.5)
RESISTOR_HEAD = 2.16

SD = 0.36          # source or drain strip
PITCH = 0.6        # met2 track pitch
TRACK = 0.3        # met2 track width
STUB = 0.26        # met1 stub width
PAD_RISE = 0.45    # gate contact centre past the diffusion
BAND_GAP = 0.95    # diffusion edge to the first gate track

# The bit cell array, shared by the slice (rows 0 to 3) and the rows block (rows 4 to 11)
CELL_PITCH = 6.0
CELL_WIDTH = 4.92
ROW_PITCH = 4.45
EDGE_X = 18.3
# The slice and the rows block meet on the line one micron under row 4's diffusion.
ABUTMENT_ROW = 4

layout = None
top = None
index = {}
tracks = {}


def begin(name):
    """Start a new layout whose top cell is name."""
    global layout, top, index, tracks
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    index = {key: layout.layer(*pair) for key, pair in LAYERS.items()}
    tracks = {}
    return top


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


def row_base(r):
    """The diffusion bottom of array row r, counted from row 3 at the slice's top."""
    return 60.0 + (r - 3) * ROW_PITCH


def abutment():
    return row_base(ABUTMENT_ROW) - 1.0


def array_row(r, y):
    """Row r of the four bit cells at height y, with a dummy cell at either end tied to vss."""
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
    return gate_levels, tail_level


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



def arguments(cell):
    """Read the GDS path and the optional picture of a block's script."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=f"build/layout/{cell}.gds")
    parser.add_argument("--png", help="also draw the written layout into this picture")
    return parser.parse_args()


def finish(gds, png=None):
    """Route the tracks, write the GDS and, if asked, its picture."""
    draw_tracks()
    path = pathlib.Path(gds)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    box = top.dbbox()
    print(f"wrote {path}, {box.width():.2f} x {box.height():.2f} um")
    if png:
        picture(path, png)
        print(f"wrote {png}")
