import numpy

PERIOD = 1e-6
SUPPLY = 1.2
MARGINS = [0] * 8 + [1] * 8 + [-1] * 8


def square(times, start, count):
    """A clock that is high for the first half of each of count periods from start."""
    phase = (times - start) / PERIOD
    high = (phase >= 0) & (phase < count) & ((phase % 1) < 0.5)
    return high.astype(float) * SUPPLY


def slice_screen(imbalance, margin, resolve=100e-9, stuck_high=False):
    """One slice that decides for imbalance plus the injected margin, resolving a fixed time after its clock rises."""
    times = numpy.arange(0, 24.5e-6 + 1e-9, 5e-9)
    q = numpy.zeros_like(times)
    v = numpy.zeros_like(times)
    for k, sign in enumerate(MARGINS):
        rise = 0.5e-6 + k * PERIOD
        fall = rise + PERIOD / 2
        decided = SUPPLY if imbalance + sign * margin > 0 else 0.0
        q = numpy.where(times >= rise + resolve, decided, q)
        v = numpy.where((times >= rise + resolve) & (times < fall), SUPPLY, v)
        if stuck_high:
            v = numpy.where(times >= fall, SUPPLY, v)
    return {"time": times, "v(ck)": square(times, 0.5e-6, 24), "v(q)": q, "v(v)": v}


def top_screen(identity, mask, decisions, trigger=6, valid_after=63, stream_error=None, valid_delay=1e-9):
    """Pin waveforms of one start-up screen with the controller's timing, counted from the trigger edge."""
    times = numpy.arange(0, (trigger + valid_after + 3) * PERIOD, 10e-9)
    rises = [0.5e-6 + k * PERIOD for k in range(trigger + valid_after + 3)]
    waves = {"time": times, "v(clk)": square(times, 0.5e-6, len(rises))}
    waves["v(rst_n)"] = numpy.where(times > 1e-6, SUPPLY, 0.0)
    waves["v(en)"] = numpy.where(times > rises[trigger] - 0.3e-6, SUPPLY, 0.0)
    waves["v(decide)"] = square(times, rises[trigger + 6], 24)
    waves["v(bias_en)"] = numpy.where((times > rises[trigger + 2]) & (times < rises[trigger + 31]), SUPPLY, 0.0)

    stream = list(identity) + list(mask)
    if stream_error is not None:
        stream[stream_error] ^= 1
    sdo = numpy.zeros_like(times)
    for k, bit in enumerate(stream):
        start = rises[trigger + valid_after - 33 + k]
        sdo = numpy.where((times >= start) & (times < start + PERIOD), bit * SUPPLY, sdo)
    waves["v(sdo)"] = sdo
    waves["v(id_valid)"] = numpy.where(times > rises[trigger + valid_after] + valid_delay, SUPPLY, 0.0)
    for i in range(16):
        waves[f"v(id{i})"] = numpy.full_like(times, identity[i] * SUPPLY)
        waves[f"v(mask{i})"] = numpy.full_like(times, mask[i] * SUPPLY)
        waves[f"v(q{i})"] = numpy.where(times > rises[trigger + 6] + 0.2e-6, decisions[i] * SUPPLY, 0.0)
    return waves


def write(path, waves):
    names = list(waves)
    table = numpy.column_stack([waves[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in table:
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def abort_screen(identity, mask, decisions, stuck_clock=None, idle_current=2e-9, first=6, restart=30, valid_after=63):
    """A screen dropped after ten decisions and triggered again, with the sixteen slice clocks and the macro's current."""
    waves = top_screen(identity, mask, decisions, trigger=restart, valid_after=valid_after)
    times = waves["time"]
    rises = [0.5e-6 + k * PERIOD for k in range(restart + valid_after + 3)]

    aborted = (times > rises[first] - 0.3e-6) & (times < rises[first + 14] + 0.2e-6)
    waves["v(en)"] = numpy.where(aborted | (times > rises[restart] - 0.3e-6), SUPPLY, 0.0)
    waves["v(decide)"] = numpy.maximum(square(times, rises[first + 6], 10), waves["v(decide)"])
    biased = (times > rises[first + 2]) & (times < rises[first + 18])
    waves["v(bias_en)"] = numpy.where(biased, SUPPLY, waves["v(bias_en)"])

    for i in range(16):
        clock = numpy.interp(times - 5e-9 * (i + 1), times, waves["v(decide)"], left=0.0)
        if i == stuck_clock:
            clock = numpy.where((times > rises[first + 15]) & (times < rises[restart]), SUPPLY, clock)
        waves[f"v(xanalog.ck{i})"] = clock
    waves["i(vmacro)"] = numpy.where(waves["v(bias_en)"] > SUPPLY / 2, 5e-6, idle_current)
    return waves
