# ------------------------------------------------------------------------------
# fit.py  Coefficient fit of the Brolix transconductor model
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

# ngspice wrdata with wr_singlescale and wr_vecnames: a line of names, scale
# first, then one line a point. A complex vector fills two columns under the
# same name (real, then imaginary).
def read_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FitError(f"{path}: file not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path}: file is empty")

    names = [name.lower() for name in lines[0]]
    if any(is_number(name) for name in names):
        raise FitError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise FitError(f"{path} line {number}: {len(fields)} fields under {len(names)} names")
        rows.append([number_of(field, f"{path} line {number}") for field in fields])
    if not rows:
        raise FitError(f"{path}: no data lines")
    data = numpy.array(rows)

    table = {names[0]: data[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if name in table:
            raise FitError(f"{path}: {name} written more than once")
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def vector(table, name, path="table"):
    if name not in table:
        raise FitError(f"{path}: no vector {name}")
    return table[name]


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def number_of(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{where}: cannot read '{text}' as a number") from None
    if not math.isfinite(value):
        raise FitError(f"{where}: {text} is not a finite number")
    return value


# ------------------------------------------------------------------------------
# Polynomial about an operating point
# ------------------------------------------------------------------------------

# y = sum of c[n] (x - centre)^n over |x - centre| <= span. The fit runs on
# x/span so that the normal equations stay well conditioned at 7th order.
def fit_series(x, y, centre, span, order, residual_limit=2e-4):
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if order < 1:
        raise FitError(f"order {order} is below 1")
    if not span > 0:
        raise FitError(f"span {span} is not positive")

    inside = numpy.abs(x - centre) <= span * (1 + 1e-9)
    offsets = (x[inside] - centre) / span
    if offsets.size < 2 * order + 1:
        raise FitError(f"{offsets.size} points within {span:.4g} of {centre:.6g}, need {2 * order + 1}")
    if offsets.min() > -0.9 or offsets.max() < 0.9:
        raise FitError(f"sweep covers {offsets.min():.2f} to {offsets.max():.2f} of the span, not both ends")

    scaled = numpy.polynomial.polynomial.polyfit(offsets, y[inside], order)
    fitted = numpy.polynomial.polynomial.polyval(offsets, scaled)
    swing = numpy.ptp(y[inside])
    if not swing > 0:
        raise FitError("the swept current does not change")
    residual = float(numpy.sqrt(numpy.mean((fitted - y[inside]) ** 2)) / swing)
    if residual > residual_limit:
        raise FitError(f"fit residual {residual:.3g} of the swing exceeds {residual_limit:g}")
    return scaled / span ** numpy.arange(order + 1), residual


# Coefficient sets taken at several (vds, vsb) offsets, fitted term by term as
# polynomials in both offsets. terms maps (power of vds, power of vsb) to any
# label and the result maps the same keys to coefficient arrays.
def fit_surface(sets, terms):
    points = list(sets)
    if len(points) < len(terms):
        raise FitError(f"{len(points)} sweeps for {len(terms)} terms")
    design = numpy.array([[drain ** p * body ** q for p, q in terms] for drain, body in points])
    values = numpy.array([sets[point] for point in points])
    solution, _, rank, _ = numpy.linalg.lstsq(design, values, rcond=None)
    if rank < len(terms):
        raise FitError(f"sweep grid fixes only {rank} of {len(terms)} terms")
    return {term: solution[index] for index, term in enumerate(terms)}


# Each coefficient must lie within tolerance of the expected one, relative to
# the larger of the two, or within floor of zero.
def compare(found, expected, tolerance, floor=0.0):
    if len(found) != len(expected):
        raise FitError(f"{len(found)} coefficients, expected {len(expected)}")
    misses = []
    for index, (value, target) in enumerate(zip(found, expected)):
        scale = max(abs(value), abs(target))
        if abs(value - target) > max(tolerance * scale, floor):
            misses.append(f"c{index} = {value:.6g}, expected {target:.6g}")
    if misses:
        raise FitError("coefficients differ: " + ", ".join(misses))


# ------------------------------------------------------------------------------
# Port capacitances from admittance matrices
# ------------------------------------------------------------------------------

# admittance[(row, column)] is the current into node row for 1 V on node
# column. A pair is read from the row of the node listed in inputs, where the
# two rows differ by a transcapacitance, and from both rows otherwise. The
# capacitance to ground is what is left of the diagonal.
def capacitances(admittance, nodes, omega, inputs=()):
    pairs = {}
    for row in nodes:
        for column in nodes:
            if column == row:
                continue
            key = tuple(sorted((row, column)))
            if key in pairs:
                continue
            sides = [node for node in key if node in inputs] or list(key)
            readings = [-admittance[(side, key[1] if side == key[0] else key[0])].imag / omega
                        for side in sides]
            pairs[key] = sum(readings) / len(readings)

    for row in nodes:
        ground = admittance[(row, row)].imag / omega
        ground -= sum(value for key, value in pairs.items() if row in key)
        pairs[("0", row)] = ground
    return pairs


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

USAGE = "usage: fit.py series FILE X Y CENTRE SPAN ORDER [EXPECTED TOLERANCE]"


def main(arguments):
    if len(arguments) not in (7, 9) or arguments[0] != "series":
        raise FitError(USAGE)
    path, x_name, y_name = arguments[1:4]
    centre = number_of(arguments[4], "centre")
    span = number_of(arguments[5], "span")
    try:
        order = int(arguments[6])
    except ValueError:
        raise FitError(f"order '{arguments[6]}' is not an integer") from None

    table = read_table(path)
    coefficients, residual = fit_series(vector(table, x_name, path), vector(table, y_name, path),
                                        centre, span, order)
    if len(arguments) == 9:
        expected = [number_of(text, "expected") for text in arguments[7].split(",")]
        compare(coefficients, expected, number_of(arguments[8], "tolerance"))

    for index, value in enumerate(coefficients):
        print(f"c{index} = {value:.10e}")
    print(f"residual = {residual:.3e}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FitError as error:
        print(f"fit.py: {error}", file=sys.stderr)
        sys.exit(1)
