import datetime
import pathlib
import re
import sys

SAMPLES = (1, 2)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
CPU = re.compile(r"^ngspice cpu seconds = (\S+)$", re.M)
STOP = re.compile(r"timestep too small\W+time = ([0-9.eE+-]+)", re.I)
LIMIT = 150

# corner, VDDA, VDDD and the run folder's prefix of each end
ENDS = (("ss_cold", "1.08", "1.08", "ss_cold_vddd_1.08"), ("ff_hot", "1.32", "1.32", "ff_hot_vddd_1.32"))


def read(path):
    return path.read_text() if path.exists() else ""


def code(value):
    return f"0x{int(value):04X}" if value is not None else "missing"


def row(runs, corner, vdda, vddd, prefix, sample):
    """One table row and whether the run missed: no figure, a stop, or a limit passed."""
    folder = pathlib.Path(runs) / "spec" / "top" / f"{prefix}_sample_{sample}"
    log = read(folder / "run.log")
    found = dict(FIGURE.findall(read(folder / "post.log")))
    found.update((name, value) for name, value in FIGURE.findall(log) if name == "power_uw")
    seconds = CPU.findall(log)
    stop = STOP.search(log)
    valid = found.get("valid_cycles")
    if stop:
        result = f"stopped at {stop.group(1)}"
    elif not log:
        result = "no run"
    elif valid is None:
        result = "no ID_VALID"
    else:
        result = "complete"
    missed = result != "complete" or float(valid) > LIMIT
    cells = [corner, vdda, vddd, str(sample), f"{code(found.get('id_code'))}, {code(found.get('mask_code'))}",
             f"{valid} cycles" if valid else "missing", f"{float(found['power_uw']):.2f} uW" if "power_uw" in found else "missing",
             f"{float(seconds[-1]):,.0f}" if seconds else "missing", result]
    return "| " + " | ".join(cells) + " |", missed


def main(low_runs, high_runs, low_command, high_command):
    rows = []
    failed = False
    for runs, (corner, vdda, vddd, prefix) in zip((low_runs, high_runs), ENDS):
        for sample in SAMPLES:
            line, missed = row(runs, corner, vdda, vddd, prefix, sample)
            rows.append(line)
            failed |= missed
    lines = [
        "# Whole circuit at equal supplies",
        "",
        "This file is written by `make equal-supplies` through benches/equal_supplies.py, from the runs of the two",
        "commands below. The locked corners take VDDD at the other end of its range from VDDA, so these runs cover the",
        "two equal-supply ends: ss_cold with both supplies at 1.08 V, the slowest DECIDE path, and ff_hot with both at",
        "1.32 V, the fastest. Every run simulates the whole circuit on transistors (schematic) with the step control of",
        "`top`, and the two samples draw the same mismatch as the two samples of the `top` rows. The screen power is the",
        f"average analog supply power while BIAS_EN is high. ID_VALID must rise within {LIMIT} cycles of the trigger.",
        "",
        f"Run on {datetime.date.today().isoformat()} with `{low_command}` and `{high_command}`.",
        "",
        "| Corner | VDDA (V) | VDDD (V) | Sample | ID, MASK | Valid after | Screen power | ngspice CPU s | Run |",
        "|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
    ]
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
