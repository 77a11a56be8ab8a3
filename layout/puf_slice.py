# PUF core slice layout
#
# The sense amplifier, its column switches and rows 0 to 3 of the bit cell array. The drawing
# functions and the bit cell are shared with the other blocks' scripts in draw.py.


import draw
from draw import (CELL_PITCH, CELL_WIDTH, EDGE_X, PITCH, RESISTOR_HEAD, SD, STUB, abutment, array_row,
                  band_above, base_below, cell_left, label, levels, mos, reach, rect, resistor, row_base, shield,
                  tap_strip, trunk, via1)

# Resistor segment lengths of the schematic (um)
DIODE_SEGMENT_L = 24.0
CROSS_SEGMENT_L = 24.75
MIRROR = {"sens_p": "sens_n", "diode_p": "diode_n", "cross_p": "cross_n", "top_p": "top_n", "top_xp": "top_xn"}


def build():
    ports = []
    inner = []

    # Draw the cell array
    print("drawing the cell array")
    row_y = {r: row_base(r) for r in range(4)}
    edge_levels = []
    for r, y in sorted(row_y.items(), reverse=True):
        gate_levels, tail_level = array_row(r, y)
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
            rect("met1", cx - STUB / 2, column_metal[1], cx + STUB / 2, abutment())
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

    # Carry the array lines up to the rows block
    for x, level in ((-6.0, gate_rows[0][1]), (6.0, gate_rows[0][2]), (0.0, tail_rows[0])):
        rect("met3", x - 0.17, level, x + 0.17, abutment())
    ports += [("met3_label", "ref_p", -6.0, gate_rows[-1][1]), ("met3_label", "ref_n", 6.0, gate_rows[-1][2]),
              ("met3_label", "tail", 0.0, tail_rows[-1])]
    for layer, text, x, y in ports + inner:
        label(layer, text, x, y)


def main():
    args = draw.arguments("puf_slice")
    draw.begin("puf_slice")
    build()
    draw.finish(args.gds, args.png)


if __name__ == "__main__":
    main()
