"""Run times read from a signoff build folder's run folders."""
import os

import pytest

from hodex import runtimes


def run(folder, start, end):
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), ("run.log", end), ("mid.raw", (start + end) / 2)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (when, when))


def test_sums_by_bench_and_fault(tmp_path):
    run(tmp_path / "hodex/spec/offset/tt_sample_1", 1000, 1030)
    run(tmp_path / "hodex/spec/offset/tt_sample_2", 2000, 2020)
    run(tmp_path / "hodex/spec/pd/ff", 500, 800)
    run(tmp_path / "hodex/faults/vcm_pd_reversed/run/spec/pd/ff", 100, 350)
    rows, total = runtimes.table(tmp_path)
    assert rows == [("hodex", "offset", "", 2, 50, 25, 30), ("hodex", "pd", "", 1, 300, 300, 300),
                    ("hodex", "pd", "vcm_pd_reversed", 1, 250, 250, 250)]
    assert total == 600


def test_empty_build_or_run_fails(tmp_path, capsys):
    with pytest.raises(runtimes.RunTimeError):
        runtimes.table(tmp_path)
    (tmp_path / "hodex/spec/pd/ff").mkdir(parents=True)
    with pytest.raises(runtimes.RunTimeError):
        runtimes.table(tmp_path)
    assert runtimes.main([str(tmp_path)]) == 1
    assert runtimes.main([str(tmp_path / "none")]) == 1
