"""Clock output measurement tests"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "buffer_measure.py"

spec = importlib.util.spec_from_file_location("buffer_measure", SCRIPT)
buffer_measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(buffer_measure)

PERIOD = 1 / 4.2e9
EDGE = 20e-12
STEP = 1e-12
VDD = 1.2


def trapezoid(highs, lows, duty, start=0.0):
    """One trapezoid cycle per entry of highs and lows, rising edge centred at each cycle start."""
    time = np.arange(start, start + len(highs) * PERIOD, STEP)
    value = np.empty_like(time)
    for index, moment in enumerate(time):
        cycle = min(int((moment - start) // PERIOD), len(highs) - 1)
        phase = moment - start - cycle * PERIOD
        high, low = highs[cycle], lows[cycle]
        previous_low = lows[cycle - 1] if cycle > 0 else low
        fall = duty * PERIOD
        if phase < EDGE / 2:
            value[index] = (previous_low + high) / 2 + (high - previous_low) * phase / EDGE
        elif phase < fall - EDGE / 2:
            value[index] = high
        elif phase < fall + EDGE / 2:
            value[index] = high - (high - low) * (phase - fall + EDGE / 2) / EDGE
        elif phase < PERIOD - EDGE / 2:
            value[index] = low
        else:
            next_high = highs[cycle + 1] if cycle + 1 < len(highs) else high
            value[index] = low + (next_high - low) * (phase - PERIOD + EDGE / 2) / EDGE
    return time, value


def write_waveform(path, time, value, supply=VDD):
    columns = np.column_stack([time, value, time, np.full_like(time, supply)])
    np.savetxt(path, columns)
    return path


def measure_wave(tmp_path, time, value, supply=VDD):
    path = write_waveform(tmp_path / "buffer_out.txt", time, value, supply)
    swing, duty, count, lost = buffer_measure.measure(*buffer_measure.read_waveform(path))
    assert lost == 0
    return swing, duty, count


def measure_with_losses(tmp_path, time, value):
    path = write_waveform(tmp_path / "buffer_out.txt", time, value)
    return buffer_measure.measure(*buffer_measure.read_waveform(path))


# trapezoids with known levels and duty
def test_known_trapezoid(tmp_path):
    cycles = 25
    time, value = trapezoid([1.15] * cycles, [0.05] * cycles, 0.5, start=-EDGE)
    swing, duty, count = measure_wave(tmp_path, time, value)
    print(f"swing {swing:.2f} %, duty {duty:.2f} %, {count} cycles")
    assert swing == pytest.approx(100 * 1.10 / VDD, abs=0.05)
    assert duty == pytest.approx(50.0, abs=0.2)
    assert count >= 20


def test_duty_and_inverted_wave(tmp_path):
    cycles = 25
    time, value = trapezoid([1.2] * cycles, [0.0] * cycles, 0.3, start=-EDGE)
    swing, duty, _ = measure_wave(tmp_path, time, value)
    print(f"duty 30 % wave reads {duty:.2f} %")
    assert duty == pytest.approx(30.0, abs=0.3)
    assert swing == pytest.approx(100.0, abs=0.05)

    swing, duty, _ = measure_wave(tmp_path, time, VDD - value)
    print(f"inverted wave reads {duty:.2f} %")
    assert duty == pytest.approx(70.0, abs=0.3)
    assert swing == pytest.approx(100.0, abs=0.05)


def test_half_swing(tmp_path):
    cycles = 25
    full_time, full = trapezoid([1.1] * cycles, [0.1] * cycles, 0.5, start=-EDGE)
    half_time, half = trapezoid([0.85] * cycles, [0.35] * cycles, 0.5, start=-EDGE)
    full_swing, _, _ = measure_wave(tmp_path, full_time, full)
    half_swing, _, _ = measure_wave(tmp_path, half_time, half)
    print(f"full {full_swing:.2f} %, half {half_swing:.2f} %")
    assert full_swing == pytest.approx(100 * 1.0 / VDD, abs=0.05)
    assert half_swing == pytest.approx(full_swing / 2, abs=0.05)


def test_supply_read_from_file(tmp_path):
    cycles = 25
    time, value = trapezoid([1.14] * cycles, [0.0] * cycles, 0.5, start=-EDGE)
    swing, _, _ = measure_wave(tmp_path, time, value, supply=1.14)
    assert swing == pytest.approx(100.0, abs=0.05)


# the worst cycle wins wherever it lies
@pytest.mark.parametrize("weak_cycle", [3, 20])
def test_worst_cycle_picked(tmp_path, weak_cycle):
    cycles = 25
    highs = [1.2] * cycles
    lows = [0.0] * cycles
    highs[weak_cycle] = 0.9
    lows[weak_cycle] = 0.2
    time, value = trapezoid(highs, lows, 0.5, start=-EDGE)
    swing, _, _ = measure_wave(tmp_path, time, value)
    print(f"weak cycle {weak_cycle}: swing {swing:.2f} %")
    assert swing == pytest.approx(100 * 0.7 / VDD, abs=0.1)


@pytest.mark.parametrize("order", ["weak low first", "weak high first"])
def test_unequal_levels_both_orders(tmp_path, order):
    cycles = 25
    highs = [1.2] * cycles
    lows = [0.0] * cycles
    if order == "weak low first":
        lows[5] = 0.3
        highs[18] = 1.0
    else:
        highs[5] = 1.0
        lows[18] = 0.3
    time, value = trapezoid(highs, lows, 0.5, start=-EDGE)
    swing, _, _ = measure_wave(tmp_path, time, value)
    print(f"{order}: swing {swing:.2f} %")
    assert swing == pytest.approx(100 * 0.9 / VDD, abs=0.1)


# bad input must fail
def test_missing_file_raises(tmp_path):
    with pytest.raises(buffer_measure.MeasureError):
        buffer_measure.read_waveform(tmp_path / "absent.txt")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "buffer_out.txt"
    path.write_text("time out\n1.0 abc 2.0\nnot numbers at all\n")
    with pytest.raises(buffer_measure.MeasureError):
        buffer_measure.read_waveform(path)


def test_wrong_columns_raise(tmp_path):
    path = tmp_path / "buffer_out.txt"
    time = np.arange(0, 5e-9, STEP)
    np.savetxt(path, np.column_stack([time, np.sin(time * 2e10)]))
    with pytest.raises(buffer_measure.MeasureError):
        buffer_measure.read_waveform(path)


def test_non_finite_value_raises(tmp_path):
    time, value = trapezoid([1.2] * 25, [0.0] * 25, 0.5, start=-EDGE)
    value[40] = np.nan
    path = write_waveform(tmp_path / "buffer_out.txt", time, value)
    with pytest.raises(buffer_measure.MeasureError):
        buffer_measure.read_waveform(path)


# a stopped output or a dropped pulse reads no swing
@pytest.mark.parametrize("level", [0.0, VDD])
def test_stopped_output_reads_zero(tmp_path, level):
    time = np.arange(0, 25 * PERIOD, STEP)
    swing, duty, count, lost = measure_with_losses(tmp_path, time, np.full_like(time, level))
    print(f"stopped at {level} V: swing {swing} %, {lost} lost")
    assert swing == 0.0
    assert duty is None
    assert count == 0
    assert lost >= 23


@pytest.mark.parametrize("dropped", [4, 19])
def test_dropped_pulse_reads_zero(tmp_path, dropped):
    cycles = 25
    highs = [1.2] * cycles
    highs[dropped] = 0.0
    time, value = trapezoid(highs, [0.0] * cycles, 0.5, start=-EDGE)
    _, _, whole_count = measure_wave(tmp_path, *trapezoid([1.2] * cycles, [0.0] * cycles, 0.5, start=-EDGE))
    swing, duty, count, lost = measure_with_losses(tmp_path, time, value)
    print(f"pulse {dropped} dropped: swing {swing} %, {count} whole cycles, {lost} lost")
    assert swing == 0.0
    assert lost == 1
    assert count == whole_count - 2
    assert duty == pytest.approx(50.0, abs=0.3)


def test_pulse_below_threshold_reads_zero(tmp_path):
    cycles = 25
    highs = [1.2] * cycles
    highs[12] = 0.55
    time, value = trapezoid(highs, [0.0] * cycles, 0.5, start=-EDGE)
    swing, _, _, lost = measure_with_losses(tmp_path, time, value)
    assert swing == 0.0
    assert lost == 1


def test_too_few_cycles_raise(tmp_path):
    time, value = trapezoid([1.2] * 5, [0.0] * 5, 0.5, start=-EDGE)
    with pytest.raises(buffer_measure.MeasureError):
        measure_wave(tmp_path, time, value)


# the script prints figures only when the measure worked
def test_script_output(tmp_path):
    cycles = 25
    time, value = trapezoid([1.15] * cycles, [0.05] * cycles, 0.5, start=-EDGE)
    write_waveform(tmp_path / "buffer_out.txt", time, value)
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    print(result.stdout)
    assert result.returncode == 0
    assert "swing_pct = 91.67" in result.stdout
    assert "duty_pct = 50.0" in result.stdout
    assert "lost_cycles = 0" in result.stdout


def test_script_output_stopped(tmp_path):
    time = np.arange(0, 25 * PERIOD, STEP)
    write_waveform(tmp_path / "buffer_out.txt", time, np.full_like(time, VDD))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    print(result.stdout)
    assert result.returncode == 0
    assert "swing_pct = 0.00" in result.stdout
    assert "duty_pct" not in result.stdout


def test_script_fails_without_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "swing_pct" not in result.stdout
