import pytest

from .test_generated import generator

CROSSINGS = generator("crossings").CROSSINGS


def write_runs(folder, stopped):
    log = folder / "crossings.log"
    log.write_text(
        "row decide_margin, met on the schematic: 0.9375 (at least 0.8, at most 1.25) at ff_cold_high; 6 values\n"
        f"row in_place_margin_first, not measured: 1 of 6 runs gave no value: at {stopped}, ngspice: stopped\n")
    values = folder / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      + "".join(f"decide_margin,{crossing},0.96,,schematic\n" for crossing in CROSSINGS))
    for crossing in CROSSINGS:
        run = folder / "margin_in_place" / crossing
        run.mkdir(parents=True)
        (run / "run.log").write_text("" if crossing == stopped else "margin_ratio_slot0 = 0.98\n")
        sample = folder / "margin_in_place" / f"{crossing}_sample_1"
        sample.mkdir()
        (sample / "run.log").write_text("margin_ratio_slot0 = 3.1\n")
    return log, values


def table_line(text, row):
    return next(line for line in text.splitlines() if line.startswith(f"| {row} |"))


def test_unmeasured_row_shows_its_nominal_runs_and_the_stopped_crossing(tmp_path, capsys):
    log, values = write_runs(tmp_path, "ff_cold_high")
    generator("crossings").main(log, values, "signoff sim")
    line = table_line(capsys.readouterr().out, "in_place_margin_first")
    cells = [cell.strip() for cell in line.strip("|").split("|")][2:]
    assert cells == ["stopped" if crossing == "ff_cold_high" else "0.98" for crossing in CROSSINGS]


def test_unmeasured_row_keeps_the_specified_limit(tmp_path, capsys):
    log, values = write_runs(tmp_path, "ss_hot_low")
    generator("crossings").main(log, values, "signoff sim")
    assert "| in_place_margin_first | at least 0.8, at most 1.25 |" in capsys.readouterr().out


def test_row_line_in_another_form_is_refused(tmp_path):
    log, values = write_runs(tmp_path, "ss_hot_low")
    log.write_text(log.read_text() + "row decide_offset, judged somehow\n")
    with pytest.raises(SystemExit):
        generator("crossings").main(log, values, "signoff sim")
