import importlib.util
from pathlib import Path

BENCHES = Path(__file__).parent.parent / "benches"


def generator(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_top_deck_is_what_its_script_writes():
    assert (BENCHES / "top.sp").read_text() == generator("top").deck()


def test_typical_corner_is_what_its_script_writes():
    assert (BENCHES / "typical_corner.spice").read_text() == generator("typical_corner").text()
