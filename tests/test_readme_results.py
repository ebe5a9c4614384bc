"""Tests of the README results block."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import readme_results  # noqa: E402

CONFIG = """
[[spec]]
name = "burst_80"
figure = "burst.steps"

[[spec]]
name = "burst_skew_slow"
figure = "burst.steps"
"""


def make_run(folder, start, seconds):
    """A run folder whose first file was written at start and its last seconds later."""
    folder.mkdir(parents=True)
    first, last = folder / "run.sp", folder / "run.log"
    first.write_text("deck")
    last.write_text("log")
    os.utime(first, (start, start))
    os.utime(last, (start + seconds, start + seconds))


def test_bench_times_adds_each_bench_runs(tmp_path):
    make_run(tmp_path / "spec/burst/tt", 1000, 120)
    make_run(tmp_path / "spec/burst/ss_cold", 5000, 60)
    make_run(tmp_path / "spec/pulse/tt", 9000, 30)
    (tmp_path / "havlic.toml").write_text(CONFIG)
    table, total = readme_results.bench_times(tmp_path / "spec", tmp_path / "havlic.toml")
    assert total == pytest.approx(3.5)
    assert "| burst | 2 | 3.0 | burst_80, burst_skew_slow |" in table
    assert "| pulse | 1 | 0.5 | none |" in table


def test_run_minutes_takes_first_to_last_in_either_order(tmp_path):
    make_run(tmp_path / "early", 2000, 90)
    folder = tmp_path / "late"
    folder.mkdir()
    (folder / "a").write_text("a")
    (folder / "b").write_text("b")
    os.utime(folder / "a", (3090, 3090))
    os.utime(folder / "b", (3000, 3000))
    assert readme_results.run_minutes(tmp_path / "early") == pytest.approx(1.5)
    assert readme_results.run_minutes(folder) == pytest.approx(1.5)


def test_missing_or_empty_folders_fail(tmp_path):
    (tmp_path / "havlic.toml").write_text(CONFIG)
    with pytest.raises(SystemExit):
        readme_results.bench_times(tmp_path / "nothing", tmp_path / "havlic.toml")
    (tmp_path / "spec/burst").mkdir(parents=True)
    with pytest.raises(SystemExit):
        readme_results.bench_times(tmp_path / "spec", tmp_path / "havlic.toml")
    (tmp_path / "spec/burst/tt").mkdir()
    with pytest.raises(SystemExit):
        readme_results.bench_times(tmp_path / "spec", tmp_path / "havlic.toml")


def test_rows_only_block_leaves_out_the_bench_times(tmp_path, monkeypatch):
    make_run(tmp_path / "spec/burst/tt", 1000, 120)
    (tmp_path / "spec/table.md").write_text("| Row | Limit |\n|---|---|\n| 80 photons | 10 |\n")
    (tmp_path / "havlic.toml").write_text(CONFIG)
    document = tmp_path / "datasheet.md"
    document.write_text(f"before\n{readme_results.START}\nold\n{readme_results.END}\nafter\n")
    monkeypatch.setattr(sys, "argv", ["readme_results.py", str(tmp_path / "spec/table.md"), "--readme", str(document),
                                      "--run", "a test run", "--config", str(tmp_path / "havlic.toml"), "--rows-only"])
    readme_results.main()
    text = document.read_text()
    assert "| 80 photons | 10 |" in text
    assert "Core-minutes" not in text
    assert "old" not in text
    assert text.startswith("before\n") and text.endswith("after\n")
