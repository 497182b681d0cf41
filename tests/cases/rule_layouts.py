#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rule_layouts.py  Small GDS layouts for the rule check tests
# ------------------------------------------------------------------------------

import sys

import klayout.db as db

# Written out here rather than read from the kit, so that the tests also catch
# a wrong lookup in the layer map.
LAYERS = {
    "activ":       (1, 0),
    "psd":         (14, 0),
    "nsd_block":   (7, 21),
    "nwell":       (31, 0),
    "pwell_block": (46, 21),
    "metal1":      (8, 0),
    "metal2":      (10, 0),
    "metal3":      (30, 0),
    "topmetal2":   (134, 0),
}

WIDE   = 0.5
NARROW = 0.2
LENGTH = 5.0


class Sketch:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def ptap(self, left, bottom, right, top):
        self.box("activ", left, bottom, right, top)
        self.box("psd", left, bottom, right, top)

    def lines(self, layer, widths, gaps, length=LENGTH):
        """Vertical lines from x = 0, left to right"""
        left = 0.0
        for index, width in enumerate(widths):
            self.box(layer, left, 0.0, left + width, length)
            if index < len(gaps):
                left += width + gaps[index]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

# N+ square at the origin and a tie up and to the right. The far corner of the
# square sees the near corner of the tie along a 3-4-5 diagonal.
def lub_diagonal(sketch, distance):
    sketch.box("activ", 0, 0, 1, 1)
    x, y = 0.6 * distance, 0.8 * distance
    sketch.ptap(x, y, x + 2, y + 2)


# Tie ring around the N+ square, whose centre is 18.5 um from the inner edge
def lub_ring(sketch):
    sketch.box("activ", 0, 0, 1, 1)
    ring = db.DPolygon(db.DBox(-20, -20, 21, 21))
    ring.insert_hole(db.DBox(-18, -18, 19, 19))
    for layer in ("activ", "psd"):
        sketch.top.shapes(sketch.layout.layer(*LAYERS[layer])).insert(ring)


# Tie 15 um from the far edge of the N+ square, among shapes that are neither
# N+ in the substrate nor ties
def lub_wells(sketch):
    sketch.box("activ", 0, 0, 1, 1)
    sketch.ptap(15, 0, 17, 1)

    sketch.ptap(2, 0, 3, 1)
    sketch.box("nwell", 1.5, -0.5, 3.5, 1.5)

    sketch.ptap(0, -3, 1, -2)
    sketch.box("pwell_block", -0.5, -3.5, 1.5, -1.5)

    sketch.box("activ", 60, 0, 61, 1)
    sketch.box("nwell", 59.5, -0.5, 61.5, 1.5)

    sketch.box("activ", -40, 0, -39, 1)
    sketch.box("pwell_block", -40.5, -0.5, -38.5, 1.5)

    sketch.box("activ", 0, 30, 1, 31)
    sketch.box("nsd_block", 0, 30, 1, 31)


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

# Two wide lines whose parallel run is only 0.8 um
def m2_short_run(sketch):
    sketch.box("metal2", 0, 0, WIDE, LENGTH)
    sketch.box("metal2", WIDE + 0.23, LENGTH - 0.8, 2 * WIDE + 0.23, 2 * LENGTH - 0.8)


def empty(sketch):
    pass


CASES = {
    "lub_19":           lambda sketch: lub_diagonal(sketch, 19.0),
    "lub_21":           lambda sketch: lub_diagonal(sketch, 21.0),
    "lub_ring":         lub_ring,
    "lub_wells":        lub_wells,
    "m2_pair_25":       lambda sketch: sketch.lines("metal2", [WIDE, WIDE], [0.25]),
    "m2_pair_23":       lambda sketch: sketch.lines("metal2", [WIDE, WIDE], [0.23]),
    "m2_wide_left_25":  lambda sketch: sketch.lines("metal2", [WIDE, NARROW], [0.25]),
    "m2_wide_left_23":  lambda sketch: sketch.lines("metal2", [WIDE, NARROW], [0.23]),
    "m2_wide_right_25": lambda sketch: sketch.lines("metal2", [NARROW, WIDE], [0.25]),
    "m2_wide_right_23": lambda sketch: sketch.lines("metal2", [NARROW, WIDE], [0.23]),
    "m2_worst_left":    lambda sketch: sketch.lines("metal2", [NARROW, WIDE, NARROW], [0.23, 0.28]),
    "m2_worst_right":   lambda sketch: sketch.lines("metal2", [NARROW, WIDE, NARROW], [0.28, 0.23]),
    "m2_narrow_only":   lambda sketch: sketch.lines("metal2", [NARROW, NARROW], [0.22]),
    "m2_width_390":     lambda sketch: sketch.lines("metal2", [0.39, 0.39], [0.23]),
    "m2_short_run":     m2_short_run,
    "m1_21":            lambda sketch: sketch.lines("metal1", [0.35, NARROW], [0.21]),
    "m1_23":            lambda sketch: sketch.lines("metal1", [0.35, NARROW], [0.23]),
    "m3_59":            lambda sketch: sketch.lines("metal3", [12, 12], [0.59], 20),
    "m3_61":            lambda sketch: sketch.lines("metal3", [12, 12], [0.61], 20),
    "tm2_49":           lambda sketch: sketch.lines("topmetal2", [6, 6], [4.9], 60),
    "empty":            empty,
}


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in CASES:
        print(f"usage: rule_layouts.py CASE PATH, CASE one of {' '.join(CASES)}",
              file=sys.stderr)
        return 2
    name, path = arguments
    sketch = Sketch()
    CASES[name](sketch)
    sketch.layout.write(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
