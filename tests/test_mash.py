"""MASH model against the RTL in Icarus, and the co-simulation checker."""

import fractions
import pathlib
import random
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import cosim_check  # noqa: E402
import mash  # noqa: E402

RTL = ROOT / "rtl" / "mash.sv"
SEQUENCE_BENCH = ROOT / "benches" / "logic" / "mash_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "mash_reset_tb.sv"


def compile_bench(bench, rtl_text, folder, top):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the RTL cannot be checked")
    rtl_file = folder / "mash.sv"
    rtl_file.write_text(rtl_text)
    image = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(bench), str(rtl_file)],
                   check=True, capture_output=True, text=True)
    return image


def run_sequence(image, nint, frac, count):
    """Return the held code and the codes from the first running edge."""
    result = subprocess.run(["vvp", "-n", str(image), f"+nint={nint}", f"+nfrac={frac}", f"+count={count}"],
                            check=True, capture_output=True, text=True)
    held = None
    codes = []
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["held"]:
            held = int(words[1])
        elif words[:1] == ["p"]:
            assert int(words[1]) == len(codes)
            codes.append(int(words[2]))
    assert held is not None and len(codes) == count, result.stdout
    return held, codes


@pytest.fixture(scope="module")
def rtl_image(tmp_path_factory):
    print("compiling the RTL sequence testbench")
    return compile_bench(SEQUENCE_BENCH, RTL.read_text(), tmp_path_factory.mktemp("rtl"), "mash_tb")


# model against RTL
@pytest.mark.parametrize("nint, frac", [(27, 49152), (26, 12345), (28, 65535), (28, 0), (26, 1), (27, 32768),
                                        (26, 40000), (28, 21845)])
def test_rtl_matches_model(rtl_image, nint, frac):
    print(f"running the RTL at NINT {nint}, NFRAC {frac}")
    held, codes = run_sequence(rtl_image, nint, frac, 400)
    assert held == nint - mash.PRESCALE
    assert codes == mash.divider_codes(nint, frac, 400)


def test_first_edges_at_27_75(rtl_image):
    # From acc1 = 43690 with a step of 98305 the carries are c1 = 1, 0, 1, 1 and c2 = 0, 0, 1, 0.
    _, codes = run_sequence(rtl_image, 27, 49152, 400)
    offsets = [code + mash.PRESCALE - 27 for code in codes]
    assert offsets[:5] == [0, 0, 1, 1, 0]
    assert sum(offsets[2:398]) == pytest.approx(396 * 0.75, abs=2)

    # the dither moves the 8-edge pattern within a few hundred edges
    assert offsets[2:394] != offsets[2:10] * 49
    assert mash.state_period(49152) == 2 ** 18


def test_mean_ratio_over_whole_period(rtl_image):
    # the RTL over one whole state period once the pipeline has filled
    period = mash.state_period(49152)
    _, codes = run_sequence(rtl_image, 27, 49152, period + 2)
    assert codes == mash.divider_codes(27, 49152, period + 2)
    ratios = [code + mash.PRESCALE for code in codes[2:]]
    assert fractions.Fraction(sum(ratios), period) == 27 + fractions.Fraction(2 * 49152 + 1, 2 ** 17)
    assert mash.exact_mean_ratio(27, 49152) == fractions.Fraction(27 * 2 ** 17 + 98305, 2 ** 17)
    assert mash.mean_ratio(27, 49152) == pytest.approx(27.75 + 2 ** -17, abs=1e-12)

    # the model over long periods, once the carries are periodic
    for nint, frac in [(26, 12345), (28, 1), (27, 65535), (26, 16384)]:
        period = mash.state_period(frac)
        assert period == 2 ** 18
        ratios = mash.divider_ratios(nint, frac, 2 * period + 2)[period + 2:]
        assert fractions.Fraction(sum(ratios), period) == mash.exact_mean_ratio(nint, frac)
        error = mash.exact_mean_ratio(nint, frac) - nint - fractions.Fraction(frac, mash.MODULUS)
        assert error == fractions.Fraction(1, 2 ** 17)


def test_carries_start_at_once_near_whole_ratios():
    # from 43690 the second stage carries about every third edge at F = 1 and F = 65535
    for frac in (1, 65535):
        offsets = mash.output_array(frac, 66)[2:]
        assert np.count_nonzero(offsets) >= 32
    assert list(mash.output_array(1, 12)) == [0, 0, 0, 1, -1, 0, 1, -1, 0, 1, -1, 0]


# integer mode
@pytest.mark.parametrize("nint", [26, 27, 28])
def test_whole_ratio_holds_its_code_on_every_edge(rtl_image, nint):
    print(f"running the RTL at NINT {nint}, NFRAC 0")
    held, codes = run_sequence(rtl_image, nint, 0, 2000)
    assert held == nint - mash.PRESCALE
    assert codes == [held] * 2000
    assert mash.divider_codes(nint, 0, 2000) == codes
    assert mash.exact_mean_ratio(nint, 0) == nint
    assert mash.mean_ratio(nint, 0) == nint
    assert mash.state_period(0) == 1


def test_smallest_fraction_keeps_the_dither():
    # one NFRAC step above a whole ratio runs the full orbit with its mean 3 / 2^17 above NINT
    assert mash.exact_mean_ratio(28, 1) == 28 + fractions.Fraction(3, 2 ** 17)
    assert mash.state_period(1) == 2 ** 18
    offsets = mash.output_array(1, 2 ** 18 + 2)[2:]
    assert offsets.sum() == 3 * 2
    assert set(offsets.tolist()) == {-1, 0, 1}


def test_accumulated_phase_stays_bounded():
    # a MASH 1-1 keeps its running phase within two oscillator cycles of the mean
    for frac in (1, 8192, 49152, 65535):
        offsets = mash.output_array(frac, 3 * 2 ** 18)
        phase = np.cumsum(offsets) - np.arange(1, len(offsets) + 1) * (2 * frac + 1) / 2 ** 17
        assert np.ptp(phase) <= 2.0 and np.ptp(phase) > 0.5


def test_ratio_range(rtl_image):
    _, low = run_sequence(rtl_image, 26, 12345, 400)
    _, high = run_sequence(rtl_image, 28, 65535, 400)
    assert min(low) + mash.PRESCALE == 25
    assert max(high) + mash.PRESCALE == 30

    # every output value over many settings
    generator = random.Random(7)
    seen = set()
    for frac in [0, 1, 65535, 32768] + [generator.randrange(mash.MODULUS) for _ in range(40)]:
        sequence = mash.mash_output(frac, 3000)
        assert set(sequence) <= {-1, 0, 1, 2}
        seen |= set(sequence)
        for nint in (26, 28):
            ratios = mash.divider_ratios(nint, frac, 3000)
            assert 25 <= min(ratios) and max(ratios) <= 30
    assert seen == {-1, 0, 1, 2}


def test_bad_nint_is_clamped(rtl_image):
    held, codes = run_sequence(rtl_image, 20, 12345, 100)
    assert held == 9 and set(codes) == {9}
    held, codes = run_sequence(rtl_image, 31, 12345, 100)
    assert held == 14 and set(codes) == {14}
    _, codes = run_sequence(rtl_image, 29, 65535, 100)
    assert max(codes) == 14 and min(codes) == 13


def test_changed_frac_changes_sequence(rtl_image):
    _, first = run_sequence(rtl_image, 27, 49152, 64)
    _, second = run_sequence(rtl_image, 27, 49153, 64)
    _, third = run_sequence(rtl_image, 27, 16384, 64)
    assert first != third
    assert mash.divider_codes(27, 49153, 64) == second
    assert first != mash.divider_codes(27, 16384, 64)


@pytest.mark.parametrize("original, mutant", [
    ("assign sum2 = {1'b0, acc2} + {1'b0, acc1};", "assign sum2 = {1'b0, acc2} + {1'b0, step};"),
    ("assign sum1 = {1'b0, acc1} + {1'b0, step};", "assign sum1 = {1'b0, acc2} + {1'b0, step};"),
    ("- {5'd0, carry2_qq}", "- {5'd0, carry1_qq}"),
    ("carry1_qq <= carry1_q;", "carry1_qq <= carry2_q;"),
    ("whole ? 17'd0 : {nfrac_q, 1'b1};", "whole ? 17'd0 : {nfrac_q, 1'b0};"),
    ("carry2_q  <= sum2[17];", "carry2_q  <= sum2[16];"),
    ("nfrac == 16'd0 ? 17'd0 : 17'h0aaaa;", "nfrac == 16'd0 ? 17'd0 : 17'd0;"),
    ("assign whole = nfrac_q == 16'd0;", "assign whole = nfrac_q == 16'd12345;"),
])
def test_comparison_catches_mutants(tmp_path, original, mutant):
    text = RTL.read_text()
    assert original in text
    image = compile_bench(SEQUENCE_BENCH, text.replace(original, mutant), tmp_path, "mash_tb")
    _, codes = run_sequence(image, 27, 12345, 400)
    assert codes != mash.divider_codes(27, 12345, 400)


@pytest.mark.parametrize("original, mutant", [
    ("assign whole = nfrac_q == 16'd0;", "assign whole = 1'b0;"),
    ("nfrac == 16'd0 ? 17'd0 : 17'h0aaaa;", "17'h0aaaa;"),
])
def test_integer_mode_catches_mutants(tmp_path, original, mutant):
    text = RTL.read_text()
    assert original in text
    image = compile_bench(SEQUENCE_BENCH, text.replace(original, mutant), tmp_path, "mash_tb")

    # A step of 1 from a clear accumulator first carries out of the second stage after about 512 edges.
    _, codes = run_sequence(image, 28, 0, 2000)
    assert codes != [12] * 2000


# reset test
def run_reset(image):
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)


def test_reset_bench_passes(tmp_path):
    print("running the reset testbench")
    result = run_reset(compile_bench(RESET_BENCH, RTL.read_text(), tmp_path, "mash_reset_tb"))
    assert result.returncode == 0, result.stdout
    assert "unknowns = 0" in result.stdout


def test_reset_bench_catches_missing_reset(tmp_path):
    text = RTL.read_text()
    original = "if (!rst_n) p <= 4'd12;"
    assert original in text
    result = run_reset(compile_bench(RESET_BENCH, text.replace(original, "if (1'b0) p <= 4'd12;"),
                                     tmp_path, "mash_reset_tb"))
    assert result.returncode != 0
    assert "unknowns = 0" not in result.stdout


# model input checks
@pytest.mark.parametrize("nint, frac, count", [(25, 0, 4), (29, 0, 4), (27, 65536, 4), (27, -1, 4),
                                               (27, 1.5, 4), (27, 0, -1), ("27", 0, 4)])
def test_model_refuses_bad_settings(nint, frac, count):
    with pytest.raises(ValueError):
        mash.divider_codes(nint, frac, count)


# co-simulation checker
VCO_PERIOD = 1 / 4.1625e9


def divider_log(nint, frac, periods=200, run_edge=5, vco_period=VCO_PERIOD, swap=None):
    """Print lines as the divider deck does, from the model's ratios."""
    start = run_edge + cosim_check.SYNC_EDGES + cosim_check.DIVIDER_LATENCY
    ratios = [28] * start + mash.divider_ratios(nint, frac, periods)
    ratios[1:start] = [nint] * (start - 1)
    if swap is not None:
        ratios[swap], ratios[swap + 1] = ratios[swap + 1], ratios[swap]
    edges = [10e-9]
    for ratio in ratios:
        edges.append(edges[-1] + ratio * vco_period)
    run_time = (edges[run_edge - 1] + edges[run_edge]) / 2
    lines = [f"vco_period = {vco_period:.12e}", f"run_time            =  {run_time:.6e}",
             f"run_time = {run_time:.12e}"]
    lines += [f"edge = {edge:.12e}" for edge in edges]
    return "\n".join(lines)


def test_checker_divider_known_answer():
    result = cosim_check.check_divider(cosim_check.read_prints(divider_log(27, 49152)), 27, 49152)
    assert result["passed"]
    assert result["mismatches"] == 0
    assert abs(result["span_error"]) < 1e-6
    assert abs(result["drift"]) <= cosim_check.PHASE_SPAN
    assert result["mean_ratio"] == pytest.approx(27.75, abs=cosim_check.PHASE_SPAN / (result["periods"] - 2))


def test_checker_divider_catches_a_slow_drift():
    # a vco period 0.02% long moves every period by under the rounding limit
    values = cosim_check.read_prints(divider_log(27, 49152))
    values["vco_period"] = [VCO_PERIOD / 1.0002]
    result = cosim_check.check_divider(values, 27, 49152)
    assert result["worst_rounding"] < cosim_check.ROUNDING_LIMIT
    assert result["mismatches"] == 0 and not result["passed"]


def test_checker_divider_catches_errors():
    # two unequal periods swapped, in both orders
    ratios = mash.divider_ratios(27, 49152, 10)
    assert ratios[4] < ratios[5] > ratios[6]
    for swap in (12, 13):
        result = cosim_check.check_divider(cosim_check.read_prints(divider_log(27, 49152, swap=swap)), 27, 49152)
        assert not result["passed"] and result["mismatches"] == 2

    # the wrong fraction, and a vco period off by a factor of 2
    result = cosim_check.check_divider(cosim_check.read_prints(divider_log(27, 16384)), 27, 49152)
    assert not result["passed"]
    values = cosim_check.read_prints(divider_log(27, 49152))
    values["vco_period"] = [VCO_PERIOD / 2]
    assert not cosim_check.check_divider(values, 27, 49152)["passed"]

    # edges one synchroniser edge late
    values = cosim_check.read_prints(divider_log(27, 49152, run_edge=5))
    values["run_time"] = [values["edge"][3]]
    assert not cosim_check.check_divider(values, 27, 49152)["passed"]


def test_checker_refuses_bad_logs():
    with pytest.raises(cosim_check.CheckError):
        cosim_check.read_prints("edge = -1\n")
    with pytest.raises(cosim_check.CheckError):
        cosim_check.read_prints("edge = 1.0e-9x\n")
    with pytest.raises(cosim_check.CheckError):
        cosim_check.check_divider(cosim_check.read_prints(""), 27, 49152)
    text = divider_log(27, 49152).replace("vco_period = ", "vco_period_lost = ")
    with pytest.raises(cosim_check.CheckError):
        cosim_check.check_divider(cosim_check.read_prints(text), 27, 49152)
    short = "\n".join(divider_log(27, 49152).splitlines()[:12])
    with pytest.raises(cosim_check.CheckError):
        cosim_check.check_divider(cosim_check.read_prints(short), 27, 49152)


def codes_log(nint, frac, count=100, run_edge=4, corrupt=None):
    start = run_edge + cosim_check.SYNC_EDGES
    codes = [12] + [nint - 16] * (start - 1) + mash.divider_codes(nint, frac, count)
    if corrupt is not None:
        codes[corrupt] += 1
    edges = [2e-9 + 5.4e-9 * index for index in range(len(codes))]
    lines = [f"run_time = {(edges[run_edge - 1] + edges[run_edge]) / 2:.12e}"]
    for edge, code in zip(edges, codes):
        lines += [f"edge = {edge:.12e}", f"code = {float(code):.12e}"]
    return "\n".join(lines)


def test_checker_codes():
    assert cosim_check.check_codes(cosim_check.read_prints(codes_log(28, 12345)), 28, 12345)["passed"]
    # one NFRAC step moves the first accumulator by 2 of 2^17, so the codes part after about 100 edges
    log = cosim_check.read_prints(codes_log(28, 12345, count=200))
    assert not cosim_check.check_codes(log, 28, 12346)["passed"]
    result = cosim_check.check_codes(cosim_check.read_prints(codes_log(28, 12345, corrupt=30)), 28, 12345)
    assert result["mismatches"] == 1 and not result["passed"]
    result = cosim_check.check_codes(cosim_check.read_prints(codes_log(26, 12345, corrupt=4)), 26, 12345)
    assert result["held_mismatches"] == 1 and not result["passed"]
    with pytest.raises(cosim_check.CheckError):
        text = codes_log(28, 12345).replace("code = 1.2", "code = 1.25", 1)
        cosim_check.check_codes(cosim_check.read_prints(text), 28, 12345)
