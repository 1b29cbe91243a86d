import dataclasses
import itertools
import re

from . import waveform

DECISIONS = 24
PHASES = ("zero", "plus", "minus")
MODEL_DECISION = re.compile(r"decision (\d+) q ([01]) resolved ([01]) reset ([01])")


@dataclasses.dataclass
class Decision:
    q: int
    resolved: int
    reset: int

    @property
    def clean(self):
        return self.q is not None and self.resolved == 1 and self.reset == 0


@dataclasses.dataclass
class Bit:
    value: int
    masked: bool
    decisions: list


def decisions(waves, supply, clock, q, v, period, guard=2e-9):
    """Q and V just before each falling clock edge, and V just before the rising edge that would follow it."""
    rises = waveform.crossings(waves, clock, supply / 2, rising=True)
    falls = waveform.crossings(waves, clock, supply / 2, rising=False)
    found = []
    for rise in rises:
        fall = next((time for time in falls if time > rise), None)
        if fall is None:
            raise waveform.WaveformError(f"the clock {clock} rises at {rise:g} s and never falls")
        if abs((fall - rise) - period / 2) > 0.1 * period:
            raise waveform.WaveformError(f"the clock {clock} is high for {fall - rise:g} s, not half of {period:g} s")
        resolved = waveform.level(waveform.value_at(waves, v, fall - guard), supply)
        decided = waveform.level(waveform.value_at(waves, q, fall - guard), supply) if resolved == 1 else None
        reset = waveform.level(waveform.value_at(waves, v, fall + period / 2 - guard), supply)
        found.append(Decision(decided, resolved, reset))
    return found


def model_decisions(text):
    """The decisions that the model screen printed, a line each."""
    found = []
    for line in text.splitlines():
        match = MODEL_DECISION.fullmatch(line)
        if match is None:
            raise waveform.WaveformError(f"the model screen printed an unexpected line: {line!r}")
        index, q, resolved, reset = map(int, match.groups())
        if index != len(found):
            raise waveform.WaveformError(f"the model screen printed decision {index} in place of {len(found)}")
        found.append(Decision(q if resolved == 1 else None, resolved, reset))
    return found


def judge(found):
    """The bit is the first decision at zero margin. It is masked unless all 24 decisions are clean and agree."""
    if len(found) != DECISIONS:
        raise waveform.WaveformError(f"the screen holds {len(found)} decisions, not {DECISIONS}")
    reference = found[0].q
    masked = not all(decision.clean and decision.q == reference for decision in found)
    return Bit(reference if reference is not None else 0, masked, found)


def flips(first, second):
    """Bits unmasked in both screens whose values differ."""
    if len(first) != len(second):
        raise ValueError("the two screens hold different numbers of bits")
    return sum(not a.masked and not b.masked and a.value != b.value for a, b in zip(first, second))


def differing(first, second):
    """Decisions of two screens of one bit that differ in value, resolution or reset."""
    if len(first) != len(second):
        raise ValueError("the two screens hold different numbers of decisions")
    return sum(a != b for a, b in zip(first, second))


def both_unmasked(first, second):
    return sum(not a.masked and not b.masked for a, b in zip(first, second))


def hamming(identities):
    """Mean Hamming distance over every pair of equal-length identities."""
    pairs = list(itertools.combinations(identities, 2))
    if not pairs:
        raise ValueError("a Hamming distance needs two identities or more")
    if len({len(identity) for identity in identities}) != 1:
        raise ValueError("the identities differ in length")
    return sum(sum(a != b for a, b in zip(one, other)) for one, other in pairs) / len(pairs)
