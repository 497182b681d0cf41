#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rule_check.py  Latch-up and wide-metal spacing figures of a layout
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT           = "ihp-sg13g2"
LAYER_MAP     = os.path.join("libs.tech", "klayout", "tech", "sg13g2.lyp")
GDS_HEADER    = b"\x00\x06\x00\x02"
LUB_LIMIT     = 20.0
DISC_POINTS   = 512

LAYERS = {
    "activ":       "Activ.drawing",
    "psd":         "pSD.drawing",
    "nsd_block":   "nSD.block",
    "nwell":       "NWell.drawing",
    "pwell_block": "PWell.block",
    "ind":         "IND.drawing",
    "metal1":      "Metal1.drawing",
    "metal2":      "Metal2.drawing",
    "metal3":      "Metal3.drawing",
    "metal4":      "Metal4.drawing",
    "metal5":      "Metal5.drawing",
    "topmetal2":   "TopMetal2.drawing",
}

# Rule, layer, width above, parallel run above, space (um)
WIDE_SPACE_RULES = [
    ("M1.e",   "metal1",     0.30,   1.0,  0.22),
    ("M1.f",   "metal1",    10.00,  10.0,  0.60),
    ("Mn.e",   "metal2",     0.39,   1.0,  0.24),
    ("Mn.f",   "metal2",    10.00,  10.0,  0.60),
    ("Mn.e",   "metal3",     0.39,   1.0,  0.24),
    ("Mn.f",   "metal3",    10.00,  10.0,  0.60),
    ("Mn.e",   "metal4",     0.39,   1.0,  0.24),
    ("Mn.f",   "metal4",    10.00,  10.0,  0.60),
    ("Mn.e",   "metal5",     0.39,   1.0,  0.24),
    ("Mn.f",   "metal5",    10.00,  10.0,  0.60),
    ("TM2.bR", "topmetal2",  5.00,  50.0,  5.00),
]

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_layer_map():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set, no layer map")
    path = os.path.join(pdk_root, KIT, LAYER_MAP)
    if not os.path.isfile(path):
        raise CheckError(f"{path}: layer map not found")
    try:
        tree = ElementTree.parse(path)
    except (ElementTree.ParseError, OSError) as error:
        raise CheckError(f"{path}: cannot read layer map ({error})")

    sources = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        if name and source:
            sources[name] = source

    numbers = {}
    for key, name in LAYERS.items():
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", sources.get(name, ""))
        if not match:
            raise CheckError(f"{path}: no GDS number for {name}")
        numbers[key] = (int(match[1]), int(match[2]))
    return numbers


def read_top_cell(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: file not found")
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror}")
    if not header:
        raise CheckError(f"{path}: empty file")
    if header != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read ({error})")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"{path}: no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path}: {len(tops)} top cells, name one")
        top = tops[0]
    if top.bbox().empty():
        raise CheckError(f"{path}: cell {top.name} holds no shapes")
    return layout, top


def flat_region(layout, top, numbers, key):
    index = layout.find_layer(*numbers[key])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def disc(radius):
    # Vertices lie on the circle, so the disc is slightly small and the
    # distance found errs high, by under 1 nm at 20 um.
    step = 2 * math.pi / DISC_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(index * step)),
                                round(radius * math.sin(index * step)))
                       for index in range(DISC_POINTS)])


def covers(ties, radius, area):
    # Grown edge by edge, because the Minkowski sum of whole polygons with a
    # fine disc takes seconds on a single tie ring
    circle = disc(radius)
    grown = db.Region([circle.minkowski_sum(edge, False) for edge in ties.edges().each()])
    return (area - ties - grown).is_empty()


def lub_max_distance(nplus, ties):
    """Smallest radius, in database units, that grows the ties over all of nplus"""
    box = nplus.bbox() + ties.bbox()
    low  = 0
    high = math.ceil(math.hypot(box.width(), box.height()))
    while high - low > 1:
        middle = (low + high) // 2
        if covers(ties, middle, nplus):
            high = middle
        else:
            low = middle
    return high


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_space_distances(metal, wide_source, width, run, space, dbu):
    """Spaces, in um, between wide parts and other metal over a run above 'run'"""
    # Wide is what survives shrinking and growing back by half the width limit,
    # as in the kit's deck. This takes the wide part of a shape rather than the
    # whole line, and sizing clips acute corners, so at bends and tapers the
    # wide region can differ slightly from the drawn line.
    half = round(width / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)

    # Pairs further apart than twice the rule are not searched. Shielding is
    # off because the coincident edge of a wide line's own metal would otherwise
    # hide every pair between two wide lines.
    pairs = metal.separation_check(
        wide, round(2 * space / dbu),
        metrics=db.Region.Projection,
        min_projection=round(run / dbu) + 1,
        shielded=False)
    return [pair.distance() * dbu for pair in pairs.each()]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def measure(gds_path, top_name):
    numbers = read_layer_map()
    layout, top = read_top_cell(gds_path, top_name)
    dbu = layout.dbu

    def layer(key):
        return flat_region(layout, top, numbers, key)

    lines = []
    failed = []

    # LU.b, with substrate and N+ as the kit's deck derives them
    wells = layer("nwell") + layer("pwell_block")
    nplus = layer("activ") - layer("psd") - layer("nsd_block") - wells
    ties = (layer("activ") & layer("psd")) - wells
    if nplus.is_empty():
        lines.append("lub_max_distance_um = 0")
        lines.append("note: no N+ active outside NWell")
    elif ties.is_empty():
        lines.append("note: N+ active outside NWell but no substrate tie")
        failed.append("LU.b")
    else:
        distance = lub_max_distance(nplus, ties) * dbu
        lines.append(f"lub_max_distance_um = {distance:.3f}")
        if distance > LUB_LIMIT:
            failed.append("LU.b")

    # Wide-metal spacing
    for metal_name in METALS:
        # Inductor turns on TopMetal2 are kept out of the wide part, as the
        # kit's deck does for this recommended rule.
        metal = layer(metal_name)
        wide_source = metal - layer("ind") if metal_name == "topmetal2" else metal
        margins = []
        for rule, rule_layer, width, run, space in WIDE_SPACE_RULES:
            if rule_layer != metal_name:
                continue
            distances = wide_space_distances(metal, wide_source, width, run, space, dbu)
            if distances:
                margins.append(min(distances) - space)
                if min(distances) < space - dbu / 2:
                    failed.append(f"{metal_name} {rule}")
        if margins:
            margin = round(min(margins), 3) + 0.0    # no -0.000
            lines.append(f"{metal_name}_wide_space_margin_um = {margin:.3f}")
        else:
            lines.append(f"note: no {metal_name} pair that a wide-space rule applies to")

    return lines, failed


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rule_check.py FILE.gds [TOPCELL]", file=sys.stderr)
        return 2
    gds_path = arguments[0]
    top_name = arguments[1] if len(arguments) == 2 else None

    # A crash must never read as a pass or a fail of the rules
    try:
        lines, failed = measure(gds_path, top_name)
    except CheckError as error:
        print(f"rule_check: error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"rule_check: error: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for line in lines:
        print(line)
    if failed:
        print(f"rule_check: FAIL ({', '.join(failed)})")
        return 1
    print("rule_check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
