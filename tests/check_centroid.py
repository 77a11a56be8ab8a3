# Common-centroid check of the drawn mirror half

import argparse
import math
import sys
from collections import defaultdict

# Groups that must share their array's centre
JUDGED = {"resistors": ["R_p", "R_n", "R_ref", "R_cm"], "nmos": ["diode", "dac1", "dac2", "dac4"]}

# A resistor unit is found by its poly.res body, any other unit by its gate.
POLY_RES = (66, 13)
POLY = (66, 20)
DIFF = (65, 20)

# The tolerance is a tenth of the array's unit pitch. One unit of a group of four moved by a
# single place shifts the group's centroid by a quarter pitch, so the least misplacement of
# R_p, R_n or a DAC weight fails, while the drawing's 1 nm grid stays far inside.
PITCH_FRACTION = 0.1


def read_units(path):
    """Return the drawn units as (array, group, device, x, y) from the layout script's record."""
    units = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 5:
                raise ValueError(f"{path}:{number}: expected array, group, device, x and y")
            try:
                x, y = float(fields[3]), float(fields[4])
            except ValueError:
                raise ValueError(f"{path}:{number}: coordinates are not numbers") from None
            if not (math.isfinite(x) and math.isfinite(y)):
                raise ValueError(f"{path}:{number}: coordinates are not finite")
            units.append((fields[0], fields[1], fields[2], x, y))
    if not units:
        raise ValueError(f"{path}: no units")
    return units


def drawn_markers(path):
    """Return the poly.res bodies and the gates of the GDS's top cell as regions."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if len(layout.top_cells()) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(layout.top_cells())}")
    top = layout.top_cells()[0]

    def region(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair)))

    # Keep the layout with the regions, which read its shapes lazily.
    return {"resistors": region(POLY_RES), "gates": region(POLY) & region(DIFF), "dbu": layout.dbu,
            "layout": layout}


def unmarked(units, markers):
    """Return the units at whose centre nothing of their kind is drawn."""
    import klayout.db as db

    dbu = markers["dbu"]
    missing = []
    for array, group, device, x, y in units:
        spot = db.Region(db.Box(round(x / dbu) - 1, round(y / dbu) - 1, round(x / dbu) + 1, round(y / dbu) + 1))
        drawn = markers["resistors"] if array == "resistors" else markers["gates"]
        if (drawn & spot).is_empty():
            missing.append((array, device, x, y))
    return missing


def unit_pitch(points):
    """Return the median spacing of neighbouring units along the rows."""
    rows = defaultdict(set)
    for x, y in points:
        rows[round(y, 3)].add(round(x, 3))
    gaps = sorted(b - a for xs in rows.values() for a, b in zip(sorted(xs), sorted(xs)[1:]))
    if not gaps:
        raise ValueError("no two units share a row, so the array has no pitch")
    return gaps[len(gaps) // 2]


def centroid_offsets(units):
    """Return {array: (pitch, {group: offset of its centroid from the array centre})}."""
    arrays = defaultdict(list)
    for array, group, device, x, y in units:
        arrays[array].append((group, x, y))
    result = {}
    for array, members in arrays.items():
        xs = [x for _, x, _ in members]
        ys = [y for _, _, y in members]
        centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
        groups = defaultdict(list)
        for group, x, y in members:
            groups[group].append((x, y))
        offsets = {}
        for group, points in groups.items():
            cx = sum(x for x, _ in points) / len(points)
            cy = sum(y for _, y in points) / len(points)
            offsets[group] = math.hypot(cx - centre[0], cy - centre[1])
        result[array] = (unit_pitch([(x, y) for _, x, y in members]), offsets)
    return result


def check(units_path, gds_path):
    """Print the findings and return the number of failures."""
    print(f"check_centroid: reading {units_path}")
    units = read_units(units_path)
    print(f"check_centroid: {len(units)} units recorded, reading {gds_path}")
    markers = drawn_markers(gds_path)
    failures = 0

    # Match the record to the drawing
    for array, device, x, y in unmarked(units, markers):
        kind = "poly.res body" if array == "resistors" else "gate"
        print(f"no {kind} at {device} ({x:.3f}, {y:.3f}) of the {array} array")
        failures += 1
    if not failures:
        print("check_centroid: every recorded unit is drawn")

    # Judge the centroids
    offsets = centroid_offsets(units)
    for array, groups in JUDGED.items():
        if array not in offsets:
            print(f"no {array} array in the record")
            failures += 1
            continue
        pitch, found = offsets[array]
        tolerance = PITCH_FRACTION * pitch
        for group in groups:
            if group not in found:
                print(f"no {group} units in the {array} array")
                failures += 1
            elif found[group] > tolerance:
                print(f"{group} centroid off by {found[group]:.3f} um, more than {tolerance:.3f} um")
                failures += 1
            else:
                print(f"{group} centroid at the centre within {found[group]:.3f} um (tolerance {tolerance:.3f} um)")

    # Report the other groups
    for array, (pitch, found) in sorted(offsets.items()):
        for group, offset in sorted(found.items()):
            if group != "dummy" and group not in JUDGED.get(array, []):
                print(f"{group} centroid {offset:.3f} um from the centre of the {array} array, not judged")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("units", help="the unit record written beside the GDS")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        failures = check(args.units, args.gds)
    except (OSError, ValueError) as error:
        print(f"check_centroid: {error}", file=sys.stderr)
        return 2
    print(f"check_centroid: {'FAIL' if failures else 'PASS'}, {failures} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
