import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CONTROL = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*\n?", re.M | re.S | re.I)
HELD = re.compile(r"^held (\w+) = (\S+)$", re.M)
CPU = re.compile(r"^ngspice cpu seconds = (\S+)$", re.M)
NOISE = re.compile(r"^noise_na = (\S+)$", re.M)
MODEL_SOURCES = (ROOT / "model" / "model_draws.sv", ROOT / "model" / "slice_model.sv", BENCHES / "model_plusargs.sv",
                 BENCHES / "model_screen.sv")
MODEL_INPUTS = ("difference_na", "margin_plus_na", "margin_minus_na", "offset_na", "noise_na")
TYPICAL = ("tt", 1.2, 27.0)
SWEEP_INCLUDE = f".include {BENCHES / 'gate_sweep.spice'}\n"
HELD_PARAMETER = re.compile(r"^\.param held_(\w+) = (\S+)$", re.M)
TYPICAL_INCLUDES = (f".include {BENCHES / 'typical_corner.spice'}\n", f".include {BENCHES / 'typical_held.spice'}\n")
MEASURE = re.compile(r"^\.meas\b.*\n", re.M | re.I)
PARAMETERS = ("noise_na", "cgu_na", "difference_na", "margin_plus_na", "margin_minus_na", "threshold_gain_na",
              "offset_na")


class SimulationError(RuntimeError):
    pass


def deck(title, body, *includes):
    lines = [f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    return "\n".join(lines + [f".include {path}" for path in includes] + [body, ".end", ""])


def body(bench):
    """The bench file with each include made absolute, and the inner nodes of the core in the drawn form."""
    text = re.sub(r"^\.include (\S+)$", lambda match: f".include {BENCHES / match.group(1)}",
                  (BENCHES / f"{bench}.sp").read_text(), flags=re.M)
    return drawn_nodes(text)


def drawn_nodes(text):
    """The node xcore.xs0.dp of the schematic is xcore.xs0_dp in the extracted core, where the slices are flat.

    signoff renames such nodes in a plain deck but not in the decks that a command writes, and a current source on
    a node that no longer exists would only make a new one, so the names are changed here in the same way."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if not re.search(r"^\.subckt core4\b(?:(?!^\.ends).)*\bxs0_dp\b", netlist, re.I | re.M | re.S):
        return text
    return re.sub(r"(?i)(?<![\w.])(xcore\.)((?:x\w*\.)+)", lambda match: match[1] + match[2].replace(".", "_"), text)


def operating_point_deck(bench, folder, point=None):
    """The bench's own elements with the bias block added after them, and its operating points in place of its analyses.

    The bias instance comes last so that every device of the bench draws the same mismatch here as in the screen,
    and the bias draws from the stream after them rather than repeating their numbers."""
    def keep(match):
        path = Path(match.group(1))
        return "" if path.name == "held_sources.spice" or ".control" in path.read_text() else match.group(0)

    elements = CONTROL.sub("", body(bench))
    elements = re.sub(r"^\.include (\S+)\n", keep, elements, flags=re.M)
    return deck(f"{bench} bias point", elements + f".include {BENCHES / (point or bench + '_point.spice')}\n")


def parameter_deck(bench, *before):
    """The bench's elements with slice_parameters.spice after them, which brings its own clock and margin selects in
    place of the bench's. Its extra devices come last, so the slice keeps the draw that it has in the screen."""
    elements = MEASURE.sub("", CONTROL.sub("", body(bench)))
    for source in ("vck", "vmp", "vmn"):
        elements, count = re.subn(rf"^{source} .*\n", "", elements, flags=re.M | re.I)
        if count != 1:
            raise SimulationError(f"{bench} has {count} sources named {source}, not one")
    return elements + "".join(before) + f".include {BENCHES / 'slice_parameters.spice'}\n"


def model_parameters(log):
    """The model's parameters that a parameter run printed, in nA."""
    found = {}
    for name in PARAMETERS:
        values = re.findall(rf"^{name} = (\S+)$", log, re.M)
        if len(values) != 1:
            raise SimulationError(f"the parameter run printed {name} {len(values)} times, not once")
        value = float(values[0])
        if not math.isfinite(value):
            raise SimulationError(f"the parameter run printed {name} = {values[0]}")
        found[name] = value
    return found


def run(name, text, folder, echo=True):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "ROOT": str(ROOT)})
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if echo:
        print(log, flush=True)
    if result.returncode != 0 or re.search(r"timestep too small|^error|simulation interrupted", log, re.I | re.M):
        raise SimulationError(f"ngspice failed on {path.name}")
    seconds = CPU.findall(log)
    if len(seconds) != 1:
        raise SimulationError(f"{path.name} printed {len(seconds)} cpu times")
    return log, float(seconds[0])


def held_values(log):
    """The held values that an operating point printed, as text, each voltage with a positive resistance beside it."""
    held = {}
    for name, text in HELD.findall(log):
        if name in held:
            raise SimulationError(f"the operating point printed held {name} twice")
        value = float(text)
        if not math.isfinite(value) or (name.endswith("_resistance") and value <= 0):
            raise SimulationError(f"the operating point printed held {name} = {text}")
        held[name] = text
    if not held:
        raise SimulationError("the operating point printed no held voltages")

    voltages = {name for name in held if not name.endswith("_resistance")}
    behind = {name.removesuffix("_resistance") for name in held if name.endswith("_resistance")}
    if voltages != behind:
        raise SimulationError(f"held values without their pair: {', '.join(sorted(voltages ^ behind))}")
    return held


def held_point(bench, folder, point=None, echo=True):
    """The operating point of this draw, written as held values for the decks that follow. Returns their file and
    the CPU seconds."""
    log, seconds = run("point", operating_point_deck(bench, folder, point), folder, echo)
    held = held_values(log)

    # The held values enter the screen as parameters, and as control variables for a later alterparam.
    values = folder / "held_values.spice"
    values.write_text("".join(f".param held_{name} = {value}\n" for name, value in held.items()) + ".control\n"
                      + "".join(f"set held_{name} = {value}\n" for name, value in held.items()) + ".endc\n")
    return values, seconds


def held_screen(bench, folder):
    """The operating point of this draw, then the screen on sources held at it. Returns the screen's log, the CPU
    seconds of both and the file of held values."""
    values, point_seconds = held_point(bench, folder)
    log, screen_seconds = run("screen", deck(bench, body(bench), values), folder)
    return log, point_seconds + screen_seconds, values


def held_noise(log):
    """The pair noise in nA that a screen took from its .noise run."""
    found = NOISE.findall(log)
    if len(found) != 1:
        raise SimulationError(f"the screen printed {len(found)} noise estimates")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise SimulationError(f"the screen printed noise_na = {found[0]}")
    return found[0]


def bias_block_deck(bench, noise_na):
    """The screen with the bias block itself in place of the held sources, after the bench's devices as in the
    operating point, so that every device draws the mismatch that it drew there.

    The noise copy's estimate on the bias block differs from the one behind the held resistance by about 0.1%, so
    the screen takes the held screen's estimate in place of its own and both see the same noise currents."""
    elements, sources = re.subn(r"^\.include \S+/held_sources\.spice\n", "", body(bench), flags=re.M)
    elements, estimates = re.subn(r"^let sigma = onoise_total$", f"let sigma = {noise_na}e-9", elements, flags=re.M)
    if sources != 1 or estimates != 1:
        raise SimulationError(f"{bench} has {sources} held-source includes and {estimates} noise estimates, not one")
    return deck(f"{bench} on the bias block", elements + f".include {BENCHES / 'bias_fixture.spice'}\n")


def icarus(name, sources, arguments, folder, overrides=()):
    """Compile the sources with Icarus and run them once. Writes what the run printed to NAME.txt and returns it."""
    program = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", *(f"-P{item}" for item in overrides), "-o",
                               str(program), *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        raise SimulationError(f"iverilog failed on {name}: {compiled.stdout}{compiled.stderr}")

    result = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.txt").write_text(result.stdout)
    if result.returncode != 0 or result.stderr.strip():
        raise SimulationError(f"{name} failed: {result.stdout[-2000:]}{result.stderr}")
    return result.stdout


def model_arguments(parameters, seed):
    return [f"+{name}={parameters[name]:.6f}" for name in MODEL_INPUTS] + [f"+seed={seed}"]


def print_parameters(parameters):
    for name in PARAMETERS:
        print(f"{name} = {parameters[name]:.4f}")


def at_typical():
    corner = (os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    return corner == TYPICAL


def model_params(folder):
    """The model's parameters of one slice_screen instance at this corner, and at typical with the same draw, and
    the part of the drift of dI that a threshold difference does not explain.

    Each pair device's typical current is matched on a mismatch-free device's gate sweep at typical, which gives the
    threshold shift that alone would explain it. The same shift on the corner's sweep gives the current that the
    device would carry at the corner if it differed only in threshold. A threshold difference moves dI with gm/I,
    more at the cold corner and less at the hot one, and never changes its sign, so only what is left is a drift
    that can flip a bit. It comes mostly from the current-factor and length mismatch."""
    typical = at_typical()
    values, seconds = held_point("slice_screen", folder, None if typical else "core_flips_point.spice")
    held = {name: float(value) for name, value in HELD_PARAMETER.findall(values.read_text())}

    conditions = [("corner", (), held["vbc"])]
    if not typical:
        conditions.append(("typical", TYPICAL_INCLUDES, held["vbc_typical"]))
    found = {}
    for condition, before, gate in conditions:
        text = deck(f"model_params at {condition}", parameter_deck("slice_screen", *before, SWEEP_INCLUDE), values)
        log, run_seconds = run(f"parameters_{condition}", text, folder, echo=False)
        sweep = folder / f"gate_sweep_{condition}.txt"
        (folder / "gate_sweep.txt").replace(sweep)
        found[condition] = model_parameters(log), gate_sweep(sweep), gate
        seconds += run_seconds
    corner, corner_sweep, corner_gate = found["corner"]
    reference, typical_sweep, typical_gate = found.get("typical", found["corner"])

    # each device's typical current as a threshold shift, carried to the corner
    predicted = []
    for current in pair_currents(reference):
        shift = typical_gate - numpy.interp(math.log(current), typical_sweep[1], typical_sweep[0])
        predicted.append(math.exp(numpy.interp(corner_gate - shift, *corner_sweep)))
    drift = corner["difference_na"] - (predicted[0] - predicted[1])
    margin = (corner["margin_plus_na"] + corner["margin_minus_na"]) / 2

    print_parameters(corner)
    print(f"typical_cgu_na = {reference['cgu_na']:.4f}")
    print(f"typical_difference_na = {reference['difference_na']:.4f}")
    print(f"threshold_difference_na = {predicted[0] - predicted[1]:.4f}")
    print(f"drift_na = {drift:.4f}")
    print(f"drift_per_margin = {abs(drift) / margin:.5f}")
    return seconds


def pair_currents(parameters):
    """I(M1) and I(M2) in nA, from the pair's mean current and difference."""
    mean, difference = parameters["cgu_na"], parameters["difference_na"]
    currents = (mean + difference / 2, mean - difference / 2)
    if min(currents) <= 0:
        raise SimulationError(f"a pair device carries no current: mean {mean} nA, difference {difference} nA")
    return currents


def gate_sweep(path):
    """Gate voltage against the log of the current in nA, rising, from the sweep that gate_sweep.spice wrote."""
    try:
        lines = path.read_text().splitlines()
        table = numpy.loadtxt(lines[1:], ndmin=2) if len(lines) > 2 else numpy.zeros((0, 2))
    except (OSError, IndexError, ValueError) as error:
        raise SimulationError(f"cannot read the gate sweep {path.name}: {error}") from None
    if not lines or lines[0].split()[1:] != ["i(vsweepdrain)"] or table.shape[1] != 2 or len(table) < 2:
        raise SimulationError(f"{path.name} is not a sweep of i(vsweepdrain)")
    gate, current = table[:, 0], table[:, 1]
    if numpy.any(current <= 0) or numpy.any(numpy.diff(current) <= 0):
        raise SimulationError(f"{path.name} does not hold a current that rises with the gate")
    return gate, numpy.log(current * 1e9)


def post(name):
    result = subprocess.run([sys.executable, "-m", "readout.post", name], cwd=ROOT)
    if result.returncode != 0:
        raise SimulationError("the waveform readout failed")


def main(bench, real_bias=False):
    folder = Path(os.environ["SIGNOFF_DIR"])
    if bench == "model_params":
        print(f"ngspice cpu seconds = {model_params(folder):.1f}")
        return

    log, seconds, values = held_screen(bench, folder)

    # the model of the same draw, from its own parameters, through the same decisions
    if bench == "slice_screen" and not real_bias:
        text = deck(f"{bench} model parameters", parameter_deck(bench), values)
        parameter_log, parameter_seconds = run("parameters", text, folder, echo=False)
        seconds += parameter_seconds
        parameters = model_parameters(parameter_log)
        print_parameters(parameters)
        print(icarus("model", MODEL_SOURCES, model_arguments(parameters, os.environ["SIGNOFF_SEED"]), folder))

    # the same draw and seeded noise once more with the bias block in place of the held sources
    if real_bias:
        block = folder / "bias_block"
        block.mkdir(exist_ok=True)
        _, block_seconds = run("screen", bias_block_deck(bench, held_noise(log)), block)
        seconds += block_seconds

    # the post script prints the figures from the screen's waveforms
    post(f"{bench}_real_bias" if real_bias else bench)
    print(f"ngspice cpu seconds = {seconds:.1f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("slice_screen", "core_flips", "model_params"))
    parser.add_argument("--real-bias", action="store_true",
                        help="screen the draw again on the bias block and compare bits and masks")
    arguments = parser.parse_args()
    if arguments.real_bias and arguments.bench != "slice_screen":
        parser.error("core_flips switches its held values inside the screen and has no bias-block twin")
    try:
        main(arguments.bench, arguments.real_bias)
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"held_bias: {error}", file=sys.stderr)
        sys.exit(1)
