# Wiring balance of a drawn block

import argparse
import math
import os
import re
import sys

SENSE = ("sens_p", "sens_n")
COLUMNS = tuple((f"col_p{column}", f"col_n{column}") for column in range(4))
COLUMN_NETS = tuple(net for pair in COLUMNS for net in pair)

# The matched nets that each drawn block carries
CELLS = {"puf_slice": SENSE + COLUMN_NETS, "puf_rows": COLUMN_NETS}

# Read scale letters the SPICE way, where a bare F is femto and not farad
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.IGNORECASE)
SCALES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
          ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))


def log(message):
    print(f"wiring_balance: {message}", file=sys.stderr, flush=True)


def spice_value(text):
    """Return a SPICE number in base units, so 3.4fF and 3.4e-15 both give 3.4e-15."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    mantissa, suffix = float(match.group(1)), match.group(2).lower()
    if not suffix:
        return mantissa

    # Take the scale from the leading letters and the rest as a unit
    for letters, scale in SCALES:
        if suffix.startswith(letters):
            return mantissa * scale
    raise ValueError(f"{text!r} has an unknown scale {suffix!r}")


def logical_lines(path):
    """Return (line number, text) for each line with its continuations joined, comments dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    lines = []
    for number, text in enumerate(raw, start=1):
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"{path}:{number}: continuation with no line before it")
            lines[-1][1] += " " + stripped[1:]
        else:
            lines.append([number, stripped])
    return [(number, text) for number, text in lines]


def cell_lines(path, cell):
    """Return the lines between .subckt CELL and its .ends."""
    body, inside, found = [], False, 0
    for number, text in logical_lines(path):
        fields = text.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if inside:
                raise ValueError(f"{path}:{number}: .subckt inside {cell}, which must be flat")
            if len(fields) > 1 and fields[1].lower() == cell:
                inside, found = True, found + 1
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append((number, text))
    if found == 0:
        raise ValueError(f"{path}: no .subckt {cell}")
    if found > 1:
        raise ValueError(f"{path}: {found} definitions of .subckt {cell}")
    if inside:
        raise ValueError(f"{path}: .subckt {cell} has no .ends")
    return body


def capacitors(path, cell="puf_slice"):
    """Return (first net, second net, farads) for every capacitor of the cell."""
    found = []
    for number, text in cell_lines(path, cell):
        if text[0] not in "Cc":
            continue
        fields = text.split()
        if len(fields) < 4 or "=" in fields[3] or any("=" not in field for field in fields[4:]):
            raise ValueError(f"{path}:{number}: cannot parse capacitor line: {text}")
        try:
            value = spice_value(fields[3])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}: {text}") from error

        # Apply a multiplier, the one parameter that changes the capacitance
        for field in fields[4:]:
            name, _, setting = field.partition("=")
            if name.lower() == "m":
                try:
                    value *= spice_value(setting)
                except ValueError as error:
                    raise ValueError(f"{path}:{number}: {error}: {text}") from error

        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{path}:{number}: value {fields[3]} is not a positive finite number: {text}")
        found.append((fields[1].lower(), fields[2].lower(), value))
    return found


def net_totals(caps, nets=CELLS["puf_slice"]):
    """Sum the capacitance on each net of interest, in fF, and the sense coupling."""
    totals = {net: 0.0 for net in nets}
    counts = {net: 0 for net in nets}
    coupling = 0.0
    for first, second, farads in caps:
        # Skip a capacitor from a net to itself, since it holds no charge
        if first == second:
            continue
        for net in (first, second):
            if net in totals:
                totals[net] += 1e15 * farads
                counts[net] += 1
        if {first, second} == set(SENSE):
            coupling += 1e15 * farads

    empty = [net for net in nets if counts[net] == 0]
    if empty:
        raise ValueError(f"no capacitor on {', '.join(empty)}, so the extraction is incomplete")
    return totals, counts, coupling


def imbalance_pct(first, second):
    """Return the difference of two capacitances in percent of their mean."""
    return 100.0 * abs(first - second) / (0.5 * (first + second))


def figures(path, cell="puf_slice"):
    """Return the printed figures of one extracted netlist, in order."""
    log(f"reading {path}")
    caps = capacitors(path, cell)
    log(f"{len(caps)} capacitors in {cell}")
    nets = CELLS[cell]
    totals, counts, coupling = net_totals(caps, nets)
    for net in nets:
        plural = "" if counts[net] == 1 else "s"
        log(f"{net}: {totals[net]:.4f} fF in {counts[net]} capacitor{plural}")

    # Compare the sense pair
    result = {}
    if "sens_p" in nets:
        result = {"sense_p_ff": totals["sens_p"], "sense_n_ff": totals["sens_n"]}
        result["sense_imbalance_pct"] = imbalance_pct(totals["sens_p"], totals["sens_n"])

    # Compare each column pair
    for p_net, n_net in COLUMNS:
        result[f"{p_net}_ff"] = totals[p_net]
        result[f"{n_net}_ff"] = totals[n_net]
    result["col_imbalance_pct"] = max(imbalance_pct(totals[p_net], totals[n_net]) for p_net, n_net in COLUMNS)
    if "sens_p" in nets:
        result["sense_coupling_ff"] = coupling
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default="puf_slice", choices=sorted(CELLS))
    args = parser.parse_args()
    try:
        path = os.environ.get("SIGNOFF_NETLIST")
        if not path:
            raise ValueError("SIGNOFF_NETLIST is not set")
        if not os.path.isfile(path):
            raise ValueError(f"netlist {path} does not exist")
        result = figures(path, args.cell)
    except ValueError as error:
        print(f"wiring_balance: error: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
