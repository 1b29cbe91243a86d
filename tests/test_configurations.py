import tomllib
from pathlib import Path

SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"


def corners(name):
    return {corner["name"]: corner for corner in tomllib.loads((SIGNOFF / name).read_text()).get("corner", [])}


def test_start_up_corner_is_the_specifications_typical():
    specified = corners("mooring_id.limits.toml")
    start_up = corners("start_up.toml")
    assert list(start_up) == ["tt"]
    assert start_up["tt"] == specified["tt"]


def test_core4_corners_are_the_specifications():
    assert corners("core4.toml") == corners("mooring_id.limits.toml")
