# PUF bias mirrors layout

import pathlib

import draw
from draw import BAND_GAP, PITCH, RESISTOR_HEAD, SD, label, levels, mos, rect, square, stub, tap_strip, trunk

RESISTOR_BODY = 5.0
RESISTOR_PITCH = 2.0
RESISTOR_GAP = 0.9
PMOS_W = 2.0
PMOS_L = 2.0
NMOS_L = 4.0
FIELD_DUMMY_GAP = 0.1
SWITCH_STEP = 1.87

# Trunk places on met3
TRUNK_X = {"vdd": -9.6, "gate_p": -8.8, "vr": -8.0, "cm": -7.2, "gate_t": -6.4, "cm_source": -5.6,
           "ref_p": -4.8, "ref_n": -4.0, "tail": -3.2, "sink0": -2.4, "sink1": -1.6, "sink2": -0.8,
           "mag0_b": 0.0, "mag1_b": 0.8, "mag2_b": 1.6, "sign_b": 2.4}
VSS_X = 49.8

units = []


def record(array, group, device, x, y):
    units.append((array, group, device, x, y))


def gate_centres(x, l, count):
    return [x + SD + i * (SD + l) + l / 2 for i in range(count)]


# Resistor array

def strip(xc, y0, top, bottom):
    """Draw one w=1 res_high_po strip, whose ends are each (net, track height, contact shift).

    Unlike draw.resistor, the met1 contacts of a head may sit off the strip's centre line.
    """
    rect("poly", xc - 0.5, y0 - RESISTOR_HEAD, xc + 0.5, y0 + RESISTOR_BODY + RESISTOR_HEAD)
    rect("polyres", xc - 0.5, y0, xc + 0.5, y0 + RESISTOR_BODY)
    for sign, base, (net, level, shift) in ((1, y0 + RESISTOR_BODY, top), (-1, y0, bottom)):
        near, far = base + sign * 0.08, base + sign * (RESISTOR_HEAD - 0.08)
        for dx in (-0.25, 0.25):
            rect("licon", xc + dx - 0.095, near, xc + dx + 0.095, far)
        rect("li", xc - 0.425, near, xc + 0.425, far)
        for k in range(5):
            square("mcon", xc + shift, base + sign * (0.285 + 0.36 * k), 0.17)
        stub(xc + shift, base + sign * 0.14, level, net)


def chain_heads(nodes, runs):
    """Walk a series chain through runs of neighbouring strips.

    Each run is (row, slots, entry side, track of the entry node). Within a run the strips
    alternate so that neighbours share a head, and the chain's last node is vss.
    """
    heads = {}
    k = 0
    for r, (row, slots, side, key) in enumerate(runs):
        for i, slot in enumerate(slots):
            exit_side = "bottom" if side == "top" else "top"
            exit_key = "chain"
            if i == len(slots) - 1:
                exit_key = runs[r + 1][3] if r + 1 < len(runs) else "vss"
            heads[(row, slot)] = {side: (nodes[k], key), exit_side: (nodes[k + 1], exit_key)}
            k += 1
            side, key = exit_side, exit_key
    return heads


def resistor_array(y_top):
    print("drawing the resistor array")
    top_band = levels(y_top, ["vss", "vr", "cm_source", "cm", "jump_ref", "jump_cm", "chain"])
    y0 = top_band["chain"] - RESISTOR_GAP - RESISTOR_HEAD - RESISTOR_BODY
    mid_band = levels(y0 - RESISTOR_HEAD - RESISTOR_GAP,
                      ["chain0", "jump_b", "force_p0", "force_n0", "vss", "jump_a", "jump_c", "chain1"])
    y1 = mid_band["chain1"] - RESISTOR_GAP - RESISTOR_HEAD - RESISTOR_BODY
    bottom_band = levels(y1 - RESISTOR_HEAD - RESISTOR_GAP, ["chain", "ref_p", "ref_n", "vss"])

    # Route the series chains in runs of neighbours
    # Row 1 is row 0 turned about the centre, so every group's centroid is the array's centre.
    ref_nodes = ["vr"] + [f"ref{k}" for k in range(1, 50)] + ["vss"]
    cm_nodes = ["cm_source"] + [f"cms{k}" for k in range(1, 14)] + ["vss"]
    heads = chain_heads(ref_nodes, [(0, range(0, 12), "top", "vr"), (0, range(23, 36), "top", "jump_ref"),
                                    (1, range(35, 23, -1), "top", "chain0"), (1, range(12, -1, -1), "top", "jump_a")])
    names = {place: ("R_ref", f"XRref{k}") for k, place in enumerate(heads)}
    cm_heads = chain_heads(cm_nodes, [(0, range(12, 16), "top", "cm_source"), (0, range(20, 23), "top", "jump_cm"),
                                      (1, range(23, 19, -1), "top", "jump_b"), (1, range(15, 12, -1), "top", "jump_c")])
    names.update({place: ("R_cm", f"XRcm{k}") for k, place in enumerate(cm_heads)})
    heads.update(cm_heads)

    # Cross the forcing pairs about the centre
    forcing = {(0, 16): ("R_p", "XRp0", "cm", "force_p0"), (0, 18): ("R_p", "XRp1", "cm", "force_p0"),
               (1, 17): ("R_p", "XRp2", "force_p0", "ref_p"), (1, 19): ("R_p", "XRp3", "force_p0", "ref_p"),
               (0, 17): ("R_n", "XRn0", "cm", "force_n0"), (0, 19): ("R_n", "XRn1", "cm", "force_n0"),
               (1, 16): ("R_n", "XRn2", "force_n0", "ref_n"), (1, 18): ("R_n", "XRn3", "force_n0", "ref_n")}
    for place, (group, name, upper, lower) in forcing.items():
        heads[place] = {"top": (upper, upper), "bottom": (lower, lower)}
        names[place] = (group, name)

    # Draw the strips, two dummies at each end of each row
    # Row 0's lower contacts sit left of centre and row 1's upper ones right, so their stubs
    # never meet in the shared band.
    bands = {(0, "top"): (top_band, "chain", 0.0), (0, "bottom"): (mid_band, "chain0", -0.25),
             (1, "top"): (mid_band, "chain1", 0.25), (1, "bottom"): (bottom_band, "chain", 0.0)}
    for row, y in ((0, y0), (1, y1)):
        for column in range(40):
            xc = (column - 19.5) * RESISTOR_PITCH
            place = (row, column - 2)
            ends = heads.get(place, {"top": ("vss", "vss"), "bottom": ("vss", "vss")})
            group, name = names.get(place, ("dummy", "dummy"))
            terminals = []
            for side in ("top", "bottom"):
                band, chain, shift = bands[(row, side)]
                net, key = ends[side]
                key = chain if key == "chain" else key
                terminals.append((net, band[key], shift))
            strip(xc, y, *terminals)
            record("resistors", group, name, xc, y + RESISTOR_BODY / 2)
        span = 40 * RESISTOR_PITCH / 2 + 0.3
        for layer in ("rpm", "psdm", "npc"):
            rect(layer, -span, y - RESISTOR_HEAD - 0.3, span, y + RESISTOR_BODY + RESISTOR_HEAD + 0.3)
    return top_band, mid_band, bottom_band


# PMOS mirror

def pmos_mirror(y_top):
    print("drawing the PMOS mirror")
    drains = {"M": "gate_p", "R": "vr", "T": "gate_t", "C": "cm"}
    groups = {"gate_p": ("master", "XMmaster"), "vr": ("ref", "XMref"), "gate_t": ("tail_ref", "XMtail_ref"),
              "cm": ("cm_feed", "XMcm_feed")}
    gate_band = levels(y_top, ["vdd", "gate_p"])
    y_a = gate_band["gate_p"] - BAND_GAP - PMOS_W
    shared = levels(y_a - 1.0, ["vdd", "gate_p", "vr", "gate_t", "cm"])
    y_b = shared["cm"] - BAND_GAP - PMOS_W
    lower = levels(y_b - 1.0, ["vdd", "gate_p", "vr", "gate_t", "cm"])

    # Interleave the drain pairs of both rows about one centre
    # cm_feed has 27 fingers, so row B starts with a single cm_feed finger. Its dummy is poly
    # over field, since netgen keeps a device with cm on both sides.
    x_left = -(33 * SD + 32 * PMOS_L) / 2
    row_a = [drains[c] for c in "CMRCMCTCTCMCRMC"]
    row_b = [drains[c] for c in "MCRCTCMMCTCRCM"]
    nets_a = ["vdd", "vdd"] + [n for d in row_a for n in (d, "vdd")] + ["vdd"]
    nets_b = ["cm", "vdd"] + [n for d in row_b for n in (d, "vdd")] + ["vdd"]
    x_b = x_left + SD + PMOS_L
    rect("poly", x_left + SD - FIELD_DUMMY_GAP, y_b - 0.13, x_b - FIELD_DUMMY_GAP, y_b + PMOS_W + 0.13)
    for x, y, nets, gate_levels, sd_levels in ((x_left, y_a, nets_a, gate_band, shared),
                                               (x_b, y_b, nets_b, shared, lower)):
        fingers = len(nets) - 1
        gates = ["gate_p"] * (fingers - 1) + ["vdd"]
        if nets[0] == "vdd":
            gates[0] = "vdd"
        mos(x, y, PMOS_W, PMOS_L, nets, gates, "p", gate_band=gate_levels, sd_band=sd_levels, tap=("vdd",))
        width = len(nets) * SD + fingers * PMOS_L
        tap_strip(x, y - 0.68, x + width, y - 0.27, "n")
        for i, cx in enumerate(gate_centres(x, PMOS_L, fingers)):
            drain = nets[i + 1] if nets[i] == "vdd" else nets[i]
            group, name = groups[drain] if gates[i] == "gate_p" else ("dummy", "dummy")
            record("pmos", group, name, cx, y + PMOS_W / 2)
    rect("nwell", x_left - 0.6, y_b - 1.0, -x_left + 0.6, y_a + PMOS_W + 0.4)
    return gate_band, shared, lower


# Loop driver, replica, switches and inverters

def small_devices(y_top):
    print("drawing the driver, replica, inverters and switches")
    p_sd = levels(y_top, ["sign_b", "mag2_b", "mag1_b", "mag0_b", "gate_p", "vdd"])
    y_p = p_sd["vdd"] - 1.0 - 0.84
    between = levels(y_p - BAND_GAP, ["pd_b", "psel_mag0", "psel_mag1", "psel_mag2", "psel_sign", "mag0_b",
                                      "mag1_b", "mag2_b", "sign_b", "pd", "out", "cm"])
    y_n = between["cm"] - BAND_GAP - 4.0
    n_sd = levels(y_n - 1.0, ["vss", "gate_p", "gate_t", "tail", "cm", "cm_source", "cm_mid", "mag0_b", "mag1_b",
                              "mag2_b", "sign_b", "sink0", "sink1", "sink2", "steer", "ref_n", "ref_p"])

    # Place the PMOS row with its gates down
    # Its gate pads share the band with the NMOS row's, so the two rows take separate spans of x.
    p_devices = [(0.84, ["mag0_b", "vdd"], "psel_mag0"), (0.84, ["mag1_b", "vdd"], "psel_mag1"),
                 (0.84, ["mag2_b", "vdd"], "psel_mag2"), (0.84, ["sign_b", "vdd"], "psel_sign"),
                 (0.42, ["gate_p", "vdd"], "pd_b")]
    x = -21.0
    spots = {}
    for w, nets, gate in p_devices:
        columns = mos(x, y_p, w, 0.15, nets, gate, "p", side="bottom", gate_band=between, sd_band=p_sd)
        spots[gate] = x + SD + 0.075
        # Tie the source up to the well tap
        cx = columns[nets.index("vdd")][0]
        rect("li", cx - 0.085, y_p + 0.1, cx + 0.085, y_p + 0.84 + 0.55)
        x += SWITCH_STEP
    tap_strip(-21.0, y_p + 0.84 + 0.27, x - 1.0, y_p + 0.84 + 0.68, "n")
    rect("nwell", -21.4, y_p - 0.3, x - 0.6, y_p + 0.84 + 0.9)

    # Place the NMOS row
    x = -10.0
    for nets, gate in ((["gate_t", "vss"], "pd"), (["cm", "vss"], "pd"), (["tail", "vss"], "pd")):
        mos(x, y_n, 0.42, 0.15, nets, gate, "n", gate_band=between, sd_band=n_sd, tap=("vss",))
        spots[gate] = x + SD + 0.075
        x += SWITCH_STEP
    x_driver = x + 0.2
    mos(x_driver, y_n, 4.0, 1.0, ["vss", "gate_p"] * 4 + ["vss"], "out", "n", lvt=True, gate_band=between,
        sd_band=n_sd, tap=("vss",))
    spots["out"] = x_driver + SD + 0.5
    x = x_driver + 9 * SD + 8 * 1.0 + 1.3
    mos(x, y_n, 0.42, 0.5, ["cm_source", "cm_mid", "cm", "cm_mid", "cm_source"], "cm", "n", gate_band=between,
        sd_band=n_sd)
    x += 5 * SD + 4 * 0.5 + 1.2
    for nets, gate in ((["mag0_b", "vss"], "psel_mag0"), (["mag1_b", "vss"], "psel_mag1"),
                       (["mag2_b", "vss"], "psel_mag2"), (["sign_b", "vss"], "psel_sign")):
        mos(x, y_n, 0.42, 0.15, nets, gate, "n", gate_band=between, sd_band=n_sd, tap=("vss",))
        x += SWITCH_STEP
    switches = [(["cm", "sink0"], "mag0_b"), (["sink0", "steer"], "psel_mag0"),
                (["cm", "sink1"], "mag1_b"), (["sink1", "steer"], "psel_mag1"),
                (["cm", "sink2"], "mag2_b"), (["sink2", "steer"], "psel_mag2"),
                (["ref_n", "steer"], "psel_sign"), (["steer", "ref_p"], "sign_b")]
    for nets, gate in switches:
        mos(x, y_n, 0.42, 0.15, nets, gate, "n", gate_band=between, sd_band=n_sd)
        spots[nets[0]] = x + SD / 2
        x += SWITCH_STEP
    tap_strip(-10.3, y_n - 0.68, x - 0.7, y_n - 0.27, "p")
    return p_sd, between, n_sd, spots


# Tail mirror, DAC and tail sink

def nmos_array(y_top):
    print("drawing the NMOS mirror array")
    grid = [[("diode", 0), ("diode", 1), ("unit", 5), ("diode", 2), ("diode", 3)],
            [("unit", 3), ("unit", 1), ("unit", 0), ("unit", 2), ("unit", 4)],
            [("diode", 4), ("diode", 5), ("unit", 6), ("diode", 6), ("diode", 7)]]
    outputs = {0: "sink0", 1: "sink1", 2: "sink1", 3: "sink2", 4: "sink2", 5: "sink2", 6: "sink2"}
    weights = {0: "dac1", 1: "dac2", 2: "dac2", 3: "dac4", 4: "dac4", 5: "dac4", 6: "dac4"}
    pitch = SD + NMOS_L
    x_left = -(23 * SD + 22 * NMOS_L) / 2

    unit_nets = ["sink0", "sink1", "sink2", "gate_t", "vss"]
    top_band = levels(y_top, ["vss", "gate_t"])
    y_sink_top = top_band["gate_t"] - BAND_GAP - 1.0
    bands = [top_band, levels(y_sink_top - 1.0, ["tail", "vss", "gate_t"])]

    # Keep both sink rows as far from the centre row
    # The lower one's band holds the last unit row's tracks and its own gates.
    y = y_sink_top - (1.0 + (len(unit_nets) + 2) * PITCH + BAND_GAP + 1.0)

    # Draw the upper sink row, 18 devices
    nets = ["vss", "vss"] + ["tail", "vss"] * 9 + ["vss"]
    gates = ["vss"] + ["gate_t"] * 18 + ["vss"]
    x_sink = x_left + pitch
    mos(x_sink, y_sink_top, 1.0, NMOS_L, nets, gates, "n", gate_band=top_band, sd_band=bands[1], tap=("vss",))
    tap_strip(x_sink, y_sink_top - 0.68, x_sink + 21 * SD + 20 * NMOS_L, y_sink_top - 0.27, "p")
    for i, cx in enumerate(gate_centres(x_sink, NMOS_L, 20)):
        record("nmos", "sink" if 0 < i < 19 else "dummy", "XMts" if 0 < i < 19 else "dummy", cx, y_sink_top + 0.5)

    # Draw the unit rows, each unit four devices about its output
    for r, row in enumerate(grid):
        mids = "|".join(f"{kind}{k}_mid" for kind, k in row)
        band = levels(y - 1.0, [mids] + unit_nets + (["gate_t~2", "vss~2"] if r == 2 else []))
        nets = ["vss", "vss"]
        gates = ["vss"]
        for kind, k in row:
            out = "gate_t" if kind == "diode" else outputs[k]
            nets += [f"{kind}{k}_mid", out, f"{kind}{k}_mid", "vss"]
            gates += ["gate_t"] * 4
        nets.append("vss")
        gates.append("vss")
        mos(x_left, y, 1.0, NMOS_L, nets, gates, "n", gate_band=bands[-1], sd_band=band, tap=("vss",))
        tap_strip(x_left, y - 0.68, -x_left, y - 0.27, "p")
        centres = gate_centres(x_left, NMOS_L, 22)
        record("nmos", "dummy", "dummy", centres[0], y + 0.5)
        record("nmos", "dummy", "dummy", centres[-1], y + 0.5)
        for u, (kind, k) in enumerate(row):
            group = "diode" if kind == "diode" else weights[k]
            name = f"XM{kind}{k}"
            for finger, suffix in enumerate("cabd"):
                record("nmos", group, name + suffix, centres[1 + 4 * u + finger], y + 0.5)
        bands.append(band)
        y = band["vss"] - BAND_GAP - 1.0 if r < 2 else band["vss~2"] - BAND_GAP - 1.0

    # Draw the lower sink row, 19 devices, half a pitch over
    # Its gates sit above the last unit row's columns, so they reach the lowest tracks of that
    # band. The row ends in tail, so its right dummy is poly over field.
    x_sink = x_left + pitch / 2
    nets = ["vss", "vss"] + ["tail", "vss"] * 9 + ["tail"]
    gates = ["vss"] + ["gate_t"] * 19
    x_end = x_sink + 21 * SD + 20 * NMOS_L
    rect("poly", x_end + FIELD_DUMMY_GAP, y - 0.13, x_end + NMOS_L + FIELD_DUMMY_GAP, y + 1.13)
    low_gates = {"gate_t": bands[-1]["gate_t~2"], "vss": bands[-1]["vss~2"]}
    bottom_band = levels(y - 1.0, ["tail", "vss"])
    mos(x_sink, y, 1.0, NMOS_L, nets, gates, "n", gate_band=low_gates, sd_band=bottom_band, tap=("vss",))
    tap_strip(x_sink, y - 0.68, x_end, y - 0.27, "p")
    for i, cx in enumerate(gate_centres(x_sink, NMOS_L, 20)):
        record("nmos", "sink" if i else "dummy", "XMts" if i else "dummy", cx, y + 0.5)
    bands.append(bottom_band)
    return bands


def build():
    gate_band, shared, lower = pmos_mirror(0.0)
    res_top, res_mid, res_bottom = resistor_array(lower["cm"] - 2 * PITCH)
    p_sd, between, n_sd, spots = small_devices(res_bottom["vss"] - 2 * PITCH)
    array_bands = nmos_array(n_sd["ref_p"] - 2 * PITCH)
    pmos_bands = [gate_band, shared, lower]

    # Join the blocks with trunks
    print("joining the blocks")
    unit_bands = array_bands[2:5]
    joins = {
        "vdd": [b["vdd"] for b in pmos_bands] + [p_sd["vdd"]],
        "gate_p": [b["gate_p"] for b in pmos_bands] + [p_sd["gate_p"], n_sd["gate_p"]],
        "vr": [shared["vr"], lower["vr"], res_top["vr"]],
        "cm": [shared["cm"], lower["cm"], res_top["cm"], between["cm"], n_sd["cm"]],
        "gate_t": [shared["gate_t"], lower["gate_t"], n_sd["gate_t"]] + [b["gate_t"] for b in array_bands[:5]]
        + [array_bands[4]["gate_t~2"]],
        "cm_source": [res_top["cm_source"], n_sd["cm_source"]],
        "ref_p": [res_bottom["ref_p"], n_sd["ref_p"]],
        "ref_n": [res_bottom["ref_n"], n_sd["ref_n"]],
        "tail": [n_sd["tail"], array_bands[1]["tail"], array_bands[5]["tail"]],
        "sink0": [n_sd["sink0"], unit_bands[1]["sink0"]],
        "sink1": [n_sd["sink1"], unit_bands[1]["sink1"]],
        "sink2": [n_sd["sink2"]] + [b["sink2"] for b in unit_bands],
    }
    for net in ("mag0_b", "mag1_b", "mag2_b", "sign_b"):
        joins[net] = [p_sd[net], between[net], n_sd[net]]
    for net, ys in joins.items():
        trunk(TRUNK_X[net], net, ys)
    vss_levels = [res_top["vss"], res_mid["vss"], res_bottom["vss"], n_sd["vss"]]
    vss_levels += [band[key] for band in array_bands for key in ("vss", "vss~2") if key in band]
    for x in (-VSS_X, VSS_X):
        trunk(x, "vss", vss_levels)

    # Label the ports and the probed nets on met2
    ports = [("vdd", TRUNK_X["vdd"], lower["vdd"]), ("vss", VSS_X, n_sd["vss"]), ("vr", TRUNK_X["vr"], res_top["vr"]),
             ("ref_p", TRUNK_X["ref_p"], res_bottom["ref_p"]), ("ref_n", TRUNK_X["ref_n"], res_bottom["ref_n"]),
             ("tail", TRUNK_X["tail"], array_bands[5]["tail"])]
    ports += [(net, spots[net], between[net])
              for net in ("out", "pd", "pd_b", "psel_mag0", "psel_mag1", "psel_mag2", "psel_sign")]
    inner = [("gate_p", TRUNK_X["gate_p"], gate_band["gate_p"]), ("cm", TRUNK_X["cm"], res_top["cm"]),
             ("gate_t", TRUNK_X["gate_t"], array_bands[0]["gate_t"]), ("steer", spots["steer"], n_sd["steer"])]
    inner += [(f"sink{k}", TRUNK_X[f"sink{k}"], unit_bands[1][f"sink{k}"]) for k in range(3)]
    for text, x, y in ports + inner:
        label("met2_label", text, x, y)


def write_units(path):
    with open(path, "w") as handle:
        handle.write("# array group device x_um y_um\n")
        for array, group, device, x, y in units:
            handle.write(f"{array} {group} {device} {x:.3f} {y:.3f}\n")
    print(f"wrote {path}, {len(units)} units")


def main():
    args = draw.arguments("puf_bias_mirrors")
    draw.begin("puf_bias_mirrors")
    build()
    draw.finish(args.gds, args.png)
    write_units(pathlib.Path(args.gds).with_suffix(".units"))


if __name__ == "__main__":
    main()
