import sys
from pathlib import Path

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
