import datetime
import pathlib
import re
import sys
import tomllib

SAMPLES = (1, 2)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
CPU = re.compile(r"^ngspice cpu seconds = (\S+)$", re.M)
ROWS = tomllib.loads((pathlib.Path(__file__).with_name("top_faults.toml")).read_text())["spec"]


def figures(runs, bench, sample, log="post.log"):
    path = pathlib.Path(runs) / "spec" / bench / f"tt_sample_{sample}" / log
    return dict(FIGURE.findall(path.read_text())) if path.exists() else {}


def missed(bench, found):
    """Whether a run misses, or did not print, a figure that a row of the fault configuration judges."""
    for row in ROWS:
        row_bench, name = row["figure"].split(".")
        if row_bench != bench:
            continue
        if name not in found:
            return True
        value = float(found[name])
        if value < row.get("min", value) or value > row.get("max", value):
            return True
    return False


def row_limit(name):
    return next(row for row in ROWS if row["name"] == name)["max"]


def code(value):
    return f"0x{int(value):04X}" if value is not None else "missing"


def abort_rows(runs):
    rows = []
    failed = False
    for sample in SAMPLES:
        undisturbed = figures(runs, "top", sample)
        restart = figures(runs, "top_restart", sample)
        pair = [(found.get("id_code"), found.get("mask_code")) for found in (undisturbed, restart)]
        equal = all(None not in codes for codes in pair) and pair[0] == pair[1]
        high = restart.get("clocks_high_after_abort", "missing")
        idle = restart.get("idle_current_na")
        valid = restart.get("valid_cycles")
        rows.append(f"| {sample} | {code(pair[0][0])}, {code(pair[0][1])} | {code(pair[1][0])}, {code(pair[1][1])} "
                    f"| {'yes' if equal else 'no'} | {high} | {idle + ' nA' if idle else 'missing'} "
                    f"| {valid + ' cycles' if valid else 'missing'} |")
        failed |= not equal or missed("top_restart", restart)
    return rows, failed


def cpu_seconds(runs, bench, sample):
    path = pathlib.Path(runs) / "spec" / bench / f"tt_sample_{sample}" / "run.log"
    found = CPU.findall(path.read_text()) if path.exists() else []
    return found[-1] if found else None


def cpu_text(runs, bench):
    seconds = [cpu_seconds(runs, bench, sample) for sample in SAMPLES]
    return f"`{bench}` " + " and ".join(f"{float(value):,.0f}" if value else "missing" for value in seconds)


def main(runs, command):
    aborts, failed = abort_rows(runs)
    lines = [
        "# Abort and restart",
        "",
        "This file is written by `make top-faults` through benches/top_faults.py, from the runs of the command below.",
        "Every run simulates the whole circuit on transistors (schematic) at tt, and the two samples draw the same",
        "mismatch as the two samples of the `top` rows.",
        "",
        f"Run on {datetime.date.today().isoformat()} with `{command}`.",
        "",
        "`top_restart` drops EN 0.2 us into the high phase of the first plus decision and raises it again once the",
        "bias has been off for two cycles. The slice clocks are judged from one clock period after the last DECIDE",
        "pulse until EN rises again. The idle current is the macro's own VDDA current, without the reference, averaged",
        f"from one period after BIAS_EN falls until EN rises, and is held to {row_limit('restart_idle_current'):g} nA. It includes the current of",
        "the 10 GOhm shunt that the configuration places on every node, about 0.12 nA for each node held at 1.2 V.",
        f"The restart must be valid within {row_limit('restart_valid'):g} cycles of its own trigger and give the ID and MASK",
        "of the undisturbed screen (`top`). The limits are the rows of benches/top_faults.toml, and the ID and MASK",
        "are compared here.",
        "",
        "| Sample | Undisturbed ID, MASK | Restart ID, MASK | Equal | Slice clocks high after the abort | Idle current after the abort | Restart valid after |",
        "|---|---|---|---|---|---|---|",
        *aborts,
        "",
        f"ngspice CPU seconds of the two samples: {cpu_text(runs, 'top')}, {cpu_text(runs, 'top_restart')}.",
        "",
    ]
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
