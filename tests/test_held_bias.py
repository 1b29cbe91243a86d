import re

import pytest

from .test_generated import generator

BENCHES = ("slice_screen", "core_flips")


@pytest.fixture
def held_bias(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return generator("held_bias")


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
