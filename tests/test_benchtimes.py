# ----------------------------------------------------------------------------
# test_benchtimes.py  Bench CPU and wall times of a sign-off run
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import benchtimes  # noqa: E402


def bench_run(folder, cpu_text, start, end):
    folder.mkdir(parents=True)
    command = folder / "command.log.cmd"
    log = folder / "command.log"
    command.write_text("cd . && python3 benches/x.py\n")
    log.write_text(f"cpu_s = 1.0\nbench_cpu_s = {cpu_text}\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_known_runs(tmp_path):
    bench_run(tmp_path / "spec" / "lane" / "tt", "600.0", 1000, 1700)
    bench_run(tmp_path / "spec" / "lane" / "ss_hot", "300.0", 1000, 1400)
    bench_run(tmp_path / "faults" / "rxterm" / "run" / "spec" / "model" / "tt", "120.0", 2000,
              2130)
    runs = benchtimes.collect(tmp_path)
    assert sorted(runs[("spec", "lane")]) == [(300.0, 400.0), (600.0, 700.0)]
    assert runs[("faults/rxterm", "model")] == [(120.0, 130.0)]
    lines = benchtimes.table(runs)
    assert lines[-1] == "total CPU-minutes 17.0"
    lane = [line for line in lines if " lane " in line][0]
    assert "300 to 600" in lane and "15.0" in lane and "400 to 700" in lane


@pytest.mark.parametrize("text", ["", "x", "1.0\nbench_cpu_s = 2.0"])
def test_missing_or_garbled_cpu_fails(tmp_path, text):
    bench_run(tmp_path / "spec" / "lane" / "tt", "1.0", 0, 10)
    log = tmp_path / "spec" / "lane" / "tt" / "command.log"
    log.write_text(f"bench_cpu_s = {text}\n" if text else "cpu_s = 1.0\n")
    os.utime(log, (10, 10))
    with pytest.raises(benchtimes.TimesError):
        benchtimes.collect(tmp_path)


def test_end_before_start_fails(tmp_path):
    bench_run(tmp_path / "spec" / "lane" / "tt", "1.0", 100, 50)
    with pytest.raises(benchtimes.TimesError):
        benchtimes.collect(tmp_path)


def test_no_runs_fail(tmp_path):
    assert benchtimes.main([str(tmp_path)]) == 1
    bench_run(tmp_path / "lane", "1.0", 0, 10)
    with pytest.raises(benchtimes.TimesError):
        benchtimes.collect(tmp_path)


def test_unknown_layout_fails(tmp_path):
    bench_run(tmp_path / "faults" / "rxterm" / "other" / "spec" / "model" / "tt", "1.0", 0, 10)
    with pytest.raises(benchtimes.TimesError):
        benchtimes.collect(tmp_path)
