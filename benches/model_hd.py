import itertools
import math
import os
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import held_bias  # noqa: E402
from readout.screen import hamming  # noqa: E402

DIES = 128
SLICES = 16
BASE_SEED = 1
BENCH = "slice_screen"
KIT_DEVICE = "sg13g2_lv_nmos"
KIT_COEFFICIENTS = ("delvto", "factuo", "dw", "dl")
COPIES = ("nominal", "wide", "long")
SWEEP_STEP = 0.0625
SWEEP_SIGMAS = 6
SWEEP_FILE = "threshold_sweep.txt"
MODEL_SOURCES = (ROOT / "rtl" / "controller.sv", ROOT / "model" / "model_draws.sv", ROOT / "model" / "slice_model.sv",
                 ROOT / "model" / "mooring_id_model.sv", ROOT / "benches" / "model_plusargs.sv",
                 ROOT / "benches" / "model_hd.sv")

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.I)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}
DECISION = re.compile(r"^vdecision decision 0 (\S.*?)\s*$", re.M)
COPY = re.compile(r"^copy (\w+) = (\S+)$", re.M)
DIE = re.compile(r"die (\d+) id ([0-9a-f]{4}) mask ([0-9a-f]{4})")

SimulationError = held_bias.SimulationError


def spice_number(text):
    """A SPICE number with an optional scale suffix and nothing after it."""
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match[1]) * SCALE[match[2] and match[2].lower()]
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def printed_number(text, what):
    """A finite number that a run printed."""
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"{what} is not finite: {text!r}")
    return value


def kit_coefficients(text, device=KIT_DEVICE):
    """The device's four mismatch coefficients from the kit's mismatch library, each given once and positive."""
    found = {}
    for name in KIT_COEFFICIENTS:
        values = re.findall(rf"^\s*\.param\s+{device}_{name}_mm\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if len(values) != 1:
            raise ValueError(f"the kit's mismatch library gives {device}_{name}_mm {len(values)} times, not once")
        value = spice_number(values[0])
        if value <= 0:
            raise ValueError(f"the kit's mismatch library gives {device}_{name}_mm = {values[0]}")
        found[name] = value
    return found


def kit_library():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"


def pair_device(netlist):
    """The parameters of the current pair's devices, XM1 and XM2 of the cgu subcircuit, which must be equal."""
    cells = re.findall(r"^\.subckt cgu\b.*?^\.ends\b", netlist, re.M | re.S | re.I)
    if len(cells) != 1:
        raise ValueError(f"the netlist holds {len(cells)} cgu subcircuits, not one")
    found = []
    for device in ("xm1", "xm2"):
        lines = re.findall(rf"^{device}(?:\s+\S+){{4}}\s+sg13_lv_nmos\b([^$\n]*)", cells[0], re.M | re.I)
        if len(lines) != 1:
            raise ValueError(f"the cgu subcircuit holds {len(lines)} sg13_lv_nmos devices named {device}, not one")
        parameters = {}
        for item in lines[0].split():
            name, equals, value = item.partition("=")
            if not equals or not value or name.lower() in parameters:
                raise ValueError(f"the pair device {device} has an unexpected parameter {item!r}")
            parameters[name.lower()] = value
        found.append(parameters)
    if found[0] != found[1]:
        raise ValueError("the two pair devices are drawn differently")
    if "w" not in found[0] or "l" not in found[0]:
        raise ValueError("the pair devices give no w or no l")
    return found[0]


def device_sigmas(coefficients, width, length, multiplier=1):
    """One device's sigmas as the kit draws them. Threshold and current factor scale with the area in um2, width
    and length are absolute."""
    root_area = math.sqrt(multiplier * width * length * 1e12)
    return {"threshold_mv": coefficients["delvto"] / root_area * 1e3, "factor": coefficients["factuo"] / root_area,
            "width_m": coefficients["dw"], "length_m": coefficients["dl"]}


def threshold_spread(points):
    """Mean and sigma of the current over a normal threshold draw, from currents on an even grid of sigmas.

    The pair runs in weak inversion, where the current is exponential in the threshold, so the slope at the drawn
    threshold alone would give a sigma about a fifth short of the kit's draws."""
    steps = [z for z, _ in points]
    if len(points) < 3 or any(abs(b - a - SWEEP_STEP) > 1e-9 for a, b in zip(steps, steps[1:])):
        raise ValueError("the threshold sweep is not an even grid")
    if steps[0] > -SWEEP_SIGMAS + 1e-9 or steps[-1] < SWEEP_SIGMAS - 1e-9:
        raise ValueError(f"the threshold sweep spans {steps[0]:g} to {steps[-1]:g} sigma, short of {SWEEP_SIGMAS}")
    weights = [math.exp(-z * z / 2) for z in steps]
    total = sum(weights)
    mean = sum(weight * current for weight, (_, current) in zip(weights, points)) / total
    variance = sum(weight * (current - mean) ** 2 for weight, (_, current) in zip(weights, points)) / total
    return mean, math.sqrt(variance)


def device_terms(threshold_sigma_na, sigmas, currents):
    """The sigma of one device's current that each of the kit's draws gives, in nA.

    A weak-inversion current is proportional to the mobility, so the current factor's term is the current itself
    times its sigma. Width and length are the differences of copies drawn one sigma larger."""
    return {"threshold": threshold_sigma_na,
            "factor": currents["nominal"] * sigmas["factor"],
            "width": currents["wide"] - currents["nominal"],
            "length": currents["long"] - currents["nominal"]}


def pair_sigma(terms):
    """Sigma of the difference of two devices that draw independently."""
    return math.sqrt(2) * math.sqrt(sum(term * term for term in terms.values()))


def sensitivity_deck(parameters, sigmas, drain, held_values):
    """Mismatch-free copies of the pair device at the drain voltage and VBC of a decision, one at the drawn size,
    one a width sigma wider and one a length sigma longer, then the drawn size over a sweep of its threshold.

    The swept source gives the gate offset in threshold sigmas through a controlled source, so every point falls on
    the grid that threshold_spread expects."""
    width = spice_number(parameters["w"])
    length = spice_number(parameters["l"])
    sizes = {"nominal": (width, length), "wide": (width + sigmas["width_m"], length),
             "long": (width, length + sigmas["length_m"])}
    rest = " ".join(f"{name}={value}" for name, value in parameters.items() if name not in ("w", "l", "mm_ok"))

    lines = [f"vdecision decision 0 {drain}", "vgate gate_held 0 {held_vbc}", "vshift shift 0 dc 0",
             f"eshift gate gate_held shift 0 {sigmas['threshold_mv'] * 1e-3:.6g}"]
    for name, (copy_width, copy_length) in sizes.items():
        lines += [f"v{name} decision {name}_drain 0",
                  f"x{name} {name}_drain gate 0 0 sg13_lv_nmos w={copy_width:.6g} l={copy_length:.6g} {rest} mm_ok=0"]
    lines += [".control", "set num_threads=1", "op"]
    for name in COPIES:
        lines += [f"let {name} = i(v{name}) * 1e9", f"set {name}_text = \"$&{name}\""]
    lines += [f"echo \"copy {name} = ${name}_text\"" for name in COPIES]
    lines += [f"dc vshift {-SWEEP_SIGMAS} {SWEEP_SIGMAS} {SWEEP_STEP}", "let sweep = i(vnominal) * 1e9",
              f"wrdata {SWEEP_FILE} sweep",
              "shell sh $ROOT/benches/cpu_time.sh", "quit", ".endc"]
    return held_bias.deck("model_hd pair device sensitivities", "\n".join(lines), held_values)


def threshold_sweep(text):
    """The threshold sweep that wrdata wrote, as (sigmas, current in nA), in order and finite."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if len(words) != 2:
            raise SimulationError(f"the threshold sweep holds an unexpected line: {line!r}")
        step = printed_number(words[0], "a step of the threshold sweep")
        current = printed_number(words[1], "a current of the threshold sweep")
        if current <= 0:
            raise SimulationError(f"the threshold sweep holds {line.strip()!r}")
        points.append((step, current))
    if len(points) != 2 * SWEEP_SIGMAS / SWEEP_STEP + 1:
        raise SimulationError(f"the threshold sweep holds {len(points)} points")
    return points


def copy_currents(log):
    """The currents of the three copies in nA, each printed once and positive."""
    found = {}
    for name, text in COPY.findall(log):
        if name not in COPIES or name in found:
            raise SimulationError(f"the sensitivity run printed an unexpected copy {name}")
        value = printed_number(text, f"the current of copy {name}")
        if value <= 0:
            raise SimulationError(f"the sensitivity run printed copy {name} = {text}")
        found[name] = value
    if set(found) != set(COPIES):
        missing = ", ".join(sorted(set(COPIES) - set(found)))
        raise SimulationError(f"the sensitivity run printed no current for {missing}")
    return found


def decision_drain():
    """The drain voltage of a decision, as slice_parameters.spice holds the pair's drains."""
    found = DECISION.findall((held_bias.BENCHES / "slice_parameters.spice").read_text())
    if len(found) != 1:
        raise ValueError(f"slice_parameters.spice sets the decision's drain voltage {len(found)} times, not once")
    return found[0]


def dies(text, count=DIES):
    """ID and MASK of each die in order, from a line each."""
    found = []
    for line in text.splitlines():
        match = DIE.fullmatch(line)
        if match is None:
            raise SimulationError(f"the model bench printed an unexpected line: {line!r}")
        index, identity, mask = int(match[1]), int(match[2], 16), int(match[3], 16)
        if index != len(found):
            raise SimulationError(f"the model bench printed die {index} in place of {len(found)}")
        found.append((identity, mask))
    if len(found) != count:
        raise SimulationError(f"the model bench printed {len(found)} dies, not {count}")
    return found


def bits(value):
    return format(value, f"0{SLICES}b")


def distances(identities):
    """Hamming distance of every pair of identities."""
    return [bin(one ^ other).count("1") for one, other in itertools.combinations(identities, 2)]


def shares(found):
    """Shares of ID bits that read one and of MASK bits that are set, over every die and slice."""
    total = len(found) * SLICES
    return (sum(bin(identity).count("1") for identity, _ in found) / total,
            sum(bin(mask).count("1") for _, mask in found) / total)


def other_sigma(terms, current_na):
    """Current factor, width and length together as one sigma of a device's current over the current."""
    return math.sqrt(sum(terms[name] ** 2 for name in ("factor", "width", "length"))) / current_na


def model_run(parameters, sigma_other, folder):
    """Every die through the start-up screen in one Icarus run, which writes what it printed to dies.txt."""
    arguments = held_bias.model_arguments(parameters, BASE_SEED) + [f"+other_sigma={sigma_other:.6f}",
                                                                    f"+sweep={folder / SWEEP_FILE}"]
    return dies(held_bias.icarus("dies", MODEL_SOURCES, arguments, folder, [f"model_hd.Dies={DIES}"]))


def histogram(values, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4))
    axes.hist(values, bins=[edge - 0.5 for edge in range(SLICES + 2)], color="tab:blue", edgecolor="white")
    axes.axvline(statistics.fmean(values), color="black", linestyle="--", label="mean")
    axes.set_xlim(-0.5, SLICES + 0.5)
    axes.set_xlabel("Hamming distance between two dies (bits)")
    axes.set_ylabel("pairs of dies")
    axes.set_title(f"model, {len(values)} pairs of {DIES} dies at tt")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120, metadata={"Description": "written by benches/model_hd.py"})
    pyplot.close(figure)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # typical slice parameters on the held bias
    values, seconds = held_bias.held_point(BENCH, folder, echo=False)
    text = held_bias.deck(f"{BENCH} model parameters", held_bias.parameter_deck(BENCH), values)
    log, parameter_seconds = held_bias.run("parameters", text, folder, echo=False)
    seconds += parameter_seconds
    parameters = held_bias.model_parameters(log)
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")

    # spread of the pair difference from the kit's coefficients
    coefficients = kit_coefficients(kit_library().read_text())
    device = pair_device(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    width, length = spice_number(device["w"]), spice_number(device["l"])
    sigmas = device_sigmas(coefficients, width, length, spice_number(device.get("m", "1")))
    text = sensitivity_deck(device, sigmas, decision_drain(), values)
    (folder / SWEEP_FILE).unlink(missing_ok=True)
    log, sensitivity_seconds = held_bias.run("sensitivities", text, folder, echo=False)
    seconds += sensitivity_seconds
    currents = copy_currents(log)
    mean_current_na, threshold_sigma_na = threshold_spread(threshold_sweep((folder / SWEEP_FILE).read_text()))
    terms = device_terms(threshold_sigma_na, sigmas, currents)
    linear = {**terms, "threshold": parameters["threshold_gain_na"] * sigmas["threshold_mv"]}
    sigma_difference_na = pair_sigma(terms)
    print(f"pair_current_na = {currents['nominal']:.6g}")
    print(f"pair_mean_current_na = {mean_current_na:.6g}")
    print(f"sigma_threshold_mv = {sigmas['threshold_mv']:.6g}")
    print(f"sigma_factor = {sigmas['factor']:.6g}")
    print(f"threshold_linear_term_na = {linear['threshold']:.6g}")
    for name, term in terms.items():
        print(f"{name}_term_na = {term:.6g}")
    print(f"linear_sigma_difference_na = {pair_sigma(linear):.6g}")
    print(f"sigma_difference_na = {sigma_difference_na:.6g}")

    # the dies through the start-up screen
    sigma_other = other_sigma(terms, currents["nominal"])
    print(f"other_sigma = {sigma_other:.6g}")
    found = model_run(parameters, sigma_other, folder)
    for index, (identity, mask) in enumerate(found):
        print(f"die {index} id {bits(identity)} mask {bits(mask)}")

    pairs = distances([identity for identity, _ in found])
    ones_share, masked_share = shares(found)
    histogram(pairs, folder / "hamming.png")
    print(f"mean_hd = {hamming([bits(identity) for identity, _ in found]):.4f}")
    print(f"hd_sigma = {statistics.pstdev(pairs):.4f}")
    print(f"ones_share = {ones_share:.4f}")
    print(f"masked_share = {masked_share:.4f}")
    print(f"ngspice cpu seconds = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"model_hd: {error}", file=sys.stderr)
        sys.exit(1)
