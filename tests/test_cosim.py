import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cosim


@pytest.fixture
def built(tmp_path, monkeypatch):
    libraries = tmp_path / "Built" / "cosim"
    libraries.mkdir(parents=True)
    (libraries / "loop_logic.vvp").write_text("#! vvp image\n")
    monkeypatch.setattr(cosim, "LIBRARIES", libraries)
    monkeypatch.setattr(cosim, "ROOT", tmp_path)
    return libraries


def test_library_is_copied_and_named_alone(built, tmp_path):
    print("checking the library's name in a folder with capital letters")
    folder = tmp_path / "Run Folder"
    folder.mkdir()
    name = cosim.library("loop_logic", folder)
    assert name == "loop_logic.vvp"
    assert name == name.lower()
    assert (folder / name).read_text() == "#! vvp image\n"


def test_missing_library_fails(built, tmp_path):
    (built / "loop_logic.vvp").unlink()
    with pytest.raises(SystemExit):
        cosim.library("loop_logic", tmp_path)


def test_capital_library_name_fails(built, tmp_path):
    (built / "Loop_Logic.vvp").write_text("#! vvp image\n")
    with pytest.raises(ValueError):
        cosim.library("Loop_Logic", tmp_path)


def test_deck_lines_name_the_copy(built, tmp_path):
    folder = tmp_path / "Work"
    folder.mkdir()
    lines = cosim.logic_lines("logic", "div_clk", "rst", "run", ["p3", "p2", "p1", "p0"], 1.2, 27, 49152, folder)
    model = next(line for line in lines if "d_cosim" in line)
    assert 'sim_args=["loop_logic.vvp"' in model
    assert str(tmp_path) not in model
