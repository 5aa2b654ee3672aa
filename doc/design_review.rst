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
     - The vco bench prints the varactor's reach from mid-rail in bank steps (``reach_up_steps``, ``reach_down_steps``: 1.64 and 1.66 at the slow corner) and Kvco at the window's ends. Planned: the logic bench sweeps N from 26.67 to 28 in steps of 0.005 with random counter phase against the slow and fast bank tables. Pending until the logic exists.
   * - R2
     - A loop railed 0.4% off counts 64.25 of 64 and asserts locked, and loss of lock can never fire.
     - high
     - Judge lock on the running difference of reference and divided-clock counts (within one count for 1024 cycles) with vtune inside the monitor window, and set lol on a move of two counts, on vtune leaving the window, or on a stopped reference.
     - Planned: logic-bench cases with the varactor's reach cut and with clk_ref stopped while locked. Pending until the logic exists.
   * - R3
     - With no reset on the detector, DN averages 80 uA into the hold path during the search and pulls vtune 0.3 V below mid-rail.
     - high
     - The detector's hold input resets both flip-flops, the filter's hold switch sits on the pump node, and the detector is released on a reference edge.
     - pump bench: ``hold_vtune_mv``, ``hold_c1_mv`` and ``hold_pulses`` with hold asserted and the feedback clock 3% fast for 128 cycles.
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
     - Take the bandwidth from the exact transfer function of the whole filter. The filter is now R1 = 9.9 kohm, C1 = 52.2 pF, C2 = 2.35 pF, R3 = 10 kohm and C3 = 0.5 pF drawn (see L3).
     - ``tests/test_loop_model.py`` checks the model, on the formula and on a sampled filter response, against the closed form with C2 and C3 removed. The model bench gives the bandwidth from an AC run of the filter at the locked voltage of every code the search ends on at N = 26.67 and 28.00: 1.28 to 1.50 MHz at tt, 1.34 to 1.47 MHz at slow and 1.54 to 1.70 MHz at fast (schematic, ``signoff sim signoff/pll.toml model --corner X``).
   * - R7
     - The MASH noise passes the loop nearly flat between fc and the C2 pole and gives 0.8 to 1.8 ps.
     - medium
     - Budget the MASH at its computed value and keep the pump on one side of zero with a small constant offset current.
     - The pump's offset current is in ``cells/cp.spice``. ``tests/test_noise.py`` checks the MASH lines of the RTL's sequence against the closed form within 1 dB from 1 to 40 MHz, and their jitter through the loop against the closed form's within 10%. The model bench does not print jitter yet, because it waits for the oscillator's L(f) from the pn bench and for the pump and filter noise runs. Open.
   * - R8
     - The transistor loop's phase error carries the MASH pattern (up to 180 ps), and a model that treats the MASH as noise misses by 90% of the step.
     - high
     - The model replays the RTL's MASH sequence bit for bit, and the comparison starts at the detector's release with the measured initial error.
     - ``tests/test_mash.py`` compares the Python MASH with the RTL in Icarus, and ``make cosim-check`` compares the co-simulated divider's periods with it. The transistor divider applies a code one period after the MASH registers it, and the behavioural divider does the same. Planned: a unit test of the comparison. ``model_agreement`` is pending until the model exists.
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
     - Planned: the pn bench prints the regulator's and vref's share. Pending until the pn bench exists.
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
     - Planned: the logic bench asserts locked at the worst search residual, 1.14 V and the lowest Kvco. Pending until vtune_mon and the logic exist.
   * - S2
     - A set bank bit adds capacitance, so the search keeps a bit while the count is high and ends at the lowest frequency still above its threshold. With the threshold at the target plus half a step the result is 0.5 to 1.5 steps high, beyond the varactor's reach at the slow corner.
     - high
     - Frequency falls as the bank code rises (stated for cap_bank), and the threshold is the target minus half a step.
     - Planned: the logic bench checks the search residual over N from 26.67 to 28.00. Pending until the logic exists.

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
     - Planned: a vref filter with its pole in the kHz range, a regulator whose in-band noise reaches ct attenuated, and less amplitude-to-frequency conversion in the tank.
     - Planned: the vco bench's sensitivities to vref, vdd_osc and the varactor's bias, and the pn bench's share of each slow source. Open.
   * - L2
     - At ss, -40 C, 1.26 V and 2.625 V the varactor's gate-bulk voltage reaches 1.672 V, and the bench reads stress only over the last 2 ns.
     - high
     - Planned: bias the varactor's gates without the 2.5 V supply, bound the swing when cold, and read stress from enable.
     - Planned: the crossings run at ss, -40 C and both supplies high. Open.
   * - L3
     - With the varactor's 0.41 to 0.57 pF on vtune and the local Kvco of 180 to 193 MHz/V, an AC run of lpf gives 46.9 degrees of margin at slow.
     - high
     - C3 is drawn at 0.5 pF so that the total on vtune stays near 1 pF, and R1 (9.9 kohm) and C1 (52.2 pF) lower the loop gain by 10% with the zero in place.
     - The model bench at every corner, from an AC run of lpf with the varactor network and the local Kvco at each locked voltage (schematic): margin 56.0 degrees at tt, 54.5 at slow and 56.1 at fast, against 49.4 at tt and 50.0 at fast with the first filter.
   * - L4
     - The pump bench releases the detector 0.2 ns after a reference edge, ahead of the settled feedback edge, so at the fast corner the pairing stays wrong and vtune sits at 0.07 V.
     - medium
     - The detector is released 0.2 ns after the reference's falling edge, and the bench fails unless the first pulse after release is UP.
     - ``signoff sim signoff/pll.toml pump`` at tt, slow and fast (schematic): the first pulse is UP at each corner, and at fast ref_spur is -65.9 dBc and hold_vtune 2.7 mV. ``tests/test_pump.py`` checks the release time and the first-pulse check.
   * - L5
     - The lock judgement averages eight-cycle groups, which cancel the MASH only at fractions whose sequence is eight long.
     - high
     - Planned: judge frequency on the phase error less the MASH's own accumulated phase, or on a slope over the whole window.
     - Planned: a unit test at a fraction other than 0.75 and the loop bench at a second N. Open.
   * - L6
     - Nothing shows how much of the hv gate's swing the lv follower supplies beside the coupling capacitor.
     - medium
     - Planned: measure the follower's share and size the capacitor so the follower does real work.
     - Planned: the vco bench prints the share at every corner. Open.
   * - L7
     - A clean-clone CI run took 112 minutes, because the fast corner's transistor warm-up fell back to a transient operating point and ran into the loop bench's time-out.
     - medium
     - The loop's transistor decks carry the divider deck's 1 Gohm shunt, and the loop bench is listed first. Planned: a behavioural divided edge placed by interpolation, so the settling run's steps follow the reference.
     - loop bench at the fast corner: ``settle_cpu_s`` and ``transistor_cpu_s``; the README records CI's wall time. The interpolated edge is open.
   * - L8
     - A start 1.3 ns from the reference settled in 2.49 us, but the run was sized at 3.09 us from a frequency step alone, shorter than settling plus the hold window.
     - medium
     - Planned: size the run from the model's response to the measured phase and frequency error together, or extend it.
     - Planned: the loop bench at a start with a nanosecond of phase error. Open.
