Design review
=============

The plan was reviewed before design work by working concrete cases through it at the worst corner. Each finding below has its failing case, its severity, the fix and the test or run that covers it. Where the part that carries the fix is not built yet, the planned test is named and the finding stands in ``signoff/pending``.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At N = 27.21 a 128-cycle count reads one high in 14% of window phases, the search ends one code low and vtune rails.
     - high
     - Count 256 reference cycles a step, offset the threshold by half a bank step so the search rounds to the nearer code, and give the varactor at least 1.3 steps of reach each way at the slow corner and 1.14 V.
     - The vco bench prints the varactor's reach from mid-rail in bank steps (``reach_up_steps``, ``reach_down_steps``: 1.58 and 1.58 at the slow corner, ``signoff sim sweeps/crossings.toml vco --corner slow``) and Kvco at the window's ends. The logic bench sweeps N from 26.67 to 28 in steps of 0.005 with a seeded random counter phase against the slow and fast bank tables and closes every case to lock: every code needs vtune inside the tuning window, the worst residual is 1.00 step, and ``logic.failures`` is 0 (``signoff sim signoff/pll.toml logic``, model plants).
   * - R2
     - A loop railed 0.4% off counts 64.25 of 64 and asserts locked, and loss of lock can never fire.
     - high
     - Judge lock on the running difference of reference and divided-clock counts (within one count for 1024 cycles) with vtune inside the monitor window, and set lol on a move of two counts, on vtune leaving the window, or on a stopped reference.
     - Logic bench: with the varactor's reach cut so the loop rails 0.39% high, locked never rises and lol rises 256 cycles after release (462 with the monitor blind); with clk_ref stopped while locked, lol rises 68 ns after the last reference edge.
   * - R3
     - With no reset on the detector, DN averages 80 uA into the hold path during the search and pulls vtune 0.3 V below mid-rail.
     - high
     - The detector's hold input resets both flip-flops, the filter's hold switch sits on the pump node, and the detector is released on a reference edge.
     - pump bench: ``hold_vtune_mv``, ``hold_c1_mv`` and ``hold_pulses`` with hold asserted and the feedback clock 3% fast for 128 cycles. Logic bench: hold falls on a falling reference edge after the search, the bank never moves while hold is low, and hold rises before the bank moves on a recalibration.
   * - R4
     - The Darlington's lv device sees abs(Vgs) + A, which reaches 1.73 V at ff and -40 C with a set gate voltage.
     - high
     - Set the core current through a replica-derived vref, keep the largest swing at or below 1.0 V, put the lv device's drain on its own tank node and tie its n-well to its source.
     - vco bench: ``lv_stress_v`` over every code at three tuning points and every corner (1.54 V at the fast corner, on the varactor's gate to bulk). The fast, hot, low-supply crossing run is pending.
   * - R5
     - vcore = ct + Vsg(hv) + Vsg(lv) needs about 2.45 V at ss and -40 C, above the 2.375 V supply, so the regulator drops out.
     - high at the slow-cold crossing
     - Budget vcore at the lossiest code at ss, -40 C and 2.375 V with 0.2 V of dropout and choose vref from it.
     - vco bench: ``vcore_v_cNN``, ``dropout_v_cNN`` and ``ct_offset_mv_cNN`` for every code (0.35 V of dropout at the slow corner). An own run at ss, -40 C and 2.375 V, codes 0 and 31 only, left 0.15 to 0.17 V, short of the 0.2 V budget; it is pending with the crossings configuration.
   * - R6
     - Icp R1 Kvco / (2 pi N) ignores C2 and the R3 C3 pole, so the slow corner crosses at 0.96 MHz.
     - high
     - Take the bandwidth from the exact transfer function of the whole filter. The filter is now R1 = 10.9 kohm, C1 = 47.4 pF, C2 = 2.35 pF, R3 = 10 kohm and C3 = 0.5 pF drawn (see L3).
     - ``tests/test_loop_model.py`` checks the model, on the formula and on a sampled filter response, against the closed form with C2 and C3 removed. The model bench gives the bandwidth from an AC run of the filter at the locked voltage of every code the search ends on at N = 26.67 and 28.00: 1.24 to 1.50 MHz at tt, 1.12 to 1.48 MHz at slow and 1.37 to 1.71 MHz at fast, with the locks at both ends of the search residual included (schematic, ``signoff sim signoff/pll.toml model --corner X``).
   * - R7
     - The MASH noise passes the loop nearly flat between fc and the C2 pole and gives 0.8 to 1.8 ps.
     - medium
     - Budget the MASH at its computed value and keep the pump on one side of zero with a small constant offset current.
     - The pump's offset current is in ``cells/cp.spice``. ``tests/test_noise.py`` checks the MASH lines of the RTL's sequence against the closed form within 1 dB from 1 to 40 MHz, and their jitter through the loop against the closed form's within 10%. The model bench prints the jitter from 10 kHz to 40 MHz at every corner, an estimate with the MASH lines of the RTL's sequence at the worst fraction: 2.49, 1.59 and 2.41 ps at tt, slow and fast, of which the MASH gives 1.17, 1.36 and 1.80 ps (schematic, ``signoff sim signoff/pll.toml model --corner X``). The jitter row holds at slow, and the stretch row misses at tt and fast through the oscillator's share.
   * - R8
     - The transistor loop's phase error carries the MASH pattern (up to 180 ps), and a model that treats the MASH as noise misses by 90% of the step.
     - high
     - The model replays the RTL's MASH sequence bit for bit, and the comparison starts at the detector's release with the measured initial error.
     - ``tests/test_mash.py`` compares the Python MASH with the RTL in Icarus, and ``make cosim-check`` compares the co-simulated divider's periods with it. The transistor divider applies a code one period after the MASH registers it, and the behavioural divider does the same. ``tests/test_compare.py`` tests the comparison, and the loop bench prints ``model_error_pct`` after a 500 ps reference step in the settling run (README). ``make loop-full FULL_SPAN_US=1.6`` replays the full transistor loop's held start on the model from its release and gives 9.56% of the run's 1,245 ps peak over 238 edges at tt (schematic). ``tests/test_loop_start.py`` tests that replay.
   * - R9
     - The transistor loop run starts from an uncontrolled point, ends before settling and costs 40 to 60 minutes a corner.
     - medium
     - Controlled start (tank .ic, preset latches, detector held for 100 ns and released on a reference edge) and the two-run form in CI.
     - loop bench: device count, time points, CPU seconds, the initial phase error, the run that made each figure, and a failure when the span is short; ``make loop-full`` once at typical.
   * - R10
     - swing_spread is defined at mid tuning voltage, but only the window ends were simulated.
     - medium
     - One transient a code that steps vtune through the low end, the middle and the high end.
     - vco bench: frequency and swing at three points for every code.
   * - R11
     - Peak vtune ripple in fractional mode reads -46 to -40 dBc, though the reference spur is near -100 dBc.
     - medium
     - Take the coherent 150 MHz component of the ripple in integer lock at N = 28.
     - pump bench; ``tests/test_spur.py`` checks the measure on a signal with a known spur.
   * - R12
     - Noise on the tank's common mode reaches the DC-coupled varactor and a pn bench of the core alone misses it.
     - low
     - The pn bench's .noise includes the regulator and its reference.
     - ``signoff sim signoff/pll.toml pn`` at tt, slow and fast (schematic) prints ``pn_vref_dbc`` and ``pn_regulator_dbc`` beside the core's and the varactor bias's shares. The regulator's share is the largest at every corner (-90.7, -101.4 and -91.6 dBc/Hz at tt, slow and fast). Closed.
   * - R13
     - The hv device needed for 4 mA adds about 1 pF of gate and a large drain capacitance to the tank.
     - low
     - Count its drain capacitance in the tank budget and drive its gate from the lv follower.
     - vco bench: ``range_low``, ``range_high`` and ``code_overlap``.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - At vdd = 1.14 V a monitor at 0.35 V and vdd - 0.35 V accepts 0.22 V either side of mid-rail, but a correct lock after the worst search residual (1.1 steps at 135 MHz/V) sits 0.23 V from mid-rail, so locked never rises.
     - high
     - The monitor's thresholds lie at or outside the 0.3 V tuning window after comparator offset (design values 0.25 V and vdd - 0.25 V).
     - vtune_mon bench: ``lo_margin_v`` and ``hi_margin_v`` at three corners and over five mismatch seeds, with the thresholds at 0.2 vdd and 0.8 vdd (least margin 35 mV, low side at the fast corner). The logic bench's slow bank table (1.14 V, 135 MHz/V, monitor modelled at 0.25 V and vdd - 0.25 V) asserts locked at every N of the sweep, including residuals of 1.00 step.

   * - S2
     - A set bank bit adds capacitance, so the search keeps a bit while the count is high and ends at the lowest frequency still above its threshold. With the threshold at the target plus half a step the result is 0.5 to 1.5 steps high, beyond the varactor's reach at the slow corner.
     - high
     - Frequency falls as the bank code rises (stated for cap_bank), and the threshold is the target minus half a step.
     - The logic bench checks every search over N from 26.67 to 28.00 against half a step plus one count of the target (worst 1.00 step), and the fault ``logic_threshold`` puts the threshold above the target, which the bench must catch.

Findings on the first loop
--------------------------

The first transistor loop was reviewed as built. The fixes of these findings, except the part of L7 below, come with the pn bench, the model and the start-up logic, and each open finding stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Moving vref by 20 mV at code 13 moves the frequency by -1.5 GHz/V at tt, and 41 nV/rtHz on vref then gives about -87 dBc/Hz at 1 MHz.
     - high
     - The vref filter is now 520 kohm and 30 pF with its pole near 10 kHz, which leaves about 1.1 nV/rtHz on vref at 1 MHz. Not done: a regulator whose in-band noise reaches ct attenuated, and less amplitude-to-frequency conversion in the tank.
     - The pn bench (``signoff sim signoff/pll.toml pn``) prints the sensitivity to each slow source at its 4.0 and 4.2 GHz settings (``sens_vref_4p2ghz_mhz_per_v`` and the like) and each source's share at every corner. From vref at 4.2 GHz it reads -1,366, -1,162 and -1,526 MHz/V at tt, slow and fast, and vref's share -118.4, -119.3 and -117.5 dBc/Hz (schematic, estimate). The regulator's own noise at ct (2.5 to 4.4 nV/rtHz) sets the largest share at tt and slow. Open in part.
   * - L2
     - At ss, -40 C, 1.26 V and 2.625 V the varactor's gate-bulk voltage reaches 1.672 V, and the bench reads stress only over the last 2 ns.
     - high
     - The vco bench reads stress over the whole start-up run from the DC point and over each point after its seeded start. Not done: the varactor's gate bias without the 2.5 V supply and a bound on the swing when cold.
     - ``signoff sim signoff/pll.toml vco --corner slow --at temp=-40 --at vdd=1.26 --at vdd_osc=2.625`` (schematic) gives lv_stress 1.687 V on the varactor's gate-bulk, with the swing at 1.06 to 1.10 V, against 1.65 V. Open.
   * - L3
     - With the varactor's 0.41 to 0.57 pF on vtune and the local Kvco of 180 to 193 MHz/V, an AC run of lpf gives 46.9 degrees of margin at slow.
     - high
     - C3 is drawn at 0.5 pF so that the total on vtune stays near 1 pF, and R1 (9.9 kohm) and C1 (52.2 pF) lowered the loop gain by 10% with the zero in place. After the oscillator's change for phase noise lowered Kvco to 120 to 180 MHz/V, R1 went to 10.9 kohm and C1 to 47.4 pF, raising the loop gain by 10% with the zero in place.
     - The model bench at every corner, from an AC run of lpf with the varactor network and the local Kvco at each locked voltage (schematic): margin 56.0 degrees at tt, 54.5 at slow and 56.1 at fast, against 49.4 at tt and 50.0 at fast with the first filter.
   * - L4
     - The pump bench releases the detector 0.2 ns after a reference edge, ahead of the settled feedback edge, so at the fast corner the pairing stays wrong and vtune sits at 0.07 V.
     - medium
     - The detector is released 0.2 ns after the reference's falling edge, and the bench fails unless the first pulse after release is UP.
     - ``signoff sim signoff/pll.toml pump`` at tt, slow and fast (schematic): the first pulse is UP at each corner, and at fast ref_spur is -65.9 dBc and hold_vtune 2.7 mV. ``tests/test_pump.py`` checks the release time and the first-pulse check.
   * - L5
     - The lock judgement averages eight-cycle groups, which cancel the MASH only at fractions whose sequence is eight long.
     - high
     - The judgement fits a line over the window to the phase error less the MASH's own accumulated phase, replayed from the Python MASH and aligned to the run by the offset that leaves the straightest residue.
     - ``tests/test_lockcheck.py`` reads a 25 ppm and a -50 ppm offset back within 0.1 ppm at N = 26.67, 27.21 and 27.75, and fails when the ratios are too few or the replay is left out. ``make loop-fraction`` (N = 27.21) was stopped after the model planned a 43.8 us settling run, so the loop bench has run only at N = 27.75. Open in part.
   * - L6
     - Nothing shows how much of the hv gate's swing the lv follower supplies beside the coupling capacitor.
     - medium
     - The vco bench measures the share as the follower's conduction current against the coupling capacitor's current into the hv gate, both at the fundamental. Not done: resizing the capacitor and the follower.
     - ``signoff sim signoff/pll.toml vco`` prints ``follower_share_min_pct`` and ``follower_share_max_pct``: 1.1 to 1.2% at tt, 0.6 to 0.7% at slow and 1.7 to 1.9% at fast. The follower does almost none of the work. Open.
   * - L7
     - A clean-clone CI run took 112 minutes, because the fast corner's transistor warm-up fell back to a transient operating point and ran into the loop bench's time-out.
     - medium
     - The loop's transistor decks carry the divider deck's 1 Gohm shunt, and the loop bench is listed first. A divided edge placed by interpolation on an integrated phase was tried and stopped with "timestep too small" (see the design failures). Open: the detector and pump, not the oscillator, set the settling run's step.
     - The loop bench prints the CPU seconds of each part and their total (``total_cpu_s``); the README records them at each corner and CI's wall time. The bench took 1,393, 1,302 and 1,432 s at tt, slow and fast on this release (settling run 708 to 854 s). Open.
   * - L8
     - A start 1.3 ns from the reference settled in 2.49 us, but the run was sized at 3.09 us from a frequency step alone, shorter than settling plus the hold window.
     - medium
     - The event model plans the run from the start's phase and frequency error, the plan is made again from the measured start after the run, and the run is repeated once with the longer span when it is needed.
     - ``make loop-late``: the loop bench at tt with the first divided edge 800 ps later gave a 1,150 ps start that settled in 2.25 us inside a 5.02 us plan, with no extension, and its transistor part passed (``locked = 1``, README).

Findings on the changes since the plan
--------------------------------------

The changes since the plan (the capacitor-assisted drive of the hv device, the AC-coupled varactor with its own bias, vref near 0.47 V, the pump's constant leak and its static phase offset, the divider's swallow detector, the vtune monitor and the event-level model with the sequencer) were reviewed against the specification and the design alone, by working cases at the corners and crossings. The review stopped at five findings. The start-up logic, the model bench and the oscillator's new vref filter were not part of what it read. Each finding stands in ``signoff/pending`` until its test or run passes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - At fast, the local Kvco peaks at 194 MHz/V near 0.55 to 0.6 V (16 tuning points, 0.05 V apart, code 14), and an AC run puts 0.52 to 0.59 pF of varactor on vtune. With about 1.57 pF on vtune, 193 uA and N = 27.75, the closed form of the whole filter gives a margin of 45.9 degrees at 194 MHz/V and 48.9 degrees at 153 MHz/V. The product of Kvco and Icp runs from 131 x 137 to 194 x 193 over the corners and lock voltages, a ratio of 2.09 against the bandwidth's 2:1 window.
     - high
     - Narrow the spread of Kvco times Icp (a pump reference that does not follow vdd, a flatter varactor slope, or a pump level chosen from the gain that the search measures), then size C3 on the measured load on vtune.
     - The model bench's bandwidth and phase_margin at the local slope at the held voltage and at both worst-residual lock voltages, with the measured load, at every corner: 1.12 to 1.71 MHz and at least 55.3 degrees. The bench prints Kvco·Icp over those cases, 18,379 Hz·A/V at slow to 37,223 at fast, still 2.03:1. Open.
   * - N2
     - One count of the search is Nint x 150 MHz / 256, 15.2 to 16.4 MHz, or 61 to 66% of a bank step, so the residual is bounded by about 28.9 MHz, not half a step. The model's own search on a straight-line plant over 200 values of N and 8 counter phases ends off the nearest code in 318 of 1600 cases, with residuals from -24.8 to +26.1 MHz (N = 27.4987 ends on code 16 instead of 15).
     - medium
     - Resolve the last two bits to under a quarter step (a longer count on those bits, or the phase at the count's ends), or state a step plus one count as the residual and carry it into the monitor's window and the loop-gain checks.
     - The bound is stated as half a step plus one count (``sequencer.residual_bound_hz``, 28.9 MHz at Nint = 28). ``tests/test_sequencer.py`` sweeps 200 values of N with 8 counter phases on a straight-line plant, and the largest residual is 26.1 MHz, 0.92 of the bound. The model bench locks every chosen code at both ends of the bound, fails when one lies at or past the tuning window's end, and judges bandwidth and margin there.
   * - N3
     - With hold asserted, the pump's constant leak flows through the hold switch into the mid-rail divider, and the operating point of bias, cp and lpf puts vtune 46.5, 44 and 49 mV below vdd / 2 at tt, slow and fast (42 mV at ff, 125 C, 1.14 V). The model takes vmid as stiff, and the pump bench's hold rows are measured against the vmid node, which has dropped with it. The search then runs about 0.3 of a step off the model's plant.
     - medium
     - Turn the leak off while hold is asserted, or buffer vmid, and give the model the measured held voltage.
     - A pump bench row of the project's own on the held vtune against vdd / 2, at most 10 mV. The pump's offset current is now cut while the filter is held, and ``signoff sim signoff/pll.toml pump`` gives ``hold_mid_mv`` 0.96, 0.49 and 1.92 mV at tt, slow and fast (schematic). Closed.
   * - N4
     - The varactor's bias filter settles with a time constant of about 2 us, and the sequencer waits 0.43 us after enable. A transient from enable at tt (code 16, vtune 0.6 V) moves the frequency from 4.1487 GHz at 0.6 us to 4.1393 GHz at 2.5 us, which adds 7.4 MHz to the first count. Injected into the model's search, this drift changes the chosen code in 89 of 400 cases. vref's new 10 kHz filter adds a time constant of about 16 us.
     - low
     - Shorten the bias filters' settling at start-up (a lower resistance or a switch that bypasses the resistor while the bias settles), or wait for them, and model the drift.
     - A lock-time sweep that takes the enable transient from a block run. The bias cell now charges vref from a start leg, and ``signoff sim signoff/pll.toml startup`` gives vref settled 105 to 257 ns after enable at the three corners (schematic). The oscillator's tuning subcircuit now charges the varactor's bias from a start divider during its own pulse, and the same bench gives a frequency error at 0.43 us of -0.03, 0.73 and -0.04 MHz at tt, slow and fast, against 9.75, 12.44 and 8.66 MHz before (schematic). The lock-time sweep with the enable transient is not built. Open in part.
   * - N5
     - ``signoff sim signoff/pll.toml divider --corner fast --at temp=125 --at vdd=1.14`` fails its operating point (gmin stepping, source stepping and the transient start all fail), and so does ff at 125 C and 1.26 V. Without the three CMOS 2/3 cells it converges. A 120 ns run with uic divides correctly.
     - medium
     - Give the CMOS cells' dynamic nodes initial conditions or a reset, and check the loop decks, which hold the same cells.
     - The crossings configuration, with this case kept as a row.

Findings on the changes of this release
---------------------------------------

The regulator, the core follower, the bias cell's start leg, the pump's hold cut and the loop model of this release were checked afresh, from the specification and the design alone, on the schematic at tt, slow and fast and at the fast, hot, low-supply crossing (ff, 125 °C, 1.14 V and 2.375 V).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - The regulator's first stage has no headroom. Its PMOS pair takes its inputs at vref (0.41 to 0.53 V) and drives an hv NMOS mirror whose diode sits at 0.83 to 0.90 V. At ff, 125 °C and low supply (the regulated core at its DC operating point, with the loop broken at the pair's ct input for AC), xm1 has 68 mV and xm2 118 mV from source to drain against a saturation voltage of about 150 mV, and xm2's gds is 0.72 mS against a gm of 5.7 mS. The DC loop gain falls from 44.3 dB (tt) to 22.6 dB, ct sits 14.1 mV above vref (0.8 mV at tt), and vdd_osc reaches ct at 1 kHz with -29.3 dB against -54.5 dB at tt. At slow, xm1 has 160 mV against 149 mV. Loop stability is not the problem, since the phase margin is 91 to 98° at the three corners.
     - medium
     - Give the pair room. Lower the mirror's Vgs (xm3 and xm4 at l=0.6u and four times wider) or lift both inputs through matched hv PMOS source followers, so xm1 and xm2 keep at least 100 mV above saturation everywhere.
     - Operating point of the regulated core at the three corners and the crossing, printing each pair device's margin to saturation beside the vco bench's ct_offset_mv. Rerun the vco and pn benches at slow.
   * - Q2
     - The bias cell's start switch (xmsf) leaks 12.5 nA into the vref filter at ff, 125 °C and 1.14 V. The settled vref then sits 5.9 mV below nrep, while the cell's own comment gives under 1 nA and 0.37 mV (true at slow only, with 0.64 nA and 0.45 mV). The offset builds up with the filter's 12.6 us time constant, so vref falls from 419.5 mV at 1 us to 416.0 mV at 15 us and 414.6 mV at 40 us after enable. At the -1.4 to -1.7 GHz/V that the oscillator shows against vref, this moves it by 5 to 6 MHz between 1 and 15 us, while the search and the lock run.
     - low
     - Split the switch into two in series and hold their middle node at nrep while the pulse is off, so the switch next to vref sees no drain-source voltage. Correct the comment.
     - Operating point of the bias cell at the crossing with abs(vref - nrep) at most 0.5 mV, and the startup bench run once at the crossing. The comment now gives the measured leakage; the switch is not split yet.
   * - Q3
     - The core's lv follower no longer drives the hv gate. The vco bench at fast gives follower_share_min_pct = 2.8 and follower_share_max_pct = 3.2 over every code, and the design note's table gives 1.2 to 1.3% at slow. The 0.6 pF coupling capacitor carries about 97% of the drive, and the follower only sets the hv gate's bias. The specification's composite stage, in which the lv common-drain device drives the hv device, is met in name only, and the core's comment claims that the 0.6 pF capacitor leaves the follower a larger share.
     - medium
     - Rebalance the drive toward the follower (a smaller coupling capacitor with more follower current through a lower xrg1 and xrg2), then rerun pn. If the capacitor must keep the drive, record this as a change from the 130 nm design with its reason, and give the share a bound.
     - vco bench at tt, slow and fast with a row on follower_share_min_pct, and the pn bench at the worst corner.
   * - Q4
     - The README's vco rows do not describe this release. The slow and fast rows come from the clean-clone run before the regulator and follower changes, and the tt rows come from a run before the follower change. The current design at fast (signoff sim signoff/pll.toml vco --corner fast) gives lv_stress 1.564 V, f_low 3.891 GHz, f_high 4.643 GHz and swing_spread 1.9%, while the README shows 1.550 V, 3.820 GHz, 4.546 GHz and 0.9%. The power row also shows 28.2 mW, while the design note gives 32.3 mW at code 16. Every row is still met.
     - low
     - Fill the README table from one whole run of this release on a clean clone.
     - signoff run signoff/pll.toml, whole, on a clean clone. The README's table now comes from the clean-clone run of this release.
   * - Q5
     - The loop model keeps the pump's offset flowing under hold. Loop.pump_current returns pump_offset while held, but cp now cuts its leak while hold_filter is high. With the tt offset of -8.508 uA, the model holds vtune 2.13 mV under vmid through the search (about -84 ppm at 167 MHz/V), where the pump bench's hold_vtune reads 0.72 mV.
     - low
     - Return zero (or the held leak measured by the pump bench) while held, and drop the stiff-vmid remark from the Plant docstring.
     - A model unit test that holds the loop for 5 us and requires vtune within 0.5 mV of vmid, and the model bench at the three corners. The model now takes no pump current while held, and ``tests/test_timedomain.py`` holds the loop for 5 us from 50 mV under vmid and requires vtune within 0.5 mV of it.

Findings of the model and logic release
---------------------------------------

The release with the pn bench, the model, the start-up logic and the monitor was read as built and rerun in a clean clone, with cases run on the loop, the logic and the model. Each finding is recorded with the fix of this release and the test or run that covers it. Open findings stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The pn bench reads the core's noise current at 200 MHz and takes it as white near every harmonic, 2.9 times its density near f0, and reads each slow source's frequency one to three of the regulator's time constants after its move.
     - high
     - The core's noise current is read at the offset, at f0 and at 2 f0 at 16 bias points, and the coil's at f0 and 2 f0, and each is weighted by the matching Fourier coefficient of the kick sensitivity times the root of its density, with the coil as its own group. A second reading of the core at 10 MHz splits its flicker from its flat part for the 1/f³ corner. The kicks are spaced for the frequency measured at the setting, and the bench fails when they leave more than a tenth of the cycle unsampled. Each slow source moves up by 20 mV and back, and its frequency is the settled value of an exponential fit over 65 ns of an 80 ns segment, which fails the bench when the later half disagrees, the residual is large or the fit spans under 1.5 of its time constants with more than the bound left. The bench prints ``pn_coil_dbc``, ``pn_tank_dbc`` and ``core_noise_factor``.
     - ``tests/test_pn.py``: the coil tank at Q 10 with ideal capacitors and a noiseless tanh limiter (``tests/cases/tank_q10.spice``) through the bench's kicks, coil reading and weighting gives -126.28 against -126.46 dBc/Hz, and twice the kick charge, twice or half the density or a double-sideband reading each miss by more than 1 dB; kicks spaced for 4.1 GHz on a 4.08 GHz oscillator fail; the fit's known-answer and failing cases. The pn bench at tt, slow and fast (``signoff sim signoff/pll.toml pn --corner X``, schematic, estimate) gives -107.12, -106.76 and -107.27 dBc/Hz, with the coil at -125.45, -123.58 and -126.23, the tank limit at -126.55, -124.27 and -127.78 and a noise factor of 6.31, 5.49 and 6.81, the fitted time constants reaching 19, 32 and 11 ns.
   * - T2
     - The core is voltage-limited. Its devices inject about six times the coil's noise near f0, the swing follows ct, and the follower supplies 1.2 to 3.2% of the hv gate's drive.
     - high
     - Run the core at the edge of current limiting, with the swing set by its current and the regulator and a smaller hv device driven by the follower, and consider the bottom noise filter of the 130 nm design.
     - The pn bench's groups, the core's noise factor and the sensitivity to vref, and the vco bench's follower share, at every corner. Open.
   * - T3
     - The spur and jitter sweeps step N by 0.02 and never reach the fractions k/2^m, where the undithered MASH 1-1 puts its largest lines (at F = 1/8 a -9.5 dBc line at 9.375 MHz before the loop).
     - high
     - The MASH is dithered in the RTL and the model bit for bit. Both accumulators are 17 bits, the first is fed with 2F + 1 and loaded with 0x0aaaa while held, and the mean ratio is NINT + (2F + 1) / 131072. U2 later added the integer mode at NFRAC 0. The model bench sweeps every NINT + k/128 and both ends of N beside the 0.02 steps, and prints the worst N.
     - ``tests/test_mash.py`` (the RTL in Icarus against the model over a whole 2^18-edge period at 27.75), ``make cosim-check``, ``tests/test_noise.py`` (the dithered lines at F = 1/8 at least 25 dB below the undithered line), and the model bench at tt, slow and fast: jitter 1.57, 1.42 and 1.83 ps (estimate) and frac_spur -60.9, -61.4 and -60.0 dBc (model, worst at N = 26.69).
   * - T4
     - ``locked`` rises about 16 us after reset release at the earliest, because TRACK starts near edge 1,383 and the lock count is 1,024 cycles.
     - medium
     - A count that starts within the 256-cycle acquisition window claims lock after 576 stable cycles, and 1,024 still apply after a loss of lock, so ``locked`` rises by edge 2,212 (14.77 us) while a loop railed 0.4% off still never locks.
     - The project's row first_lock (logic bench ``first_lock_us``, 13.42 us over the N sweep on the slow and fast bank tables), and the bench's monitor-trip cases at the end of acquisition and one edge later.
   * - T5
     - Only NINT is range-checked, so any ratio from 26.0 to 28.99998 is taken with no flag, and STATUS bit 0 reads the ungated lock state.
     - medium
     - The NFRAC write takes NINT and NFRAC together only when NINT x 65536 + NFRAC lies from 1,747,845 to 1,835,008. Otherwise the last good ratio is kept and the sticky ratio error (STATUS bit 7) is set. STATUS bit 0 reads the pin's state.
     - Logic bench cases for ratios just below and at 26.67, at and just above 28.00, and STATUS against the pin after a recalibration and after a disable, and the sequencer's tests of the range's ends against the RTL. U1 later moved the low end, and U3 voided the pair after a refused NINT.
   * - T6
     - The event model stopped on a breakpoint of the fitted curve, where Newton's method alternated between two spans, and its DN current drove vtune below ground with the reference stopped.
     - medium
     - The exact phase integral is taken only where the filter's modes keep vtune on one straight run of the curve, the divided edge is found by Newton steps inside a bracket, and an edge that still misses its count is counted (``edge_misses``), never raised. The pump node is held at its rails, 0.1 V from ground and from vdd.
     - ``tests/test_timedomain.py``: a divided edge on a kink, an excursion over a kink, and a stopped reference and a stopped divider leaving vtune at the rails. ``tests/test_model_bench.py``: a sweep with known misses in either order, one with none, a failed event model and garbled cases. The model bench's lock sweep counts a start-up with a missed edge or a failed event model as never locking, and at tt (``signoff sim signoff/pll.toml model --corner tt``, schematic) it printed lock_edge_miss_cases 0, lock_edge_misses 0, lock_worst_edge_miss_cycles 0 and lock_model_fail_cases 0 over 267 start-ups, with lock_us 12.30 (864 s of CPU). Slow and fast were not run with the counts before the clean-clone run. The straight-line lock sweep (``make lock-sweep``, 48 cases) gave 16.9 us at N = 28.00 with the dither running at NFRAC 0, and 11.72 us there (12.23 us at worst, N = 27.574) with the integer mode of U2. The loop bench's early start at N = 28.00 (``make loop-high-early``) then stopped in its re-plan on a divided edge 0.003 cycles off its count, where a kink of the curve inside a Gauss-Legendre step made the phase jump with the step count. The steps are now cut where vtune crosses a breakpoint, ``tests/test_timedomain.py`` holds the phase within 1e-7 cycles across changes of step count next to a kink, and the rerun locked (README, loop table). In the clean-clone run of commit aa5dc38, the C1 fault's filter (about 10 degrees of margin) left one divided edge 0.013 cycles off its count at N = 27.49375 at slow, and the bench's exit on that case hid the fault's phase margin. The bench now leaves the lock time unprinted and exits normally (``tests/test_model_bench.py``, the lock lines). A miss of the same size at N = 27.60403 at slow, in the clean-clone run of commit 7bfb7f8 with the normal filter, came from the pump node's arrival at a rail, where a rounding error could leave it free for some spans. It is fixed (design failures, loop model section), but the C1 fault's case was not rerun.
   * - T7
     - At a fraction with a long MASH sequence (N = 26.80) the loop bench stopped in its own planner with a traceback, because 64-cycle windows of the locked loop move by 7 to 9 ppm rms with the MASH.
     - high
     - The planner and the bench judge settling and the 128-cycle hold window on the phase error less the event model's own locked response to the same aligned MASH sequence, the replay's alignment allows the sequence to start up to 8 edges after release, and a failed plan is the bench's one-line error.
     - The loop bench at tt (schematic, dithered MASH) locked at N = 27.21 from 410 ps, at 26.67 from -794 and +1,206 ps, at 28.00 from -1,340 and +1,000 ps, and at 27.75, with model_error_pct 6.7 to 7.1 (``make loop-fraction``, ``loop-low-early``, ``loop-low-late``, ``loop-high-early``, ``loop-high-late``, README), and the unit tests of the judgement at a long MASH sequence with both signs and a 20 ppm offset.
   * - T8
     - From a checkout whose path has a capital letter, ngspice lowercases the library's path in d_cosim's sim_args, the MASH never loads and the loop bench runs 25 minutes before an unrelated failure.
     - high
     - The library is copied into each run folder under its lowercase name and the deck names the copy alone. The run helper reads ngspice's output as it comes and stops the run at the first "Unable to open input file" or "mismatched XSPICE/co-simulator ... counts" line.
     - ``tests/test_simulate.py`` (each load line fails, and a stand-in simulator that prints the warning and then more than a pipe holds is stopped before it finishes) and ``tests/test_cosim.py``. ``make cosim-check`` and the behavioural loop test passed from a clone in a folder with capital letters, and the behavioural loop test failed there without the fix.

Findings on the changes of this release
---------------------------------------

The dithered MASH, the lock flag's shorter first count, the ratio check and the co-simulation's copy were checked afresh from the specification and the design alone, with the RTL in Icarus and Verilator, the model and the logic bench's harness. No fault was found in the co-simulation's copy or in the lock flag on the linear plants. U1 to U4 were fixed afterwards, and their rows give the fix and the runs that show it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The ratio check refuses 4.000 GHz. The lowest accepted pair is NINT 26 with NFRAC 43909 (4000.5 MHz), and NFRAC 43690 and 43691 are refused, so the loop stays at its last good ratio of 27.75 with ``locked`` asserted.
     - high
     - The low end is NINT x 65536 + NFRAC = 1,747,627 (NINT 26, NFRAC 43691, 4000.0019 MHz with the dither) in ``RATIO_LOW`` and in the sequencer's ``RATIO_UNITS``. The search's target takes the dithered mean. The logic bench's sweep and the model's lock sweep start at 26.6667, and the logic bench's sweep ends exactly at 28.00.
     - Logic bench cases "26 43690 refused" and "26 43691 accepted, within 10 ppm of 4.000 GHz" (locked at 4000.0085 MHz), ``signoff sim signoff/pll.toml logic --corner tt`` with every row met, and ``tests/test_sequencer.py`` (both ends in both directions, and the target against the RTL's expression). The previous RTL fails the accepted case.
   * - U2
     - With the dithered MASH, NINT 28 with NFRAC 0 gives ratios 27, 28 and 29 (``vvp -n mash_tb.vvp +nint=28 +nfrac=0``) with a mean of 28 + 2^-17, so N = 28.00 runs 1.1 kHz above 4.2 GHz with 0.8 to 1.7 ps of MASH jitter where the undithered MASH gave none.
     - medium
     - An integer mode in ``rtl/mash.sv`` and ``model/mash.py``. When NFRAC is 0 the MASH feeds 0 and holds its accumulators clear, so y = 0 on every edge and the mean is exactly NINT. The noise model gives a whole ratio no MASH jitter and no spur.
     - ``tests/test_mash.py`` (the held code on every one of 2,000 edges at NINT 26, 27 and 28 in Icarus and the model, and two integer-mode mutants caught), ``tests/test_noise.py``, ``make cosim-check``, and the logic bench case "28 0 accepted, exactly 4.200 GHz" (4200.0001 MHz). ``make lock-sweep`` now gives 11.72 us at N = 28.00 (16.9 us before) and 12.23 us at worst over 48 cases. The model and loop benches were not rerun.
   * - U3
     - An NFRAC write after a refused NINT write takes a ratio nobody wrote. With 27.75 set, NINT 29 (refused) then NFRAC 0 locks at 27.00004 (4.05 GHz) with ``locked`` asserted.
     - medium
     - A refused NINT write, for its range or while the loop tracks, voids the pending NINT, and so does a refused pair. The next NFRAC write is then refused with the ratio error and the last good ratio is kept until NINT is written again.
     - Logic bench cases "NINT 29 then NFRAC 0 over 27.75" and "NINT 25 then NFRAC 49152 over 27.75" (both refused with the NINT and ratio errors, locked at 27.75), and "NINT 29 then NFRAC 0, then NINT 26 and NFRAC 43691" (accepted). The previous RTL locks the first at 4050 MHz.
   * - U4
     - With ``auto`` set, the relock count after a loss of lock is 576 cycles, not the documented 1,024, because the automatic recalibration enters TRACK with the young flag set.
     - low
     - The young flag is cleared on a loss of lock and set only on reset, enable or a written recalibration.
     - Logic bench case "loss with auto set" (first lock 575.5 cycles after release, relock 1,043.5 cycles, against 595.5 on the previous RTL), and the short count after a written recalibration in "hold follows the sequencer" (596.5 cycles). first_lock stays 13.42 us.
   * - U5
     - The README's model rows describe the MASH that this release replaced.
     - low
     - Take the results table from one clean-clone run of this release.
     - ``.ci/run`` on a clean clone of this release.

Findings on the fixes of this release
-------------------------------------

The MASH's integer mode, the ratio check with its voided pair, the young flag, the pn bench's harmonic method and the event model's cut steps were read against the specification, the datasheet and the documents "Start-up logic" and "Design note". The cases ran on ``pll_ctrl`` in Icarus with a divided clock at the reference's frequency, on the event model's straight-line plant and on the pn bench's weighting functions alone. No ``signoff sim`` run was made, and the pn, model, loop and logic benches were not rerun. On the straight-line plant, start-ups at NINT 27 and 28 in integer mode, at NINT 26 with NFRAC 43691 and 65535, and at NINT 27 with NFRAC 1 to 4, 8192, 16384, 32768, 65532, 65534 and 65535 locked in 11.3 to 12.3 us with no edge miss (``sequencer.startup``, two to four counter phases each, about 25 s of CPU in all). Neither lock sweep holds NINT 27 with NFRAC 0, so these are the only integer-mode start-ups below 28.00. With the upper half of every curve at 100 MHz/V instead of 150, so that N = 28.00 locks on the kink at vmid, the start-ups locked in 11.6 us with no edge miss but took 7.5 to 9.8 s of CPU each, against 0.3 to 0.4 s on the straight plant. No fault was found by reading in the integer mode, the young flag or the cut steps.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The pn bench weights the core's noise at the offset, f0 and 2 f0 only, and drops the harmonics from 3 f0 up that its 16 bias points resolve. Take a white source that conducts over 5/16 of the cycle centred on the voltage peak, with a sinusoidal sensitivity. ``harmonic_phase_density`` then gives 2.75 dB less than the sum over every harmonic, (f0/Δf)² times the cycle mean of Γ²S, and 0.50 dB less when the source conducts over half the cycle. A density that follows the positive part of a cosine over 0.3, 0.4 and 0.5 of the cycle gives 2.82, 0.93 and 0.71 dB less. The core's devices conduct in such pulses, so the phase noise and jitter estimates can be optimistic by a few dB.
     - medium
     - Read the core's density at every harmonic that the bias points resolve (up to 7 f0 with 16 points) and sum them all, or take the flat part from the cycle mean of Γ²S and keep the harmonic readings for the rest. Until then, state the truncation with the pn and jitter figures.
     - A unit test in ``tests/test_pn.py`` that holds the pulsed white source against the all-harmonic sum within 0.1 dB, then the pn bench and the model bench at tt, slow and fast. Open.
   * - V2
     - The datasheet's NFRAC row says that a write is taken when the ratio is in range and the last NINT write was accepted. With 27 + 100/65536 set while disabled, NINT 28 (accepted), NFRAC 5 (refused) and then NFRAC 0 leave NINT reading 27, NFRAC reading 100 and the ratio error set (Icarus). The refused pair voided the pending NINT, as the document "Start-up logic" states. The datasheet's NINT row also says that a refused NINT write sets the NINT error, but a write while the loop tracks sets the setting error. Its start-up section says that after a loss of lock ``locked`` rises again only after 1,024 stable cycles, but a recalibration written after the loss rearms the short count, and ``locked`` rose 575.5 cycles after ``hold`` fell (Icarus).
     - low
     - Word the datasheet's rule as the logic document does. A refused NINT write or a refused pair voids the pending NINT, and NINT must be written again before NFRAC. Name the setting error for a write while the search runs or the loop tracks, and say that a written recalibration rearms the 576-cycle count.
     - A logic bench case with an accepted NINT, a refused pair and a bare NFRAC write that must be refused, a case that recalibrates by a write after a loss and expects the short count, and the datasheet read against the register rules. The datasheet now words the rules as the document "Start-up logic" does and gives the short count after a written recalibration. The logic bench cases "NINT 28, NFRAC 5 refused, then NFRAC 0 over 27.75" (refused, with the ratio error alone), "NINT written while searching" and "NINT written while locked, then NFRAC alone while disabled" (the setting error alone, then the ratio error) and "written recalibration after a loss" (relock 594.5 cycles after release, lol cleared) pass (``signoff sim signoff/pll.toml logic``, RTL). Closed.
   * - V3
     - The document "Start-up logic" says that ``lol`` stays set until you clear it, start a new calibration or disable the loop. With the bank override set and the monitor tripped for one cycle after the acquisition window, ``lol`` rises. After CTRL is written 0, the pin and STATUS bit 1 still read 1 for 50 cycles in IDLE (Icarus). The flag clears only when the loop is enabled again.
     - low
     - Either clear the flag while enable is low, or state that ``lol`` holds through a disable and clears on the next enable. The second keeps the loss visible to a PHY that reads STATUS after a disable.
     - A logic bench case that disables the loop after a loss and checks ``lol`` against the stated rule, and again after the next enable. The document "Start-up logic" now states that ``lol`` holds through a disable and clears on the next enable. In the logic bench case "lol through a disable", lol stays set on the pin and in STATUS for 48 cycles of disable, clears one cycle after the enable, and the loop relocks after 575.5 cycles (``signoff sim signoff/pll.toml logic``, RTL). Closed.
   * - V4
     - NINT and NFRAC written in the 16 cycles of START that follow every recalibration are taken, although the document "Start-up logic" lists only a disabled loop, the first 80 cycles after enable and ``cal_fail``. With the override set and the loop tracking at NFRAC 0, a recalibration followed 2 cycles later by NINT 27 and NFRAC 102 is taken with no flag. The same writes 20 cycles after the recalibration are refused with the setting error (Icarus). The same register sequence thus succeeds or fails on the bus's latency, and an automatic recalibration opens the same window.
     - low
     - Take the ratio in START only when START follows SETTLE, or document the 16-cycle window after every recalibration so that software can use it on purpose.
     - Logic bench cases that write the ratio 2 and 20 cycles after a written recalibration and after an automatic one, each held to the stated rule. The RTL is kept, since a ratio taken in START comes before the search that reads it. The document "Start-up logic" states the 16-cycle window of START after every recalibration and now tells you to disable, write and enable to change the ratio of a tracking loop. In the logic bench's four START-window cases, NINT 28 and NFRAC 0 written 2 cycles after a written or an automatic recalibration are taken and the loop relocks at 28.00, and the same writes 20 cycles after are refused with the setting error and the loop relocks at 27.75 (``signoff sim signoff/pll.toml logic``, RTL). Closed.
   * - V5
     - The design note gives the search's comparison as count · Nint · 2^16 > 256 · (Nint · 2^16 + F) - 1398101. The RTL and ``count_target`` compare against 256 · 2^16 times the dithered mean, which is 128 more at every NFRAC but 0 (465,567,872 against 465,567,744 at NINT 27, NFRAC 49152). The difference is far below one count (about 1.8 million units), and no decision changed over counts 250 to 269 there, but the note does not state the design's rule. The same note still gives ratios of 25 to 30, while the accepted settings reach 29 at most, and its description of the event model does not mention the cut at each crossing onto another straight run.
     - low
     - Write the target as 256 · 2^16 · N with N the MASH's mean ratio, as the document "Start-up logic" does. Give the ratios as 25 to 29, and describe the cut steps.
     - ``tests/test_sequencer.py`` already holds the target against the RTL's expression. The note is read against ``count_target``, ``model/mash.py`` and ``Loop._smooth_step``. The design note now gives the target as 256 · 2^16 times the mean ratio, the ratios as 25 to 29 and the cut steps, read against ``count_target``, ``model/mash.py`` and ``Loop._smooth_step``. Closed.

Findings of the dithered release
--------------------------------

The release with the dithered MASH, the harmonic pn method and the loop bench at both ends of the range was rerun in a clean clone and read as built. Each finding below had its failing case shown before it was recorded.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - From a clone whose path has a space, ``make check`` stopped after two seconds with "No rule to make target", because the logic's make file named its targets by absolute path and make splits a name at a space. Verilator's own make refused such a build folder too, and the benches' decks included files by unquoted absolute path, which ngspice splits at the space.
     - medium
     - The make targets are named from the project root, where make runs. The Verilator objects are built in a temporary folder and only the library is kept. Every deck that a bench writes quotes the paths it includes.
     - ``make check``, ``make cosim-check`` (427 periods and 200 codes with no mismatch), the logic bench (no failure) and ``make loop-behavioural`` (0.489 ppm) ran from a clone at a path with a space and a capital letter. pytest there first gave 541 passed and 5 errors from the unquoted includes of the pn tank test. After the quoting, ``make check`` there passed (613 passed, commit 8657d75) and ``make loop`` locked at tt with model_error_pct 6.90 (commit 8c6bdbd). Closed.
   * - W2
     - ``phase_noise()`` doubled the core's and the coil's parts for the two sides of the tank, but no test called it. With both factors deleted, which makes the core and the coil 3 dB optimistic, the pn tests still passed.
     - high
     - One function (``pn.tank_groups``) combines the readings for both sides, every harmonic and the flicker split, and the bench and the tank test both call it.
     - ``tests/test_pn.py``: ``phase_noise()`` on stub readings against a hand sum within 0.1 dB. The test fails with either factor of 2, every harmonic's 1/2, or the 7th harmonic's 1/2 alone removed, each tried in a scratch copy.
   * - W3
     - The pn bench summed the core's and the coil's noise to 2 f0 only, which is up to 2.8 dB optimistic for a device that conducts over a third of the cycle (V1).
     - medium
     - The bench reads the densities at f0 to 8 f0 at each bias point, the 8th harmonic counted whole, and prints the sum to 2 f0 beside the full sum.
     - ``tests/test_pn.py``: a source conducting over 5/16 of the cycle matches the sum over every harmonic, and the tank case gives -126.27 against -126.46 dBc/Hz. The pn bench at tt, slow and fast (schematic, estimate) gives the full sum 0.01 to 0.02 dB above the sum to 2 f0 on the core. V1 is closed by this.
   * - W4
     - ``locked = 1`` while the transistor oscillator ran 1,300 to 2,500 ppm off N fref at release. The fit sat 780 to 930 ppm below the in-loop oscillator at the same vtune.
     - high
     - The fit now runs each point with the transistor decks' 1 Gohm shunt (which moves vref by 1 mV, 449 ppm at tt) and their 4.2 ps largest step (the trapezoidal rule's slowing of the tank, 474 ppm at tt), and seeds each code with its own regulator state. The bench prints the fit's miss against the held warm-up (``fit_miss_ppm``) and the oscillator's frequency over cycles 3 to 10 less its move along the fitted curve from the settled vtune (``transistor_frequency_error_ppm``), beside the raw figure, which carries the loop's answer to the 300 ps lag. The frequency figure misses 100 ppm at tt and fast, so it does not gate ``locked`` yet.
     - ``tests/test_lockcheck.py`` for the figure (known answer, a factor of 2, its sign, both orders, missing and garbled input). The loop bench at tt, slow and fast, with the figures in the document "Verification". Open in part: review_W4 in ``signoff/pending``.
   * - W5
     - NINT read the pending value, so NINT 26 written alone in SETTLE read 26 while the loop searched and locked at 28.
     - low
     - NINT reads the ratio in use, as NFRAC does. A NINT written alone stays pending and reads back only once an NFRAC write takes it. The datasheet and the document "Start-up logic" say so.
     - Logic bench case "NINT 26 written alone over 28.00": NINT reads 28 in SETTLE, in the search and in lock, with no error bit, and the loop locks 0.01 ppm off N = 28 (``signoff sim signoff/pll.toml logic``, RTL). A copy with the old read misses all three reads. Closed.
   * - W6
     - ``.ci/run`` took 368 to 530 minutes of CPU on a clean clone, so a two-core machine would run past CI's 120 minutes and nothing would land.
     - high
     - Every bench runs one ngspice run at a time. The model bench measures only the codes that the search reads and runs a faster event model, and the C1 fault moved to the short loop gain bench. The loop bench's settling run lasts the model's settling from the start it uses, plus the hold window and 60 cycles after the step, at an 80 ps largest step (own runs at tt, slow and fast, Verification, section Settling run cut). The pn bench sizes its later sensitivity run from the regulator's fitted time constant. The oscillator, start-up, pump and divider benches run shorter where a recorded run showed each figure move by less than a tenth of its margin. The divider deck keeps ngspice's default truncation tolerance, holds each ratio three periods at 3.9 GHz and judges every period. The pump bench reads Kvco from three curve points and skips the hold in mismatch samples. The model bench reads the oscillator's slow sources from one move of vref. Every command bench prints its own CPU, and ``.ci/run`` prints a table of every bench run.
     - The clean-clone ``.ci/run`` of commit 52fdf55 printed 293.0 minutes of CPU, against 302.6 for commit 8c6bdbd and 530 before, with 2,766 s of wall time on 8 cores, every row met before still met and all four faults caught. Its CPU by bench and corner is in the README. The benches do less work than before, but a run's CPU on this machine grows with the runs beside it, so the loop bench's unchanged transistor cycles took 967, 719 and 1,095 s there against 535, 379 and 613 s in the run of 8c6bdbd. Own runs of the cut benches are in the document "Verification" (section Bench CPU). The clean-clone run of commit 0f15c8e, whose benches did the same work but for the output buffer's, printed 199.6 minutes in 1,871 s, only 0.4 minutes under the aim, and that of commit 7bfb7f8 213.2 minutes. Open: ``review_W6`` in ``signoff/pending`` until it is at most 200 minutes with margin.

Findings at the crossings
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - At ss and 1.14 V, clk_out stopped at -40 C and dropped pulses at 27 C.
     - high
     - A pair with a mirror load converts the CML swing ahead of the inverters.
     - Row clock_out_cold, and the buffer bench at every crossing (``make crossings``).
   * - X2
     - At ss, bcs, 125 C, code 31 reached only 4.019 GHz: 4.0 GHz ended in cal_fail.
     - high
     - Fixed tank capacitor 62 to 180 fF, centring the band between the passive crossings.
     - Row range_low_ss_bcs; vco and model benches at the crossings.
