import tomllib
from pathlib import Path

SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"


def corners(name):
    return {corner["name"]: corner for corner in tomllib.loads((SIGNOFF / name).read_text()).get("corner", [])}


def test_split_supply_corners_are_the_specifications():
    specified = corners("mooring_id.limits.toml")
    split = corners("split_supplies.toml")
    assert split
    for name, corner in split.items():
        assert corner == specified[name]

