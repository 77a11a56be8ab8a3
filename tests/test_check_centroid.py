# Common-centroid check of the drawn mirror half

import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "check_centroid.py"

# A small drawing of every judged group, each placed about the centre of its array
RESISTOR_ROWS = {10.0: ["dummy", "R_ref", "R_cm", "R_p", "R_n", "R_cm", "R_ref", "dummy"],
                 0.0: ["dummy", "R_ref", "R_cm", "R_n", "R_p", "R_cm", "R_ref", "dummy"]}
GATE_ROWS = {-20.0: ["dummy", "diode", "diode", "dac4", "diode", "diode", "dummy"],
             -25.0: ["dummy", "dac4", "dac2", "dac1", "dac2", "dac4", "dummy"],
             -30.0: ["dummy", "diode", "diode", "dac4", "diode", "diode", "dummy"]}


def layout_units(moved=None, shift=0.0):
    """Return the record's rows; the first unit of group moved goes right by shift."""
    rows = []
    for array, grid, pitch in (("resistors", RESISTOR_ROWS, 2.0), ("nmos", GATE_ROWS, 4.36)):
        for y, groups in grid.items():
            for i, group in enumerate(groups):
                x = (i - (len(groups) - 1) / 2) * pitch
                if group == moved:
                    x, moved = x + shift, None
                rows.append((array, group, f"X{group}{len(rows)}", x, y))
    return rows


def write_case(folder, rows, drawn=None):
    """Write the record and a GDS with a poly.res body or a gate at each drawn row."""
    units = folder / "case.units"
    units.write_text("# array group device x_um y_um\n"
                     + "".join(f"{a} {g} {d} {x:.3f} {y:.3f}\n" for a, g, d, x, y in rows))
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    polyres, poly, diff = layout.layer(66, 13), layout.layer(66, 20), layout.layer(65, 20)
    for array, group, device, x, y in drawn if drawn is not None else rows:
        if array == "resistors":
            top.shapes(polyres).insert(db.DBox(x - 0.5, y - 2.5, x + 0.5, y + 2.5))
        else:
            top.shapes(poly).insert(db.DBox(x - 2.0, y - 0.63, x + 2.0, y + 0.63))
            top.shapes(diff).insert(db.DBox(x - 2.18, y - 0.5, x + 2.18, y + 0.5))
    gds = folder / "case.gds"
    layout.write(str(gds))
    return units, gds


def run(units, gds):
    result = subprocess.run([sys.executable, str(SCRIPT), str(units), str(gds)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_balanced_case_passes(tmp_path):
    print("every group about its array's centre")
    result = run(*write_case(tmp_path, layout_units()))
    assert result.returncode == 0
    assert "PASS, 0 failures" in result.stdout
    for group in ("R_p", "R_n", "R_ref", "R_cm", "diode", "dac1", "dac2", "dac4"):
        assert f"{group} centroid at the centre within 0.000 um" in result.stdout


def test_moved_unit_gives_its_offset(tmp_path):
    print("one of the two R_p units moved by one pitch")
    result = run(*write_case(tmp_path, layout_units("R_p", 2.0)))
    assert result.returncode == 1
    # Two units, one moved by 2 um: the centroid moves by 1 um, against a 0.2 um tolerance.
    assert "R_p centroid off by 1.000 um, more than 0.200 um" in result.stdout
    assert "R_n centroid at the centre" in result.stdout


def test_gate_array_offset_and_tolerance(tmp_path):
    print("a diode unit moved by one pitch, then by a sliver")
    # Eight units, one moved left by 4.36 um: 0.545 um, against a 0.436 um tolerance.
    result = run(*write_case(tmp_path, layout_units("diode", -4.36)))
    assert result.returncode == 1
    assert "diode centroid off by 0.545 um, more than 0.436 um" in result.stdout
    result = run(*write_case(tmp_path, layout_units("diode", 1.6)))
    assert result.returncode == 0
    assert "diode centroid at the centre within 0.200 um" in result.stdout


def test_record_must_match_the_drawing(tmp_path):
    print("a recorded resistor unit with no body drawn")
    rows = layout_units()
    drawn = [row for row in rows if row[1] != "R_cm"]
    result = run(*write_case(tmp_path, rows, drawn))
    assert result.returncode == 1
    assert "no poly.res body at XR_cm" in result.stdout


def test_missing_group_fails(tmp_path):
    print("no dac1 unit in the record")
    rows = [row for row in layout_units() if row[1] != "dac1"]
    result = run(*write_case(tmp_path, rows))
    assert result.returncode == 1
    assert "no dac1 units in the nmos array" in result.stdout


def test_missing_and_garbled_inputs_fail(tmp_path):
    print("missing record, missing GDS, garbled and empty records")
    units, gds = write_case(tmp_path, layout_units())
    assert run(tmp_path / "none.units", gds).returncode != 0
    assert run(units, tmp_path / "none.gds").returncode != 0
    garbled = tmp_path / "garbled.units"
    garbled.write_text("resistors R_p XRp0 1.0\n")
    assert run(garbled, gds).returncode != 0
    garbled.write_text("resistors R_p XRp0 one 2.0\n")
    assert run(garbled, gds).returncode != 0
    empty = tmp_path / "empty.units"
    empty.write_text("# array group device x_um y_um\n")
    assert run(empty, gds).returncode != 0
    not_gds = tmp_path / "not.gds"
    not_gds.write_text("no layout here\n")
    assert run(units, not_gds).returncode != 0
