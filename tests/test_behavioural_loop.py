import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_behavioural_loop_locks_with_the_rtl(tmp_path):
    for tool in ("ngspice", "iverilog"):
        assert shutil.which(tool), f"{tool} is needed"
    assert (ROOT / "build" / "cosim" / "loop_logic.vvp").is_file(), "run 'make cosim' first"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loop_behavioural.py"), str(tmp_path)],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)
    assert abs(float(values["frequency_error_ppm"])) < 10
    assert float(values["vtune_v"].split()[0]) == pytest.approx(0.68, abs=0.01)
