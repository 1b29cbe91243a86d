from .test_generated import generator

UNDISTURBED = {1: (54709, 8194), 2: (17377, 2)}


def write_runs(folder, restarted, high="0", idle="3.2", valid="63"):
    for sample, (identity, mask) in UNDISTURBED.items():
        run = folder / "spec" / "top" / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"id_code = {identity}\nmask_code = {mask}\nvalid_cycles = 63\n")
        if sample in restarted:
            identity, mask = restarted[sample]
            run = folder / "spec" / "top_restart" / f"tt_sample_{sample}"
            run.mkdir(parents=True)
            (run / "post.log").write_text(f"clocks_high_after_abort = {high}\nidle_current_na = {idle}\n"
                                          f"id_code = {identity}\nmask_code = {mask}\nvalid_cycles = {valid}\n")


def sample_line(text, sample):
    return next(line for line in text.splitlines() if line.startswith(f"| {sample} |"))


def test_equal_restart_passes(tmp_path, capsys):
    write_runs(tmp_path, UNDISTURBED)
    assert generator("top_faults").main(tmp_path, "restart command") == 0
    assert "| 0xD5B5, 0x2002 | 0xD5B5, 0x2002 | yes | 0 | 3.2 nA | 63 cycles |" in sample_line(capsys.readouterr().out, 1)


def test_restart_with_another_mask_fails(tmp_path, capsys):
    write_runs(tmp_path, {1: UNDISTURBED[1], 2: (17377, 3)})
    assert generator("top_faults").main(tmp_path, "restart command") == 1
    assert "| no |" in sample_line(capsys.readouterr().out, 2)


def test_undisturbed_run_with_another_mask_fails(tmp_path, capsys):
    write_runs(tmp_path, {1: (54709, 8195), 2: UNDISTURBED[2]})
    assert generator("top_faults").main(tmp_path, "restart command") == 1
    assert "| no |" in sample_line(capsys.readouterr().out, 1)


def test_clock_left_high_fails(tmp_path):
    write_runs(tmp_path, UNDISTURBED, high="1")
    assert generator("top_faults").main(tmp_path, "restart command") == 1


def test_idle_current_over_the_limit_fails(tmp_path):
    write_runs(tmp_path, UNDISTURBED, idle="100.5")
    assert generator("top_faults").main(tmp_path, "restart command") == 1


def test_missing_restart_run_fails(tmp_path, capsys):
    write_runs(tmp_path, {1: UNDISTURBED[1]})
    assert generator("top_faults").main(tmp_path, "restart command") == 1
    assert "missing" in sample_line(capsys.readouterr().out, 2)


def test_restart_past_its_cycle_limit_fails(tmp_path):
    write_runs(tmp_path, UNDISTURBED, valid="151")
    assert generator("top_faults").main(tmp_path, "restart command") == 1
