import os
import sys
from pathlib import Path

import numpy

from . import identity, screen, waveform

PERIOD = 1e-6
TYPICAL_SUPPLY = 1.2


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def slice_bit(waves):
    return screen.judge(screen.decisions(waves, supply(), "v(ck)", "v(q)", "v(v)", PERIOD))


def first_skew(waves):
    """DN's first fall after DP's at half the supply, in ns."""
    falls = [waveform.crossings(waves, node, supply() / 2, rising=False) for node in ("v(xdut.dp)", "v(xdut.dn)")]
    if not all(falls):
        raise waveform.WaveformError("DP or DN never falls")
    return (falls[1][0] - falls[0][0]) * 1e9


def model_bit():
    path = folder() / "model.txt"
    try:
        text = path.read_text()
    except OSError as error:
        raise waveform.WaveformError(f"cannot read {path}: {error}") from None
    return screen.judge(screen.model_decisions(text.rstrip("\n")))


def slice_screen():
    """The transistor bit and mask, and whether the model of the same instance gives another bit where the
    transistors leave it unmasked."""
    bit = slice_bit(waveform.read(folder() / "screen.txt"))
    model = model_bit()
    print(f"bit = {bit.value}")
    print(f"masked = {int(bit.masked)}")
    print(f"model_bit = {model.value}")
    print(f"model_masked = {int(model.masked)}")
    print(f"disagree = {int(not bit.masked and model.value != bit.value)}")


def slice_screen_real_bias():
    """The held screen beside the same draw screened on the bias block, and how many of bit and mask differ."""
    held_waves = waveform.read(folder() / "screen.txt")
    real_waves = waveform.read(folder() / "bias_block" / "screen.txt")
    held, real = slice_bit(held_waves), slice_bit(real_waves)
    print(f"held_bit = {held.value}")
    print(f"held_masked = {int(held.masked)}")
    print(f"real_bit = {real.value}")
    print(f"real_masked = {int(real.masked)}")
    print(f"differs = {int(held.value != real.value) + int(held.masked != real.masked)}")
    print(f"decisions_differ = {screen.differing(held.decisions, real.decisions)}")
    print(f"skew_change_ns = {first_skew(real_waves) - first_skew(held_waves):.4f}")


def resolve_time(waves, clock, v, supply):
    """Time from the first clock rise to V rising before the clock falls, in ns, or None where V stays low."""
    rises = waveform.crossings(waves, clock, supply / 2, rising=True)
    if not rises:
        raise waveform.WaveformError(f"{clock} never rises")
    fall = next((time for time in waveform.crossings(waves, clock, supply / 2, rising=False) if time > rises[0]), None)
    if fall is None:
        raise waveform.WaveformError(f"{clock} never falls after its first rise")
    resolved = [time for time in waveform.crossings(waves, v, supply / 2, rising=True) if rises[0] < time < fall]
    return (resolved[0] - rises[0]) * 1e9 if resolved else None


def core_screen(name, supply_volts):
    waves = waveform.read(folder() / name)
    return [screen.judge(screen.decisions(waves, supply_volts, "v(ck0)", f"v(q{i})", f"v(v{i})", PERIOD)) for i in range(4)], waves


def core_flips():
    corner, corner_waves = core_screen("corner.txt", supply())
    typical, _ = core_screen("typical.txt", TYPICAL_SUPPLY)
    print(f"flips = {screen.flips(corner, typical)}")
    print(f"unmasked_share = {screen.both_unmasked(corner, typical) / len(corner):g}")
    print(f"unresolved_decisions = {sum(not decision.resolved for bit in corner for decision in bit.decisions)}")

    # A slice whose pair discharges DP and DN too slowly stays unresolved through the high phase and is masked, and
    # its first decision then has no resolve time to print.
    resolve = resolve_time(corner_waves, "v(ck0)", "v(v0)", supply())
    if resolve is not None:
        print(f"resolve_ns = {resolve:.4f}")


def top(waves=None, since=0.0):
    if waves is None:
        waves = waveform.read(folder() / "top.txt")

    readout = identity.read(waves, float(os.environ["SIGNOFF_VDDD"]), PERIOD, since)
    if readout is None:
        print("id_valid never rose")
        return
    print(f"id_code = {identity.code(readout.identity)}")
    print(f"mask_code = {identity.code(readout.mask)}")
    print(f"unmasked_bits = {readout.unmasked}")
    for fault in readout.faults:
        print(f"readout refused: {fault}")
    if readout.valid:
        print(f"valid_cycles = {readout.cycles}")


def clocks_high(waves, interval):
    """Slice clocks that rise above 30 % of VDDA anywhere in the interval."""
    clocks = [name for name in waves if name.startswith("v(xanalog.ck")]
    if len(clocks) != 16 or not interval.any():
        raise waveform.WaveformError("the waveform lacks the sixteen slice clocks or the interval to judge them in")
    return sum(waves[name][interval].max() > 0.3 * supply() for name in clocks)


def abort():
    """Clock lines and supply current after an abort, then the restart's own screen where EN rises again."""
    waves = waveform.read(folder() / "top.txt")
    logic = float(os.environ["SIGNOFF_VDDD"])
    times = waves["time"]
    drops = waveform.crossings(waves, "v(en)", logic / 2, rising=False)
    if not drops:
        raise waveform.WaveformError("EN never falls")
    restarts = [time for time in waveform.crossings(waves, "v(en)", logic / 2, rising=True) if time > drops[0]]
    end = restarts[0] if restarts else times[-1]
    decide_falls = [time for time in waveform.crossings(waves, "v(decide)", logic / 2, rising=False) if time < end]
    bias_falls = [time for time in waveform.crossings(waves, "v(bias_en)", logic / 2, rising=False) if drops[0] < time < end]
    if not decide_falls or not bias_falls:
        raise waveform.WaveformError("the screen was not running when EN fell, or the bias stayed on")

    # every slice clock low from one cycle after the last decide pulse
    stopped = (times >= decide_falls[-1] + PERIOD) & (times <= end)
    print(f"clocks_high_after_abort = {clocks_high(waves, stopped)}")

    # idle supply current once the bias has been off for a cycle
    idle = (times >= bias_falls[-1] + PERIOD) & (times <= end)
    current = waves.get("i(vmacro)", waves.get("vmacro#branch"))
    if current is None or not idle.any():
        raise waveform.WaveformError("the waveform lacks the macro's supply current in the idle interval")
    print(f"idle_current_na = {numpy.mean(current[idle]) * 1e9:.3f}")

    if restarts:
        top(waves, end)


def iref_absent():
    """Slice clocks from the moment the controller enables the bias, then the screen's ID and MASK."""
    waves = waveform.read(folder() / "top.txt")
    logic = float(os.environ["SIGNOFF_VDDD"])
    enabled = waveform.crossings(waves, "v(bias_en)", logic / 2, rising=True)
    if not enabled:
        raise waveform.WaveformError("BIAS_EN never rises")
    print(f"clocks_high = {clocks_high(waves, waves['time'] >= enabled[0])}")
    top(waves)


def main(argv):
    benches = {"slice_screen": slice_screen, "slice_screen_real_bias": slice_screen_real_bias, "core_flips": core_flips,
               "top": top, "abort": abort, "iref_absent": iref_absent}
    if len(argv) != 2 or argv[1] not in benches:
        sys.exit(f"usage: python3 -m readout.post {{{','.join(benches)}}}")
    try:
        benches[argv[1]]()
    except waveform.WaveformError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv)
