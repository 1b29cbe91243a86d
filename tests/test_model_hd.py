import math
import os
from pathlib import Path

import pytest

from .test_generated import generator

CASES = Path(__file__).parent / "cases"
LIBRARY = (CASES / "mismatch_library.lib").read_text()
KIT = {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}


@pytest.fixture(scope="module")
def model_hd():
    return generator("model_hd")


# kit coefficients

def test_coefficients_are_read_from_the_library(model_hd):
    assert model_hd.kit_coefficients(LIBRARY) == pytest.approx({"delvto": 0.0045, "factuo": 0.006, "dw": 5e-9,
                                                                "dl": 3e-9})


def test_coefficients_of_another_device_are_kept_apart(model_hd):
    assert model_hd.kit_coefficients(LIBRARY, "sg13g2_lv_pmos") == pytest.approx(
        {"delvto": 0.0025, "factuo": 0.004, "dw": 6e-9, "dl": 1e-9})


@pytest.mark.parametrize("text", [
    LIBRARY.replace(".param sg13g2_lv_nmos_dw_mm      = 5e-9\n", ""),
    LIBRARY + ".param sg13g2_lv_nmos_delvto_mm = 0.004\n",
    LIBRARY.replace("= 5e-9", "= 5e-9x"),
    LIBRARY.replace("= 5e-9", "= 4 nm"),
    LIBRARY.replace("= 0.0045", "= 0"),
    LIBRARY.replace("= 0.0045", "= -0.0045"),
    LIBRARY.replace("=0.006", "=nan"),
], ids=["missing", "twice", "suffix", "words", "zero", "negative", "nan"])
def test_incomplete_or_garbled_coefficients_fail(model_hd, text):
    with pytest.raises(ValueError):
        model_hd.kit_coefficients(text)


def test_the_installed_kit_gives_the_four_coefficients(model_hd):
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    assert model_hd.kit_library() == library
    assert set(model_hd.kit_coefficients(library.read_text())) == set(model_hd.KIT_COEFFICIENTS)


@pytest.mark.parametrize("text, value", [("0.15u", 1.5e-7), ("4e-9", 4e-9), ("2N", 2e-9), ("1meg", 1e6),
                                         (".5", 0.5), ("-3k", -3e3)])
def test_spice_numbers(model_hd, text, value):
    assert model_hd.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "0.15um", "u", "1.2.3", "1e", "inf"])
def test_garbled_spice_numbers_fail(model_hd, text):
    with pytest.raises(ValueError):
        model_hd.spice_number(text)


# pair device

CGU = """.subckt other A B
XM1 A B 0 0 sg13_lv_nmos w=1u l=1u
.ends other
.subckt cgu CK VBC DP DN S VSSA
XM1 DP VBC S VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum area
XM2 DN VBC S VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSW S CK VSSA VSSA sg13_lv_nmos w=1u l=0.13u
.ends cgu
"""


def test_pair_device_is_read_from_the_cgu(model_hd):
    assert model_hd.pair_device(CGU) == {"w": "0.15u", "l": "0.13u", "as": "0.051p", "ad": "0.051p", "ps": "0.98u",
                                         "pd": "0.98u"}


@pytest.mark.parametrize("text", [
    CGU.replace(".subckt cgu", ".subckt cgu2"),
    CGU + CGU.split(".ends other\n")[1],
    CGU.replace("XM2 DN VBC S VSSA sg13_lv_nmos w=0.15u", "XM2 DN VBC S VSSA sg13_lv_nmos w=0.3u"),
    CGU.replace("XM2 ", "XM3 "),
    CGU.replace("w=0.15u l=0.13u as", "l=0.13u as"),
    CGU.replace("as=0.051p ad", "as 0.051p ad"),
], ids=["no cgu", "two cgu", "unequal", "no xm2", "no width", "loose value"])
def test_unexpected_pair_devices_fail(model_hd, text):
    with pytest.raises(ValueError):
        model_hd.pair_device(text)


# sigma arithmetic

def test_device_sigmas_scale_with_the_root_of_the_area(model_hd):
    sigmas = model_hd.device_sigmas(KIT, 0.15e-6, 0.13e-6)
    assert sigmas["threshold_mv"] == pytest.approx(3.9 / math.sqrt(0.0195))
    assert sigmas["factor"] == pytest.approx(0.005 / math.sqrt(0.0195))
    assert (sigmas["width_m"], sigmas["length_m"]) == (4e-9, 2e-9)


def test_device_sigmas_of_four_copies_halve(model_hd):
    one = model_hd.device_sigmas(KIT, 1e-6, 1e-6)
    four = model_hd.device_sigmas(KIT, 1e-6, 1e-6, multiplier=4)
    assert four["threshold_mv"] == pytest.approx(one["threshold_mv"] / 2)
    assert four["factor"] == pytest.approx(one["factor"] / 2)
    assert four["width_m"] == one["width_m"]


def test_device_terms(model_hd):
    sigmas = {"threshold_mv": 10.0, "factor": 0.02, "width_m": 4e-9, "length_m": 2e-9}
    currents = {"nominal": 100.0, "wide": 103.0, "long": 98.0}
    assert model_hd.device_terms(50.0, sigmas, currents) == pytest.approx(
        {"threshold": 50.0, "factor": 2.0, "width": 3.0, "length": -2.0})


def test_pair_sigma_is_the_root_sum_of_squares_of_two_devices(model_hd):
    assert model_hd.pair_sigma({"threshold": 3.0, "factor": -4.0, "width": 0.0, "length": 0.0}) == pytest.approx(
        5 * math.sqrt(2))


def grid(current):
    count = int(2 * 6 / 0.0625) + 1
    return [(-6 + k * 0.0625, current(-6 + k * 0.0625)) for k in range(count)]


def test_threshold_spread_of_a_straight_line_is_its_slope(model_hd):
    mean, sigma = model_hd.threshold_spread(grid(lambda z: 100 + 10 * z))
    assert mean == pytest.approx(100, rel=1e-6)
    assert sigma == pytest.approx(10, rel=1e-6)


def test_threshold_spread_of_an_exponential_is_log_normal(model_hd):
    spread = 0.7
    mean, sigma = model_hd.threshold_spread(grid(lambda z: 100 * math.exp(spread * z)))
    assert mean == pytest.approx(100 * math.exp(spread ** 2 / 2), rel=1e-4)
    assert sigma == pytest.approx(100 * math.sqrt(math.exp(spread ** 2) * (math.exp(spread ** 2) - 1)), rel=1e-4)


@pytest.mark.parametrize("points", [
    grid(lambda z: 100)[::2],
    grid(lambda z: 100)[8:],
    grid(lambda z: 100)[:3] + grid(lambda z: 100)[4:],
], ids=["coarse", "short", "gap"])
def test_threshold_spread_on_another_grid_fails(model_hd, points):
    with pytest.raises(ValueError):
        model_hd.threshold_spread(points)


# sensitivity deck and its output

@pytest.fixture
def deck(model_hd, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    device = model_hd.pair_device(CGU)
    sigmas = model_hd.device_sigmas(KIT, 0.15e-6, 0.13e-6)
    return model_hd.sensitivity_deck(device, sigmas, "{vdd - 0.375}", tmp_path / "held_values.spice")


JUNCTIONS = "as=0.051p ad=0.051p ps=0.98u pd=0.98u"


def test_copies_are_mismatch_free_pair_devices_one_sigma_apart(deck):
    copies = [line for line in deck.splitlines() if line.startswith("x")]
    assert copies == [
        f"xnominal nominal_drain gate 0 0 sg13_lv_nmos w=1.5e-07 l=1.3e-07 {JUNCTIONS} mm_ok=0",
        f"xwide wide_drain gate 0 0 sg13_lv_nmos w=1.54e-07 l=1.3e-07 {JUNCTIONS} mm_ok=0",
        f"xlong long_drain gate 0 0 sg13_lv_nmos w=1.5e-07 l=1.32e-07 {JUNCTIONS} mm_ok=0"]


def test_copies_sit_at_the_decision_drain_and_the_held_gate(deck, tmp_path):
    assert "vdecision decision 0 {vdd - 0.375}" in deck
    assert "vgate gate_held 0 {held_vbc}" in deck
    assert f".include {tmp_path / 'held_values.spice'}" in deck
    assert "eshift gate gate_held shift 0 0.0279285" in deck
    assert "dc vshift -6 6 0.0625" in deck


def test_decision_drain_is_that_of_the_parameter_run(model_hd):
    text = (model_hd.held_bias.BENCHES / "slice_parameters.spice").read_text()
    assert f"\nvdecision decision 0 {model_hd.decision_drain()}\n" in text


COPY_LOG = """Doing analysis at TEMP = 27.000000
copy nominal = 180.539
copy wide = 171.779
copy long = 190.423
ngspice cpu seconds = 0.4
"""


def test_copy_currents_are_read_once_each(model_hd):
    assert model_hd.copy_currents(COPY_LOG) == {"nominal": 180.539, "wide": 171.779, "long": 190.423}


@pytest.mark.parametrize("log", [
    COPY_LOG.replace("copy long = 190.423\n", ""),
    COPY_LOG + "copy wide = 171.8\n",
    COPY_LOG.replace("190.423", "190,423"),
    COPY_LOG.replace("190.423", "nan"),
    COPY_LOG.replace("190.423", "-190.423"),
    COPY_LOG + "copy short = 12\n",
], ids=["missing", "twice", "comma", "nan", "negative", "unknown"])
def test_garbled_copy_currents_fail(model_hd, log):
    with pytest.raises(model_hd.SimulationError):
        model_hd.copy_currents(log)


def sweep_text(points):
    return "".join(f" {step:.10e}  {current:.10e} \n" for step, current in points)


def test_threshold_sweep_is_read_in_order(model_hd):
    points = grid(lambda z: 100 * math.exp(0.7 * z))
    printed = [(step, float(f"{current:.10e}")) for step, current in points]
    assert model_hd.threshold_sweep(sweep_text(points)) == printed


@pytest.mark.parametrize("change", [
    lambda text: text.replace("\n", " 1.0\n", 1),
    lambda text: text.replace("e+02", "e+O2", 1),
    lambda text: text.replace(" 1.0000000000e+02", " nan", 1),
    lambda text: text.replace(" 1.0000000000e+02", " -1.0000000000e+02", 1),
    lambda text: text.split("\n", 1)[1],
    lambda text: text + "\n",
], ids=["ragged", "letter", "nan", "negative", "short", "blank line"])
def test_garbled_threshold_sweep_fails(model_hd, change):
    with pytest.raises(model_hd.SimulationError):
        model_hd.threshold_sweep(change(sweep_text(grid(lambda z: 100 + z))))


# model bench output

DIES = "die 0 id 5f90 mask 0005\ndie 1 id 7fc0 mask 0004\ndie 2 id cfce mask 0010\n"


def test_dies_are_read_in_order(model_hd):
    assert model_hd.dies(DIES, 3) == [(0x5F90, 0x0005), (0x7FC0, 0x0004), (0xCFCE, 0x0010)]


@pytest.mark.parametrize("text", [
    DIES + "VCD info: dumpfile opened\n",
    DIES.replace("die 1", "die 2"),
    DIES.replace("7fc0", "7fxc"),
    DIES.replace("7fc0", "7FC0"),
    DIES.replace("mask 0004", "mask 004"),
    DIES.replace("\ndie 2", "\n\ndie 2"),
    DIES.replace("die 2 id cfce mask 0010\n", ""),
    DIES + "die 3 id 0000 mask ffff\n",
    "",
], ids=["extra line", "order", "unknown bit", "upper case", "short mask", "blank line", "missing", "extra die",
        "empty"])
def test_garbled_die_lines_fail(model_hd, text):
    with pytest.raises(model_hd.SimulationError):
        model_hd.dies(text, 3)


def test_distances_and_shares(model_hd):
    found = [(0x0000, 0x0000), (0xFFFF, 0x0000), (0x00FF, 0xFF00)]
    assert model_hd.distances([identity for identity, _ in found]) == [16, 8, 8]
    assert model_hd.shares(found) == pytest.approx((24 / 48, 8 / 48))
    assert model_hd.bits(0x00FF) == "0000000011111111"


def test_other_terms_are_one_share_of_the_current(model_hd):
    terms = {"threshold": 160.0, "factor": 6.0, "width": -8.0, "length": 0.0}
    assert model_hd.other_sigma(terms, 200.0) == pytest.approx(0.05)
