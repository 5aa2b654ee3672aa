"""Logic bench: pll_ctrl closed around the event-level loop model."""

import argparse
import math
import os
import resource
import subprocess
import sys
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import harness
from model import loop as linear
from model import mash
from model import timedomain as td

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
PRESCALE = 16
START_CODE = 16
HALF_STEP_HZ = 12.5e6
PUMP_CURRENT = 160e-6
PUMP_OFFSET = -8e-6
RESET_DELAY_S = 294e-12
MONITOR_MARGIN_V = 0.25
WINDOW_MARGIN_V = 0.3
PUMP_MARGIN_V = 0.1
RESET_CYCLES = 4
SEARCH_BOUND_CYCLES = 64 + 16 + 6 * 260 + 8
LOL_BOUND_CYCLES = 1024
LOCK_BOUND_CYCLES = 3000
HOLD_LOCKED_CYCLES = 300
LOCKED_PPM = 10
WATCHDOG_BOUND_CYCLES = 4
SWEEP = (26.6667, 28.00, 0.005)
CLOSED_LOOP_EVERY = 1
SEED = 1
STATUS_READS = 48

# rst_n rises half a period before the first of the reset synchroniser's two edges
RESET_RELEASE_S = -2.5 * PERIOD

# Edges of the lock count after reset, counted from the sequencer's first edge: the detector sees
# tracking from the edge after the fifth search step, the count restarted on the last edge of the
# acquisition window still needs 576 cycles, and a monitor trip reaches it two edges late.
TRACK_EDGE = 64 + 16 + 5 * 260 + 1
LAST_YOUNG_RESTART_EDGE = TRACK_EDGE + 255
YOUNG_LOCK_CYCLES = 576
MATURE_LOCK_CYCLES = 1024
ACQUIRE_CYCLES = 256
MONITOR_SYNC_EDGES = 2

# register map
CTRL, NINT, NFRAC, BANK, PUMP, STATUS = range(6)
ENABLE, RECALIBRATE, AUTO = 1, 2, 4
LOCKED_BIT, LOL_BIT, CAL_FAIL_BIT, NINT_ERROR_BIT, SETTING_ERROR_BIT, RECAL_ERROR_BIT = (1 << bit for bit in range(6))
RATIO_ERROR_BIT = 1 << 7
STATE_SHIFT = 8
IDLE_STATE, SEARCH_STATE, TRACK_STATE = 0, 3, 5

# ratios at and just outside the accepted range: NINT, NFRAC, accepted, and a frequency to hold
RATIO_CASES = (
    ("26 43690 refused", 26, 43690, False, None),
    ("26 43691 accepted, within 10 ppm of 4.000 GHz", 26, 43691, True, 4.0e9),
    ("28 0 accepted, exactly 4.200 GHz", 28, 0, True, 4.2e9),
    ("28 1 refused", 28, 1, False, None),
)

# writes over 27.75 that void the pending NINT: the writes, the pair then in use (None for 27.75)
# and the sticky error bits
VOIDED_PAIR_CASES = (
    ("NINT 29 then NFRAC 0 over 27.75", ((NINT, 29), (NFRAC, 0)), None, NINT_ERROR_BIT | RATIO_ERROR_BIT),
    ("NINT 25 then NFRAC 49152 over 27.75", ((NINT, 25), (NFRAC, 49152)), None, NINT_ERROR_BIT | RATIO_ERROR_BIT),
    ("NINT 29 then NFRAC 0, then NINT 26 and NFRAC 43691", ((NINT, 29), (NFRAC, 0), (NINT, 26), (NFRAC, 43691)),
     (26, 43691), NINT_ERROR_BIT | RATIO_ERROR_BIT),
    ("NINT 28, NFRAC 5 refused, then NFRAC 0 over 27.75", ((NINT, 28), (NFRAC, 5), (NFRAC, 0)), None, RATIO_ERROR_BIT),
)

# NINT 28 and NFRAC 0 written over 27.75 some cycles after a recalibration: automatic, the cycles,
# and whether START takes them
START_WINDOW_CASES = (
    ("ratio written 2 cycles after a written recalibration", False, 2, True),
    ("ratio written 20 cycles after a written recalibration", False, 20, False),
    ("ratio written 2 cycles after an automatic recalibration", True, 2, True),
    ("ratio written 20 cycles after an automatic recalibration", True, 20, False),
)

# Straight-line bank tables for the slow and fast corners: Kvco at the ends of its range and the
# bank moved 5% in frequency by the MIM's 10%, with the step scaled alike.
# They put 4.2 and 4.0 GHz at mid-rail at codes 3.2 and 11.6 (slow) and 20.0 and 27.6 (fast). The
# vco bench puts them near codes 3.0 and 11.4 with ff devices and wcs passives at -40 C, the
# circuit's lowest bank, and near 15.4 and 26.2 with ss devices and bcs passives at 125 C, its highest.
CORNERS = {
    "slow": {"kvco": 135e6, "top_hz": 4.275e9, "step_hz": 23.75e6, "vdd": 1.14},
    "fast": {"kvco": 180e6, "top_hz": 4.725e9, "step_hz": 26.25e6, "vdd": 1.26},
}
TYPICAL = {"kvco": 150e6, "top_hz": 4.5e9, "step_hz": 25e6, "vdd": 1.2}

def bank_plant(kvco, top_hz, step_hz, vdd):
    """Plant whose codes are straight lines of slope kvco, code 0 at top_hz at mid-rail.

    The divider takes the ratio read before each divided edge, which is the ratio the RTL
    registered on the edge before, so the plant's own divider latency is zero.
    """
    vmid = vdd / 2
    window = np.array([WINDOW_MARGIN_V, vmid, vdd - WINDOW_MARGIN_V])
    curves = {code: (window, top_hz - code * step_hz + kvco * (window - vmid)) for code in range(32)}
    return td.Plant(reference_hz=REFERENCE_HZ, pump_up=PUMP_CURRENT, pump_down=PUMP_CURRENT,
                    pump_offset=PUMP_OFFSET, reset_s=RESET_DELAY_S, filter=dict(linear.FILTER), vmid=vmid,
                    vtune_low=PUMP_MARGIN_V, vtune_high=vdd - PUMP_MARGIN_V, curves=curves, divider_latency=0)


def settings(ratio):
    """NINT and NFRAC for a ratio, NFRAC rounded to the nearest step."""
    units = round(ratio * mash.MODULUS)
    nint, frac = divmod(units, mash.MODULUS)
    mash.check_settings(int(nint), int(frac))
    return int(nint), int(frac)


def sweep_ratios(low=SWEEP[0], high=SWEEP[1], step=SWEEP[2]):
    """Ratios from low in steps of step below high, then high itself."""
    count = math.ceil(round((high - low) / step, 6))
    return [round(low + index * step, 6) for index in range(count)] + [high]


def claim_cycles(release_s, rise_s):
    """Reference cycles from hold falling to locked rising."""
    return (rise_s - release_s) / PERIOD


def lock_count_ok(cycles, lock_cycles):
    """True when a claim cycles after release fits a lock count of lock_cycles.

    With no restart locked rises lock_cycles - 0.5 cycles after hold falls, because hold falls on
    the falling edge before the first tracking edge. A restart inside the acquisition window can
    add up to its 256 cycles, and a later one raises lol instead.
    """
    if not math.isfinite(cycles):
        raise ValueError(f"the claim took {cycles!r} cycles")
    earliest = lock_cycles - 0.5
    return earliest - 1e-6 <= cycles <= earliest + ACQUIRE_CYCLES + 1e-6


def monitor(vtune, vdd):
    """vtune_mon's outputs (lo, hi) for its design thresholds 0.25 V and vdd - 0.25 V."""
    if not math.isfinite(vtune) or not vdd > 2 * MONITOR_MARGIN_V:
        raise ValueError(f"vtune {vtune!r} and vdd {vdd!r} must be finite, vdd above 0.5 V")
    return int(vtune < MONITOR_MARGIN_V), int(vtune > vdd - MONITOR_MARGIN_V)


def needed_vtune(plant, code, ratio):
    """Tuning voltage at which code reaches ratio times the reference."""
    if code not in plant.curves:
        raise ValueError(f"the plant has no code {code!r}")
    return plant.vtune_for(code, ratio * plant.reference_hz)


def inside_window(vtune, vdd):
    return WINDOW_MARGIN_V <= vtune <= vdd - WINDOW_MARGIN_V


def residual_steps(plant, code, ratio, step_hz):
    """Distance of code from the target at mid-rail, in bank steps (positive when above)."""
    return (plant.frequency(code, plant.vmid) - ratio * plant.reference_hz) / step_hz


def residual_bounds(nint, step_hz, reference_hz=REFERENCE_HZ):
    """Lowest and highest residual (steps) of a search that rounds to the nearer code within one count.

    The threshold lies half a 25 MHz step below the target, and a count over 256 reference cycles
    is uncertain by one, which is fref Nint / 256 at the oscillator.
    """
    count_hz = reference_hz * nint / 256
    return -(HALF_STEP_HZ + count_hz) / step_hz, (step_hz - HALF_STEP_HZ + count_hz) / step_hz


def latest_first_lock_us(rises, release_s=RESET_RELEASE_S):
    """Latest first rise of locked after reset release (us); rises holds each start-up's rise time (s) or None."""
    if not rises:
        raise ValueError("no start-up to judge")
    never = sum(1 for rise in rises if rise is None or not math.isfinite(rise))
    if never:
        raise ValueError(f"{never} of {len(rises)} start-ups never raised locked")
    if min(rises) <= release_s:
        raise ValueError("locked rose before reset release")
    return (max(rises) - release_s) * 1e6


def status_mismatches(pairs):
    """Reads whose STATUS lock bit differs from the pin; pairs holds (pin, bit) for each read."""
    if not pairs:
        raise ValueError("no STATUS read to compare")
    for pin, bit in pairs:
        if pin not in (0, 1) or bit not in (0, 1):
            raise ValueError(f"a read gave pin {pin!r} and bit {bit!r}, not 0 or 1")
    return sum(pin != bit for pin, bit in pairs)


@dataclass
class Record:
    """What one run saw, with times in s from the first reference edge after reset."""

    release: list = field(default_factory=list)
    hold_rise: list = field(default_factory=list)
    hold_off_edge: int = 0
    bank_changes: list = field(default_factory=list)
    bank_unheld: int = 0
    locked_rise: list = field(default_factory=list)
    locked_fall: list = field(default_factory=list)
    lol_rise: list = field(default_factory=list)
    lol_fall: list = field(default_factory=list)
    cal_fail_rise: list = field(default_factory=list)
    first_pulse: str = ""
    reads: dict = field(default_factory=dict)
    writes: list = field(default_factory=list)
    status_pairs: list = field(default_factory=list)


class Run:
    """The logic and the loop model stepped together, event by event.

    While hold is high the detector ignores the divided clock, so its edges follow from the
    oscillator's frequency alone. From the release on, the model places every divided edge.
    """

    def __init__(self, logic, plant, nint, frac, phase, monitor_on=True):
        self.logic, self.plant = logic, plant
        self.vdd = 2 * plant.vmid
        self.phase = phase
        self.monitor_on = monitor_on
        self.trips = set()
        self.loop = td.Loop(plant, START_CODE, vtune=plant.vmid)
        self.loop.hold = True
        self.closed = False
        self.ref_cycle = 0
        self.ref_rising = True
        self.ref_stop = math.inf
        self.div_next = math.inf
        self.frequency = None
        self.ratio = None
        self.writes = deque()
        self.record = Record()
        self.state = {}
        self.events = 0
        self.reset(nint, frac)

    # outputs seen after each event
    def observe(self, now, flags_only=False):
        names = ("locked", "lol", "cal_fail", "hold") if flags_only else ("en", "bank", "locked", "lol", "cal_fail", "hold")
        seen = {name: self.logic.get(name) for name in names}
        for name, value in seen.items():
            before = self.state.get(name)
            self.state[name] = value
            if before is None or before == value:
                continue
            if name == "locked":
                (self.record.locked_rise if value else self.record.locked_fall).append(now)
            elif name == "lol":
                (self.record.lol_rise if value else self.record.lol_fall).append(now)
            elif name == "cal_fail" and value:
                self.record.cal_fail_rise.append(now)
            elif name == "hold":
                self.record.hold_off_edge += 1
        return seen

    def reset(self, nint, frac):
        for port, value in (("clk_ref", 0), ("div_clk", 0), ("vtune_lo", 0), ("vtune_hi", 0), ("wr", 0),
                            ("addr", 0), ("wdata", 0), ("rst_n", 1)):
            self.logic.set(port, value)

        # Release both reset synchronisers before asserting reset. Verilator starts them at zero,
        # and a synchroniser output that is already low makes no edge for the asynchronous resets.
        for _ in range(2):
            self.logic.set("clk_ref", 1)
            self.logic.set("clk_ref", 0)
            self.logic.divided_edge()
        self.logic.set("rst_n", 0)

        # Clock the reset in and release it. Time 0 is the first edge after the synchroniser's two.
        for _ in range(RESET_CYCLES):
            self.logic.set("clk_ref", 1)
            self.logic.set("clk_ref", 0)
        self.logic.set("rst_n", 1)
        for _ in range(2):
            self.logic.set("clk_ref", 1)
            self.logic.set("clk_ref", 0)
        self.observe(-PERIOD / 2)
        self.state["hold"] = self.logic.get("hold")

        # settings before the sequencer leaves its first state
        self.write(NINT, nint)
        self.write(NFRAC, frac)

    def write(self, address, data):
        self.writes.append(("write", address, data))

    def read(self, address, key):
        self.writes.append(("read", address, key))

    def read_status(self, count):
        """Read STATUS on the next count edges, each against the pin as it stood before the edge."""
        self.writes.extend(("status", STATUS, None) for _ in range(count))

    # event handlers
    def reference_edge(self, now):
        loop = self.loop
        loop.advance(now)
        action = self.writes.popleft() if self.writes else None
        pin = self.state.get("locked")
        if action:
            self.logic.set("addr", action[1])
            if action[0] == "write":
                self.logic.set("wdata", action[2])
                self.logic.set("wr", 1)
                self.record.writes.append((now, action[1], action[2]))
        if self.monitor_on:
            low, high = monitor(loop.vtune, self.vdd)
            self.logic.set("vtune_lo", low or self.ref_cycle in self.trips)
            self.logic.set("vtune_hi", high)
        if self.closed:
            loop.reference_edge()
        self.logic.set("clk_ref", 1)
        if action and action[0] == "write":
            self.logic.set("wr", 0)
        if action and action[0] == "read":
            self.record.reads[action[2]] = self.logic.get("rdata")
        if action and action[0] == "status":
            self.record.status_pairs.append((pin, self.logic.get("rdata") & LOCKED_BIT))

        before = dict(self.state)
        seen = self.observe(now)
        if seen["en"] and not before.get("en"):
            loop.code = seen["bank"]
            self.frequency = loop.frequency
            self.ratio = PRESCALE + self.logic.get("p")
            self.div_next = now + self.phase * self.ratio / self.frequency
        elif not seen["en"]:
            self.div_next = math.inf
        if seen["bank"] != before.get("bank"):
            self.record.bank_changes.append((now, seen["bank"]))
            if not seen["hold"]:
                self.record.bank_unheld += 1
            loop.code = seen["bank"]
        if self.closed:
            self.div_next = loop.next_divided_edge(self.ratio)
        elif seen["en"]:
            self.retime(now)

    def falling_edge(self, now):
        self.logic.set("clk_ref", 0)
        before = self.state.get("hold")
        hold = self.logic.get("hold")
        self.state["hold"] = hold
        self.observe(now, flags_only=True)
        if hold == before:
            return
        self.loop.advance(now)
        if not hold:
            self.release(now)
        else:
            self.record.hold_rise.append(now)
            remaining = max(self.loop.counting - self.loop.cycles, 0.0)
            self.loop.hold = True
            self.closed = False
            self.frequency = self.loop.frequency
            self.div_next = now + remaining / self.frequency

    def release(self, now):
        """Hand the divider's phase to the model and let the detector run."""
        loop = self.loop
        self.record.release.append(now)
        if math.isinf(self.div_next):
            raise RuntimeError("hold fell with the oscillator off")
        loop.counting = loop.presented = self.ratio
        loop.pending = deque()
        loop.cycles = self.ratio - (self.div_next - now) * loop.frequency
        loop.hold = False
        self.closed = True
        self.div_next = loop.next_divided_edge(self.ratio)

    def retime(self, now):
        """Keep the held divider's phase while the oscillator's frequency moves."""
        frequency = self.loop.frequency
        if self.frequency is not None and math.isfinite(self.div_next):
            self.div_next = now + (self.div_next - now) * self.frequency / frequency
        self.frequency = frequency

    def divided_edge(self, now):
        ratio = PRESCALE + self.logic.get("p")
        if self.closed:
            self.loop.advance(now)
            self.loop.divided_edge()
            self.logic.divided_edge()
            self.ratio = ratio
            self.div_next = self.loop.next_divided_edge(ratio)
        else:
            self.logic.divided_edge()
            self.ratio = ratio
            self.div_next = now + ratio / self.frequency
        self.observe(now, flags_only=True)

    def step(self):
        """Process the next edge; returns its time."""
        reference = (self.ref_cycle + (0 if self.ref_rising else 0.5)) * PERIOD
        if reference >= self.ref_stop:
            reference = math.inf
        now = min(reference, self.div_next)
        if math.isinf(now):
            raise RuntimeError("no clock is running")
        if reference <= self.div_next:
            if self.ref_rising:
                self.reference_edge(now)
            else:
                self.falling_edge(now)
                self.ref_cycle += 1
            self.ref_rising = not self.ref_rising
        else:
            self.divided_edge(now)
        if self.closed and not self.record.first_pulse and (self.loop.up or self.loop.down):
            self.record.first_pulse = "up" if self.loop.up else "down"
        self.events += 1
        return now

    def run(self, cycles, until=None):
        """Run for at most cycles reference periods, or until until() is true after an edge."""
        end = self.ref_cycle * PERIOD + cycles * PERIOD
        for _ in range(int(cycles * 8) + 64):
            now = self.step()
            if until is not None and until():
                return now
            if now >= end:
                return now
        raise RuntimeError("the run took more edges than its bound")


# cases
class Bench:
    def __init__(self, library):
        self.library = library
        self.logic = None
        self.failures = []
        self.checks = 0
        self.cases = 0

    def new_run(self, plant, nint, frac, phase, monitor_on=True):
        if self.logic is None:
            self.logic = harness.Logic(self.library)
        return Run(self.logic, plant, nint, frac, phase, monitor_on)

    def check(self, case, condition, detail):
        self.checks += 1
        if not condition:
            self.failures.append(f"{case}: {detail}")
            print(f"  MISS {case}: {detail}")
        return bool(condition)

    def search(self, run, case):
        """Run to the end of the search; returns the chosen code or None."""
        run.run(SEARCH_BOUND_CYCLES, until=lambda: run.record.release or run.record.cal_fail_rise)
        if not self.check(case, run.record.release, "the search never released the loop"):
            return None
        return run.state["bank"]

    def held_error_ppm(self, run, ratio):
        """Oscillator's mean frequency error against ratio times fref over the next 300 cycles."""
        cycles, start = run.loop.oscillator_cycles, run.loop.time
        run.run(HOLD_LOCKED_CYCLES)
        return ((run.loop.oscillator_cycles - cycles) / (run.loop.time - start) / (ratio * REFERENCE_HZ) - 1) * 1e6

    def startup(self, case, plant, ratio, phase, step_hz, closed):
        """One start-up at ratio: search, then lock when closed.

        Returns the residual in steps, the lock claim after release (us) and the time of the first
        rise of locked (s), or None when locked never rose.
        """
        nint, frac = settings(ratio)
        run = self.new_run(plant, nint, frac, phase)
        code = self.search(run, case)
        self.cases += 1
        if code is None:
            return math.nan, math.nan, None
        vtune = needed_vtune(plant, code, td.ratio_value(nint, frac))
        residual = residual_steps(plant, code, td.ratio_value(nint, frac), step_hz)
        self.check(case, not run.record.cal_fail_rise, "cal_fail rose")
        self.check(case, inside_window(vtune, 2 * plant.vmid), f"code {code} needs vtune {vtune:.3f} V")
        low, high = residual_bounds(nint, step_hz)
        self.check(case, low <= residual <= high, f"code {code} lies {residual:+.2f} steps from the target")
        self.check(case, run.record.bank_unheld == 0, "the bank moved while hold was low")
        if not closed:
            return residual, math.nan, None

        # closed loop to the lock claim, then hold it
        released = run.record.release[0]
        run.run(LOCK_BOUND_CYCLES, until=lambda: run.record.locked_rise)
        if not self.check(case, run.record.locked_rise, f"locked never rose (vtune {run.loop.vtune:.3f} V)"):
            return residual, math.nan, None
        claim = run.record.locked_rise[0]
        error = self.held_error_ppm(run, td.ratio_value(nint, frac))
        self.check(case, abs(error) < LOCKED_PPM, f"oscillator {error:.1f} ppm off after the lock claim")
        self.check(case, not run.record.lol_rise, "lol rose in a good start-up")
        self.check(case, not run.record.locked_fall, "locked fell while the loop held")
        self.check(case, run.record.hold_off_edge == 0, "hold changed away from a falling reference edge")
        return residual, (claim - released) * 1e6, claim

    def sweep(self, closed_every):
        """Every ratio of the sweep against both bank tables."""
        generator = np.random.default_rng(SEED)
        worst_residual, worst_claim, closed_count, rises = 0.0, 0.0, 0, []
        for corner, values in CORNERS.items():
            plant = bank_plant(**values)
            ratios = sweep_ratios()
            for index, ratio in enumerate(ratios):
                phase = float(generator.random())
                closed = index % closed_every == 0 or index == len(ratios) - 1
                case = f"sweep {corner} N={ratio:.3f} phase={phase:.3f}"
                residual, claim, rise = self.startup(case, plant, ratio, phase, values["step_hz"], closed)
                closed_count += closed
                if math.isfinite(residual):
                    worst_residual = max(worst_residual, abs(residual))
                if math.isfinite(claim):
                    worst_claim = max(worst_claim, claim)
                if closed:
                    rises.append(rise)
                    first = f"{(rise - RESET_RELEASE_S) * 1e6:.2f}" if rise is not None else "never"
                    print(f"{case}: residual {residual:+.2f} steps, locked {claim:.2f} us after hold fell, "
                          f"{first} us after reset release")
            print(f"sweep {corner}: {len(ratios)} searches, failures so far {len(self.failures)}")
        return worst_residual, worst_claim, closed_count, rises

    def calibration_failure(self):
        """Targets beyond either end of the bank: cal_fail and never locked."""
        ratio = 27.75
        target = ratio * REFERENCE_HZ
        flagged = True
        for case, top in (("cal_fail above code 0", target - 100e6), ("cal_fail below code 31", target + 31 * 25e6 + 100e6)):
            plant = bank_plant(150e6, top, 25e6, 1.2)
            run = self.new_run(plant, *settings(ratio), 0.37)
            run.run(SEARCH_BOUND_CYCLES + LOCK_BOUND_CYCLES // 2)
            self.cases += 1
            ok = self.check(case, run.record.cal_fail_rise, "cal_fail never rose")
            ok &= self.check(case, not run.record.locked_rise, "locked rose")
            ok &= self.check(case, not run.record.release, "hold fell after a failed search")
            flagged &= ok
            print(f"{case}: code {run.state['bank']}, cal_fail {run.state['cal_fail']}, locked {run.state['locked']}")
        return int(flagged)

    def railed(self):
        """Varactor reach cut so the loop rails 0.4% high, with and without the vtune monitor."""
        ratio = 27.75
        target = ratio * REFERENCE_HZ
        kvco, step, vdd = 20e6, 80e6, 1.2
        top = target * 1.004 + 13 * step + kvco * (vdd / 2 - PUMP_MARGIN_V)
        plant = bank_plant(kvco, top, step, vdd)
        for case, monitor_on in (("railed with monitor", True), ("railed, monitor blind", False)):
            run = self.new_run(plant, *settings(ratio), 0.61, monitor_on=monitor_on)
            self.search(run, case)
            self.cases += 1
            if not run.record.release:
                continue
            released = run.record.release[0]
            run.run(LOCK_BOUND_CYCLES)
            offset = (run.loop.frequency / target - 1) * 100
            lol = run.record.lol_rise[0] - released if run.record.lol_rise else math.inf
            self.check(case, not run.record.locked_rise, "locked rose on a railed loop")
            self.check(case, lol <= LOL_BOUND_CYCLES * PERIOD, f"lol {lol / PERIOD:.0f} cycles after release")
            self.check(case, abs(offset - 0.4) < 0.05, f"the loop rails {offset:.3f}% off, not 0.4%")
            print(f"{case}: code {run.state['bank']}, rails {offset:+.3f}% at vtune {run.loop.vtune:.3f} V, "
                  f"lol {lol / PERIOD:.0f} cycles after release")

    def locked_run(self, case, ratio=27.75, phase=0.2):
        """A typical start-up run to its lock claim."""
        plant = bank_plant(**TYPICAL)
        run = self.new_run(plant, *settings(ratio), phase)
        self.search(run, case)
        self.cases += 1
        run.run(LOCK_BOUND_CYCLES, until=lambda: run.record.locked_rise)
        self.check(case, run.record.locked_rise, "locked never rose")
        return run

    def reference_stop(self):
        case = "clk_ref stopped while locked"
        run = self.locked_run(case)
        if not run.record.locked_rise:
            return
        stop = (run.ref_cycle + 2) * PERIOD
        run.ref_stop = stop
        run.run(WATCHDOG_BOUND_CYCLES * 16, until=lambda: run.state["lol"] and not run.state["locked"])
        delay = (run.record.lol_rise[-1] - stop) * 1e9 if run.record.lol_rise else math.inf
        self.check(case, run.state["lol"] == 1, "lol did not rise")
        self.check(case, run.state["locked"] == 0, "locked stayed high")
        self.check(case, delay < WATCHDOG_BOUND_CYCLES * 16 * PERIOD * 1e9, f"lol {delay:.0f} ns after the stop")
        print(f"{case}: lol {delay:.1f} ns after the last reference edge")

    def hold_sequence(self):
        """Hold high from reset through the search, low after release, high again on recalibration."""
        case = "hold follows the sequencer"
        run = self.locked_run(case)
        record = run.record
        self.check(case, len(record.release) == 1, f"hold fell {len(record.release)} times before lock")
        self.check(case, all(abs(t / PERIOD - round(t / PERIOD - 0.5) - 0.5) < 1e-9 for t in record.release),
                   "hold fell away from a falling reference edge")
        self.check(case, record.bank_changes and record.bank_changes[-1][0] < record.release[0],
                   "the bank moved after release")

        # recalibrate while locked: hold rises, the search runs again and relocks
        run.write(CTRL, ENABLE | RECALIBRATE)
        run.run(8, until=lambda: record.hold_rise)
        self.check(case, record.hold_rise, "hold did not rise on recalibration")
        self.check(case, run.state["locked"] == 0, "locked stayed high through recalibration")
        run.run(SEARCH_BOUND_CYCLES, until=lambda: len(record.release) > 1)
        run.run(LOCK_BOUND_CYCLES, until=lambda: len(record.locked_rise) > 1)
        self.check(case, len(record.locked_rise) > 1, "no lock after recalibration")
        self.check(case, record.bank_unheld == 0, "the bank moved while hold was low")

        # a written recalibration starts a young count again
        relock = claim_cycles(record.release[1], record.locked_rise[1]) if len(record.locked_rise) > 1 else math.inf
        if math.isfinite(relock):
            self.check(case, lock_count_ok(relock, YOUNG_LOCK_CYCLES), f"relock {relock:.1f} cycles after release")
        print(f"{case}: released at {[f'{t * 1e6:.4f}' for t in record.release]} us, "
              f"hold rose at {[f'{t * 1e6:.4f}' for t in record.hold_rise]} us, "
              f"relock {relock:.1f} cycles after release")

    def auto_relock(self):
        """A loss of lock with auto set recalibrates and relocks on the full 1024-cycle count."""
        case = "loss with auto set"
        plant = bank_plant(**TYPICAL)
        run = self.new_run(plant, *settings(27.75), 0.2)
        run.write(CTRL, ENABLE | AUTO)
        record = run.record
        self.search(run, case)
        self.cases += 1
        run.run(LOCK_BOUND_CYCLES, until=lambda: record.locked_rise)
        if not self.check(case, record.locked_rise, "locked never rose"):
            return
        first = claim_cycles(record.release[0], record.locked_rise[0])
        self.check(case, lock_count_ok(first, YOUNG_LOCK_CYCLES), f"first lock {first:.1f} cycles after release")

        # trip the monitor for one cycle, then follow the automatic recalibration to the next claim
        run.trips = {run.ref_cycle + 16}
        run.run(64, until=lambda: record.hold_rise)
        self.check(case, record.hold_rise, "hold did not rise after the loss")
        self.check(case, record.lol_rise, "lol did not rise")
        run.run(SEARCH_BOUND_CYCLES, until=lambda: len(record.release) > 1)
        run.run(LOCK_BOUND_CYCLES + ACQUIRE_CYCLES, until=lambda: len(record.locked_rise) > 1)
        if not self.check(case, len(record.locked_rise) > 1, "no lock after the automatic recalibration"):
            return
        relock = claim_cycles(record.release[1], record.locked_rise[1])
        self.check(case, lock_count_ok(relock, MATURE_LOCK_CYCLES), f"relock {relock:.1f} cycles after release")
        self.check(case, run.state["lol"] == 1, "lol cleared through the automatic recalibration")
        print(f"{case}: first lock {first:.1f} cycles after release, relock {relock:.1f} cycles after release, "
              f"lol {run.state['lol']}")

    def registers(self):
        """Bad register input: a defined answer, a flag, and never a false lock."""
        case = "NINT out of range"
        plant = bank_plant(**TYPICAL)
        run = self.new_run(plant, *settings(27.75), 0.45)
        run.write(CTRL, 0)
        run.run(4)
        for value in (25, 29):
            run.write(NINT, value)
            run.read(NINT, f"nint after {value}")
            run.read(STATUS, f"status after {value}")
            run.write(STATUS, NINT_ERROR_BIT)
            run.run(6)
        for value in (25, 29):
            self.check(case, run.record.reads[f"nint after {value}"] == 27, f"NINT took {value}")
            self.check(case, run.record.reads[f"status after {value}"] & NINT_ERROR_BIT, f"no flag for {value}")
        print(f"{case}: {run.record.reads}")
        self.cases += 1

        # NFRAC written while locked is refused and flagged, and the lock holds
        case = "NFRAC written while locked"
        run = self.locked_run(case)
        run.write(NFRAC, 1234)
        run.read(NFRAC, "nfrac")
        run.read(STATUS, "status")
        run.run(HOLD_LOCKED_CYCLES)
        self.check(case, run.record.reads.get("nfrac") == settings(27.75)[1], "NFRAC changed while locked")
        self.check(case, run.record.reads.get("status", 0) & SETTING_ERROR_BIT, "no flag")
        self.check(case, run.state["locked"] == 1 and not run.record.locked_fall, "the lock was lost")
        print(f"{case}: {run.record.reads}")

        # recalibration during the search is refused and flagged, and the search ends as it would
        case = "recalibration while searching"
        run = self.new_run(plant, *settings(27.75), 0.2)
        run.run(64 + 16 + 2 * 260)
        run.write(CTRL, ENABLE | RECALIBRATE)
        run.read(STATUS, "status")
        self.search(run, case)
        run.run(LOCK_BOUND_CYCLES, until=lambda: run.record.locked_rise)
        reference = self.new_run(plant, *settings(27.75), 0.2)
        reference_code = self.search(reference, case)
        self.check(case, run.record.reads.get("status", 0) & RECAL_ERROR_BIT, "no flag")
        self.check(case, run.state["bank"] == reference_code, "the search was disturbed")
        self.check(case, run.record.locked_rise, "locked never rose")
        self.cases += 1
        print(f"{case}: {run.record.reads}, code {run.state['bank']} against {reference_code}")

    def acquisition_end(self):
        """A one-cycle monitor trip seen on the last edge of the acquisition window, and one edge later."""
        plant = bank_plant(**TYPICAL)
        restarts = (("monitor trip at the end of acquisition", LAST_YOUNG_RESTART_EDGE, False),
                    ("monitor trip after acquisition", LAST_YOUNG_RESTART_EDGE + 1, True))
        for case, restart, lost in restarts:
            run = self.new_run(plant, *settings(27.75), 0.2)
            run.trips = {restart - MONITOR_SYNC_EDGES}
            run.run(restart + YOUNG_LOCK_CYCLES + MATURE_LOCK_CYCLES, until=lambda: run.record.locked_rise)
            self.cases += 1
            if not self.check(case, run.record.locked_rise, "locked never rose"):
                continue
            edge = run.record.locked_rise[0] / PERIOD
            expected = restart + (MATURE_LOCK_CYCLES if lost else YOUNG_LOCK_CYCLES)
            self.check(case, abs(edge - expected) < 1e-6, f"locked rose on edge {edge:.1f}, not {expected}")
            self.check(case, bool(run.record.lol_rise) == lost, "lol " + ("stayed low" if lost else "rose"))
            print(f"{case}: restart on edge {restart}, locked on edge {edge:.0f}, "
                  f"{(run.record.locked_rise[0] - RESET_RELEASE_S) * 1e6:.3f} us after reset release, "
                  f"lol {int(bool(run.record.lol_rise))}")

    def ratio_case(self, case, writes, expected, errors, frequency_hz=None):
        """Register writes over 27.75 before the search, then lock at the ratio expected.

        errors holds the sticky STATUS bits the writes must set, and frequency_hz a frequency the
        oscillator must hold within 10 ppm as well.
        """
        plant = bank_plant(**TYPICAL)
        run = self.new_run(plant, *settings(27.75), 0.3)
        for address, value in writes:
            run.write(address, value)
        for address, key in ((NINT, "nint"), (NFRAC, "nfrac"), (STATUS, "status")):
            run.read(address, key)
        self.search(run, case)
        self.cases += 1
        reads = run.record.reads
        self.check(case, (reads.get("nint"), reads.get("nfrac")) == expected,
                   f"NINT and NFRAC read {reads.get('nint')} and {reads.get('nfrac')}, not {expected}")
        flags = reads.get("status", 0) & (RATIO_ERROR_BIT | NINT_ERROR_BIT)
        self.check(case, flags == errors, f"error bits {flags:#x}, not {errors:#x}")

        # hold the lock at the ratio in use, then clear the flags
        run.run(LOCK_BOUND_CYCLES, until=lambda: run.record.locked_rise)
        if not self.check(case, run.record.locked_rise, "locked never rose"):
            return
        ratio = td.ratio_value(*expected)
        error = self.held_error_ppm(run, ratio)
        self.check(case, abs(error) < LOCKED_PPM, f"oscillator {error:.1f} ppm off N = {ratio:.6f}")
        held_hz = ratio * REFERENCE_HZ * (1 + error * 1e-6)
        if frequency_hz is not None:
            offset = (held_hz / frequency_hz - 1) * 1e6
            self.check(case, abs(offset) < LOCKED_PPM, f"oscillator {offset:.1f} ppm off {frequency_hz / 1e6:.1f} MHz")
        run.read(STATUS, "status locked")
        run.write(STATUS, RATIO_ERROR_BIT | NINT_ERROR_BIT)
        run.read(STATUS, "status cleared")
        run.run(6)
        sticky = reads.get("status locked", 0) & (RATIO_ERROR_BIT | NINT_ERROR_BIT)
        self.check(case, sticky == errors, "the error bits did not hold until cleared")
        cleared = reads.get("status cleared", RATIO_ERROR_BIT) & (RATIO_ERROR_BIT | NINT_ERROR_BIT)
        self.check(case, not cleared, "the error bits did not clear")
        print(f"{case}: reads NINT {reads.get('nint')} NFRAC {reads.get('nfrac')} STATUS {reads.get('status', 0):#06x}, "
              f"locked at N = {ratio:.6f}, {error:+.2f} ppm, {held_hz / 1e6:.4f} MHz")

    def ratio_range(self):
        """Pairs at and just outside the accepted range, written over 27.75 before the search."""
        kept = settings(27.75)
        for case, nint, frac, accepted, frequency_hz in RATIO_CASES:
            expected = (nint, frac) if accepted else kept
            errors = 0 if accepted else RATIO_ERROR_BIT
            self.ratio_case(case, ((NINT, nint), (NFRAC, frac)), expected, errors, frequency_hz)

    def voided_pairs(self):
        """A refused NINT or pair voids the pending NINT, so a bare NFRAC after it is refused too."""
        kept = settings(27.75)
        for case, writes, expected, errors in VOIDED_PAIR_CASES:
            self.ratio_case(case, writes, expected or kept, errors)

    def pending_nint(self):
        """NINT 26 written alone in SETTLE reads 28, the NINT in use, through the search and the lock."""
        case = "NINT 26 written alone over 28.00"
        run = self.new_run(bank_plant(**TYPICAL), *settings(28.0), 0.35)
        run.run(20)
        run.write(NINT, 26)
        run.read(NINT, "nint settle")
        run.run(64 + 16 + 260)
        run.read(NINT, "nint search")
        run.read(STATUS, "status search")
        self.search(run, case)
        self.cases += 1
        run.run(LOCK_BOUND_CYCLES, until=lambda: run.record.locked_rise)
        if not self.check(case, run.record.locked_rise, "locked never rose"):
            return
        run.read(NINT, "nint locked")
        run.read(STATUS, "status locked")
        error = self.held_error_ppm(run, 28.0)
        reads = run.record.reads
        for key in ("nint settle", "nint search", "nint locked"):
            self.check(case, reads.get(key) == 28, f"{key} read {reads.get(key)}, not 28")
        searching, locked = reads.get("status search", 0), reads.get("status locked", 0)
        self.check(case, searching >> STATE_SHIFT & 7 == SEARCH_STATE, f"STATUS {searching:#06x} not in the search")
        self.check(case, locked >> STATE_SHIFT & 7 == TRACK_STATE and locked & LOCKED_BIT, f"STATUS {locked:#06x} not locked")
        flags = locked & (NINT_ERROR_BIT | SETTING_ERROR_BIT | RATIO_ERROR_BIT)
        self.check(case, flags == 0, f"error bits {flags:#x}")
        self.check(case, abs(error) < LOCKED_PPM, f"oscillator {error:.1f} ppm off N = 28")
        print(f"{case}: NINT read {reads.get('nint settle')}, {reads.get('nint search')} and {reads.get('nint locked')}, "
              f"STATUS {searching:#06x} searching and {locked:#06x} locked, {error:+.2f} ppm off N = 28")

    def setting_errors(self):
        """NINT written in the search or in lock sets the setting error alone and voids the pending NINT."""
        kept = settings(27.75)
        case = "NINT written while searching"
        run = self.new_run(bank_plant(**TYPICAL), *kept, 0.4)
        run.run(64 + 16 + 2 * 260)
        run.write(NINT, 26)
        run.read(NINT, "nint")
        run.read(STATUS, "status")
        self.search(run, case)
        self.cases += 1
        run.run(LOCK_BOUND_CYCLES, until=lambda: run.record.locked_rise)
        reads = run.record.reads
        flags = reads.get("status", 0) & (NINT_ERROR_BIT | SETTING_ERROR_BIT)
        self.check(case, flags == SETTING_ERROR_BIT, f"error bits {flags:#x}, not the setting error alone")
        self.check(case, reads.get("nint") == kept[0], f"NINT read {reads.get('nint')}")
        self.check(case, run.record.locked_rise, "locked never rose")
        print(f"{case}: NINT read {reads.get('nint')}, STATUS {reads.get('status', 0):#06x}")

        # the refused write leaves no NINT for a bare NFRAC once the loop is disabled
        case = "NINT written while locked, then NFRAC alone while disabled"
        run = self.locked_run(case)
        run.write(NINT, 26)
        run.read(NINT, "nint")
        run.read(STATUS, "status")
        run.run(HOLD_LOCKED_CYCLES)
        self.check(case, run.state["locked"] == 1 and not run.record.locked_fall, "the lock was lost")
        run.write(CTRL, 0)
        run.write(STATUS, SETTING_ERROR_BIT)
        run.write(NFRAC, 43691)
        for address, key in ((NINT, "nint disabled"), (NFRAC, "nfrac disabled"), (STATUS, "status disabled")):
            run.read(address, key)
        run.run(8)
        reads = run.record.reads
        flags = reads.get("status", 0) & (NINT_ERROR_BIT | SETTING_ERROR_BIT)
        self.check(case, flags == SETTING_ERROR_BIT, f"error bits {flags:#x}, not the setting error alone")
        self.check(case, reads.get("nint") == kept[0], f"NINT read {reads.get('nint')}")
        pair = (reads.get("nint disabled"), reads.get("nfrac disabled"))
        self.check(case, pair == kept, f"NINT and NFRAC read {pair}, not {kept}")
        flags = reads.get("status disabled", 0) & (RATIO_ERROR_BIT | SETTING_ERROR_BIT)
        self.check(case, flags == RATIO_ERROR_BIT, f"error bits {flags:#x} after NFRAC alone, not the ratio error")
        print(f"{case}: NINT read {reads.get('nint')}, STATUS {reads.get('status', 0):#06x}, "
              f"then {pair} and STATUS {reads.get('status disabled', 0):#06x}")

    def relock_after_written_recalibration(self):
        """A loss clears the short count, and a recalibration written after it arms it again and clears lol."""
        case = "written recalibration after a loss"
        run = self.locked_run(case)
        record = run.record
        if not record.locked_rise:
            return
        run.trips = {run.ref_cycle + 16}
        run.run(64, until=lambda: record.lol_rise)
        self.check(case, record.lol_rise, "lol did not rise")
        run.run(32)
        self.check(case, len(record.locked_fall) == 1 and not record.hold_rise, "the loss did not leave the loop tracking unlocked")
        run.write(CTRL, ENABLE | RECALIBRATE)
        run.run(8, until=lambda: record.hold_rise)
        self.check(case, record.hold_rise, "hold did not rise on the recalibration")
        run.run(SEARCH_BOUND_CYCLES, until=lambda: len(record.release) > 1)
        run.run(LOCK_BOUND_CYCLES + ACQUIRE_CYCLES, until=lambda: len(record.locked_rise) > 1)
        if not self.check(case, len(record.locked_rise) > 1, "no lock after the recalibration"):
            return
        relock = claim_cycles(record.release[1], record.locked_rise[1])
        self.check(case, lock_count_ok(relock, YOUNG_LOCK_CYCLES), f"relock {relock:.1f} cycles after release")
        self.check(case, run.state["lol"] == 0 and len(record.lol_rise) == 1, "lol not cleared by the recalibration")
        print(f"{case}: relock {relock:.1f} cycles after release, lol {run.state['lol']}")

    def lol_through_disable(self):
        """lol set in lock holds while the loop is disabled and clears on the next enable."""
        case = "lol through a disable"
        run = self.locked_run(case)
        record = run.record
        if not record.locked_rise:
            return
        run.trips = {run.ref_cycle + 16}
        run.run(64, until=lambda: record.lol_rise)
        if not self.check(case, record.lol_rise, "lol did not rise"):
            return
        run.write(CTRL, 0)
        for index in range(STATUS_READS):
            run.read(STATUS, f"disabled {index}")
        run.run(STATUS_READS + 4)
        reads = [record.reads.get(f"disabled {index}", 0) for index in range(STATUS_READS)]
        self.check(case, all(read & LOL_BIT for read in reads), "STATUS lost lol while disabled")
        self.check(case, reads[-1] >> STATE_SHIFT & 7 == IDLE_STATE, f"STATUS {reads[-1]:#06x} not idle")
        self.check(case, run.state["en"] == 0 and run.state["lol"] == 1 and not record.lol_fall,
                   "the lol pin fell while disabled")

        # enable again: lol clears, and the relock takes the short count without a new loss
        releases, rises = len(record.release), len(record.locked_rise)
        run.write(CTRL, ENABLE)
        run.run(4)
        enabled = record.writes[-1][0]
        run.read(STATUS, "enabled")
        run.run(4)
        self.check(case, run.state["lol"] == 0 and len(record.lol_fall) == 1 and record.lol_fall[0] > enabled,
                   "lol did not clear on the enable")
        self.check(case, not record.reads.get("enabled", LOL_BIT) & LOL_BIT, "STATUS kept lol after the enable")
        run.run(SEARCH_BOUND_CYCLES, until=lambda: len(record.release) > releases)
        run.run(LOCK_BOUND_CYCLES + ACQUIRE_CYCLES, until=lambda: len(record.locked_rise) > rises)
        if not self.check(case, len(record.locked_rise) > rises, "no lock after the enable"):
            return
        relock = claim_cycles(record.release[-1], record.locked_rise[-1])
        self.check(case, lock_count_ok(relock, YOUNG_LOCK_CYCLES), f"relock {relock:.1f} cycles after release")
        self.check(case, len(record.lol_rise) == 1, "lol rose again after the enable")
        fall = f"{(record.lol_fall[0] - enabled) / PERIOD:.1f}" if record.lol_fall else "never"
        print(f"{case}: STATUS {reads[0]:#06x} to {reads[-1]:#06x} while disabled, "
              f"lol fell {fall} cycles after the enable write, relock {relock:.1f} cycles after release")

    def start_window(self):
        """The ratio is taken in the 16 cycles of START after a recalibration and refused after them."""
        kept, new = settings(27.75), settings(28.0)
        for case, automatic, delay, taken in START_WINDOW_CASES:
            run = self.new_run(bank_plant(**TYPICAL), *kept, 0.25)
            record = run.record
            if automatic:
                run.write(CTRL, ENABLE | AUTO)
            self.search(run, case)
            self.cases += 1
            run.run(LOCK_BOUND_CYCLES, until=lambda: record.locked_rise)
            if not self.check(case, record.locked_rise, "locked never rose"):
                continue

            # Hold rises on the falling edge after the sequencer enters START, so the next rising
            # edge is the first of the 16.
            if automatic:
                run.trips = {run.ref_cycle + 16}
            else:
                run.write(CTRL, ENABLE | RECALIBRATE)
            run.run(64, until=lambda: record.hold_rise)
            if not self.check(case, record.hold_rise, "hold did not rise on the recalibration"):
                continue
            for _ in range(delay - 1):
                run.read(CTRL, "wait")
            run.write(NINT, new[0])
            run.write(NFRAC, new[1])
            for address, key in ((NINT, "nint"), (NFRAC, "nfrac"), (STATUS, "status")):
                run.read(address, key)
            run.run(delay + 4)
            written = next(time for time, address, _ in record.writes if address == NINT and time > record.hold_rise[-1])
            cycles = (written - record.hold_rise[-1]) / PERIOD + 0.5
            self.check(case, abs(cycles - delay) < 1e-6, f"NINT written {cycles:.2f} cycles after START began")
            run.run(SEARCH_BOUND_CYCLES, until=lambda: len(record.release) > 1)
            run.run(LOCK_BOUND_CYCLES + ACQUIRE_CYCLES, until=lambda: len(record.locked_rise) > 1)

            reads = record.reads
            expected = new if taken else kept
            pair = (reads.get("nint"), reads.get("nfrac"))
            self.check(case, pair == expected, f"NINT and NFRAC read {pair}, not {expected}")
            flags = reads.get("status", 0) & (SETTING_ERROR_BIT | RATIO_ERROR_BIT | NINT_ERROR_BIT)
            self.check(case, flags == (0 if taken else SETTING_ERROR_BIT), f"error bits {flags:#x}")
            if not self.check(case, len(record.locked_rise) > 1, "no lock after the recalibration"):
                continue
            error = self.held_error_ppm(run, td.ratio_value(*expected))
            self.check(case, abs(error) < LOCKED_PPM, f"oscillator {error:.1f} ppm off N = {td.ratio_value(*expected):.4f}")
            print(f"{case}: NINT and NFRAC read {pair}, STATUS {reads.get('status', 0):#06x}, "
                  f"relocked {error:+.2f} ppm off N = {td.ratio_value(*expected):.4f}")

    def status_against_pin(self):
        """STATUS bit 0 read on every edge against the locked pin, after a recalibration and a disable."""
        for case, first, then in (("STATUS against the pin after a recalibration", ENABLE | RECALIBRATE, None),
                                  ("STATUS against the pin after a disable", 0, ENABLE)):
            run = self.locked_run(case)
            if not run.record.locked_rise:
                continue
            run.read_status(4)
            run.write(CTRL, first)
            run.read_status(STATUS_READS)
            if then is not None:
                run.write(CTRL, then)
            run.run(STATUS_READS + 8)

            # follow through the search to the next lock claim
            rises = len(run.record.locked_rise)
            run.read_status(SEARCH_BOUND_CYCLES + LOCK_BOUND_CYCLES)
            run.run(SEARCH_BOUND_CYCLES + LOCK_BOUND_CYCLES, until=lambda: len(run.record.locked_rise) > rises)
            run.run(4)
            run.writes.clear()
            pairs = run.record.status_pairs
            pins = {pin for pin, _ in pairs}
            mismatches = status_mismatches(pairs)
            self.check(case, mismatches == 0, f"{mismatches} of {len(pairs)} reads differ from the pin")
            self.check(case, pins == {0, 1}, f"the reads saw the pin only at {sorted(pins)}")
            self.check(case, len(run.record.locked_rise) > rises, "no lock after the restart")
            print(f"{case}: {len(pairs)} reads, {mismatches} differ from the pin")


def reset_test(directory):
    """Icarus reset test of the whole logic; returns the count of unknown outputs."""
    root = harness.ROOT
    binary = Path(directory) / "reset_tb.vvp"
    sources = [root / "benches" / "logic" / "pll_ctrl_reset_tb.sv", *harness.RTL]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "pll_ctrl_reset_tb", "-o", str(binary), *map(str, sources)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"the reset test exited with {result.returncode}")
    return reset_unknowns(result.stdout)


def reset_unknowns(text):
    """The reset test's count of unknown outputs, from its closing line."""
    lines = [line for line in text.splitlines() if line.startswith("reset_unknowns ")]
    if len(lines) != 1:
        raise ValueError(f"expected one reset_unknowns line, found {len(lines)}")
    words = lines[0].split()
    if len(words) != 5 or words[2] != "in" or words[4] != "checks" or not words[1].isdigit() or not words[3].isdigit():
        raise ValueError(f"cannot read {lines[0]!r}")
    if int(words[3]) == 0:
        raise ValueError("the reset test made no checks")
    return int(words[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--closed-every", type=int, default=CLOSED_LOOP_EVERY)
    parser.add_argument("--directory", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    args = parser.parse_args(argv)

    # build
    directory = Path(args.directory).resolve()
    print(f"building the verilated logic in {directory.name}")
    library = harness.build(directory)

    bench = Bench(library)
    unknowns = reset_test(directory)
    print(f"running the sweep: every N searched, one N in {args.closed_every} closed to lock")
    worst_residual, worst_claim, closed, rises = bench.sweep(args.closed_every)
    flagged = bench.calibration_failure()
    bench.railed()
    bench.reference_stop()
    bench.hold_sequence()
    bench.registers()
    bench.acquisition_end()
    bench.auto_relock()
    bench.ratio_range()
    bench.voided_pairs()
    bench.pending_nint()
    bench.setting_errors()
    bench.relock_after_written_recalibration()
    bench.lol_through_disable()
    bench.start_window()
    bench.status_against_pin()

    # figures
    print(f"cases = {bench.cases}")
    print(f"closed_loop_cases = {closed}")
    print(f"checks = {bench.checks}")
    print(f"worst_residual_steps = {worst_residual:.3f}")
    print(f"worst_lock_claim_us = {worst_claim:.3f}")
    try:
        print(f"first_lock_us = {latest_first_lock_us(rises):.3f}")
    except ValueError as error:
        print(f"first_lock_us not given: {error}")
    print(f"cal_fail_flagged = {flagged}")
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {len(bench.failures)}")
    for failure in bench.failures:
        print(f"miss: {failure}")

    # own CPU and every waited-for child's (the Verilator build and the Icarus reset test)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
