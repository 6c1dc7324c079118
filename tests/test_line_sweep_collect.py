import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import line_sweep_collect as collect  # noqa: E402

CASES = ROOT / "tests" / "cases" / "line_sweep"
FOLDERS = [CASES / f"deck{index}" for index in range(4)]


def copy_cases(tmp_path):
    for folder in FOLDERS:
        shutil.copytree(folder, tmp_path / folder.name)
    return [tmp_path / folder.name for folder in FOLDERS]


def log_of(folder):
    return next(folder.glob("spec/*/*/post.log"))


def test_known_sweep():
    steps, figures = collect.collect(FOLDERS)
    assert sorted(steps) == list(range(127))
    # deck 1 holds a rising step of 11.5 ps at 40, deck 3 a falling step of -0.5 ps at 100
    assert figures["fine_step_max_ps"] == pytest.approx(11.5)
    assert figures["fine_step_min_ps"] == pytest.approx(-0.5)
    assert steps[40] == (11.5, 7.0) and steps[100] == (6.0, -0.5)
    assert figures["high_time_min_pct"] == pytest.approx(46.8)
    assert figures["low_time_min_pct"] == pytest.approx(43.9)
    assert figures["phase_min_pct"] == pytest.approx(43.9)


def test_folders_in_either_order():
    _, figures = collect.collect(list(reversed(FOLDERS)))
    assert figures["fine_step_max_ps"] == pytest.approx(11.5)
    assert figures["fine_step_min_ps"] == pytest.approx(-0.5)
    assert figures["high_time_min_pct"] == pytest.approx(46.8)


def test_main_prints_every_step(capsys):
    assert collect.main([str(folder) for folder in FOLDERS]) == 0
    out = capsys.readouterr().out
    assert out.count("fine step ") == 127
    assert "fine step 31 to 32: rising 6.000 ps, falling 7.000 ps" in out
    assert "phase_min_pct = 43.9000" in out


def test_missing_folder_fails(tmp_path, capsys):
    folders = copy_cases(tmp_path)
    shutil.rmtree(folders[2])
    assert collect.main([str(folder) for folder in folders]) == 1
    assert " = " not in capsys.readouterr().out


def test_missing_step_fails(tmp_path):
    folders = copy_cases(tmp_path)
    log = log_of(folders[1])
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("fine step 50 ")))
    with pytest.raises(collect.CollectError, match="50"):
        collect.collect(folders)


def test_missing_figure_fails(tmp_path):
    folders = copy_cases(tmp_path)
    log = log_of(folders[3])
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "low_time" not in line))
    with pytest.raises(collect.CollectError, match="low_time_min_pct"):
        collect.collect(folders)


def test_garbled_figure_fails(tmp_path):
    folders = copy_cases(tmp_path)
    log = log_of(folders[0])
    log.write_text(log.read_text().replace("rising 6.000 ps", "rising 6.0x0 ps", 1))
    with pytest.raises(collect.CollectError, match="not a number"):
        collect.collect(folders)


def test_range_that_misses_the_period_fails(tmp_path):
    folders = copy_cases(tmp_path)
    log = log_of(folders[3])
    log.write_text(log.read_text().replace("fine 127: rising 1762.00 ps", "fine 127: rising 1200.00 ps"))
    with pytest.raises(collect.CollectError, match="span"):
        collect.collect(folders)


def test_wrong_folder_count_fails():
    assert collect.main([str(FOLDERS[0])]) == 2
