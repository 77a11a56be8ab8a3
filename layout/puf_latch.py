# PUF output latch layout

import draw
from draw import PAD_RISE, PITCH, STUB, label, levels, mos, rect, stub, tap_strip, via1

# Diffusion left edges on the right half, mirrored onto the left half
KEEPER_X = -1.54
LOAD_X = 2.04
STACK_X = 3.55
KEEPER_GATES = (KEEPER_X + 0.36, KEEPER_X + 1.72)
OUTPUT_GATES = (-LOAD_X - 0.51, LOAD_X + 0.36)

# Gate contacts of the stacks, moved apart so that their pads keep their spacing
CAPTURE_PAD = 3.92
SENSE_PAD = 4.56

# Gate contact of the load and the inverter, outside their diffusion and clear of the straps
OUTER_PAD = 3.23

NMOS_Y = 0.0
PMOS_Y = 4.2
WELL_TAP_X = 3.9
SUBSTRATE_TAP_X = 5.6


def strap(x, low, high):
    rect("met1", x - STUB / 2, low, x + STUB / 2, high)


def join_gate(x, length, low, high):
    """Run a gate's poly from the NMOS contact up to the PMOS contact."""
    rect("poly", x, low, x + length, high)


def build():
    # Plan the track bands
    gate_low = levels(NMOS_Y - 1.0, ["sens_n|sens_p", "capture"])
    gap = levels(NMOS_Y + 1.45, ["vss", "q", "qb", "vdd"], PITCH)
    keeper_pad = NMOS_Y + 0.42 + PAD_RISE
    output_pad = NMOS_Y + 0.5 + PAD_RISE
    p_pad = PMOS_Y - PAD_RISE

    # Place the NMOS row
    # Every NMOS bottom sits on one line. The keepers, the inverter and the load take their
    # gate contacts above, and the stacks below.
    print("drawing the NMOS row")
    nmos = {}
    nmos["keeper"] = mos(KEEPER_X, NMOS_Y, 0.42, 1.0, ["qb", "vss", "q"], ["q", "qb"], "n",
                         gate_band={"q": gap["q"], "qb": gap["qb"]}, sd_band={"vss": gap["vss"]})
    nmos["inverter"] = mos(-LOAD_X - 0.87, NMOS_Y, 0.5, 0.15, ["dout", "vss"], "qb", "n", pads=[-OUTER_PAD],
                           gate_band={"qb": gap["qb"]}, sd_band={"vss": gap["vss"]})
    nmos["load"] = mos(LOAD_X, NMOS_Y, 0.5, 0.15, ["vss", "q_load"], "q", "n", pads=[OUTER_PAD],
                       gate_band={"q": gap["q"]}, sd_band={"vss": gap["vss"]})
    nmos["set"] = mos(-STACK_X - 1.38, NMOS_Y, 1.0, 0.15, ["vss", "set", "qb"], ["sens_n", "capture"], "n",
                      pads=[-SENSE_PAD, -CAPTURE_PAD], side="bottom", gate_band=gate_low,
                      sd_band={"vss": gap["vss"], "qb": gap["qb"]})
    nmos["reset"] = mos(STACK_X, NMOS_Y, 1.0, 0.15, ["q", "reset", "vss"], ["capture", "sens_p"], "n",
                        pads=[CAPTURE_PAD, SENSE_PAD], side="bottom", gate_band=gate_low,
                        sd_band={"vss": gap["vss"], "q": gap["q"]})
    # Join the implants across the narrow gaps between devices
    rect("nsdm", -STACK_X - 1.505, NMOS_Y - 0.125, STACK_X + 1.505, NMOS_Y + 1.125)

    # Place the PMOS row
    # Every PMOS bottom sits on one line, with the gate contacts below, facing the NMOS ones.
    print("drawing the PMOS row")
    pmos = {}
    pmos["keeper"] = mos(KEEPER_X, PMOS_Y, 0.42, 1.0, ["qb", "vdd", "q"], ["q", "qb"], "p", side="bottom",
                         sd_band={"vdd": gap["vdd"]})
    pmos["inverter"] = mos(-LOAD_X - 0.87, PMOS_Y, 1.0, 0.15, ["dout", "vdd"], "qb", "p", pads=[-OUTER_PAD],
                           side="bottom", sd_band={"vdd": gap["vdd"]})
    pmos["load"] = mos(LOAD_X, PMOS_Y, 1.0, 0.15, ["vdd", "q_load"], "q", "p", pads=[OUTER_PAD],
                       side="bottom", sd_band={"vdd": gap["vdd"]})
    rect("psdm", -LOAD_X - 0.995, PMOS_Y - 0.125, LOAD_X + 0.995, PMOS_Y + 1.125)

    # Grow the PMOS gate contacts to the least met1 area, since no stub leaves them
    for px in (-OUTER_PAD, KEEPER_GATES[0] + 0.5, KEEPER_GATES[1] + 0.5, OUTER_PAD):
        rect("met1", px - STUB / 2, p_pad - 0.175, px + STUB / 2, p_pad + 0.175)

    # Share each gate between its NMOS and PMOS
    print("joining the rows")
    for gx in KEEPER_GATES:
        join_gate(gx, 1.0, keeper_pad, p_pad)
    for gx in OUTPUT_GATES:
        join_gate(gx, 0.15, output_pad, p_pad)

    # Strap the drains of each pair
    # q and qb reach the opposite keeper gates on their own tracks, which cross only on met2.
    for name, index in (("keeper", 0), ("keeper", 2), ("inverter", 0), ("load", 1)):
        cx, _, top = nmos[name][index]
        strap(cx, top - 0.1, pmos[name][index][1] + 0.1)
    for sign, net in ((1, "q"), (-1, "qb")):
        via1(sign * 1.36, gap[net])
        draw.reach(gap[net], net, sign * 1.36)

    # Tie the substrate at both ends
    for sign in (-1, 1):
        x = sign * SUBSTRATE_TAP_X
        tap_strip(x - 0.205, NMOS_Y - 0.2, x + 0.205, gap["vss"] + 0.3, "p", metal=True)
        via1(x, gap["vss"])
        draw.reach(gap["vss"], "vss", x)

    # Tie the well beside the PMOS row
    for sign in (-1, 1):
        x = sign * WELL_TAP_X
        tap_strip(x - 0.205, PMOS_Y, x + 0.205, PMOS_Y + 1.0, "n", metal=True)
        stub(x, PMOS_Y + 0.04, gap["vdd"], "vdd")
    rect("nwell", -WELL_TAP_X - 0.4, PMOS_Y - 0.3, WELL_TAP_X + 0.4, PMOS_Y + 1.3)

    # Label the ports and the latch nodes
    for layer, text, x, y in (("met2_label", "sens_n", -SENSE_PAD, gate_low["sens_n"]),
                              ("met2_label", "sens_p", SENSE_PAD, gate_low["sens_p"]),
                              ("met2_label", "capture", 0.0, gate_low["capture"]),
                              ("met1_label", "dout", nmos["inverter"][0][0], gap["vss"] + 0.3),
                              ("met2_label", "vdd", 1.0, gap["vdd"]), ("met2_label", "vss", 1.0, gap["vss"]),
                              ("met2_label", "q", 2.6, gap["q"]), ("met2_label", "qb", -2.6, gap["qb"])):
        label(layer, text, x, y)


def main():
    args = draw.arguments("puf_latch")
    draw.begin("puf_latch")
    build()
    draw.finish(args.gds, args.png)


if __name__ == "__main__":
    main()
