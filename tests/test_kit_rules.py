import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parent.parent / "layout" / "kit_rules.py"

spec = importlib.util.spec_from_file_location("kit_rules", SCRIPT)
kit_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_rules)

# The four copies of a case sit this far apart, so no copy reaches another.
PITCH = 300.0
TURNS = range(4)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core4")

    def box(self, layer, x1, y1, x2, y2, turn=0, cell=None):
        shape = db.DBox(x1, y1, x2, y2).transformed(db.DTrans(turn, False, turn * PITCH, 0))
        (cell or self.top).shapes(self.layout.layer(*kit_rules.LAYERS[layer])).insert(shape)

    def child(self, name, x, y):
        cell = self.layout.create_cell(name)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def write(self, folder):
        path = folder / "case.gds"
        self.layout.write(str(path))
        return path


def run(path, cell="core4"):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--cell", cell],
                          capture_output=True, text=True, timeout=120)


def measure(path):
    result = run(path)
    counts = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    assert set(counts) == {"lu_b_violations", "wide_metal_spacing_violations"}, result.stdout
    counts = {name: int(count) for name, count in counts.items()}
    assert result.returncode == (1 if any(counts.values()) else 0), result.stderr
    return counts, result.stdout


# substrate ties

def tie(drawing, x1, y1, x2, y2, turn=0, cell=None, contact=True, well=False):
    drawing.box("Activ", x1, y1, x2, y2, turn, cell)
    drawing.box("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2, turn, cell)
    if contact:
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        drawing.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, turn, cell)
    if well:
        drawing.box("NWell", x1 - 1, y1 - 1, x2 + 1, y2 + 1, turn, cell)


def nplus_with_tie(reach, **options):
    """A 10 um N+ area and a tie whose near edge is reach from the far end of the area, in four turns."""
    drawing = Drawing()
    for turn in TURNS:
        drawing.box("Activ", 0, 0, 10, 2, turn)
        tie(drawing, reach, 0, reach + 1, 2, turn, **options)
    return drawing


@pytest.mark.parametrize("reach, violations", [(19, 0), (21, 4)])
def test_tie_within_reach_of_every_part_of_the_area(tmp_path, reach, violations):
    counts, _ = measure(nplus_with_tie(reach).write(tmp_path))
    assert counts["lu_b_violations"] == violations


def test_area_whose_centre_is_near_but_far_end_is_not_fails(tmp_path):
    drawing = Drawing()
    drawing.box("Activ", 0, 0, 10, 2)
    tie(drawing, 21, 0, 22, 2)
    counts, out = measure(drawing.write(tmp_path))
    assert counts["lu_b_violations"] == 1
    assert "LU.b on Activ" in out


@pytest.mark.parametrize("corner, violations", [(13.5, 0), (14.5, 1)])
def test_diagonal_reach_is_euclidean(tmp_path, corner, violations):
    drawing = Drawing()
    drawing.box("Activ", 0, 0, 2, 2)
    tie(drawing, corner, corner, corner + 1, corner + 1)
    counts, _ = measure(drawing.write(tmp_path))
    assert counts["lu_b_violations"] == violations


@pytest.mark.parametrize("opening, violations", [(19, 0), (21, 1)])
def test_ring_tie_reaches_the_middle_of_its_opening(tmp_path, opening, violations):
    drawing = Drawing()
    drawing.box("Activ", -1, -1, 1, 1)

    # ring of four sides with one contact
    outer = opening + 2
    for x1, y1, x2, y2 in [(-outer, -outer, outer, -opening), (-outer, opening, outer, outer),
                           (-outer, -opening, -opening, opening), (opening, -opening, outer, opening)]:
        drawing.box("Activ", x1, y1, x2, y2)
        drawing.box("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    drawing.box("Cont", opening + 0.9, -0.08, opening + 1.06, 0.08)
    counts, _ = measure(drawing.write(tmp_path))
    assert counts["lu_b_violations"] == violations


def test_area_and_tie_in_separate_cells_are_flattened(tmp_path):
    drawing = Drawing()
    drawing.box("Activ", 0, 0, 10, 2)
    tie(drawing, 0, 0, 1, 2, cell=drawing.child("tie", 19, 0))
    counts, _ = measure(drawing.write(tmp_path))
    assert counts["lu_b_violations"] == 0


def test_nplus_inside_the_well_needs_no_tie(tmp_path):
    drawing = Drawing()
    drawing.box("Activ", 0, 0, 10, 2)
    drawing.box("NWell", -1, -1, 11, 3)
    counts, _ = measure(drawing.write(tmp_path))
    assert counts["lu_b_violations"] == 0


def test_nplus_without_any_tie_fails(tmp_path):
    drawing = Drawing()
    drawing.box("Activ", 0, 0, 10, 2)
    counts, _ = measure(drawing.write(tmp_path))
    assert counts["lu_b_violations"] == 1


@pytest.mark.parametrize("options", [{"contact": False}, {"well": True}], ids=["without_contact", "inside_well"])
def test_pplus_that_is_no_tie_does_not_count(tmp_path, options):
    counts, _ = measure(nplus_with_tie(19, **options).write(tmp_path))
    assert counts["lu_b_violations"] == 4


# spacing beside wide metal

def beside(drawing, layer, width, run, space, neighbour, turn=0, cell=None):
    """A line of the width, and beside it a shorter line of the neighbour's width at the space over the run."""
    drawing.box(layer, 0, -1, width, run + 1, turn)
    drawing.box(layer, width + space, 0, width + space + neighbour, run, turn, cell)


LOWER = [f"Metal{n}" for n in range(2, 6)]
CASES = (
    [("Metal1", width, run, space, fails) for width, run, space, fails in [
        (0.4, 1.2, 0.21, True), (0.4, 1.2, 0.22, False), (0.4, 0.9, 0.21, False),
        (0.29, 1.2, 0.21, False), (0.3, 1.2, 0.21, False)]]
    + [(layer, width, run, space, fails) for layer in LOWER for width, run, space, fails in [
        (0.4, 1.2, 0.23, True), (0.4, 1.2, 0.24, False), (0.4, 0.9, 0.23, False),
        (0.38, 1.2, 0.23, False), (0.39, 1.2, 0.23, False)]]
    + [(layer, width, run, space, fails) for layer in ["Metal1"] + LOWER for width, run, space, fails in [
        (10.1, 10.2, 0.59, True), (10.1, 10.2, 0.6, False), (10.1, 9.9, 0.59, False),
        (9.99, 10.2, 0.59, False), (10.0, 10.2, 0.59, False)]]
    + [("TopMetal2", width, run, space, fails) for width, run, space, fails in [
        (5.1, 50.5, 4.9, True), (5.1, 50.5, 5.0, False), (5.1, 49.5, 4.9, False),
        (4.99, 50.5, 4.9, False), (5.0, 50.5, 4.9, False)]]
)


@pytest.mark.parametrize("layer, width, run, space, fails", CASES,
                         ids=[f"{case[0]}-w{case[1]}-run{case[2]}-s{case[3]}" for case in CASES])
def test_space_beside_wide_line_on_every_side(tmp_path, layer, width, run, space, fails):
    neighbour = 2.0 if layer == "TopMetal2" else 0.2
    drawing = Drawing()
    for turn in TURNS:
        beside(drawing, layer, width, run, space, neighbour, turn)
    counts, out = measure(drawing.write(tmp_path))
    assert counts["wide_metal_spacing_violations"] == (4 if fails else 0), out
    if fails:
        assert out.count(f" on {layer} ") == 4


EDGES = [
    ("Metal1", 0.4, 1.0, 0.21, 0), ("Metal1", 0.4, 1.001, 0.21, 1), ("Metal1", 0.301, 1.2, 0.21, 1),
    ("Metal4", 0.4, 1.0, 0.23, 0), ("Metal4", 0.391, 1.2, 0.23, 1),
    ("Metal3", 10.1, 10.0, 0.59, 0), ("Metal3", 10.1, 10.001, 0.59, 1), ("Metal3", 10.001, 10.2, 0.59, 1),
    ("TopMetal2", 5.1, 50.0, 4.9, 0), ("TopMetal2", 5.1, 50.001, 4.9, 1), ("TopMetal2", 5.001, 50.5, 4.9, 1),
]


@pytest.mark.parametrize("layer, width, run, space, violations", EDGES,
                         ids=[f"{edge[0]}-w{edge[1]}-run{edge[2]}" for edge in EDGES])
def test_limits_of_width_and_run_are_exclusive(tmp_path, layer, width, run, space, violations):
    drawing = Drawing()
    beside(drawing, layer, width, run, space, 2.0 if layer == "TopMetal2" else 0.2)
    counts, _ = measure(drawing.write(tmp_path))
    assert counts["wide_metal_spacing_violations"] == violations


def test_violation_is_placed_in_the_gap(tmp_path):
    drawing = Drawing()
    beside(drawing, "Metal1", 0.4, 1.2, 0.21, 0.2)
    counts, out = measure(drawing.write(tmp_path))
    assert counts["wide_metal_spacing_violations"] == 1
    x, y = map(float, re.search(r"M1\.e on Metal1 \S+ at \(([-\d.]+), ([-\d.]+)\) um", out).groups())
    assert 0.4 <= x <= 0.61 and 0 <= y <= 1.2


@pytest.mark.parametrize("length, violations", [(0.9, 0), (1.2, 1)])
def test_run_is_set_by_the_shorter_wide_line(tmp_path, length, violations):
    drawing = Drawing()
    drawing.box("Metal1", 0, 0, 0.4, length)
    drawing.box("Metal1", 0.61, -5, 0.81, 5)
    counts, _ = measure(drawing.write(tmp_path))
    assert counts["wide_metal_spacing_violations"] == violations


@pytest.mark.parametrize("length, violations", [(0.8, 0), (1.2, 1)])
def test_only_the_wide_part_of_a_line_counts(tmp_path, length, violations):
    drawing = Drawing()
    drawing.box("Metal1", 0.2, 0, 0.4, 10)
    drawing.box("Metal1", 0, 4, 0.2, 4 + length)
    drawing.box("Metal1", 0.61, 0, 0.81, 10)
    counts, _ = measure(drawing.write(tmp_path))
    assert counts["wide_metal_spacing_violations"] == violations


def test_two_wide_lines_are_one_violation(tmp_path):
    drawing = Drawing()
    beside(drawing, "Metal2", 0.4, 1.2, 0.23, 0.4)
    counts, _ = measure(drawing.write(tmp_path))
    assert counts["wide_metal_spacing_violations"] == 1


def test_neighbour_in_another_cell_is_flattened(tmp_path):
    drawing = Drawing()
    beside(drawing, "Metal1", 0.4, 1.2, 0.21, 0.2, cell=drawing.child("neighbour", 0, 0))
    counts, _ = measure(drawing.write(tmp_path))
    assert counts["wide_metal_spacing_violations"] == 1


# checks that cannot run

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no layout file" in result.stderr
    assert " = " not in result.stdout


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "case.gds"
    path.write_bytes(b"not a layout\n" * 20)
    result = run(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert " = " not in result.stdout


def test_missing_cell_fails(tmp_path):
    result = run(Drawing().write(tmp_path), cell="core8")
    assert result.returncode == 2
    assert "core8" in result.stderr
    assert " = " not in result.stdout
