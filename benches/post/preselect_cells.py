# Pre-selection codes read on offset cells

import math
import os
import sys

CODES = list(range(-7, 8))

# The search ends on adjacent reads this far apart
RESOLUTION = 0.125e-3

# Nominal step, vref / 400
STEP_MV = 1.0

# A step this many codes from the prediction is still good
CODE_TOLERANCE = 1


def read_trace(path):
    """Return the reads of the trace, grouped by cell in the order they appear.

    A search line is "search CELL INPUT 0 DOUT" and a code line is
    "code CELL INPUT CODE DOUT", inputs in volts.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    cells = {}
    for fields in lines:
        if len(fields) != 5 or fields[0] not in ("search", "code"):
            raise ValueError(f"{path}: bad line {' '.join(fields)}")
        try:
            vin, code, dout = float(fields[2]), float(fields[3]), float(fields[4])
        except ValueError as error:
            raise ValueError(f"{path}: bad number in {' '.join(fields)}") from error
        if not all(math.isfinite(value) for value in (vin, code, dout)):
            raise ValueError(f"{path}: value that is not finite in {' '.join(fields)}")
        cell = cells.setdefault(fields[1], {"search": [], "code": []})
        cell[fields[0]].append({"vin": vin, "code": code, "dout": dout})
    if not cells:
        raise ValueError(f"{path}: no reads")
    return cells


def bit_of(dout, vdd):
    """Return the bit of one read, which must sit at a logic level."""
    if 0.2 * vdd < dout < 0.8 * vdd:
        raise ValueError(f"dout at {dout:.3f} V is no logic level")
    return int(dout > 0.5 * vdd)


def balance_point(reads, vdd):
    """Return the input at which the bit flips, from the reads of one search."""
    points = sorted((read["vin"], bit_of(read["dout"], vdd)) for read in reads)
    bits = [bit for _, bit in points]
    steps = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    if not steps:
        raise ValueError(f"every search read gave {bits[0] if bits else 'nothing'}, so the search found no bracket")
    if len(steps) != 1 or bits[steps[0]] != 1:
        raise ValueError(f"search bits over the input do not make one rising step: {bits}")
    index = steps[0]
    width = points[index][0] - points[index - 1][0]
    if width > RESOLUTION * (1 + 1e-6):
        raise ValueError(f"the search ended {1e3 * width:g} mV wide, coarser than {1e3 * RESOLUTION:g} mV")
    return 0.5 * (points[index - 1][0] + points[index][0])


def code_bits(reads, vdd):
    """Return the bits of the code sweep and the one input it was read at."""
    codes = [read["code"] for read in reads]
    if codes != [float(code) for code in CODES]:
        raise ValueError(f"code reads must run -7 to +7, got {codes}")
    inputs = {read["vin"] for read in reads}
    if len(inputs) != 1:
        raise ValueError("the input changed during the code sweep")
    return [bit_of(read["dout"], vdd) for read in reads], inputs.pop()


def step_code(bits):
    """Return the first code that reads 1, or None unless the bits make exactly one rising step."""
    changes = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    if len(changes) != 1 or bits[changes[0]] != 1:
        return None
    return CODES[changes[0]]


def predicted_code(residual_mv, step_mv=STEP_MV):
    """Return the first code whose forced offset outweighs a residual of the other sign."""
    return math.floor(-residual_mv / step_mv) + 1


def judge_cell(name, reads, vdd):
    """Return offset, residual, measured and predicted step codes and the verdict of one cell."""
    balance = balance_point(reads["search"], vdd)
    bits, vin = code_bits(reads["code"], vdd)

    # The residual is what the cell adds to the forced offset during the sweep
    residual_mv = 1e3 * (vin - balance)
    measured = step_code(bits)
    predicted = predicted_code(residual_mv)
    bad = measured is None or abs(measured - predicted) > CODE_TOLERANCE
    text = "none" if measured is None else f"{measured:+d}"
    print(f"cell {name}: offset {-1e3 * balance:+.3f} mV, residual {residual_mv:+.3f} mV, "
          f"bits {''.join(str(bit) for bit in bits)}, step at code {text}, predicted {predicted:+d}"
          f"{', bad' if bad else ''}")
    return {"offset_mv": -1e3 * balance, "residual_mv": residual_mv,
            "measured": measured, "predicted": predicted, "bad": bad}


def measure(path, vdd, expected_cells=2):
    """Return the count of bad cells and the figures of every cell."""
    cells = read_trace(path)
    if len(cells) != expected_cells:
        raise ValueError(f"expected {expected_cells} cells, got {len(cells)}")
    results = {name: judge_cell(name, reads, vdd) for name, reads in cells.items()}
    return sum(int(result["bad"]) for result in results.values()), results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = os.path.join(folder, "preselect_cells_trace.txt")
    print(f"preselect_cells post: reading {path}")
    bad, results = measure(path, vdd)

    # Figures, one per cell and the count
    for index, (name, result) in enumerate(results.items()):
        measured = result["measured"]
        print(f"cell{index}_offset_mv = {result['offset_mv']:.4f}")
        print(f"cell{index}_residual_mv = {result['residual_mv']:.4f}")
        print(f"cell{index}_predicted_code = {result['predicted']}")
        if measured is not None:
            print(f"cell{index}_step_code = {measured}")
    print(f"bad_cells = {bad}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print(f"preselect_cells post: {error}", file=sys.stderr)
        sys.exit(1)
