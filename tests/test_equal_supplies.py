from .test_generated import generator

PREFIXES = {"low": "ss_cold_vddd_1.08", "high": "ff_hot_vddd_1.32"}


def write_run(folder, end, sample, post="id_code = 54709\nmask_code = 8194\nvalid_cycles = 63\n",
              log="power_uw = 7.5\nngspice cpu seconds = 2130.4\n"):
    run = folder / end / "spec" / "top" / f"{PREFIXES[end]}_sample_{sample}"
    run.mkdir(parents=True)
    (run / "post.log").write_text(post)
    (run / "run.log").write_text(log)


def write_all(folder, changes=None):
    for end in PREFIXES:
        for sample in (1, 2):
            write_run(folder, end, sample, **(changes or {}).get((end, sample), {}))


def table(tmp_path, capsys):
    status = generator("equal_supplies").main(tmp_path / "low", tmp_path / "high", "low command", "high command")
    return status, capsys.readouterr().out


def test_complete_runs_pass(tmp_path, capsys):
    write_all(tmp_path)
    status, text = table(tmp_path, capsys)
    assert status == 0
    assert "| ss_cold | 1.08 | 1.08 | 1 | 0xD5B5, 0x2002 | 63 cycles | 7.50 uW | 2,130 | complete |" in text


def test_stopped_run_fails_and_says_where(tmp_path, capsys):
    stop = "doAnalyses: TRAN:  Timestep too small; time = 2.006e-05, timestep = 1.25e-22: trouble with node \"x\"\n"
    write_all(tmp_path, {("high", 2): {"post": "", "log": stop}})
    status, text = table(tmp_path, capsys)
    assert status == 1
    assert "| ff_hot | 1.32 | 1.32 | 2 | missing, missing | missing | missing | missing | stopped at 2.006e-05 |" in text


def test_late_id_valid_fails(tmp_path, capsys):
    write_all(tmp_path, {("low", 1): {"post": "id_code = 1\nmask_code = 0\nvalid_cycles = 151\n"}})
    assert table(tmp_path, capsys)[0] == 1


def test_missing_run_fails(tmp_path, capsys):
    write_run(tmp_path, "low", 1)
    status, text = table(tmp_path, capsys)
    assert status == 1
    assert "no run" in text
