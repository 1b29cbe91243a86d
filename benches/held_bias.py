import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CONTROL = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*\n?", re.M | re.S | re.I)
HELD = re.compile(r"^held (\w+) = (\S+)$", re.M)
CPU = re.compile(r"^ngspice cpu seconds = (\S+)$", re.M)


class SimulationError(RuntimeError):
    pass


def deck(title, body, *includes):
    lines = [f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    return "\n".join(lines + [f".include {path}" for path in includes] + [body, ".end", ""])


def body(bench):
    """The bench file with each include made absolute."""
    return re.sub(r"^\.include (\S+)$", lambda match: f".include {BENCHES / match.group(1)}",
                  (BENCHES / f"{bench}.sp").read_text(), flags=re.M)


def operating_point_deck(bench, folder):
    """The bench's own elements with the bias block added after them, and its operating points in place of its analyses.

    The bias instance comes last so that every device of the bench draws the same mismatch here as in the screen,
    and the bias draws from the stream after them rather than repeating their numbers."""
    def keep(match):
        path = Path(match.group(1))
        return "" if path.name == "held_sources.spice" or ".control" in path.read_text() else match.group(0)

    elements = CONTROL.sub("", body(bench))
    elements = re.sub(r"^\.include (\S+)\n", keep, elements, flags=re.M)
    return deck(f"{bench} bias point", elements + f".include {BENCHES / (bench + '_point.spice')}\n")


def run(name, text, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "ROOT": str(ROOT)})
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    print(log, flush=True)
    if result.returncode != 0 or re.search(r"timestep too small|^error|simulation interrupted", log, re.I | re.M):
        raise SimulationError(f"ngspice failed on {path.name}")
    seconds = CPU.findall(log)
    if len(seconds) != 1:
        raise SimulationError(f"{path.name} printed {len(seconds)} cpu times")
    return log, float(seconds[0])


def main(bench):
    folder = Path(os.environ["SIGNOFF_DIR"])

    log, point_seconds = run("point", operating_point_deck(bench, folder), folder)
    held = dict(HELD.findall(log))
    if not held:
        raise SimulationError("the operating point printed no held voltages")
    for value in held.values():
        float(value)

    # The held values enter the screen as parameters, and as control variables for a later alterparam.
    values = folder / "held_values.spice"
    values.write_text("".join(f".param held_{name} = {value}\n" for name, value in held.items()) + ".control\n"
                      + "".join(f"set held_{name} = {value}\n" for name, value in held.items()) + ".endc\n")
    _, screen_seconds = run("screen", deck(bench, body(bench), values), folder)

    # the post script prints the figures from the screen's waveforms
    post = subprocess.run([sys.executable, "-m", "readout.post", bench], cwd=ROOT)
    if post.returncode != 0:
        raise SimulationError("the waveform readout failed")
    print(f"ngspice cpu seconds = {point_seconds + screen_seconds:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"held_bias: {error}", file=sys.stderr)
        sys.exit(1)
