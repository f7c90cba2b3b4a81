import importlib.util
import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bench_time", ROOT / "sweeps/bench_time.py")
bench_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_time)


def make_run(folder, start, seconds):
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), ("cells.spice", start + 1), ("run.log", start + seconds)):
        path = folder / name
        path.write_text("")
        os.utime(path, (when, when))


def test_each_run_is_the_span_of_its_files(tmp_path):
    make_run(tmp_path / "spec/macro/tt_pattern_0", 1000, 480)
    make_run(tmp_path / "spec/macro/tt_pattern_1", 1000, 540)
    make_run(tmp_path / "spec/write/tt_sample_1", 5000, 3)
    table = bench_time.bench_times(tmp_path)
    assert table["macro"] == (2, pytest.approx(17.0))
    assert table["write"] == (1, pytest.approx(0.05))


def test_costliest_bench_first_in_either_order(tmp_path):
    make_run(tmp_path / "a/spec/alpha/r1", 0, 60)
    make_run(tmp_path / "a/spec/beta/r1", 0, 600)
    make_run(tmp_path / "b/spec/gamma/r1", 0, 1200)
    text = bench_time.markdown({"a": bench_time.bench_times(tmp_path / "a"), "b": bench_time.bench_times(tmp_path / "b")})
    lines = text.splitlines()
    assert [line.split("|")[1].strip() for line in lines[2:5]] == ["`gamma`", "`beta`", "`alpha`"]
    assert lines[-1] == "| total | | 3 | 31.0 | 100% |"


def test_missing_or_empty_output_fails(tmp_path):
    with pytest.raises(bench_time.TimeError, match="missing"):
        bench_time.bench_times(tmp_path)
    (tmp_path / "spec/macro").mkdir(parents=True)
    with pytest.raises(bench_time.TimeError, match="no run"):
        bench_time.bench_times(tmp_path)


def test_a_run_without_its_log_fails(tmp_path):
    folder = tmp_path / "spec/macro/tt_pattern_0"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("")
    with pytest.raises(bench_time.TimeError, match="too few"):
        bench_time.bench_times(tmp_path)
    assert bench_time.main([str(tmp_path)]) == 1
