import os
import sys
from pathlib import Path

from . import identity, screen, waveform

PERIOD = 1e-6
TYPICAL_SUPPLY = 1.2


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def slice_screen():
    waves = waveform.read(folder() / "screen.txt")
    bit = screen.judge(screen.decisions(waves, supply(), "v(ck)", "v(q)", "v(v)", PERIOD))
    print(f"bit = {bit.value}")
    print(f"masked = {int(bit.masked)}")


def resolve_time(waves, clock, v, supply):
    """Time from the first clock rise to V rising in that decision, in ns."""
    rise = waveform.crossings(waves, clock, supply / 2, rising=True)
    resolved = waveform.crossings(waves, v, supply / 2, rising=True)
    later = [time for time in resolved if rise and time > rise[0]]
    if not rise or not later:
        raise waveform.WaveformError(f"{v} never rises after the first rise of {clock}")
    return (later[0] - rise[0]) * 1e9


def core_screen(name, supply_volts):
    waves = waveform.read(folder() / name)
    return [screen.judge(screen.decisions(waves, supply_volts, "v(ck0)", f"v(q{i})", f"v(v{i})", PERIOD)) for i in range(4)], waves


def core_flips():
    corner, corner_waves = core_screen("corner.txt", supply())
    typical, _ = core_screen("typical.txt", TYPICAL_SUPPLY)
    print(f"flips = {screen.flips(corner, typical)}")
    print(f"unmasked_share = {screen.both_unmasked(corner, typical) / len(corner):g}")
    print(f"resolve_ns = {resolve_time(corner_waves, 'v(ck0)', 'v(v0)', supply()):.4f}")


def top():
    waves = waveform.read(folder() / "top.txt")

    # The split-supply decks hold VDDD away from the corner's level and save it.
    supply_volts = float(waves["v(vddd)"][-1]) if "v(vddd)" in waves else float(os.environ["SIGNOFF_VDDD"])
    readout = identity.read(waves, supply_volts, PERIOD)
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


def main(argv):
    benches = {"slice_screen": slice_screen, "core_flips": core_flips, "top": top}
    if len(argv) != 2 or argv[1] not in benches:
        sys.exit(f"usage: python3 -m readout.post {{{','.join(benches)}}}")
    try:
        benches[argv[1]]()
    except waveform.WaveformError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv)
