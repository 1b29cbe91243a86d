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


def test_fault_decks_are_what_the_script_writes():
    top = generator("top")
    assert (BENCHES / "top_iref_absent.sp").read_text() == top.iref_absent_deck()
    assert (BENCHES / "top_abort.sp").read_text() == top.abort_deck()
    assert (BENCHES / "top_restart.sp").read_text() == top.restart_deck()


def test_fault_decks_keep_every_device_of_top():
    top = generator("top")
    devices = [line for line in top.deck().splitlines() if line[:1].lower() in ("x", "a")]
    for deck in (top.iref_absent_deck(), top.abort_deck(), top.restart_deck()):
        assert [line for line in deck.splitlines() if line[:1].lower() in ("x", "a")] == devices


def test_typical_corner_is_what_its_script_writes():
    assert (BENCHES / "typical_corner.spice").read_text() == generator("typical_corner").text()
