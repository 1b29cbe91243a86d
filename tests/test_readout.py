import numpy
import pytest

from readout import identity, screen, waveform
from tests import synthetic

MARGIN = 25e-9


def judged(tmp_path, waves):
    synthetic.write(tmp_path / "screen.txt", waves)
    read = waveform.read(tmp_path / "screen.txt")
    return screen.judge(screen.decisions(read, synthetic.SUPPLY, "v(ck)", "v(q)", "v(v)", synthetic.PERIOD))


# known imbalance of each sign

def test_positive_imbalance_beyond_margin_is_a_clean_one(tmp_path):
    bit = judged(tmp_path, synthetic.slice_screen(40e-9, MARGIN))
    assert (bit.value, bit.masked) == (1, False)


def test_negative_imbalance_beyond_margin_is_a_clean_zero(tmp_path):
    bit = judged(tmp_path, synthetic.slice_screen(-40e-9, MARGIN))
    assert (bit.value, bit.masked) == (0, False)


@pytest.mark.parametrize("imbalance, value", [(12e-9, 1), (-12e-9, 0)])
def test_imbalance_inside_margin_is_masked_but_keeps_its_reference(tmp_path, imbalance, value):
    bit = judged(tmp_path, synthetic.slice_screen(imbalance, MARGIN))
    assert (bit.value, bit.masked) == (value, True)
    assert [decision.q for decision in bit.decisions].count(value) == 16


def test_flag_still_high_at_the_next_rising_edge_masks(tmp_path):
    bit = judged(tmp_path, synthetic.slice_screen(40e-9, MARGIN, stuck_high=True))
    assert bit.masked


def test_flag_read_before_the_falling_edge_not_after(tmp_path):
    # the slice resolves 400 ns into a 500 ns phase, so only a read just before the fall sees V high
    bit = judged(tmp_path, synthetic.slice_screen(40e-9, MARGIN, resolve=400e-9))
    assert (bit.value, bit.masked) == (1, False)
    late = judged(tmp_path, synthetic.slice_screen(40e-9, MARGIN, resolve=510e-9))
    assert late.masked


def test_resolve_time_is_measured_from_the_clock(tmp_path):
    from readout import post
    waves = synthetic.slice_screen(40e-9, MARGIN, resolve=123e-9)
    time = post.resolve_time(waves, "v(ck)", "v(v)", synthetic.SUPPLY)
    assert time == pytest.approx(123, abs=6)


def test_no_resolve_time_where_the_flag_rises_only_after_the_clock_falls(tmp_path):
    from readout import post
    waves = synthetic.slice_screen(40e-9, MARGIN, resolve=510e-9)
    assert post.resolve_time(waves, "v(ck)", "v(v)", synthetic.SUPPLY) is None


# unequal instances in both orders

def bits(values, masks):
    return [screen.Bit(value, masked, []) for value, masked in zip(values, masks)]


def test_flips_count_only_bits_unmasked_in_both_and_ignore_order():
    first = bits([1, 0, 1, 1], [False, False, True, False])
    second = bits([0, 0, 0, 1], [False, True, False, False])
    assert screen.flips(first, second) == 1
    assert screen.flips(second, first) == 1
    assert screen.both_unmasked(first, second) == screen.both_unmasked(second, first) == 2


def test_hamming_distance_of_unequal_identities_in_both_orders():
    one = [0] * 16
    other = [1] * 4 + [0] * 12
    third = [1] * 16
    assert screen.hamming([one, other]) == screen.hamming([other, one]) == 4
    assert screen.hamming([one, other, third]) == pytest.approx((4 + 16 + 12) / 3)
    assert screen.hamming([third, one, other]) == pytest.approx((4 + 16 + 12) / 3)


def test_unequal_screens_of_different_length_fail():
    with pytest.raises(ValueError):
        screen.flips(bits([1], [False]), bits([1, 0], [False, False]))


def test_differing_decisions_compare_value_resolution_and_reset():
    clean, masked = screen.Decision(1, 1, 0), screen.Decision(1, 1, 1)
    assert screen.differing([clean, clean, masked], [clean, masked, masked]) == 1
    with pytest.raises(ValueError):
        screen.differing([clean], [clean, clean])


# model screen

def model_screen(values, plus=None, minus=None):
    """The printout of a model screen whose zero, plus and minus phases decide as given."""
    phases = [values] * 8 + [plus if plus is not None else values] * 8 + [minus if minus is not None else values] * 8
    return "\n".join(f"decision {k} q {q} resolved 1 reset 0" for k, q in enumerate(phases))


def test_model_screen_that_follows_no_margin_is_a_clean_bit():
    bit = screen.judge(screen.model_decisions(model_screen(1)))
    assert (bit.value, bit.masked) == (1, False)


def test_model_screen_that_follows_the_margin_is_masked():
    bit = screen.judge(screen.model_decisions(model_screen(1, minus=0)))
    assert (bit.value, bit.masked) == (1, True)


def test_model_decision_never_resolved_is_masked():
    text = model_screen(0).replace("decision 3 q 0 resolved 1", "decision 3 q 1 resolved 0")
    assert screen.judge(screen.model_decisions(text)).masked


@pytest.mark.parametrize("text", [
    model_screen(1) + "\nFATAL: +seed is missing",
    model_screen(1).replace("decision 5 ", "decision 6 "),
    model_screen(1).replace("q 1", "q x", 1),
    "",
], ids=["extra line", "out of order", "unknown value", "empty"])
def test_garbled_model_screen_fails(text):
    with pytest.raises(waveform.WaveformError):
        screen.judge(screen.model_decisions(text))


# held screen against the bias block


def falling(times, when):
    """A node that falls through half the supply at when, over 20 ns."""
    return synthetic.SUPPLY * numpy.clip(0.5 + (when - times) / 20e-9, 0, 1)


def compared(tmp_path, monkeypatch, capsys, held, real):
    from readout import post
    (tmp_path / "bias_block").mkdir()
    for folder, (imbalance, skew) in ((tmp_path, held), (tmp_path / "bias_block", real)):
        waves = synthetic.slice_screen(imbalance, MARGIN)
        waves["v(xdut.dp)"] = falling(waves["time"], 0.55e-6)
        waves["v(xdut.dn)"] = falling(waves["time"], 0.55e-6 + skew)
        synthetic.write(folder / "screen.txt", waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(synthetic.SUPPLY))
    post.slice_screen_real_bias()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_same_screen_on_both_differs_nowhere(tmp_path, monkeypatch, capsys):
    figures = compared(tmp_path, monkeypatch, capsys, (40e-9, 10e-9), (40e-9, 10e-9))
    assert figures["differs"] == figures["decisions_differ"] == "0"
    assert float(figures["skew_change_ns"]) == pytest.approx(0, abs=1e-3)


def test_mask_that_differs_is_counted(tmp_path, monkeypatch, capsys):
    figures = compared(tmp_path, monkeypatch, capsys, (40e-9, 10e-9), (10e-9, 12e-9))
    outputs = (figures["held_bit"], figures["held_masked"], figures["real_bit"], figures["real_masked"])
    assert outputs == ("1", "0", "1", "1")
    assert figures["differs"] == "1"
    assert figures["decisions_differ"] == "8"
    assert float(figures["skew_change_ns"]) == pytest.approx(2, abs=1e-3)


def test_bit_and_mask_that_differ_count_twice(tmp_path, monkeypatch, capsys):
    assert compared(tmp_path, monkeypatch, capsys, (40e-9, 10e-9), (-10e-9, 10e-9))["differs"] == "2"


def test_missing_bias_block_screen_fails(tmp_path, monkeypatch):
    from readout import post
    synthetic.write(tmp_path / "screen.txt", synthetic.slice_screen(40e-9, MARGIN))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(synthetic.SUPPLY))
    with pytest.raises(waveform.WaveformError):
        post.slice_screen_real_bias()


# whole macro readout

IDENTITY = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1]
MASK = [0, 0, 0, 1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 0]


def readout(tmp_path, **changes):
    settings = {"identity": IDENTITY, "mask": MASK, "decisions": IDENTITY} | changes
    synthetic.write(tmp_path / "top.txt", synthetic.top_screen(**settings))
    return identity.read(waveform.read(tmp_path / "top.txt"), synthetic.SUPPLY, synthetic.PERIOD)


def test_clean_readout_counts_cycles_from_the_trigger(tmp_path):
    found = readout(tmp_path)
    assert found.valid and found.cycles == 63
    assert identity.code(found.identity) == identity.code(IDENTITY)
    assert found.unmasked == 13


def test_late_id_valid_counts_more_cycles(tmp_path):
    assert readout(tmp_path, valid_after=70).cycles == 70


def test_id_valid_sampled_just_before_its_edge_counts_that_edge(tmp_path):
    found = readout(tmp_path, valid_delay=-12e-9)
    assert found.valid and found.cycles == 63


def test_serial_bit_that_differs_refuses_the_readout(tmp_path):
    assert not readout(tmp_path, stream_error=20).valid


def test_unmasked_bit_unlike_its_slice_refuses_the_readout(tmp_path):
    decisions = list(IDENTITY)
    decisions[0] ^= 1
    assert not readout(tmp_path, decisions=decisions).valid


def test_masked_bit_unlike_its_slice_is_accepted(tmp_path):
    decisions = list(IDENTITY)
    decisions[3] ^= 1
    assert readout(tmp_path, decisions=decisions).valid


def test_mostly_masked_die_refuses_the_readout(tmp_path):
    found = readout(tmp_path, mask=[1] * 9 + [0] * 7)
    assert not found.valid and found.unmasked == 7


# garbled input

def test_garbled_waveforms_fail(tmp_path):
    cases = sorted((synthetic_cases := __import__("pathlib").Path(__file__).parent / "cases").glob("garbled_*.txt"))
    assert cases
    for case in cases:
        with pytest.raises(waveform.WaveformError):
            read = waveform.read(case)
            screen.judge(screen.decisions(read, synthetic.SUPPLY, "v(ck)", "v(q)", "v(v)", synthetic.PERIOD))


def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read(tmp_path / "absent.txt")


def test_screen_cut_short_fails(tmp_path):
    waves = synthetic.slice_screen(40e-9, MARGIN)
    short = {name: values[: len(values) // 2] for name, values in waves.items()}
    with pytest.raises(waveform.WaveformError):
        judged(tmp_path, short)


# abort and restart

def aborted(tmp_path, monkeypatch, capsys, **changes):
    from readout import post
    settings = {"identity": IDENTITY, "mask": MASK, "decisions": IDENTITY} | changes
    synthetic.write(tmp_path / "top.txt", synthetic.abort_screen(**settings))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(synthetic.SUPPLY))
    monkeypatch.setenv("SIGNOFF_VDDD", str(synthetic.SUPPLY))
    post.abort()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_clean_abort_reads_the_restart_alone(tmp_path, monkeypatch, capsys):
    figures = aborted(tmp_path, monkeypatch, capsys)
    assert figures["clocks_high_after_abort"] == "0"
    assert float(figures["idle_current_na"]) == pytest.approx(2.0, rel=1e-3)
    assert figures["valid_cycles"] == "63"
    assert int(figures["id_code"]) == identity.code(IDENTITY)


def test_clock_left_high_after_abort_is_counted(tmp_path, monkeypatch, capsys):
    assert aborted(tmp_path, monkeypatch, capsys, stuck_clock=15)["clocks_high_after_abort"] == "1"


def test_idle_current_scales(tmp_path, monkeypatch, capsys):
    figures = aborted(tmp_path, monkeypatch, capsys, idle_current=10e-9)
    assert float(figures["idle_current_na"]) == pytest.approx(10.0, rel=1e-3)


def test_restart_counts_cycles_from_its_own_trigger(tmp_path, monkeypatch, capsys):
    assert aborted(tmp_path, monkeypatch, capsys, valid_after=70)["valid_cycles"] == "70"


def test_abort_without_clocks_fails(tmp_path, monkeypatch):
    from readout import post
    waves = synthetic.abort_screen(IDENTITY, MASK, IDENTITY)
    synthetic.write(tmp_path / "top.txt", {name: values for name, values in waves.items() if "xanalog" not in name})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(synthetic.SUPPLY))
    monkeypatch.setenv("SIGNOFF_VDDD", str(synthetic.SUPPLY))
    with pytest.raises(waveform.WaveformError):
        post.abort()


def test_abort_with_en_never_high_fails(tmp_path, monkeypatch):
    from readout import post
    waves = synthetic.abort_screen(IDENTITY, MASK, IDENTITY)
    waves["v(en)"] = waves["v(en)"] * 0
    synthetic.write(tmp_path / "top.txt", waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(synthetic.SUPPLY))
    monkeypatch.setenv("SIGNOFF_VDDD", str(synthetic.SUPPLY))
    with pytest.raises(waveform.WaveformError):
        post.abort()


def test_abort_without_restart_reads_the_stop_alone(tmp_path, monkeypatch, capsys):
    from readout import post
    waves = synthetic.abort_screen(IDENTITY, MASK, IDENTITY, stuck_clock=3)
    kept = waves["time"] < 28e-6
    synthetic.write(tmp_path / "top.txt", {name: values[kept] for name, values in waves.items()})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(synthetic.SUPPLY))
    monkeypatch.setenv("SIGNOFF_VDDD", str(synthetic.SUPPLY))
    post.abort()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert figures["clocks_high_after_abort"] == "1"
    assert float(figures["idle_current_na"]) == pytest.approx(2.0, rel=1e-3)
    assert "valid_cycles" not in figures


# screen with IREF open

def iref_open(tmp_path, monkeypatch, capsys, waves):
    from readout import post
    synthetic.write(tmp_path / "top.txt", waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(synthetic.SUPPLY))
    monkeypatch.setenv("SIGNOFF_VDDD", str(synthetic.SUPPLY))
    post.iref_absent()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def held_clocks(stuck=None, since=20e-6):
    waves = synthetic.top_screen(IDENTITY, [1] * 16, IDENTITY)
    for i in range(16):
        level = (waves["time"] > since) * synthetic.SUPPLY if i == stuck else waves["time"] * 0
        waves[f"v(xanalog.ck{i})"] = level
    return waves


def test_iref_open_with_clocks_low_reads_a_full_mask(tmp_path, monkeypatch, capsys):
    figures = iref_open(tmp_path, monkeypatch, capsys, held_clocks())
    assert figures["clocks_high"] == "0"
    assert figures["mask_code"] == "65535"
    assert figures["unmasked_bits"] == "0"


def test_iref_open_counts_a_clock_stuck_high(tmp_path, monkeypatch, capsys):
    assert iref_open(tmp_path, monkeypatch, capsys, held_clocks(stuck=7))["clocks_high"] == "1"


def test_iref_open_without_bias_enable_fails(tmp_path, monkeypatch, capsys):
    waves = held_clocks()
    waves["v(bias_en)"] = waves["v(bias_en)"] * 0
    with pytest.raises(waveform.WaveformError):
        iref_open(tmp_path, monkeypatch, capsys, waves)
