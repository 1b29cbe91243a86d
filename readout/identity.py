import dataclasses

from . import waveform

BITS = 16
STREAM = 2 * BITS
GAP = 1
LEAST_UNMASKED = 8


@dataclasses.dataclass
class Readout:
    cycles: int
    identity: list
    mask: list
    stream: list
    decisions: list
    faults: list

    @property
    def unmasked(self):
        return self.mask.count(0)

    @property
    def valid(self):
        return not self.faults


def code(bits):
    return sum(bit << index for index, bit in enumerate(bits))


def clean(waves, name, time, supply):
    bit = waveform.level(waveform.value_at(waves, name, time), supply)
    if bit is None:
        raise waveform.WaveformError(f"{name} is between levels at {time:g} s")
    return bit


def read(waves, supply, period, since=0.0):
    """Decode the start-up screen of the whole macro that is triggered after time since, from its pin waveforms."""
    rises = waveform.crossings(waves, "v(clk)", supply / 2, rising=True)
    if len(rises) < 2:
        raise waveform.WaveformError("the clock has fewer than two rising edges")

    armed = [index for index, time in enumerate(rises) if time >= since
             and clean(waves, "v(rst_n)", time, supply) and clean(waves, "v(en)", time, supply)]
    if not armed:
        raise waveform.WaveformError("no clock edge sees reset released and enable high")
    trigger = armed[0]

    valid = waveform.crossings(waves, "v(id_valid)", supply / 2, rising=True)
    if not valid:
        return None
    # ID_VALID leaves on a rising edge, but on a coarse output grid its crossing can be interpolated a little
    # before that edge's own, so the edge is looked for up to a quarter period after it.
    launched = max(index for index, time in enumerate(rises) if time <= valid[0] + period / 4)
    first_bit = launched - STREAM - GAP
    if first_bit <= trigger:
        raise waveform.WaveformError("id_valid rises before a whole serial stream could have left")

    stream = [clean(waves, "v(sdo)", (rises[first_bit + k] + rises[first_bit + k + 1]) / 2, supply) for k in range(STREAM)]
    end = waves["time"][-1]
    if end < valid[0] + period / 2:
        raise waveform.WaveformError("the run ends too soon after id_valid rises")
    identity = [clean(waves, f"v(id{i})", end, supply) for i in range(BITS)]
    mask = [clean(waves, f"v(mask{i})", end, supply) for i in range(BITS)]

    decides = [time for time in waveform.crossings(waves, "v(decide)", supply / 2, rising=False) if time > rises[trigger]]
    if not decides:
        raise waveform.WaveformError("decide never falls")
    decisions = [clean(waves, f"v(q{i})", decides[0] + 0.1 * period, supply) for i in range(BITS)]

    faults = []
    if stream[:BITS] != identity:
        faults.append("the serial identity differs from the parallel one")
    if stream[BITS:] != mask:
        faults.append("the serial mask differs from the parallel one")
    wrong = [i for i in range(BITS) if not mask[i] and identity[i] != decisions[i]]
    if wrong:
        faults.append(f"unmasked bits {wrong} differ from their slices' first decisions")
    if mask.count(0) < LEAST_UNMASKED:
        faults.append(f"only {mask.count(0)} bits are unmasked")
    return Readout(launched - trigger, identity, mask, stream, decisions, faults)
