# PUF array rows 4 to 11

import draw
from draw import (CELL_PITCH, EDGE_X, abutment, array_row, bit_cell, cell_left, label, reach, rect, row_base,
                  tap_strip, trunk, via1)

ROWS = range(4, 12)
DUMMY_ROW = 12


def build():
    ports = []

    # Draw rows 4 to 11 on the slice's pitch
    print("drawing rows 4 to 11")
    levels = {}
    for r in ROWS:
        gate_levels, tail_level = array_row(r, row_base(r))
        levels[r] = (gate_levels, tail_level)
        ports.append(("met2_label", f"row{r}", 0.0, gate_levels[0]))

    # Close the array with a dummy row tied to vss
    print("drawing the dummy row")
    y_dummy = row_base(DUMMY_ROW)
    for column in range(-1, 5):
        dummy_levels, dummy_tail = bit_cell(cell_left(column), y_dummy, {k: "vss" for k in
                                            ("row", "ref_p", "ref_n", "tail", "col_p", "col_n")}, "")
    for level in dummy_levels + [dummy_tail]:
        for edge in (-EDGE_X, EDGE_X):
            via1(edge, level)
            reach(level, "vss", edge)
    ports.append(("met2_label", "vss", 0.0, dummy_levels[0]))

    # Continue the column lines from the abutment to the top row
    print("drawing the column lines")
    top = row_base(ROWS[-1]) + 1.0
    for column in range(4):
        for net, x in ((f"col_p{column}", cell_left(column) + 0.18), (f"col_n{column}", cell_left(column) + 4.74)):
            rect("met1", x - 0.13, abutment(), x + 0.13, top)
            ports.append(("met1_label", net, x, abutment() + 0.5))

    # Tie the substrate between the columns and at the edges
    # The ties between columns also shield each column line from the next one.
    for gap in range(-2, 3):
        x = gap * CELL_PITCH
        tap_strip(x - 0.205, row_base(ROWS[0]) - 0.2, x + 0.205, dummy_tail + 0.16, "p", metal=True)
        via1(x, dummy_tail)
    for edge in (-EDGE_X, EDGE_X):
        tap_strip(edge - 0.205, abutment() + 0.05, edge + 0.205, y_dummy + 3.5, "p", metal=True)

    # Join the reference and tail lines on metal 3, down to the abutment
    gate_rows = [levels[r][0] for r in ROWS]
    tail_rows = [levels[r][1] for r in ROWS]
    for x, net, ys in ((-6.0, "ref_p", [row[1] for row in gate_rows]), (6.0, "ref_n", [row[2] for row in gate_rows]),
                       (0.0, "tail", tail_rows)):
        trunk(x, net, ys)
        rect("met3", x - 0.17, abutment(), x + 0.17, min(ys))
        ports.append(("met3_label", net, x, ys[-1]))

    # Give the outer column lines a metal 3 neighbour like the inner ones
    # Each inner column line runs 0.72 um from one of the trunks above, which added about 0.15 fF
    # to it and left the outer lines 2.3% light.
    for x in (-2 * CELL_PITCH, 2 * CELL_PITCH):
        trunk(x, "vss", [dummy_tail])
        rect("met3", x - 0.17, abutment(), x + 0.17, dummy_tail)

    for layer, text, x, y in ports:
        label(layer, text, x, y)


def main():
    args = draw.arguments("puf_rows")
    draw.begin("puf_rows")
    build()
    draw.finish(args.gds, args.png)


if __name__ == "__main__":
    main()
