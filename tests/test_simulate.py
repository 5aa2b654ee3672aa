import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import simulate

RESOLVED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: singular matrix:  check node n.xlpf.xr1.nr1#i2

Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""

LOST = """Note: Starting true gmin stepping
Warning: singular matrix:  check node n.xlpf.xr1.nr1#i2
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
"""


def test_singular_matrix_resolved_by_source_stepping_passes():
    print("checking a singular matrix that source stepping resolves")
    assert simulate.failure_in(RESOLVED) is None


def test_singular_matrix_with_failed_stepping_fails():
    assert simulate.failure_in(LOST) is not None


def test_singular_matrix_at_the_end_of_the_log_fails():
    assert simulate.failure_in("Warning: singular matrix:  check node a\n") is not None


def test_resolved_warning_does_not_hide_a_later_error():
    assert simulate.failure_in(RESOLVED + "Error: timestep too small\n") is not None


def test_other_errors_still_fail():
    assert simulate.failure_in("doAnalyses: iteration limit reached\n") is not None
    assert simulate.failure_in("Note: all fine\n") is None


UNOPENED = "/home/user/proj/build/cosim/loop_logic.vvp: Unable to open input file.\n"
MISMATCHED = "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.\n"
MISMATCHED_OUT = "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator output counts: 4/0.\n"


def test_cosim_load_warnings_fail():
    print("checking the co-simulation's load warnings, each alone")
    for line in (UNOPENED, MISMATCHED, MISMATCHED_OUT):
        assert simulate.failure_in("Note: start\n" + line + "No. of Data Rows : 2122\n") is not None
    assert simulate.failure_in("Note: start\nNo. of Data Rows : 2122\n") is None


FAKE_NGSPICE = """import sys
from pathlib import Path
print("Circuit: fake", flush=True)
print("/home/user/proj/build/cosim/loop_logic.vvp: Unable to open input file.", flush=True)
for index in range(20000):
    print(f"tick {index} " + "x" * 60)
Path("finished").write_text("ran to the end")
"""


def test_run_stops_at_a_load_warning(tmp_path, monkeypatch):
    print("checking that a run stops at the co-simulation's load warning")
    fake = tmp_path / "fake_ngspice.py"
    fake.write_text(FAKE_NGSPICE)
    monkeypatch.setattr(simulate, "NGSPICE", [sys.executable, str(fake)])
    folder = tmp_path / "Run"
    try:
        simulate.run("Fake deck\n.end\n", folder, "fake")
    except simulate.SimulationFailed as failure:
        assert "did not load" in str(failure)
    else:
        raise AssertionError("the load warning did not fail the run")
    # The fake writes more than a pipe holds after the warning, so it cannot finish unless run() reads on.
    assert not (folder / "finished").exists()
    assert "Unable to open input file" in (folder / "fake.log").read_text()


def test_run_passes_a_clean_output(tmp_path, monkeypatch):
    fake = tmp_path / "fake_ngspice.py"
    fake.write_text('print("points = 12")\n')
    monkeypatch.setattr(simulate, "NGSPICE", [sys.executable, str(fake)])
    output, _ = simulate.run("Fake deck\n.end\n", tmp_path / "run", "fake")
    assert simulate.values(output, ["points"]) == {"points": 12.0}


DECK = "* test deck\nr1 a 0 1k\n.option method=trap\n.control\ntran 5p 1n\n.endc\n.end\n"


def scripted_runner(logs):
    """A stand-in for run() that writes each listed log in turn and fails when the log has an error."""
    decks = []

    def runner(deck_text, folder, name):
        decks.append(deck_text)
        log = logs[len(decks) - 1]
        (Path(folder) / f"{name}.log").write_text(log)
        if "rror" in log or "too small" in log:
            raise simulate.SimulationFailed(f"{name}: failed")
        return log, 1.5
    return runner, decks


STOPPED = "Error: Transient op failed, timestep too small\n"


def test_finished_run_takes_no_shunt(tmp_path):
    runner, decks = scripted_runner(["done\n"])
    assert simulate.run_or_shunt(DECK, tmp_path, "reset", runner=runner) == ("done\n", 1.5, False)
    assert decks == [DECK]


def test_step_stop_is_run_again_with_the_shunt(tmp_path):
    runner, decks = scripted_runner([STOPPED, "done\n"])
    output, _, shunted = simulate.run_or_shunt(DECK, tmp_path, "reset", runner=runner)
    assert shunted and output == "done\n"
    assert "rshunt" not in decks[0]
    assert simulate.SHUNT_OPTION + "\n" in decks[1] and decks[1].count(".option") == 1


def test_second_step_stop_fails(tmp_path):
    runner, _ = scripted_runner([STOPPED, STOPPED])
    with pytest.raises(simulate.SimulationFailed):
        simulate.run_or_shunt(DECK, tmp_path, "reset", runner=runner)


def test_other_failure_is_not_run_again(tmp_path):
    runner, decks = scripted_runner(["Error: no such vector v(dn)\n", "done\n"])
    with pytest.raises(simulate.SimulationFailed):
        simulate.run_or_shunt(DECK, tmp_path, "reset", runner=runner)
    assert len(decks) == 1


def test_deck_without_the_option_line_fails(tmp_path):
    runner, _ = scripted_runner([STOPPED, "done\n"])
    with pytest.raises(simulate.SimulationFailed, match="no single"):
        simulate.run_or_shunt(DECK.replace(".option method=trap\n", ""), tmp_path, "reset", runner=runner)
