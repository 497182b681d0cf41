#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  Verilog-A model fit and its two-tone against the transistors
# ------------------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

TEMPLATES = ROOT / "benches" / "model"
TWO_TONE = ROOT / "benches" / "iip3.sp"
TRIM = ROOT / "benches" / "trim.spice"
TOP = ROOT / "circuit" / "brolix.spice"
CORE = ROOT / "circuit" / "brolix_gm.spice"

PIN_DBM = -25.0
ORDER = 7
SPAN_FACTOR = 2.0
SWEEP_POINTS = 120
FREQUENCY = 2.44e9
TEMPERATURE_STEP = 1.0
BEAT = 80e6

# M1 sweeps in steps of the drain and body envelopes, and the terms in vds
# and vsb (powers, with the name suffix) that every coefficient gets
DRAIN_LEVELS = [-2, -1, 0, 1, 2]
BODY_LEVELS = [-1, 0, 1]
M1_TERMS = {(0, 0): "", (1, 0): "vds", (2, 0): "vds2", (3, 0): "vds3",
            (0, 1): "vsb", (0, 2): "vsb2", (1, 1): "vdsvsb"}

# pinned nets of the transconductor, ports first, then inner nets
PORTS = ["g", "s", "e", "out", "i_gate", "i_base", "gain_low", "vdd"]
INNER = ["x", "b", "c1", "vcas_a", "vcas_b", "vcas_s"]
NETS = PORTS + INNER
BIAS_NETS = ["i_gate", "i_base", "vdd"]

# capacitances that belong to M1 and T1, by net pair, with "0" for the substrate
DEVICE_CAPS = {
    ("g", "s"): "cgs", ("g", "x"): "cgd", ("0", "g"): "cgb",
    ("s", "x"): "cds", ("0", "x"): "cdb", ("0", "s"): "csb",
    ("b", "e"): "cbe", ("b", "c1"): "cbc", ("b", "s"): "cbs",
    ("c1", "e"): "cce", ("0", "c1"): "ccs", ("0", "e"): "ces",
}
WIRE_FLOOR = 0.1e-15

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"Transient op started|^Too (few|many) parameters for subcircuit", re.I | re.M)


RUNNING = []


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Environment and ngspice
# ------------------------------------------------------------------------------

def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: file not found")
    return path.read_text()


def fill(template, values):
    text = read(TEMPLATES / template)
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def start(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    # Printed figures are read from stdout alone. With stderr in the same
    # file, a note of the solver once landed inside a printed line.
    log = open(folder / "ngspice.log", "w")
    notes = open(folder / "ngspice.err", "w")
    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=notes)
    RUNNING.append(process)
    return process, (log, notes), time.monotonic()


def finish(folder, started):
    process, files, begun = started
    code = process.wait()
    for file in files:
        file.close()
    text = read(folder / "ngspice.log")
    messages = text + "\n" + read(folder / "ngspice.err")
    found = [line.strip() for line in messages.splitlines() if ERRORS.search(line)]
    if code != 0 or found:
        reason = "; ".join(found[:3]) or f"exit code {code}"
        raise BenchError(f"ngspice failed in {folder.name}: {reason}; see {folder / 'ngspice.log'} "
                         f"and {folder / 'ngspice.err'}")
    return text, time.monotonic() - begun


def simulate(folder, deck):
    return finish(folder, start(folder, deck))


def printed(text, names, where):
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise BenchError(f"{where}: {name} was not printed")
        values[name] = fit.number_of(found[-1], f"{where} {name}")
    return values


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def subcircuit(text, name, where):
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"{where}: no subcircuit {name}")
    return match[1].split(), match[2]


def nets_of(body):
    nets = set()
    for line in body.splitlines():
        words = line.split()
        if words and words[0][0].lower() in "xrcmqlvidn":
            nets.update(word.lower() for word in words[1:] if "=" not in word)
    return nets


def opened_core(netlist):
    """The transconductor as simulated, with its inner nets and T1's temperature brought out as ports."""
    ports, body = subcircuit(read(netlist), "brolix_gm", netlist)
    missing = [net for net in INNER if net not in nets_of(body)]
    if missing:
        raise BenchError(f"{netlist}: brolix_gm has no net {', '.join(missing)}")
    lines = body.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"xt1\s", line, re.I)]
    if len(found) != 1 or not re.search(r"\snpn13g2\s", lines[found[0]], re.I):
        raise BenchError(f"{netlist}: brolix_gm has no single XT1 of npn13G2")
    words = lines[found[0]].split()
    lines[found[0]] = " ".join(words[:5] + ["rise", "npn13G2_5t"] + words[6:])
    body = "\n".join(lines) + "\n"
    return f".subckt brolix_gm_open {' '.join(ports + INNER)} rise\n{body}.ends brolix_gm_open\n"


def model_core(name, extra_ports, wires):
    """The schematic transconductor with M1 and T1 replaced by the Verilog-A pair."""
    ports, body = subcircuit(read(CORE), "brolix_gm", CORE)
    lines = []
    devices = {}
    for line in body.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper() in ("XM1", "XT1"):
            devices[words[0].upper()] = words[1:5]
            continue
        lines.append(line)
    if set(devices) != {"XM1", "XT1"}:
        raise BenchError(f"{CORE}: XM1 or XT1 not found")

    drain, gate, source, bulk = devices["XM1"]
    collector, base, emitter, substrate = devices["XT1"]
    if bulk != substrate:
        raise BenchError(f"{CORE}: M1 bulk {bulk} and T1 substrate {substrate} differ")
    lines.append(f"Nmbds {gate} {source} {drain} {base} {emitter} {collector} {bulk} mbds")

    # extracted wiring that the schematic lacks, "0" being the substrate
    for index, ((first, second), value) in enumerate(sorted(wires.items())):
        first = bulk if first == "0" else first
        lines.append(f"Cwire{index} {first} {second} {value:.6e}")
    return f".subckt {name} {' '.join(ports + extra_ports)}\n" + "\n".join(lines) + f"\n.ends {name}\n"


def model_card(parameters):
    lines = [".model mbds brolix_mbds"]
    for name, value in parameters.items():
        lines.append(f"+ {name:<9} = {value:.10e}")
    return "\n".join(lines) + "\n"


def top(replacements):
    """The amplifier's top cell, with instance lines replaced by name."""
    ports, body = subcircuit(read(TOP), "brolix", TOP)
    lines = []
    seen = set()
    for line in body.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0] in replacements:
            seen.add(words[0])
            lines.append(replacements[words[0]](words))
        else:
            lines.append(line)
    if seen != set(replacements):
        raise BenchError(f"{TOP}: instance {', '.join(sorted(set(replacements) - seen))} not found")
    return f".subckt brolix {' '.join(ports)}\n" + "\n".join(lines) + "\n.ends brolix\n"


def trim_file(work):
    """The held trim code, or the code that a sweep sets through SIGNOFF_TRIM_CODE."""
    code = os.environ.get("SIGNOFF_TRIM_CODE", "")
    if not code:
        return TRIM
    if not re.fullmatch(r"[0-7](\.0*)?", code):
        raise BenchError(f"SIGNOFF_TRIM_CODE is '{code}', expected a code from 0 to 7")
    text, count = re.subn(r"^\.param trim_code = \S+$", f".param trim_code = {int(float(code))}",
                          read(TRIM), flags=re.M)
    if count != 1:
        raise BenchError(f"{TRIM}: no single '.param trim_code' line")
    path = work / "trim.spice"
    path.write_text(text)
    return path


def two_tone_deck(header, includes, trim=TRIM):
    """The iip3 bench's own deck, with the amplifier taken from the given files."""
    text = read(TWO_TONE)
    title, _, rest = text.partition("\n")
    for old in (".include ../circuit/brolix.spice\n", ".include ../benches/trim.spice\n"):
        if old not in rest:
            raise BenchError(f"{TWO_TONE}: line '{old.strip()}' not found")
    rest = rest.replace(".include ../circuit/brolix.spice\n",
                        "".join(f".include {path}\n" for path in [header, *includes]))
    rest = rest.replace(".include ../benches/trim.spice\n", f".include {trim}\n")

    # the deck's other includes are relative to benches/, not to the run folder
    rest = re.sub(r"^\.include \.\./", f".include {ROOT}/", rest, flags=re.M)
    return f"{title}\n{rest}"


def nodesets(bias):
    """Starting voltages for the model's operating point, named as in the two-tone deck."""
    deck = re.search(r"^(x\w+)\s+(.*?)\s+brolix\s*$", read(TWO_TONE), re.M | re.I)
    if not deck:
        raise BenchError(f"{TWO_TONE}: no instance of brolix")
    ports, body = subcircuit(read(TOP), "brolix", TOP)
    core = re.search(r"^(x\w+)\s+(.*?)\s+brolix_gm\s*$", body, re.M | re.I)
    if not core:
        raise BenchError(f"{TOP}: no instance of brolix_gm")
    outer = dict(zip(ports, deck[2].split()))
    inner = dict(zip(subcircuit(read(CORE), "brolix_gm", CORE)[0], core[2].split()))
    names = {}
    for net in NETS:
        if net in inner:
            name = inner[net]
            names[net] = outer.get(name, f"{deck[1]}.{name}")
        else:
            names[net] = f"{deck[1]}.{core[1]}.{net}"
    return ".nodeset " + " ".join(f"v({names[net].lower()})={bias[net]:.6e}" for net in NETS) + "\n"


def intercept(folder):
    fourier = folder / "fourier.txt"
    done = subprocess.run(["tclsh", str(TEMPLATES / "iip3.tcl"), str(fourier)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"{folder.name}: {done.stderr.strip() or done.stdout.strip()}")
    return printed(done.stdout, ["iip3_dbm"], f"{folder.name} two-tone")


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def admittance_runs(nets):
    runs = []
    for net in nets:
        runs += [f"alter @v{net}[acmag] = 1",
                 f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                 f"wrdata y_{net}.txt " + " ".join(f"i(v{other})" for other in nets),
                 f"alter @v{net}[acmag] = 0"]
    return "\n".join(runs)


def sources(nets, bias):
    return "\n".join(f"V{net:<7} {net:<7} 0  dc {bias[net]:.10e} ac 0" for net in nets)


def sweep_name(key):
    drain, body = key
    return f"m1_d{drain:+d}_b{body:+d}".replace("+", "p").replace("-", "m")


def pinned_deck(header, cells, block, bias, sweeps, rise=None):
    sweep_lines = []
    for name, net, span, columns, offsets in sweeps:
        step = 2 * span / SWEEP_POINTS
        centre = bias[net] + offsets.get(net, 0.0)
        sweep_lines += [f"alter v{other} dc = {bias[other] + shift:.10e}" for other, shift in offsets.items()]
        sweep_lines += [f"dc v{net} {centre - span:.10e} {centre + span + step / 2:.10e} {step:.10e}",
                        f"wrdata {name}.txt " + " ".join(columns)]
        sweep_lines += [f"alter v{other} dc = {bias[other]:.10e}" for other in offsets]
    lines = sources(NETS, bias)
    if rise is not None:
        lines += f"\nVrise   rise    0  dc {rise:.10e}"
    return fill("block.sp", {"HEADER": header, "CELLS": cells, "BLOCK": block,
                             "THERMAL": "" if rise is None else "rise",
                             "SOURCES": lines, "SWEEPS": "\n".join(sweep_lines),
                             "ADMITTANCES": admittance_runs(NETS)})


def admittances(folder, nets=NETS):
    matrix = {}
    for column in nets:
        path = folder / f"y_{column}.txt"
        try:
            table = fit.read_table(path)
        except fit.FitError as error:
            raise BenchError(str(error)) from None
        for row in nets:
            values = fit.vector(table, f"i(v{row})", path)
            if len(values) != 1 or not isinstance(values[0], complex):
                raise BenchError(f"{path}: i(v{row}) is not one complex point")
            matrix[(row, column)] = -complex(values[0])
    return matrix


# Each pair of nets gets the capacitance that both rows agree on. The bias
# generator's conductances are left out, because a resistor here would take
# its share of the DC bias currents.
def bias_network(matrix, omega):
    lines = []
    for index, ((first, second), value) in enumerate(sorted(fit.capacitances(matrix, BIAS_NETS, omega).items())):
        if value > 0:
            lines.append(f"Cbias{index} {'vss' if first == '0' else first} {second} {value:.6e}")
    return lines


# ------------------------------------------------------------------------------
# Bench steps
# ------------------------------------------------------------------------------

def operating_point(work, header, netlist, trim, timing):
    text, timing["op"] = simulate(work / "op", fill("op.sp", {
        "HEADER": header, "NETLIST": netlist, "TRIM": trim, "PIN": PIN_DBM}))
    names = [f"op_{net}" for net in NETS] + ["bias_gate", "bias_base"]
    names += [f"tone_{pair}_{side}" for pair in ("gs", "be", "ds", "sb") for side in ("low", "high")]
    op = printed(text, names, "op")
    op["bias"] = {net: op[f"op_{net}"] for net in NETS}
    for pair in ("gs", "be", "ds", "sb"):
        op[f"envelope_{pair}"] = op[f"tone_{pair}_low"] + op[f"tone_{pair}_high"]
    return op


def bias_loading(work, header, netlist, trim, bias):
    folder = work / "bias"
    simulate(folder, fill("bias.sp", {"HEADER": header, "NETLIST": netlist, "TRIM": trim,
                                      "SOURCES": sources(BIAS_NETS, bias),
                                      "ADMITTANCES": admittance_runs(BIAS_NETS)}))
    return bias_network(admittances(folder, BIAS_NETS), 2 * math.pi * FREQUENCY)


def self_heating(work, header, cells, bias, timing):
    text, timing["thermal"] = simulate(work / "thermal", fill("thermal.sp", {
        "HEADER": header, "CELLS": cells, "SOURCES": sources(NETS, bias), "BEAT": f"{BEAT:g}"}))
    heat = printed(text, ["op_rise", "heat_re", "heat_im"], "thermal")
    admittance = 1 / complex(heat["heat_re"], heat["heat_im"])
    return heat["op_rise"], {"rth_t1": 1 / admittance.real, "cth_t1": admittance.imag / (2 * math.pi * BEAT)}


def m1_offsets(op):
    offsets = {}
    for drain in DRAIN_LEVELS:
        for body in BODY_LEVELS:
            lift = body * op["envelope_sb"]
            offsets[(drain, body)] = {"x": drain * op["envelope_ds"] + lift, "s": lift, "g": lift}
    return offsets


def polynomials(folder, op, m1_sweeps, t1_sweeps):
    bias = op["bias"]
    vgs_bias = bias["g"] - bias["s"]
    vbe_bias = bias["b"] - bias["e"]
    span_gs = SPAN_FACTOR * op["envelope_gs"]
    span_be = SPAN_FACTOR * op["envelope_be"]

    # M1 at each drain and body offset, then each coefficient across offsets
    series, residuals = {}, {}
    for key in m1_sweeps:
        table = fit.read_table(folder / f"{sweep_name(key)}.txt")
        gate = fit.vector(table, "v(g)") - fit.vector(table, "v(s)")
        drain = -(fit.vector(table, "i(vx)") + fit.vector(table, "i(vout)"))
        series[key], residuals[key] = fit.fit_series(gate, drain, vgs_bias, span_gs, ORDER)
    steps = {(d * op["envelope_ds"], b * op["envelope_sb"]): series[(d, b)] for d, b in m1_sweeps}
    beta = fit.fit_surface(steps, M1_TERMS)

    # T1 at its operating temperature and a step either side
    for name in t1_sweeps:
        table = fit.read_table(folder / f"{name}.txt")
        base = fit.vector(table, "v(b)") - bias["e"]
        collector = -(fit.vector(table, "i(vc1)") + fit.vector(table, "i(vvdd)"))
        series[name], residuals[name] = fit.fit_series(base, collector, vbe_bias, span_be, ORDER)
    alpha = series["t1"]
    alpha_dt = (series["t1_hot"] - series["t1_cold"]) / (2 * TEMPERATURE_STEP)

    parameters = {"vgs_bias": vgs_bias, "vds_bias": bias["x"] - bias["s"], "vsb_bias": bias["s"],
                  "vgs_span": span_gs, "id_bias": beta[(0, 0)][0]}
    parameters.update({f"beta{n}": beta[(0, 0)][n] for n in range(1, ORDER + 1)})
    for term, suffix in M1_TERMS.items():
        if term != (0, 0):
            parameters.update({f"beta{n}_{suffix}": beta[term][n] for n in range(ORDER + 1)})
    parameters.update({"vbe_bias": vbe_bias, "vce_bias": bias["c1"] - bias["e"], "vbe_span": span_be,
                       "ic_bias": alpha[0]})
    parameters.update({f"alpha{n}": alpha[n] for n in range(1, ORDER + 1)})
    parameters.update({f"alpha{n}_dt": alpha_dt[n] for n in range(ORDER + 1)})
    return parameters, max(residuals.values())


# Transit delays make the transadmittances lag, so the output side of the g-x
# and b-c1 pairs reads more capacitance than the input side. The delay is taken
# from that difference and removed before the capacitances are read.
def port_capacitances(extracted, modelled, parameters):
    omega = 2 * math.pi * FREQUENCY
    difference = {key: extracted[key] - modelled[key] for key in extracted}
    for output, control, reference, gain, delay in (("x", "g", "s", "beta1", "tau_m1"),
                                                    ("c1", "b", "e", "alpha1", "tau_t1")):
        lag = -(difference[(output, control)] - difference[(control, output)]).imag / omega
        parameters[delay] = lag / parameters[gain]
        difference[(output, control)] += 1j * omega * lag
        difference[(output, reference)] -= 1j * omega * lag

    wires = {}
    for pair, value in fit.capacitances(difference, NETS, omega, inputs=("g", "b")).items():
        if pair in DEVICE_CAPS:
            parameters[DEVICE_CAPS[pair]] = max(value, 0.0)
        elif abs(value) > WIRE_FLOOR:
            wires[pair] = max(value, 0.0)
    parameters["gce"] = max(difference[("c1", "c1")].real, 0.0)
    parameters["gpi"] = max(difference[("b", "b")].real, 0.0)
    return wires


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def fitted_model(work, header, netlist, trim, timing):
    """Fits the model at the corner and writes the cells that replace the transconductor and bias."""

    # operating point, envelopes and the bias generator's loading
    op = operating_point(work, header, netlist, trim, timing)
    bias = op["bias"]
    loading = bias_loading(work, header, netlist, trim, bias)

    # transistor block at T1's own temperature
    cells = work / "open_core.spice"
    cells.write_text(opened_core(netlist))
    bias["rise"], thermal = self_heating(work, header, cells, bias, timing)
    m1_sweeps = m1_offsets(op)
    t1_sweeps = {"t1": {}, "t1_hot": {"rise": TEMPERATURE_STEP}, "t1_cold": {"rise": -TEMPERATURE_STEP}}
    sweeps = [(sweep_name(key), "g", SPAN_FACTOR * op["envelope_gs"], ["v(g)", "v(s)", "i(vx)", "i(vout)"],
               offsets) for key, offsets in m1_sweeps.items()]
    sweeps += [(name, "b", SPAN_FACTOR * op["envelope_be"], ["v(b)", "i(vc1)", "i(vvdd)"], offsets)
               for name, offsets in t1_sweeps.items()]
    block_folder = work / "block"
    _, timing["block"] = simulate(block_folder, pinned_deck(header, cells, "brolix_gm_open", bias, sweeps,
                                                            bias["rise"]))

    # coefficients, then port capacitances against the bare polynomials
    try:
        parameters, residual = polynomials(block_folder, op, m1_sweeps, t1_sweeps)
    except fit.FitError as error:
        raise BenchError(f"fit: {error}") from None
    parameters.update(thermal)
    bare = work / "bare_core.spice"
    bare.write_text(model_card(parameters) + model_core("brolix_gm_open", INNER, {}))
    bare_folder = work / "bare"
    simulate(bare_folder, pinned_deck(header, bare, "brolix_gm_open", bias, []))
    wires = port_capacitances(admittances(block_folder), admittances(bare_folder), parameters)

    # Model two-tone. The polynomials are far from the devices' own laws away
    # from the operating point, so the solver starts from the transistors' one.
    model_cells = work / "model_cells.spice"
    replaced = {
        "xgm": lambda words: " ".join(words[:-1] + ["brolix_gm_model"]),
        "xbias": lambda words: "\n".join([f"Igate vdd i_gate dc {op['bias_gate']:.10e}",
                                           f"Ibase vdd i_base dc {op['bias_base']:.10e}", *loading]),
    }
    model_cells.write_text(model_card(parameters) + model_core("brolix_gm_model", [], wires) + top(replaced)
                           + nodesets(bias))

    # record of the fit
    summary = [f"{name} = {value:.6e}" for name, value in parameters.items()]
    summary += [f"wire {first}-{second} = {value:.4e}" for (first, second), value in sorted(wires.items())]
    summary += [f"bias {line}" for line in loading]
    summary += [f"fit_residual = {residual:.3e}"]
    (work / "summary.txt").write_text("\n".join(summary) + "\n")
    return model_cells


def run():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    work = pathlib.Path(setting("SIGNOFF_DIR")) / "model"
    work.mkdir(parents=True, exist_ok=True)
    trim = trim_file(work)
    timing = {}

    # transistor two-tone, beside the block runs
    transistor_top = work / "transistor_top.spice"
    transistor_top.write_text(top({}))
    transistor_folder = work / "transistor"
    transistor_run = start(transistor_folder, two_tone_deck(header, [netlist, transistor_top], trim))

    model_cells = fitted_model(work, header, netlist, trim, timing)
    _, timing["model"] = simulate(work / "two_tone", two_tone_deck(header, [netlist, model_cells], trim))
    model = intercept(work / "two_tone")

    _, timing["transistor"] = finish(transistor_folder, transistor_run)
    transistor = intercept(transistor_folder)
    with open(work / "summary.txt", "a") as summary:
        summary.write("".join(f"seconds_{name} = {value:.1f}\n" for name, value in timing.items()))

    return [("iip3_error_db", abs(model["iip3_dbm"] - transistor["iip3_dbm"])),
            ("iip3_model_dbm", model["iip3_dbm"]),
            ("iip3_transistor_dbm", transistor["iip3_dbm"])]


def report(figures_of, program):
    """Runs a bench body, prints its figures, and gives the exit code."""
    try:
        figures = figures_of()
    except (BenchError, fit.FitError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    finally:
        for process in RUNNING:
            if process.poll() is None:
                process.kill()
    for name, value in figures:
        if not math.isfinite(value):
            print(f"{program}: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(report(run, "model.py"))
