import math
import re

import pytest

from .test_generated import generator

BENCHES = ("slice_screen", "core_flips")


@pytest.fixture
def held_bias(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CORE)
    return generator("held_bias")


SCHEMATIC_CORE = """.subckt core4 CK0 MP VSSA
XS0 CK0 MP DP VSSA slice
.ends core4
"""

DRAWN_CORE = """.subckt core4 CK0 MP VSSA
X12 xs0_dp CK0 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
.ends core4
.subckt other A
X1 xs0_dp A A A sg13_lv_nmos w=0.15u l=0.13u
.ends other
"""


def devices(text):
    """Instances and included files, in order, outside any control block."""
    text = re.sub(r"^\.control\b.*?^\.endc\b", "", text, flags=re.M | re.S)
    return [line for line in text.splitlines() if line.startswith(("x", ".include"))]


@pytest.mark.parametrize("bench", BENCHES)
def test_operating_point_keeps_the_screen_devices_in_order_before_the_bias(held_bias, tmp_path, bench):
    point = held_bias.operating_point_deck(bench, tmp_path)
    screen = held_bias.deck(bench, held_bias.body(bench))
    control_only = ("held_sources.spice", "typical_corner.spice")
    screen_devices = [line for line in devices(screen) if not line.endswith(control_only)]
    assert devices(point) == screen_devices + [f".include {held_bias.BENCHES / bench}_point.spice"]


@pytest.mark.parametrize("bench", BENCHES)
def test_operating_point_runs_no_analysis_of_the_screen(held_bias, tmp_path, bench):
    point = held_bias.operating_point_deck(bench, tmp_path)
    assert ".control" not in point
    assert "held_sources.spice" not in point
    assert "typical_corner.spice" not in point


@pytest.mark.parametrize("bench", BENCHES)
def test_screen_has_held_sources_and_no_bias_block(held_bias, bench):
    screen = held_bias.deck(bench, held_bias.body(bench))
    assert "held_sources.spice" in screen
    assert "xbias" not in screen
    assert "../circuits" not in screen


def test_bias_block_screen_keeps_the_devices_of_the_operating_point(held_bias, tmp_path):
    point = held_bias.operating_point_deck("slice_screen", tmp_path)
    real = held_bias.bias_block_deck("slice_screen", "1.5")
    assert "held_sources.spice" not in real
    assert devices(real) == devices(point)[:-1] + [f".include {held_bias.BENCHES / 'bias_fixture.spice'}"]


def test_bias_block_screen_takes_the_held_noise(held_bias):
    real = held_bias.bias_block_deck("slice_screen", "1.5")
    assert "let sigma = 1.5e-9" in real
    assert "onoise_total" not in real


# held values of an operating point

POINT_LOG = """held vbc = 0.386792
held vbm = 0.191575
held vbc_resistance = 18612.7
ngspice cpu seconds = 0.6
held vbm_resistance = 93050.4
"""


def test_held_values_pair_each_voltage_with_its_resistance(held_bias):
    assert held_bias.held_values(POINT_LOG) == {"vbc": "0.386792", "vbm": "0.191575",
                                                "vbc_resistance": "18612.7", "vbm_resistance": "93050.4"}


@pytest.mark.parametrize("log", [
    "",
    POINT_LOG.replace("held vbm_resistance = 93050.4\n", ""),
    POINT_LOG.replace("held vbm_resistance = 93050.4", "held vbm_resistance = "),
    POINT_LOG.replace("93050.4", "-93050.4"),
    POINT_LOG.replace("0.191575", "nan"),
    POINT_LOG + "held vbc = 0.4\n",
], ids=["empty", "missing", "blank", "negative", "nan", "twice"])
def test_incomplete_held_values_fail(held_bias, log):
    with pytest.raises(held_bias.SimulationError):
        held_bias.held_values(log)


def test_garbled_held_value_fails(held_bias):
    with pytest.raises(ValueError):
        held_bias.held_values(POINT_LOG.replace("18612.7", "18612,7"))


def test_held_noise_is_read_once(held_bias):
    assert held_bias.held_noise("skew_ns = 3\nnoise_na = 1.2515\n") == "1.2515"
    for log in ("", "noise_na = 1.2\nnoise_na = 1.3\n", "noise_na = 0\n"):
        with pytest.raises(held_bias.SimulationError):
            held_bias.held_noise(log)


def test_core_nodes_keep_the_schematic_form_on_the_schematic(held_bias):
    text = held_bias.body("core_flips")
    assert "xcore.xs0.dp 0" in text
    assert "xcore.xs0_dp" not in text


def test_core_nodes_take_the_drawn_form_on_the_extracted_core(held_bias, tmp_path):
    (tmp_path / "cells.spice").write_text(DRAWN_CORE)
    text = held_bias.body("core_flips")
    assert "xcore.xs0_dp 0" in text
    assert "xcore.xs0.dp" not in text


def test_a_flat_node_outside_the_core_does_not_count_as_drawn(held_bias, tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CORE + DRAWN_CORE.split(".ends core4\n")[1])
    assert "xcore.xs0.dp 0" in held_bias.body("core_flips")


# model parameters of the screened instance

PARAMETER_LOG = """noise_na = 1.35294
cgu_na = 123.132
difference_na = -62.9879
margin_plus_na = 39.2114
margin_minus_na = 25.4032
threshold_gain_na = 3.41789
offset_na = -0.918124
ngspice cpu seconds = 2.5
"""


def test_parameter_deck_keeps_the_screen_devices_in_order_before_its_own(held_bias):
    screen = held_bias.deck("slice_screen", held_bias.body("slice_screen"))
    parameters = held_bias.deck("slice_screen", held_bias.parameter_deck("slice_screen"))
    own = f".include {held_bias.BENCHES / 'slice_parameters.spice'}"
    assert devices(parameters) == devices(screen) + [own]


def test_parameter_deck_brings_its_own_clock_and_margin_selects(held_bias):
    parameters = held_bias.parameter_deck("slice_screen")
    assert ".control" not in parameters
    assert ".meas" not in parameters
    assert not re.search(r"^(vck|vmp|vmn) ", parameters, re.M)
    own = (held_bias.BENCHES / "slice_parameters.spice").read_text()
    assert all(re.search(rf"^{source} ", own, re.M) for source in ("vck", "vmp", "vmn"))


def test_typical_parameters_switch_the_corner_before_the_analyses(held_bias):
    parameters = held_bias.parameter_deck("slice_screen", *held_bias.TYPICAL_INCLUDES)
    assert parameters.index("typical_corner.spice") < parameters.index("typical_held.spice")
    assert parameters.index("typical_held.spice") < parameters.index("slice_parameters.spice")


def test_model_parameters_are_read_once_each(held_bias):
    found = held_bias.model_parameters(PARAMETER_LOG)
    assert found["offset_na"] == pytest.approx(-0.918124)
    assert set(found) == set(held_bias.PARAMETERS)


@pytest.mark.parametrize("log", [
    PARAMETER_LOG.replace("offset_na = -0.918124\n", "the flip lies above the searched range\n"),
    PARAMETER_LOG + "difference_na = 4\n",
    PARAMETER_LOG.replace("-62.9879", "nan"),
], ids=["unprinted", "twice", "nan"])
def test_incomplete_model_parameters_fail(held_bias, log):
    with pytest.raises(held_bias.SimulationError):
        held_bias.model_parameters(log)


def test_pair_currents_from_mean_and_difference(held_bias):
    assert held_bias.pair_currents({"cgu_na": 100.0, "difference_na": 50.0}) == (125.0, 75.0)
    with pytest.raises(held_bias.SimulationError):
        held_bias.pair_currents({"cgu_na": 100.0, "difference_na": -200.0})


SWEEP = " v-sweep           i(vsweepdrain)   \n" + "".join(
    f" {0.3 + 0.002 * k:.10e}  {1e-7 * math.exp(0.002 * k / 0.035):.10e} \n" for k in range(60))


def test_gate_sweep_reads_the_log_of_the_current(held_bias, tmp_path):
    path = tmp_path / "gate_sweep.txt"
    path.write_text(SWEEP)
    gate, log_current = held_bias.gate_sweep(path)
    assert gate[0] == pytest.approx(0.3)
    assert log_current[0] == pytest.approx(math.log(100.0))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("i(vsweepdrain)", "i(vdrainp)"),
    lambda text: text.replace("1.0000000000e-07", "-1.0000000000e-07"),
    lambda text: text.split("\n", 1)[0] + "\n",
    lambda text: "",
    lambda text: text.replace("e-07 \n", "e-07 1 \n", 1),
], ids=["other current", "negative", "header only", "empty", "ragged"])
def test_garbled_gate_sweep_fails(held_bias, tmp_path, change):
    path = tmp_path / "gate_sweep.txt"
    path.write_text(change(SWEEP))
    with pytest.raises(held_bias.SimulationError):
        held_bias.gate_sweep(path)
