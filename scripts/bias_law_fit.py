#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bias_law_fit.py  Base current law at the need points and in mismatch
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "circuit" / "brolix_bias.spice"
BENCH = ROOT / "benches" / "bias_law.sp"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = MODELS.parent / ".spiceinit"

# process: MOS, resistor, capacitor and HBT sections of the kit
PROCESS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs"),
}

# needed i_base in uA, as re-measured with each corner's own grid on commit
# d7ec1a7 (Needed base current); the sizes are fitted to these
NEEDS = [
    ("tt",        "tt", 1.20,  27,  92.0),
    ("ss_cold",   "ss", 1.08, -40,  24.4),
    ("ss_hot",    "ss", 1.08,  85, 102.3),
    ("ff_cold",   "ff", 1.32, -40,  19.6),
    ("ff_hot",    "ff", 1.32,  85, 117.8),
    ("tt_lo_m40", "tt", 1.08, -40,  32.2),
    ("tt_hi_m40", "tt", 1.32, -40,  15.6),
    ("tt_lo_85",  "tt", 1.08,  85, 114.0),
    ("tt_hi_85",  "tt", 1.32,  85, 107.9),
]

# points of the first measurement that were not measured again, reported only
EXTRA = [
    ("tt_m40", "tt", 1.20, -40, 17),
    ("tt_85",  "tt", 1.20,  85, 111),
    ("tt_lo",  "tt", 1.08,  27, 96),
    ("tt_hi",  "tt", 1.32,  27, 67),
]

GROUPS = {
    "core_hbt": r"XQ[AB]\d*$",
    "diode_hbt": r"XQD\d*$",
    "mirrors": r"XMP(A|B|A2|D|I)$|XMT$",
    "resistors": r"XR(A|T|Bt|1)$",
    "pair": r"XM[AB]$",
    "output": r"XMO[12]|XMLP|XMD\d+|XMOC",
    "supply_term": r"XMSU$",
    "mos_core": r"XMN\w+|XMP[12]$|XRCORE|XMKS",
    "rest": r"XM[IUSGH]\w*|XRSTART|XCN",
}

# one device at a time, for the budget
DEVICES = ["XMPA", "XMPB", "XMPD", "XMPI", "XMPA2", "XMT", "XRA", "XRT", "XRBt", "XR1",
           "XMO1", "XMO2", "XMLP", "XMD\\d+"]


def edit_circuit(text, settings):
    """Apply NAME.key=value settings, NAME a regular expression of instances."""
    lines = text.splitlines()
    for setting in settings:
        target, value = setting.split("=", 1)
        name, key = target.rsplit(".", 1)
        pattern = re.compile(name + r"$")
        hit = False
        for index, line in enumerate(lines):
            fields = line.split()
            if not fields or not pattern.match(fields[0]):
                continue
            hit = True
            token = re.compile(r"(\s)" + re.escape(key) + r"=\S+")
            if token.search(line):
                lines[index] = token.sub(lambda m: m.group(1) + key + "=" + value, line, count=1)
            else:
                lines[index] = line + " " + key + "=" + value
        if not hit:
            sys.exit(f"no instance matches {name}")
    return "\n".join(lines) + "\n"


def quiet_except(text, group):
    """Turn mismatch off in every device outside the group."""
    pattern = re.compile(GROUPS[group])
    lines = []
    for line in text.splitlines():
        fields = line.split()
        device = fields and fields[0].upper().startswith("X") and not line.startswith(".")
        if device and not pattern.match(fields[0]) and len(fields) > 4:
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def bench_body():
    body = []
    for line in BENCH.read_text().splitlines()[1:]:
        if line.startswith(".include"):
            continue
        body.append(line)
    return "\n".join(body)


def deck(process, vdd, temp, seed, mismatch, code, ramp_us):
    suffix = "_mismatch" if mismatch else ""
    mos, res, cap, hbt = PROCESS[process]
    header = [
        "base law point",
        f".lib {MODELS}/cornerMOSlv.lib {mos}{suffix}",
        f".lib {MODELS}/cornerMOShv.lib {mos}{suffix}",
        f".lib {MODELS}/cornerRES.lib {res}{suffix}",
        f".lib {MODELS}/cornerCAP.lib {cap}{suffix}",
        f".lib {MODELS}/cornerHBT.lib {hbt}{suffix}",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".option seed={seed} reltol=1e-4 method=gear",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".include circuit.spice",
        ".control", "set law_nodes", ".endc",
        f".include {ROOT}/benches/trim.spice",
        f".param trim_code={code}",
    ]
    body = bench_body()
    body = body.replace("tran 10n 20u 0 10n uic", f"tran 10n {ramp_us}u 0 10n uic")
    return "\n".join(header) + "\n" + body + "\n"


def simulate(circuit, text):
    """Runs one deck with the kit's .spiceinit in a scratch folder under build/."""
    with tempfile.TemporaryDirectory(dir=ROOT / "build") as folder:
        folder = pathlib.Path(folder)
        (folder / "circuit.spice").write_text(circuit)
        (folder / "run.sp").write_text(text)
        (folder / ".spiceinit").write_text(SPICEINIT.read_text())
        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(MODELS.parents[3]))
        return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)


def run_one(job):
    circuit, text = job
    result = simulate(circuit, text)
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)", result.stdout, re.M):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    if os.environ.get("LAW_NODES"):
        print(re.findall(r"^v\(.*\]\s*=.*$", result.stdout, re.M))
    return figures


def run_all(jobs, workers):
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run_one, jobs))


def statistics(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma


def worst_error(circuit, code, ramp, workers):
    """Largest distance of log(delivered/needed) from the middle of 0.82 to 1.23."""
    centre = 0.5 * math.log(0.82 * 1.23)
    jobs = [(circuit, deck(p, v, t, 1, False, code, ramp)) for _, p, v, t, _ in NEEDS]
    results = run_all(jobs, workers)
    errors = []
    for (_, _, _, _, need), figures in zip(NEEDS, results):
        current = figures.get("i_base_ua")
        if not current or current <= 0:
            return 10.0, []
        errors.append(math.log(current / need) - centre)
    return max(abs(e) for e in errors), errors


def fit(args, circuit):
    """Nelder-Mead on the log of each knob, a fixed number of steps."""
    names = [k.split("=")[0] for k in args.knob]
    start = [math.log(float(k.split("=")[1])) for k in args.knob]

    def cost(point):
        settings = [f"{n}={math.exp(v):.4g}u" for n, v in zip(names, point)]
        value, errors = worst_error(edit_circuit(circuit, settings), args.code, args.ramp, args.j)
        print(f"{value:.4f}  " + " ".join(settings) + "  " +
              " ".join(f"{math.exp(e + 0.5 * math.log(0.82 * 1.23)):.3f}" for e in errors), flush=True)
        return value

    simplex = [start]
    for index in range(len(start)):
        point = list(start)
        point[index] += 0.1
        simplex.append(point)
    values = [cost(p) for p in simplex]
    for _ in range(args.steps):
        order = sorted(range(len(simplex)), key=lambda i: values[i])
        simplex = [simplex[i] for i in order]
        values = [values[i] for i in order]
        centroid = [sum(p[i] for p in simplex[:-1]) / (len(simplex) - 1) for i in range(len(start))]
        worst = simplex[-1]
        reflect = [c + (c - w) for c, w in zip(centroid, worst)]
        value = cost(reflect)
        if value < values[0]:
            expand = [c + 2 * (c - w) for c, w in zip(centroid, worst)]
            expanded = cost(expand)
            simplex[-1], values[-1] = (expand, expanded) if expanded < value else (reflect, value)
        elif value < values[-2]:
            simplex[-1], values[-1] = reflect, value
        else:
            contract = [c + 0.5 * (w - c) for c, w in zip(centroid, worst)]
            contracted = cost(contract)
            if contracted < values[-1]:
                simplex[-1], values[-1] = contract, contracted
            else:
                best = simplex[0]
                simplex = [best] + [[b + 0.5 * (p - b) for b, p in zip(best, q)] for q in simplex[1:]]
                values = [values[0]] + [cost(p) for p in simplex[1:]]
    best = min(range(len(simplex)), key=lambda i: values[i])
    print("best", f"{values[best]:.4f}",
          " ".join(f"{n}={math.exp(v):.4g}u" for n, v in zip(names, simplex[best])))


# devices whose saturation margin is printed, by polarity
HEADROOM = {"pmos": ["XMPA", "XMPB", "XMPD", "XMPI", "XMPA2", "XMT", "XMA", "XMB", "XMKS",
                     "XMSU", "XMLP", "XMD01", "XMD14"],
            "nmos": ["XMO1", "XMO2", "XMO1C", "XMO2C"]}


def headroom(args, circuit):
    """Drain-source voltage over the saturation voltage of each law device."""
    text = deck(args.process, args.vdd, args.temp, 1, False, args.code, args.ramp)
    shows = []
    for polarity, names in HEADROOM.items():
        for name in names:
            shows.append(f"show n.xdut.{name.lower()}.nsg13_lv_{polarity} : vds vdss ids")
    text = text.replace('echo "i_base_ua = $&base_ua"',
                        'echo "i_base_ua = $&base_ua"\n' + "\n".join(shows))
    result = simulate(circuit, text)
    names = HEADROOM["pmos"] + HEADROOM["nmos"]
    vds = re.findall(r"^\s*vds\s+(\S+)", result.stdout, re.M)
    vdss = re.findall(r"^\s*vdss\s+(\S+)", result.stdout, re.M)
    ids = re.findall(r"^\s*ids\s+(\S+)", result.stdout, re.M)
    print(f"{args.process} {args.vdd} V {args.temp} C")
    for name, drain, saturation, current in zip(names, vds, vdss, ids):
        drain, saturation = abs(float(drain)), abs(float(saturation))
        print(f"{name:6s} vds {drain:6.3f}  vdsat {saturation:6.3f}  margin {drain - saturation:6.3f} V"
              f"  {abs(float(current)) * 1e6:7.2f} uA")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["points", "spread", "groups", "devices", "fit", "headroom"])
    parser.add_argument("--knob", action="append", default=[], help="NAME.key=start in um")
    parser.add_argument("--steps", type=int, default=60)
    parser.add_argument("--set", action="append", default=[], help="NAME.key=value")
    parser.add_argument("--circuit", default=str(CIRCUIT))
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=-40)
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--code", type=int, default=4)
    parser.add_argument("--ramp", type=float, default=20)
    parser.add_argument("--extra", action="store_true")
    parser.add_argument("--group", action="append", help="NAME=REGEX, in place of the stock groups")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()

    circuit = edit_circuit(pathlib.Path(args.circuit).read_text(), args.set)

    if args.mode == "headroom":
        headroom(args, circuit)
        return

    if args.mode == "fit":
        fit(args, circuit)
        return

    if args.mode == "points":
        points = NEEDS + (EXTRA if args.extra else [])
        jobs = [(circuit, deck(p, v, t, 1, False, args.code, args.ramp)) for _, p, v, t, _ in points]
        results = run_all(jobs, args.j)
        worst_low, worst_high = 10.0, 0.0
        for (name, process, vdd, temp, need), figures in zip(points, results):
            current = figures.get("i_base_ua", float("nan"))
            gap = figures.get("pair_input_mv", float("nan"))
            ratio = current / need if need else float("nan")
            if need:
                worst_low, worst_high = min(worst_low, ratio), max(worst_high, ratio)
            print(f"{name:10s} {process} {vdd:4.2f} {temp:4.0f}  {current:7.2f} uA"
                  f"  need {need or 0:5.1f}  ratio {ratio:5.3f}  pair {gap:7.1f} mV"
                  f"  x {figures.get('pair_x', float('nan')):6.2f}"
                  f"  mirror {figures.get('mirror_gain', float('nan')):6.3f}")
        print(f"worst ratio {worst_low:.3f} to {worst_high:.3f}")
        return

    if args.group:
        GROUPS.clear()
        GROUPS.update(dict(item.split("=", 1) for item in args.group))
    if args.mode == "devices":
        GROUPS.update({name: name + "$" for name in DEVICES})
        groups = DEVICES
    else:
        groups = [None] if args.mode == "spread" else list(GROUPS)
    for group in groups:
        netlist = circuit if group is None else quiet_except(circuit, group)
        jobs = [(netlist, deck(args.process, args.vdd, args.temp, seed, True, args.code, args.ramp))
                for seed in range(1, args.samples + 1)]
        values = [r.get("i_base_ua", float("nan")) for r in run_all(jobs, args.j)]
        mean, sigma = statistics(values)
        label = group or "all"
        print(f"{label:10s} {args.process} {args.vdd} V {args.temp} C  mean {mean:6.2f} uA"
              f"  sigma {sigma:5.2f} uA  sigma/mean {100 * sigma / mean:5.1f}%"
              f"  range {min(values):.2f} to {max(values):.2f}")
        if os.environ.get("LAW_VALUES"):
            print(" ".join(f"{v:.2f}" for v in values))


if __name__ == "__main__":
    main()
