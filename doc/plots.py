"""Draw the datasheet's plots from the waveforms of a sign-off run of the slice screen."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from readout import waveform  # noqa: E402


def decision(run, target):
    waves = waveform.read(Path(run) / "screen.txt")
    window = (waves["time"] > 0.45e-6) & (waves["time"] < 0.75e-6)
    time = (waves["time"][window] - 0.5e-6) * 1e9
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, label in (("v(ck)", "CK"), ("v(xdut.dp)", "DP"), ("v(xdut.dn)", "DN"), ("v(q)", "Q"), ("v(v)", "V")):
        axes.plot(time, waves[name][window], label=label)
    axes.set_xlabel("time after CK rises (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"first decision of one slice, schematic, {Path(run).name}")
    axes.legend(loc="center right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/plots.py SLICE_SCREEN_RUN_FOLDER OUTPUT.png")
    decision(sys.argv[1], sys.argv[2])
