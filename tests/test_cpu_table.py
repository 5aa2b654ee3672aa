import os

import pytest

from tools import cpu_table


def command_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def deck_run(folder, seconds):
    folder.mkdir(parents=True)
    for name in ("cells.spice", "run.sp", "run.log"):
        (folder / name).write_text("*\n")
    os.utime(folder / "cells.spice", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))


@pytest.fixture
def out(tmp_path):
    command_run(tmp_path / "spec" / "loop" / "tt", "settled\ncpu_s = 10\nmore\ncpu_s = 812.5\n")
    command_run(tmp_path / "spec" / "loop" / "slow", "cpu_s = 790\n")
    deck_run(tmp_path / "spec" / "buffer" / "tt", 14.0)
    command_run(tmp_path / "faults" / "c1" / "run" / "spec" / "model" / "fast", "cpu_s = 300\n")
    return tmp_path


def test_rows_and_faults(out):
    found = {(part, bench, point): (seconds, how) for part, bench, point, seconds, how in cpu_table.runs(out)}
    assert found[("rows", "loop", "tt")] == (812.5, "cpu")
    assert found[("rows", "loop", "slow")] == (790.0, "cpu")
    assert found[("rows", "buffer", "tt")] == (pytest.approx(14.0), "wall")
    assert found[("fault c1", "model", "fast")] == (300.0, "cpu")
    assert len(found) == 4


def test_totals(out):
    text = cpu_table.table(cpu_table.runs(out))
    assert "| rows | loop | 1602 | cpu |" in text
    assert "| fault c1 | model | 300 | cpu |" in text
    assert "command benches, their own CPU: 1902 s; deck runs, wall time: 14 s" in text


def test_command_without_figure_fails(out):
    command_run(out / "spec" / "vco" / "tt", "code 0 done\n")
    with pytest.raises(cpu_table.TableError, match="no cpu_s"):
        cpu_table.runs(out)


def test_garbled_figure_fails(out):
    command_run(out / "spec" / "vco" / "tt", "cpu_s = lots\n")
    with pytest.raises(cpu_table.TableError, match="not a number"):
        cpu_table.runs(out)


def test_empty_folder_fails(out):
    (out / "spec" / "pn" / "tt").mkdir(parents=True)
    with pytest.raises(cpu_table.TableError, match="neither"):
        cpu_table.runs(out)


def test_no_rows_fails(tmp_path):
    with pytest.raises(cpu_table.TableError, match="no spec folder"):
        cpu_table.runs(tmp_path)
