import os
import sys

import klayout.db as db

# layer numbers of the SG13G2 layer map, typed here so that a misread map cannot agree with itself
LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "cont": (6, 0), "nwell": (31, 0), "ind": (27, 0),
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
    "topmetal2": (134, 0),
}


# contacted substrate tie of 1 um by 1 um, lower left corner at (x, y)
def tie(x, y):
    return [("activ", x, y, x + 1, y + 1), ("psd", x, y, x + 1, y + 1),
            ("cont", x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def nplus(x1, y1, x2, y2):
    return [("activ", x1, y1, x2, y2)]


# a line and its neighbour of width other, both run long, space apart
def lines(layer, width, run, space, other=0.2, x=0.0, y=0.0):
    return [(layer, x, y, x + run, y + width),
            (layer, x, y + width + space, x + run, y + width + space + other)]


CASES = {
    # LU.b: the tie spans 0 to 1 um, so the far end of the N+ is its distance from the tie
    "lub_near": tie(0, 0) + nplus(10, 0, 15, 1),
    "lub_far": tie(0, 0) + nplus(20, 0, 25, 1),
    "lub_diagonal_near": tie(0, 0) + nplus(13, 13, 15, 15),
    "lub_diagonal_far": tie(0, 0) + nplus(15, 15, 16, 16),
    "lub_order_a": tie(0, 0) + nplus(5, 0, 6, 1) + nplus(16, 0, 17, 1),
    "lub_order_b": tie(0, 0) + nplus(16, 0, 17, 1) + nplus(5, 0, 6, 1),
    "lub_pplus_far": tie(0, 0) + nplus(5, 0, 6, 1) + [("activ", 30, 0, 31, 1), ("psd", 30, 0, 31, 1)],
    "lub_uncontacted": [s for s in tie(0, 0) if s[0] != "cont"] + nplus(5, 0, 6, 1),
    "lub_tie_in_nwell": tie(0, 0) + [("nwell", -1, -1, 2, 2)] + nplus(5, 0, 6, 1),
    "lub_nplus_in_nwell": tie(0, 0) + nplus(5, 0, 6, 1) + nplus(40, 0, 41, 1) + [("nwell", 39, -1, 42, 2)],
    # M1.e and M1.f
    "m1_e_fail": lines("metal1", 0.31, 2, 0.21),
    "m1_e_pass": lines("metal1", 0.31, 2, 0.22),
    "m1_e_narrow": lines("metal1", 0.30, 2, 0.19),
    "m1_e_short": lines("metal1", 0.31, 1.0, 0.21),
    "m1_e_long": lines("metal1", 0.31, 1.01, 0.21),
    "m1_f_fail": lines("metal1", 10.01, 10.01, 0.59, other=1),
    "m1_f_pass": lines("metal1", 10.01, 10.01, 0.6, other=1),
    # Metal2 to Metal5, one pair on each layer at its own place and space
    "mn_e_each": sum((lines(layer, 0.4, 2, space, y=10 * i) for i, (layer, space) in
                      enumerate(zip(["metal2", "metal3", "metal4", "metal5"], [0.20, 0.21, 0.22, 0.23]))), []),
    "mn_e_pass": sum((lines(layer, 0.4, 2, 0.24, y=10 * i) for i, layer in
                      enumerate(["metal2", "metal3", "metal4", "metal5"])), []),
    "m2_e_narrow": lines("metal2", 0.39, 2, 0.22),
    "m2_f_fail": lines("metal2", 10.01, 10.01, 0.5, other=1),
    "m2_f_short": lines("metal2", 10.01, 10.0, 0.5, other=1),
    # least space in both orders: neighbours at 0.30 and 0.26 on either side of one wide line
    "m2_least_a": lines("metal2", 0.4, 2, 0.30) + [("metal2", 0, -0.46, 2, -0.26)],
    "m2_least_b": lines("metal2", 0.4, 2, 0.26) + [("metal2", 0, -0.50, 2, -0.30)],
    # TM2.bR, checked outside the inductor marker only
    "tm2_fail": lines("topmetal2", 5.01, 50.01, 4.9, other=2),
    "tm2_pass": lines("topmetal2", 5.01, 50.01, 5.0, other=2),
    "tm2_short": lines("topmetal2", 5.01, 50.0, 4.9, other=2),
    "tm2_inductor": lines("topmetal2", 5.01, 50.01, 4.9, other=2) + [("ind", -1, -1, 52, 13)],
    # nothing on the layers of the map
    "unmapped": [((63, 0), 0, 0, 1, 1)],
}


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes:
        number, datatype = LAYERS[layer] if isinstance(layer, str) else layer
        index = layout.layer(number, datatype)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(folder, name + ".gds"))


def main(arguments):
    if len(arguments) != 1:
        print("usage: rules_shapes.py FOLDER", file=sys.stderr)
        return 2
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    for name, shapes in CASES.items():
        write(folder, name, shapes)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
