# Start-up from enable

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import oscillator  # noqa: E402
from oscillator import MeasureError  # noqa: E402

# bank code and times from the rising en, in seconds
CODE = 16
ENABLE_AT = 2e-9
EDGE = 30e-12
SOURCE_OHM = 100
BUDGET = 0.43e-6
SPAN = 0.49e-6
# windows for the frequency, and where the fit of the drift starts, after both start pulses have ended
WINDOW = 20e-9
FIT_FROM = 0.43e-6
# settled means within this of the final value
TOLERANCE_V = 1e-3

# The core does not start from a noiseless operating point, so three short differential
# current pulses are given while the regulator comes up.
KICKS = (60e-9, 120e-9, 180e-9)
KICK_A = 0.5e-3
KICK_WIDTH = 50e-12

STARTED = time.time()


def say(text):
    print(f"startup: {time.time() - STARTED:.0f} s, {text}", flush=True)


def settle_time(t, v, final, tolerance, since=0.0):
    """Time after since at which v last leaves final +- tolerance, 0 when it never does.

    Raises MeasureError when v is still outside the band at the last sample.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape:
        raise MeasureError("the settling needs matching waveforms of two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.isfinite(final)):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the time axis does not rise")
    after = t >= since
    outside = np.abs(v[after] - final) > tolerance
    if not outside.any():
        return 0.0
    if outside[-1]:
        raise MeasureError("the waveform has not settled by the end of the run")
    last = np.nonzero(outside)[0][-1]
    return float(t[after][last + 1] - since)


def value_at(t, v, when):
    """v interpolated at time when, which must lie inside the run."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run")
    return float(np.interp(when, t, v))


def final_by_fit(drive, values):
    """Value of values where drive reaches zero, from a straight-line fit, and its slope.

    drive is a quantity that decays to zero as the slow node settles (the drop across its
    filter resistor), so the intercept is the settled value.
    """
    drive = np.asarray(drive, dtype=float)
    values = np.asarray(values, dtype=float)
    if drive.size < 3 or drive.shape != values.shape:
        raise MeasureError("the fit needs three matching points or more")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(values))):
        raise MeasureError("a fit point is not finite")
    if np.ptp(drive) <= 0:
        raise MeasureError("the drive does not change over the fit")
    slope, intercept = np.polyfit(drive, values, 1)
    return float(intercept), float(slope)


def deck_text(header, netlist, vdd):
    bits = "\n".join(f"vb{bit} b{bit} 0 {vdd if CODE >> bit & 1 else 0}" for bit in range(5))
    kicks = " ".join(f"{start:.6e} 0 {start + 5e-12:.6e} {KICK_A} {start + 5e-12 + KICK_WIDTH:.6e} {KICK_A} "
                     f"{start + 10e-12 + KICK_WIDTH:.6e} 0" for start in (ENABLE_AT + kick for kick in KICKS))
    stop = ENABLE_AT + SPAN
    saves = "v(tankp) v(tankn) v(vref) v(xbias.nrep) v(x1.x3.vbias) v(x1.x3.vdiv) v(x1.ct) v(x1.x3.npulse)"
    return f"""* start-up from enable, code {CODE}
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'cells' / 'vco.spice'}"

vdd vdd 0 {vdd}
vddo vdd_osc 0 {{vdd_osc}}
{bits}

* enable from the logic, through its source impedance
ven en_src 0 pwl(0 0 {ENABLE_AT:.4e} 0 {ENABLE_AT + EDGE:.4e} {vdd})
ren en_src en {SOURCE_OHM}

* tuning held at mid-rail through the filter's resistance and last capacitor
vts vts 0 {vdd / 2:.4f}
xrt vts vtune 0 rppd w=1u l=38.7u
xct vtune 0 cap_cmim w=18.26u l=18.26u

xbias vdd 0 en iref_cp iref_div iref_buf vref bias
x1 tankp tankn vtune b0 b1 b2 b3 b4 vref en vdd_osc 0 vco

* loads, the pump's reference input, the buffer with the divider's first cell, the clock output
xldc iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u
xbuf tankp tankn clkp clkn iref_buf 0 vdd vco_buf
xdiv clkp clkn modin p divp divn modout iref_div vdd 0 div_cml
xconv divp divn divout vdd 0 cml2cmos
xout clkp clkn clkout vdd 0 out_buf
vmod modin 0 0
vp p 0 0
cdiv divout 0 3f
ctree clkout 0 200f
cw1 vref 0 10f

ikick tankn tankp pwl(0 0 {kicks})

.option method=trap
.control
set num_threads=1
save {saves}
tran 5p {stop:.4e} 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata startup.txt {saves}
.endc
.end
""", stop


def measure(table):
    t = table["time"]
    since = ENABLE_AT
    end = t[-1]
    last = (t >= end - WINDOW)

    # vref against its unfiltered source at the end
    vref_final = float(np.mean(table["v(xbias.nrep)"][last]))
    vref_settle = settle_time(t, table["v(vref)"], vref_final, TOLERANCE_V, since)
    vref_error = value_at(t, table["v(vref)"], since + BUDGET) - vref_final

    # varactor bias, by the drop across its filter resistor
    drop = table["v(x1.x3.vbias)"] - table["v(x1.x3.vdiv)"]
    drop_at_budget = value_at(t, drop, since + BUDGET)

    # frequency in windows, and its settled value from the drop
    differential = table["v(tankp)"] - table["v(tankn)"]
    centres = np.arange(since + FIT_FROM, end - WINDOW / 2, WINDOW)
    if centres.size < 3:
        raise MeasureError("the run is too short for the drift fit")
    freqs = np.array([oscillator.frequency(t, differential, c - WINDOW / 2, c + WINDOW / 2) for c in centres])
    drops = np.array([oscillator.mean(t, drop, c - WINDOW / 2, c + WINDOW / 2) for c in centres])
    f_final, slope = final_by_fit(drops, freqs)
    at_budget = since + BUDGET
    f_budget = oscillator.frequency(t, differential, at_budget - WINDOW / 2, at_budget + WINDOW / 2)
    f_end = oscillator.frequency(t, differential, end - WINDOW, end)
    return {
        "vref_settle": vref_settle,
        "vref_error": vref_error,
        "drop": drop_at_budget,
        "f_budget": f_budget,
        "f_end": f_end,
        "f_final": f_final,
        "slope": slope,
    }


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except KeyError as missing:
        raise SystemExit(f"startup: not started by signoff, {missing} is not set") from None

    say(f"corner {corner}, vdd {vdd} V, code {CODE}, {SPAN * 1e6:.2f} us from enable")
    deck, stop = deck_text(header, netlist, vdd)
    deck_path = work / "startup.sp"
    deck_path.write_text(deck)
    table_path = work / "startup.txt"
    if table_path.exists():
        table_path.unlink()
    oscillator.run_ngspice(deck_path, work / "startup.log")
    table = oscillator.read_table(table_path)
    if abs(table["time"][-1] - stop) > 1e-12:
        raise MeasureError(f"the run stopped at {table['time'][-1]:.4g} s, expected {stop:.4g} s")
    say("transient done")

    result = measure(table)
    print(f"vref_settle_ns = {result['vref_settle'] * 1e9:.1f}")
    print(f"vref_error_mv = {result['vref_error'] * 1e3:.3f}")
    print(f"vbias_drop_mv = {result['drop'] * 1e3:.3f}")
    print(f"f_budget_ghz = {result['f_budget'] / 1e9:.5f}")
    print(f"f_end_ghz = {result['f_end'] / 1e9:.5f}")
    print(f"f_final_ghz = {result['f_final'] / 1e9:.5f}")
    print(f"f_error_mhz = {(result['f_budget'] - result['f_final']) / 1e6:.2f}")
    print(f"drift_slope_mhz_per_mv = {result['slope'] / 1e9:.3f}")
    print(f"cpu_s = {oscillator.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as failure:
        print(f"startup: measure failed: {failure}", file=sys.stderr)
        sys.exit(1)
