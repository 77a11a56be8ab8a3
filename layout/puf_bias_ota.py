# PUF bias OTA layout

import draw
from draw import PITCH, RESISTOR_HEAD, SD, STUB, band_above, label, levels, mos, reach, rect, square, stub, tap_strip, trunk, via2

# Bias chain (um)
CHAIN_BODY = 100.0
CHAIN_WIDTH = 0.35
CHAIN_PITCH = 1.8
CHAIN_X = 4.0

# Compensation units (um)
MIM_SIDE = 20.0
MIM_SPACE = 1.2
MIM_VIA_PITCH = 0.4
MIM_LAYERS = {"capm": (89, 44), "via3": (70, 44), "met4": (71, 20)}
# Magic keeps unrelated metal 3 this far from a MiM plate (capm.11)
MIM_CLEARANCE = 1.34


def narrow_resistor(x0, y0, body):
    """A res_high_po strip of w 0.35 along x, with a head contact at either end. draw.resistor draws w 1 only."""
    rect("poly", x0 - RESISTOR_HEAD, y0, x0 + body + RESISTOR_HEAD, y0 + CHAIN_WIDTH)
    rect("polyres", x0, y0, x0 + body, y0 + CHAIN_WIDTH)
    yc = y0 + CHAIN_WIDTH / 2
    for sign, base in ((-1, x0), (1, x0 + body)):
        near, far = base + sign * 0.08, base + sign * (RESISTOR_HEAD - 0.08)
        rect("licon", near, yc - 0.095, far, yc + 0.095)
        rect("li", near, y0, far, y0 + CHAIN_WIDTH)
    return yc


def head_contact(x, y):
    square("mcon", x, y, 0.17)
    rect("met1", x - STUB / 2, y - 0.145, x + STUB / 2, y + 0.145)


def plate_tie(x, y):
    """Take a resistor head up to the MiM bottom plate on metal 3."""
    head_contact(x, y)
    square("via", x, y, 0.15)
    rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    square("via2", x, y, 0.2)


def mim_unit(x0, y0):
    """One sky130_fd_pr__cap_mim_m3_1 of MIM_SIDE square, its top plate reached by a full via3 array."""
    rect("capm", x0, y0, x0 + MIM_SIDE, y0 + MIM_SIDE)
    count = int((MIM_SIDE - 0.8) / MIM_VIA_PITCH) + 1
    first = MIM_SIDE / 2 - (count - 1) * MIM_VIA_PITCH / 2
    for i in range(count):
        for j in range(count):
            square("via3", x0 + first + i * MIM_VIA_PITCH, y0 + first + j * MIM_VIA_PITCH, 0.2)


def build():
    ports = []
    inner = []

    # Draw the bias chain
    # The ten segments run as a serpentine of parallel strips between one dummy strip on either side.
    print("drawing the bias chain")
    strips = 12
    rows = [k * CHAIN_PITCH for k in range(strips)]
    centres = [narrow_resistor(CHAIN_X, y, CHAIN_BODY) for y in rows]
    left_head, right_head = CHAIN_X - 1.1, CHAIN_X + CHAIN_BODY + 1.1
    for k in range(1, 10):
        x = right_head if k % 2 else left_head
        rect("li", x - 0.2, rows[k], x + 0.2, rows[k + 1] + CHAIN_WIDTH)
    top = rows[-1] + CHAIN_WIDTH
    for layer in ("rpm", "psdm", "npc"):
        rect(layer, CHAIN_X - RESISTOR_HEAD - 0.3, -0.3, CHAIN_X + CHAIN_BODY + RESISTOR_HEAD + 0.3, top + 0.3)

    # Place the compensation units over the chain
    # Their vss bottom plate is one sheet of metal 3, which also shields the chain from out.
    print("drawing the compensation capacitor")
    span = 4 * MIM_SIDE + 3 * MIM_SPACE
    mim_x = CHAIN_X + CHAIN_BODY / 2 - span / 2
    mim_y = top / 2 - MIM_SIDE / 2
    for i in range(4):
        mim_unit(mim_x + i * (MIM_SIDE + MIM_SPACE), mim_y)
    mim_top = mim_y + MIM_SIDE
    plate = (1.0, -0.5, CHAIN_X + CHAIN_BODY + 3.0, mim_top + 0.5)
    rect("met3", *plate)
    rect("met4", mim_x + 0.1, mim_y + 0.1, mim_x + span - 0.1, mim_top - 0.1)

    # Tie the dummy strips to the plate
    for k in (0, strips - 1):
        plate_tie(CHAIN_X - 1.6, centres[k])
        plate_tie(CHAIN_X + CHAIN_BODY + 1.6, centres[k])

    # Set the track bands above the capacitor
    # The lowest track is out, whose trunk reaches down to the top plates.
    sd_nets = ["vdd", "bias", "pd_b", "source", "vss", "mirror", "bias_foot", "out"]
    y_dev = mim_top + MIM_CLEARANCE + 0.35 + 1.0 + (len(sd_nets) - 1) * PITCH
    sd_band = levels(y_dev - 1.0, sd_nets)
    gate_band = band_above(y_dev, 1.0, ["pd", "pd_b", "bias", "vdd", "mirror", "out", "vr", "vref"])

    # Take the chain's ends up to the band
    head_contact(3.0, centres[1])
    stub(3.0, centres[1] - 0.145, sd_band["bias"], "bias")
    head_contact(3.6, centres[10])
    stub(3.6, centres[10] - 0.145, sd_band["bias_foot"], "bias_foot")

    # Draw the power-down inverter, bias diode and tail
    # The bias diode and the two tail fingers share one diffusion, with a dummy at either end.
    print("drawing the tail and the power-down switches")
    bands = {"gate_band": gate_band, "sd_band": sd_band}
    mos(5.0, y_dev, 0.84, 0.15, ["pd_b", "vdd"], "pd", "p", tap=("vdd",), **bands)
    mos(6.67, y_dev, 0.42, 0.15, ["vdd", "bias"], "pd_b", "p", tap=("vdd",), **bands)
    mos(8.54, y_dev, 1.0, 2.0, ["bias", "bias", "vdd", "source", "vdd", "vdd"], ["bias", "bias", "bias", "bias", "vdd"],
        "p", lvt=True, tap=("vdd",), **bands)
    tap_strip(4.7, y_dev - 0.68, 21.0, y_dev - 0.27, "n")
    rect("nwell", 4.4, y_dev - 0.9, 21.3, y_dev + 1.6)

    # Draw the NMOS switches and the load mirror
    # The diode-connected half sits in the middle, and dummies tied to out close either end.
    print("drawing the load mirror")
    mos(22.5, y_dev, 1.0, 0.15, ["bias_foot", "vss"], "pd_b", "n", tap=("vss",), **bands)
    # Contact the shared gate once, over the middle column, since two pads would crowd the local interconnect.
    mos(24.17, y_dev, 0.42, 0.15, ["out", "vss", "pd_b"], "pd", "n", pads=[24.17 + SD + 0.15 + SD / 2], tap=("vss",),
        **bands)
    mos(26.55, y_dev, 1.0, 2.0, ["out", "out", "vss", "mirror", "vss", "out", "out"],
        ["out", "mirror", "mirror", "mirror", "mirror", "out"], "n", lvt=True, tap=("vss",), **bands)
    tap_strip(22.2, y_dev - 0.68, 41.4, y_dev - 0.27, "p")

    # Draw the input pair in its own well, tied to the common source
    # The reference half sits in the middle, as in the load, and dummies tied to out close either end.
    print("drawing the input pair")
    mos(42.5, y_dev, 1.0, 4.0, ["out", "out", "source", "mirror", "source", "out", "out"],
        ["out", "vr", "vref", "vref", "vr", "out"], "p", lvt=True, tap=("source",), **bands)
    tap_strip(42.2, y_dev - 0.68, 69.32, y_dev - 0.27, "n")
    rect("nwell", 41.9, y_dev - 0.9, 69.62, y_dev + 1.6)

    # Join the bands
    print("joining the bands")
    trunk(8.0, "bias", [gate_band["bias"], sd_band["bias"]])
    trunk(21.0, "vdd", [gate_band["vdd"], sd_band["vdd"]])
    trunk(22.0, "pd_b", [gate_band["pd_b"], sd_band["pd_b"]])
    trunk(34.5, "mirror", [gate_band["mirror"], sd_band["mirror"]])
    trunk(41.6, "out", [gate_band["out"], sd_band["out"]])

    # Reach the top plates from the out trunk
    y_out = sd_band["out"]
    rect("met3", 41.3, y_out - 0.3, 42.45, y_out + 0.3)
    square("via3", 42.2, y_out, 0.2)
    rect("met4", 41.95, mim_top - 0.5, 42.45, y_out + 0.25)

    # Tie the plate to vss
    rect("met3", 1.13, plate[3] - 0.1, 1.47, sd_band["vss"] + 0.2)
    via2(1.3, sd_band["vss"])
    reach(sd_band["vss"], "vss", 1.3, "", 0.2)

    ports += [("met2_label", "vref", 55.0, gate_band["vref"]), ("met2_label", "vr", 50.0, gate_band["vr"]),
              ("met2_label", "out", 50.0, sd_band["out"]), ("met2_label", "pd", 15.0, gate_band["pd"]),
              ("met2_label", "pd_b", 15.0, gate_band["pd_b"]), ("met2_label", "vdd", 15.0, sd_band["vdd"]),
              ("met2_label", "vss", 30.0, sd_band["vss"])]
    inner += [("met2_label", "bias", 12.0, sd_band["bias"]), ("met2_label", "source", 30.0, sd_band["source"]),
              ("met2_label", "mirror", 45.0, sd_band["mirror"])]
    for layer, text, x, y in ports + inner:
        label(layer, text, x, y)


def main():
    args = draw.arguments("puf_bias_ota")
    draw.begin("puf_bias_ota")
    draw.index.update({name: draw.layout.layer(*pair) for name, pair in MIM_LAYERS.items()})
    build()
    draw.finish(args.gds)
    if args.png:
        draw.picture(args.gds, args.png, 900)
        print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
