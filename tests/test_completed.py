from measure.completed import main, problems

GOOD_DATA = " time v(vout) v(flag)\n 0 1.2 0\n 1e-9 1.19 0\n"


def make_run(root, bench, corner, log="Simulation executed\n", data=GOOD_DATA):
    run = root / bench / corner
    run.mkdir(parents=True)
    if log is not None:
        (run / "run.log").write_text(log)
    if data is not None:
        (run / f"{bench}.dat").write_text(data)


def test_completed_runs_pass(tmp_path):
    make_run(tmp_path, "transient", "tt")
    make_run(tmp_path, "steady", "tt_vdd_1.8")
    assert main([str(tmp_path), "transient", "steady"]) == 0


def test_aborted_analysis_fails(tmp_path):
    make_run(tmp_path, "transient", "tt", log="doAnalyses: TRAN:  Timestep too small\n")
    assert problems(str(tmp_path), "transient")


def test_missing_waveform_fails(tmp_path):
    make_run(tmp_path, "transient", "tt", data=None)
    assert main([str(tmp_path), "transient"]) == 1


def test_garbled_waveform_fails(tmp_path):
    make_run(tmp_path, "transient", "tt", data=" time v(vout)\n 0 1.2\n 1e-9 x\n")
    assert main([str(tmp_path), "transient"]) == 1


def test_missing_bench_fails(tmp_path):
    make_run(tmp_path, "transient", "tt")
    assert main([str(tmp_path), "transient", "steady"]) == 1


def test_one_bad_run_among_good_ones_fails(tmp_path):
    make_run(tmp_path, "steady", "tt_vdd_1.5")
    make_run(tmp_path, "steady", "tt_vdd_1.95", log=None)
    assert main([str(tmp_path), "steady"]) == 1
