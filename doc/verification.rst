Verification
============

Every figure in this document comes from the schematic, since no block is drawn yet. The closed loop is judged in the two-run form at every corner, and the full transistor loop at the typical corner is a make target whose runs are recorded here.

Benches
-------

Each bench prints the figures of its rows as ``name = value``, and ``signoff`` runs it at the three corners of ``signoff/pll.limits.toml``: typical (27 C, 1.2 V and 2.5 V), slow (ss, 125 C, 1.14 V and 2.375 V) and fast (ff, -40 C, 1.26 V and 2.625 V).

.. list-table::
   :header-rows: 1

   * - Bench
     - What it simulates
   * - vco
     - every bank code in one transient each, stepping vtune through 0.3 V, mid-rail and vdd - 0.3 V, with the regulator, bias and the real buffer, divider cell and output buffer as loads
   * - pn
     - phase noise at 1 MHz at 4.0 and 4.2 GHz, an estimate from charge kicks, .noise of the core and the coil at the offset and at f0 to 8 f0 at the cycle's bias points, and the settled sensitivity to each slow source
   * - divider
     - the buffer and the divider chain through ratios 25 to 30 from a tank-like drive
   * - buffer
     - the output buffer at 4.2 GHz into 200 fF
   * - pump
     - integer lock at N = 28 around a behavioural oscillator fitted to the transistor oscillator, the trim search, the coherent 150 MHz ripple, and the hold case
   * - power
     - the whole analog chain, open loop at code 8 near 4.2 GHz, with the detector and pump switching against the divider and the filter held
   * - startup
     - bias and oscillator with their loads for 0.49 us from the enable edge: vref's settling, the drop across the varactor bias's filter resistor and the frequency's drift
   * - model
     - the oscillator at the codes that the search reads, the pump's currents, an AC run of the filter with the varactor network and the detector's reset pulse, then the loop model on them
   * - loop_gain
     - the filter's AC run with the whole oscillator on vtune, the pump's currents and the oscillator's gain at code 16 around mid-rail, then the loop model's phase margin (the C1 fault's row)
   * - loop
     - the settling run and ten reference cycles on transistors


The loop bench uses the two-run form at every corner, because a full transistor run takes well over an hour. It first fits the oscillator. It picks the bank code that puts 27.75 x 150 MHz nearest mid-rail, settles the regulator at that code, and runs the transistor oscillator with its real loads at five tuning voltages. Each point carries the transistor runs' 1 Gohm shunt and a 4.2 ps largest step, because the shunt moves vref by 1 mV and the trapezoidal rule's slowing of the tank depends on the step (together 786 ppm at tt). It then measures the pump's UP, DN and leak currents at the locked voltage with the pump bench's DC deck. These, the filter scaled to the kit's resistor and capacitor corner, and the detector's reset pulse form the event model's plant at that corner.

The settling run closes the loop with the transistor detector, pump, filter and bias around an XSPICE oscillator that follows the fitted tuning curve and an XSPICE state-machine divider, with the MASH RTL co-simulated in Icarus. The detector and filter are held for 100 ns and released on a reference edge. The event model plans the run from the start's phase and frequency error as its settling time to 10 ppm plus the 128 reference cycles that the lock judgement reads. The run's largest step is 80 ps, and it saves only the six nodes that the bench reads. The divider's own start error is known only after the run, so the first plan takes the later of two starts, the requested lag and 0.6 ns after it (the divider adds 0.2 to 0.6 ns to the lag at N = 26.67 to 28.00), and adds a margin of 25%, because the transistor loop has settled up to 24% later than the event model's plan. The model judges its own settling as the bench does (below), on the difference between a run from the start and a run in lock with the same MASH sequence. The reference is then delayed by a 500 ps phase step, and 60 reference cycles follow. After the run the plan is made again from the measured initial phase error and the fitted curve's frequency error at the measured held vtune. When that plan is longer, or the measured settling plus 128 cycles does not fit before the step, the run is repeated once with the longer span (``settle_extended = 1``). The bench fails when the span before the step is shorter than settling plus the 128-cycle hold window.

Lock is judged on the 128 reference cycles before the step. The MASH's own accumulated quantisation phase is replayed from ``model/mash.py`` for the run's NINT and NFRAC and aligned to the run by the offset that leaves the straightest residue. The offset runs from -8 to 63 divided edges, because in the settling run the sequence starts four edges after release and the edges before it count NINT. The loop's own answer to the sequence is taken out as well: the event model runs in lock on the corner's plant with the same aligned sequence, and its phase error less the same replay is subtracted from the run's. What is left is the start's transient, so the judgement holds at any fraction. Before the integer mode this mattered most at N = 28.00, where the dithered MASH sent sparse 29, 27 pairs and the loop's answer moved a 128-cycle window by up to 12.5 ppm in lock (event model, straight-line plant). At NFRAC 0 the sequence is now constant and every alignment fits alike, so the replay takes the offset nearest 0. The frequency error is the least-squares slope of the remainder over the window, and the settling time ends with the last 128-cycle window outside 10 ppm. The bench also prints the error less the replay alone (``settle_replay_frequency_error_ppm``). A plan or replay that fails ends the bench with one line that gives the reason.

The model comparison replays the phase step on the event model (``model/timedomain.py``). The model starts 256 reference cycles before the step with the settling run's vtune, phase error and MASH sequence, and its reference takes the same step. With e_t the settling run's phase error (divided edge minus reference edge), e_m the model's, and each taken relative to its own mean over the 64 edges before the step::

    model_error_pct = 100 max |e_t[k] - e_m[k]| / 500 ps

over the 150 edges from the step (``model/compare.py``). The MASH pattern is in both records and cancels. A difference in static phase is left out by the reference to each record's own mean.

The transistor run starts every block from the settling run's settled state with the detector held and the MASH running. While the detector is held, the pump's leak is the only current into the filter, so the filter starts from a preset that the leak brings to the settled voltages at 30 ns. The preset comes from the measured leak on the filter's modes at the corner. It leaves out the R3 C3 mode, which would need a preset many times its size and decays within a few ns of release. A held warm-up from this preset finds where the divider's edges fall. The run is then repeated with the reference placed 300 ps ahead of the settled phase and the detector released on the reference's falling edge nearest 30 ns. Both runs keep the same preset, because the divider's first edge moves by whole oscillator cycles with the tank's start. The bench prints the filter's distance from the settled state at release (``transistor_c1_at_release_mv``, ``transistor_pump_at_release_mv`` and ``transistor_vtune_at_release_mv``), the fit's miss against the held warm-up (``fit_miss_ppm``) and the transistor oscillator's frequency at release against N x 150 MHz (``transistor_warm_up_ppm``). Over cycles 3 to 10 it prints the oscillator's frequency against N x 150 MHz as run (``transistor_raw_frequency_error_ppm``), which carries the loop's answer to the 300 ps lag, and the same less the move along the fitted curve from the settled vtune (``transistor_frequency_error_ppm``, the worst cycle). The second is held to 100 ppm in ``signoff/pending`` and does not gate ``loop.locked`` yet. Each is a 2 ns mean, because vtune carries about 50 mV peak to peak at the oscillator's frequency through the varactor. Over ten reference cycles every divided period must hold the commanded number of oscillator cycles and vtune must move the way that reduces the lag. ``loop.locked`` is 1 only when the settling run holds 10 ppm over its 128 cycles before the step and the transistor run passes both checks. The bench prints the CPU seconds of each part (fit, pump, settle, model, transistor) and their total.

``benches/loop.py`` takes the ratio as ``--nint`` and ``--nfrac`` (in 65536ths, 27 and 49152 unless given). ``make loop-fraction`` runs the bench at the typical corner at N = 27.21 (NFRAC 13763, ``sweeps/loop_fraction.toml``), a fraction whose MASH sequence does not repeat within the run.

``make loop-late`` runs the same bench at the typical corner with the first divided edge 800 ps later (``sweeps/loop_late.toml``), a start with about a nanosecond of phase error. ``make loop-low-early``, ``loop-low-late``, ``loop-high-early`` and ``loop-high-late`` run it at N = 26.67 and 28.00 with a start lag chosen for about a nanosecond of initial phase error either way (``sweeps/loop_start.toml``, lags in the Makefile). Each of these targets writes to its own folder under ``build/``.


Loop runs
---------

The clean-clone run of commit 27ae888 (``.ci/run``, ``signoff run signoff/pll.toml``, schematic) gave the figures below, with bank code 10 at every corner. The fit runs with the transistor decks' shunt and step, and the settling run is planned as the section below describes. The CPU row gives the run of commit 0f15c8e, before the bank's larger fixed capacitor, in parentheses.

.. list-table::
   :header-rows: 1

   * - Loop bench, commit 27ae888
     - tt
     - slow
     - fast
   * - locked, model_error_pct
     - 1, 6.88
     - 1, 6.33
     - 1, 8.38
   * - Settling after release, planned span before the step (us)
     - 2.267, 3.353
     - 1.700, 4.313
     - 2.133, 3.280
   * - Frequency error over the hold window (ppm)
     - 0.581
     - -0.179
     - 0.621
   * - Fit's miss against the held warm-up (ppm)
     - 331
     - -131
     - 804
   * - Transistor oscillator at release against N fref (ppm)
     - 1,042
     - 683
     - 1,724
   * - Cycles 3 to 10 against N fref, as run and less the move along the curve (ppm)
     - 2,855, 119
     - 1,204, -194
     - 3,470, 588
   * - CPU of the fit, the settling run, the transistor runs and the whole bench (s)
     - 161 (162), 421 (399), 559 (633), 1,147 (1,209)
     - 156 (164), 508 (440), 410 (457), 1,091 (1,068)
     - 168 (176), 434 (370), 696 (795), 1,305 (1,348)

The figure less the move along the curve misses 100 ppm at tt and fast, so it is printed and does not gate ``loop.locked`` (``review_W4`` in ``signoff/pending``). ``make loop`` from a clone in a folder named with a space and a capital letter gave the tt figures of commit 8c6bdbd (locked, 6.90%, 190 ppm).

Settling run cut
~~~~~~~~~~~~~~~~

The settling run was the loop bench's largest part, so it was cut in four ways, and the fit and the transistor cycles were left as they are.

1. The run stops 60 reference cycles after the 500 ps phase step instead of 152, because the model comparison reads its largest difference 20, 25 and 17 cycles after the step at tt, slow and fast. The recorded waveforms of commit 8c6bdbd, judged again with the comparison cut to 150, 120, 100, 80, 60 and 40 cycles, gave the same model_error_pct within 0.001 at every length (6.900, 7.210 and 8.361%).
2. The span before the step is planned from starts at the lag and 0.6 ns after it instead of 1 ns either side, because the preset divider's first edge trailed by 127 to 339 ps in those runs. The event model settles a later start sooner in this range, so the plan is set by the start at the lag. This cut left the plan's margin as it was, and a measured start that needs more still extends the run (``settle_extended``).
3. The largest step is 80 ps instead of 40 ps. This removes only 26% of the time points at tt for the same span, because the reference, detector and pump edges set many of the steps.
4. The run saves only the six nodes that the bench reads.

The same waveforms of commit 8c6bdbd, judged as if the step came earlier, showed what a shorter span would give before any run was made:

.. list-table::
   :header-rows: 1

   * - Span before the step (us), hold-window error (ppm), settled phase (ps)
     - tt
     - slow
     - fast
   * - As run
     - 3.793, 0.425, 446.3
     - 4.380, -0.595, 482.1
     - 3.433, 0.327, 427.6
   * - 0.5 us shorter
     - 3.293, 0.364, 444.7
     - 3.880, -0.820, 482.9
     - 2.933, 0.687, 425.8
   * - 0.8 us shorter
     - 2.993, 0.581, 445.1
     - 3.580, -1.378, 483.6
     - 2.633, 1.315, 426.1

The new plan gives spans of 3.42, 4.15 and 2.93 us, close to the middle row. The table below compares the clean-clone run of commit 8c6bdbd with own runs of ``signoff sim signoff/pll.toml loop --corner X`` on the schematic. The tt run at 40 ps has every cut but the larger step, and the other own runs have all four.

.. list-table::
   :header-rows: 1

   * - Loop bench
     - tt, 8c6bdbd
     - tt, 40 ps
     - tt
     - slow, 8c6bdbd
     - slow
     - fast, 8c6bdbd
     - fast
   * - locked, model_error_pct
     - 1, 6.90
     - 1, 6.89
     - 1, 6.92
     - 1, 7.21
     - 1, 7.35
     - 1, 8.36
     - 1, 8.33
   * - Settling, span before the step (us)
     - 1.807, 3.793
     - 1.807, 3.420
     - 1.807, 3.420
     - 2.607, 4.380
     - 2.600, 4.153
     - 1.967, 3.433
     - 1.967, 2.933
   * - Hold-window error (ppm), settled phase (ps)
     - 0.421, 446.3
     - 0.198, 444.7
     - 0.128, 444.9
     - -0.597, 482.1
     - -0.074, 482.7
     - 0.324, 427.6
     - 0.639, 425.8
   * - Settling run time points
     - 188,166
     - 150,598
     - 110,981
     - 202,495
     - 129,580
     - 184,903
     - 105,034
   * - CPU of the fit, settling run, model and transistor runs (s)
     - 184, 759, 19, 535
     - 202, 588, 16, 608
     - 189, 491, 17, 680
     - 174, 816, 4, 379
     - 160, 510, 3, 493
     - 195, 737, 4, 613
     - 194, 467, 4, 657
   * - Whole bench, ``cpu_s`` (s)
     - 1,503
     - 1,421
     - 1,382
     - 1,379
     - 1,171
     - 1,555
     - 1,327

No run was extended, and model_error_pct and the hold-window error moved by less than a tenth of their margins at every corner. Over the last 256 cycles before the step, the phase error less the MASH's replayed phase stayed at 1.5 to 1.7 ps rms at 80 ps against 1.2 to 1.5 ps at 40 ps, and no edge moved more than 1.3 ps from the one before. The 45 ps disturbance that a 50 ps step once gave (see the failure list) did not appear. Note that the own runs shared the machine with other ngspice runs, so their CPU reads high. The unchanged fit and transistor runs took up to 10% and 30% more than in the clean-clone run, and the time points are the steadier measure of the cut.

The fit was not cut. Its recorded points at tt still move by 0.9% in Kvco and 1.3 mV in the lock vtune between a measurement at 12.5 ns and one at 15 ns, and at slow the code-16 start that seeds it still moves vcore by 7 mV between 60 and 86 ns. A shorter fit would therefore move the curve that the settling run and the transistor cycles follow. Three curve points instead of five read Kvco at tt as 144 instead of 165 MHz/V.

The runs below are of earlier releases.

In the clean-clone run the loop bench locked at every corner, with settling times of 1.75, 2.85 and 1.81 us, model_error_pct of 7.00, 7.82 and 8.28% and whole-bench CPU of 2,225, 2,161 and 2,257 s (tt, slow, fast, beside the other benches). The table below comes from earlier runs at tt and slow, ``signoff sim signoff/pll.toml loop --corner X`` on the schematic, before the loop filter was resized and the monitor was added:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
   * - Bank code chosen by the fit, Kvco as the local slope at the locked voltage (MHz/V)
     - 15, 164.6
     - 15, 170.5
   * - Pump UP, DN and leak at the locked voltage (uA)
     - 162.2, 162.5, 8.86
     - 137.1, 136.8, 7.30
   * - Settling run: initial phase error (ps), frequency error at release (ppm)
     - 353.7, -4722
     - 347.6, -4667
   * - Settling run: planned and re-planned span before the step (us)
     - 5.30, 4.71
     - 6.12, 5.52
   * - Settling run: settling time after release (us)
     - 2.40
     - 2.89
   * - Settling run: frequency error over the 128 cycles before the step (ppm)
     - 0.067
     - -0.071
   * - Settling run: settled phase (ps), reset pulse (ps)
     - 472.2, 297.8
     - 491.5, 413.2
   * - Settling run: time points, CPU (s)
     - 376,030, 892
     - 406,348, 938
   * - Model comparison after the 500 ps step: model_error_pct
     - 11.96
     - 12.10
   * - Transistor run: lag at the first and the tenth cycle (ps)
     - 772 to 550
     - 791 to 631
   * - Transistor run: vtune change over ten cycles (mV), oscillator at release (ppm)
     - +43.2, -425
     - +48.9, -623
   * - CPU of the fit, the transistor run and the whole bench (s)
     - 134, 460, 1,489
     - 124, 334, 1,398


The transistor cycles now start from a filter preset against the pump's leak (see Verification). The table compares them with the clean-clone run, whose cycles started from the settled voltages. The new runs are of commit 0872628 (the bench locked at every corner), and both come from ``signoff sim signoff/pll.toml loop --corner X`` on the schematic. The clean-clone figures at release are 2 ns means read again from that run's waveforms, because it printed single samples (-39.3, -44.5 and -82.3 mV).

.. list-table::
   :header-rows: 1

   * - Transistor cycles (schematic)
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - vtune at release less settled (mV)
     - -36.3
     - +12.2
     - -25.6
     - +18.6
     - -46.0
     - +17.5
   * - pump node, C1 at release less settled (mV)
     - \-
     - -11.4, +0.3
     - \-
     - -4.5, +0.3
     - \-
     - -9.8, +0.6
   * - oscillator at release against N fref (ppm)
     - -391
     - +1,809
     - -812
     - +1,206
     - -811
     - +2,353
   * - lag at the first and the tenth cycle (ps)
     - 770 to 521
     - 770 to 461
     - 790 to 617
     - 791 to 554
     - 738 to 475
     - 738 to 397
   * - vtune change over ten cycles (mV)
     - +86.7
     - +34.8
     - +79.0
     - +8.9
     - +108.3
     - +32.0
   * - settling, model_error_pct, locked
     - 2.41 us, 7.64, 1
     - 2.41 us, 7.64, 1
     - 3.01 us, 7.22, 1
     - 3.01 us, 7.22, 1
     - 1.87 us, 7.99, 1
     - 1.87 us, 7.99, 1
   * - CPU of the transistor part and the whole bench (s)
     - 453, 1,381
     - 439, 1,393
     - 345, 1,290
     - 312, 1,302
     - 520, 1,339
     - 592, 1,432


The C1 node ends within 0.6 mV of its settled voltage at every corner, so the filter's charge starts in lock. The pump node and vtune keep the R3 C3 mode that the preset leaves out, which dies within a few ns of release. The transistor oscillator still runs more than 1,000 ppm above N fref at release. Up to half of that is the R3 C3 mode on vtune. The rest is the transistor oscillator running above its fitted curve at the same vtune in the loop, which the preset does not see (see the design failures), so the cycles do not yet start in lock in frequency. The ten raw phase errors carry the MASH pattern, so the lag at the tenth cycle is one sample of it.

``make loop-late`` at tt (same bench, first divided edge 800 ps later) gave an initial phase error of 1,150.0 ps, settling in 2.25 us within a planned 5.02 us (re-planned 4.37 us, no extension, no slip), -0.113 ppm over the 128 cycles before the step and model_error_pct 7.51. Its transistor part started at a lag of 770.0 ps with C1 0.3 mV and the pump node -11.4 mV from settled, kept every count and moved vtune up by 34.9 mV, so it printed ``locked = 1`` (1,294 s of CPU, 768 s of it the settling run).

The loop bench has locked at N = 27.21, 26.67 and 28.00, from about a nanosecond of initial phase error of either sign at the two ends of the range. Each row below is one run at tt on the schematic, with ``make loop-fraction``, ``make loop-low-early``, ``make loop-low-late``, ``make loop-high-early``, ``make loop-high-late`` and the default bench (``signoff sim signoff/pll.toml loop --corner tt``). The runs at 27.21 and 27.75 are of commit 9b29d4b. The runs at the ends are of this release, at NINT 26 with NFRAC 43691 (the accepted ratio nearest 4.000 GHz) and at NINT 28 with NFRAC 0 in the MASH's integer mode: the late start at 28.00 and both starts at 26.67 of commit 1d85029, and the early start at 28.00 of commit cd76b44. Its first run, of commit 1d85029, stopped in the re-plan after its settling run with a divided edge of the event model off its count, and the rerun followed the cut of the model's steps at the curve's breakpoints (see the design failures). Their CPU times were taken with other jobs on the machine. No run was extended or slipped a cycle, and every transistor part kept its counts and corrected in the right direction.

.. list-table::
   :header-rows: 1

   * - Ratio, start lag (ps)
     - Initial phase error (ps)
     - Planned, re-planned run (us)
     - Settling (us)
     - Hold window, less the model and less the replay alone (ppm)
     - model_error_pct
     - locked
     - CPU (s)
   * - 27.21, 0
     - 409.7
     - 5.91, 4.07
     - 1.93
     - 0.291, -1.939
     - 7.13
     - 1
     - 1,684
   * - 26.67, -1370
     - -794.1
     - 6.41, 5.00
     - 2.37
     - 0.149, -0.279
     - 6.86
     - 1
     - 1,778
   * - 26.67, 630
     - 1,205.8
     - 5.57, 4.03
     - 2.35
     - 0.174, -2.388
     - 6.92
     - 1
     - 1,648
   * - 28.00, -1530
     - -1,339.6
     - 6.32, 4.91
     - 2.53
     - -0.119, -0.119
     - 6.73
     - 1
     - 2,145
   * - 28.00, 810
     - 1,000.4
     - 5.30, 4.68
     - 2.33
     - 0.048, 0.048
     - 6.73
     - 1
     - 1,630
   * - 27.75, 0 (default bench)
     - 136.1
     - 5.82, 3.87
     - 1.76
     - -0.000, -0.340
     - 6.79
     - 1
     - 1,640


At 28.00 the integer mode leaves no sequence to take out, so both hold-window figures agree. With the dithered MASH at NFRAC 0 the same starts had given -0.937 and -1.144 ppm less the model and -5.967 and -4.025 ppm less the replay alone.

Earlier attempts at these ratios failed on the plan and on the replay's alignment (see the design failures).

Other figures of the runs in the first loop table: Kvco 137 to 177 MHz/V for the codes that cover 4.0 to 4.2 GHz, as slopes averaged over the lower and the upper half of the tuning window, and at least 1.64 bank steps of reach each way from mid-rail at the slow corner (vco); the divider chain draws 3.7 mA at tt (divider); the output buffer's duty cycle is 49.95, 48.2 and 50.5% (buffer); the whole chain draws 15.8 mW from 2.5 V and 12.5 mW from 1.2 V at tt with the oscillator at 4.200 GHz, with bank code 13 and vtune held at mid-rail (power); Icp is 162 and 137 uA and the detector's reset pulse 294 and 410 ps at tt and slow (pump).

Model figures
-------------

The model rows come from the model bench, which measures the blocks at the corner and runs the loop model on them. The bandwidth is the one with the least room to its limits over every code that the search ends on at N = 26.67 and 28.00, locked at the target and at both ends of the search's stated residual. The lock time is the worst of 267 start-ups from reset release over N = 26.6667 to 28.00. The fractional spur and the MASH's share of the jitter are the worst over 235 settings of N, which hold every NINT + k/128 and both ends of the range besides the steps of 0.02. The fractional spur is the largest MASH line through the linear loop, without the pump's nonlinearity. The jitter row adds the MASH's worst share to the other sources' largest total, and it is an estimate from .noise runs and the pn bench's kick method (see the design note, "Jitter"). The table comes from the clean-clone run of commit 8c6bdbd (schematic, model).

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt
     - slow
     - fast
   * - Bandwidth over the cases (MHz)
     - 1.28 to 1.55
     - 1.09 to 1.46
     - 1.42 to 1.72
   * - Kvco, local slope at the locked voltages (MHz/V)
     - 132 to 172
     - 120 to 175
     - 138 to 179
   * - Kvco x Icp over the cases (Hz A/V)
     - 21,409 to 27,982
     - 16,366 to 23,944
     - 26,412 to 34,480
   * - Largest search residual, share of its bound (MHz)
     - 4.9, 0.19
     - 7.6, 0.28
     - 16.9, 0.70
   * - Jitter by source: reference, pump, filter, oscillator, MASH (ps, estimate)
     - 0.09, 0.42, 0.13, 0.30, 1.47
     - 0.09, 0.50, 0.16, 0.33, 1.29
     - 0.09, 0.36, 0.10, 0.27, 1.76
   * - Oscillator L(1 MHz) at the jitter's case (dBc/Hz, estimate)
     - -107.1
     - -106.6
     - -107.3
   * - Icp, UP and DN at mid-rail (uA)
     - 162.3, 162.3
     - 137.2, 136.6
     - 192.1, 192.7
   * - Pump offset current (uA)
     - -8.51
     - -7.04
     - -10.23
   * - Detector reset pulse (ps)
     - 290
     - 404
     - 210
   * - Start-ups that raised cal_fail or missed an edge
     - 0 of 267
     - 0 of 267
     - 0 of 267

The loop gain bench gives the C1 fault's row, ``loop_gain_margin``, from the filter's AC run with the whole oscillator on vtune, the pump's currents at mid-rail and the oscillator's gain at code 16: 55.5, 54.2 and 55.8 degrees at tt, slow and fast. With the filter's C1 drawn at a tenth of its area the same bench gives 11.8, 12.8 and 10.7 degrees.

The model bench reads vref's sensitivity for the oscillator's noise from one move of vref in place of the pn bench's run of five 80 ns segments (see the design note, "Jitter"), and the event model keeps each pump current's drive of the filter's modes and sums its bounds in plain floats. The table compares the clean-clone run of commit 8c6bdbd with ``signoff sim signoff/pll.toml model --corner X`` on this version (schematic, model, jitter and L(f) estimates). The clean-clone run filled all eight cores, while these runs shared the machine at a load of about six, so every part took less CPU, the unchanged whole curves among them. The slow column's run starts with 80 ns segments. An earlier run at slow first tried 40 ns, whose fit failed with 553 kHz still unsettled and was repeated at 80 ns, which gave the same figures with 242 s for the oscillator's noise and 719 s in all.

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt, before
     - tt, after
     - slow, before
     - slow, after
     - fast, before
     - fast, after
   * - Bandwidth with the least room (MHz)
     - 1.2836
     - 1.2836
     - 1.0881
     - 1.0881
     - 1.7233
     - 1.7233
   * - Phase margin (deg)
     - 55.267
     - 55.267
     - 54.040
     - 54.040
     - 55.554
     - 55.554
   * - Lock time (us)
     - 12.320
     - 12.320
     - 12.920
     - 12.920
     - 12.013
     - 12.013
   * - Fractional spur (dBc)
     - -60.89
     - -60.89
     - -61.44
     - -61.44
     - -60.01
     - -60.01
   * - Jitter (ps rms, estimate)
     - 1.5616
     - 1.5619
     - 1.4360
     - 1.4342
     - 1.8202
     - 1.8204
   * - Oscillator's share of the jitter (ps rms, estimate)
     - 0.2980
     - 0.2998
     - 0.3288
     - 0.3209
     - 0.2688
     - 0.2701
   * - Oscillator L(1 MHz) at the jitter's case (dBc/Hz, estimate)
     - -107.08
     - -107.03
     - -106.58
     - -106.79
     - -107.29
     - -107.25
   * - CPU of the oscillator's noise (s)
     - 397
     - 153
     - 400
     - 204
     - 399
     - 163
   * - CPU of the lock sweep (s)
     - 158
     - 117
     - 172
     - 107
     - 154
     - 113
   * - CPU of the whole curves (s)
     - 346
     - 268
     - 263
     - 209
     - 371
     - 291
   * - CPU of the bench (``cpu_s``)
     - 1,079
     - 697
     - 1,001
     - 682
     - 1,134
     - 760

The jitter moves by 0.0003, 0.0018 and 0.0002 ps at tt, slow and fast, against 0.018 ps, a tenth of the room to 2.0 ps at fast, the corner with the least. Every other row's figure is unchanged, and each of the 267 start-ups of the lock sweep printed the same code and lock time as before at every corner. The tt run and the earlier slow run had the event model as before. On plants rebuilt from the figures that the bench printed at tt and slow, the 267 start-ups of the present event model gave the same code, lock time, last vtune and edge misses as before in every case, bit for bit, with 10 to 25% less CPU (scratch runs of ``model/sequencer.py``).

The bench still takes 682 to 760 s a corner here against its share of the CI run, 550 s a corner. The whole curves and the lock sweep are the largest parts left. A shorter start for the curves' points failed (see the design failures, "Tuning curve points started from their neighbours"). The lock sweep's record of 1,100 cycles after release reached past 15 us with a lock window to spare, so it was not shortened then.

The model bench now runs a whole curve only for the codes that the search ends on at N = 26.67 and 28.00, and for the code it ends on most often at N = 27.335. Each chosen code's mid-rail point is run first with the curve's start, so a code that the choice passes through on the way costs one point (code 27 at tt). The kick run for the oscillator's noise takes ten kicks in place of twenty, and each start-up of the lock sweep stops 1,000 cycles after release. The table compares the earlier own runs (before) with ``signoff sim signoff/pll.toml model --corner X`` on this version (after), both on the schematic, with model, jitter and L(f) estimates. The after runs shared the machine at a load of seven to eight, so the block runs that did not change took 10 to 50% more CPU than before. A run of the earlier version at tt beside the after run at tt took 825 s, with 338 s for the whole curves, 128 s for the lock sweep and 164 s for the oscillator's noise.

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt, before
     - tt, after
     - slow, before
     - slow, after
     - fast, before
     - fast, after
   * - Bandwidth with the least room (MHz)
     - 1.2836
     - 1.2836
     - 1.0881
     - 1.0881
     - 1.7233
     - 1.7233
   * - Phase margin (deg)
     - 55.267
     - 55.267
     - 54.040
     - 54.040
     - 55.554
     - 55.554
   * - Lock time (us)
     - 12.320
     - 12.427
     - 12.920
     - 12.953
     - 12.013
     - 12.013
   * - Fractional spur (dBc)
     - -60.89
     - -60.89
     - -61.44
     - -61.44
     - -60.01
     - -60.01
   * - Jitter (ps rms, estimate)
     - 1.5619
     - 1.5617
     - 1.4342
     - 1.4341
     - 1.8204
     - 1.8206
   * - Oscillator's share of the jitter (ps rms, estimate)
     - 0.2998
     - 0.2984
     - 0.3209
     - 0.3203
     - 0.2701
     - 0.2713
   * - Oscillator L(1 MHz) at the jitter's case (dBc/Hz, estimate)
     - -107.03
     - -107.07
     - -106.79
     - -106.81
     - -107.25
     - -107.20
   * - Oscillator runs of the whole curves
     - 25
     - 16
     - 20
     - 15
     - 25
     - 20
   * - CPU of the whole curves (s)
     - 268
     - 224
     - 209
     - 161
     - 291
     - 258
   * - CPU of the lock sweep (s)
     - 117
     - 122
     - 107
     - 104
     - 113
     - 151
   * - CPU of the oscillator's noise (s)
     - 153
     - 142
     - 204
     - 197
     - 163
     - 159
   * - CPU of the bench (``cpu_s``)
     - 697
     - 685
     - 682
     - 611
     - 760
     - 761

The lock time moves by 0.107, 0.033 and 0 us at tt, slow and fast, against 0.21 us, a tenth of the room to 15 us at slow. It moves because code 20 at tt and code 21 at slow lose their whole curves and take their mid-rail points from the 6 ns runs, which changes the count of every search that tries them. The jitter moves by 0.0002 ps at most, and every other row's figure is unchanged. The fast run's lock sweep shared the machine with scratch runs of the event model, so its CPU is high, and with the earlier 113 s for the sweep the fast run would have taken about 720 s. Against the earlier version under the same load at tt, the bench takes 17% less CPU. It stays over its 500 s share at every corner. The same command on the committed version repeated tt and fast with every printed figure and every start-up as in the table, at 708 and 868 s of CPU, so the same work here varies by 14% with the machine's load. The whole curves of the codes where the loop is judged, the lock sweep and the oscillator's noise at slow (a 170 ns run of vref's move) are the largest parts left.

Phase noise
-----------

The pn bench weights the noise of the coil and of the core devices at the offset and at f0 to 8 f0 by the matching Fourier coefficients of the kick sensitivity, and reads each slow source's frequency from a checked fit of its settling in one run that moves each source in turn. Like every phase noise figure here it is an estimate. The worse setting is 4.2 GHz at every corner. The table comes from the clean-clone run of commit 8c6bdbd (schematic, estimate).

.. list-table::
   :header-rows: 1

   * - pn figure at 4.2 GHz, estimate
     - tt
     - slow
     - fast
   * - Total at 1 MHz (dBc/Hz)
     - -107.16
     - -106.60
     - -107.33
   * - Total summed to 2 f0 only (dBc/Hz)
     - -107.17
     - -106.60
     - -107.34
   * - Coil (dBc/Hz)
     - -125.38
     - -123.58
     - -126.25
   * - Tank limit at the swing, kT / (Rp C² A² (2π Δf)²) (dBc/Hz)
     - -126.55
     - -124.27
     - -127.78
   * - Core devices (dBc/Hz)
     - -111.32
     - -111.71
     - -110.52
   * - Core noise factor, (coil + devices) / coil near f0
     - 6.32
     - 5.49
     - 6.83
   * - Regulator (dBc/Hz)
     - -110.18
     - -108.91
     - -111.49
   * - vref (dBc/Hz)
     - -118.38
     - -119.25
     - -117.50
   * - Varactor bias (dBc/Hz)
     - -122.82
     - -121.84
     - -122.96
   * - vdd_osc, assumed 10 nV/√Hz (dBc/Hz)
     - -153.40
     - -144.01
     - -144.75
   * - Sensitivity to vref (MHz/V)
     - -1,372
     - -1,162
     - -1,526
   * - Total at 4.0 GHz (dBc/Hz)
     - -108.09
     - -107.46
     - -108.28

Divider and pump runs
---------------------

The divider deck drives the chain at 4.6 GHz to 412 ns and then at 3.9 GHz to 584 ns. At 4.6 GHz each ratio from 25 to 30 is held for at least ten divided periods, as the row asks. At 3.9 GHz the same order of changes (31, 25, 30, 26, 29, 27, 28) is held for at least three periods a ratio. The chain is a state machine clocked by its input, so a change of ratio can only disturb the last period at the old value, in which the late ratio bits move 2.7 ns after the register's clock, and the first period at the new value. The third period shows the chain back in its steady cycle. The count now judges every period of each ratio and needs at least ten at 4.6 GHz and three at 3.9 GHz. The former count judged the first ten only, so the last period before a change, where the late bits move, went unjudged at 7 of the 10 changes inside a span. The deck also sets ngspice's ``xtrtol`` to 7, because the XSPICE register would otherwise lower the truncation tolerance to 1 for the whole circuit and halve the step on every edge. Most steps now sit at the 16 ps limit, which the 4.6 GHz edges set.

The table compares this deck with the clean-clone run of commit 8c6bdbd (898 ns, truncation tolerance 1). Both are ``signoff sim signoff/pll.toml divider --corner X`` on the schematic. The new runs had at most one other simulation beside them, and the clean-clone run shared the machine with the whole sign-off.

.. list-table::
   :header-rows: 1

   * - Divider deck
     - tt
     - slow
     - fast
   * - count_errors, before and after
     - 0, 0
     - 0, 0
     - 0, 0
   * - Periods judged a ratio at 4.6 GHz, after
     - 10 to 11
     - 10 to 11
     - 10 to 11
   * - Periods judged a ratio at 3.9 GHz, after
     - 3 to 5
     - 3 to 5
     - 3 to 5
   * - divider_ma, before and after
     - 3.655, 3.651
     - 2.884, 2.883
     - 4.561, 4.559
   * - div_clk edges at 4.6 GHz, later than before (ps)
     - 1.35 to 1.83
     - -0.11 to 1.00
     - 1.75 to 2.83
   * - div_clk delay after the input edge at 3.9 GHz, before and after (ps)
     - 49.8, 51.2
     - 162.7, 163.4
     - 239.0, 240.0
   * - Time points, before and after
     - 129,118, 39,787
     - 77,724, 36,879
     - 148,404, 40,414
   * - Wall time, before and after (s)
     - 1,063, 234
     - 575, 200
     - 1,102, 259

The 4.6 GHz stimulus is unchanged, so its 69 divided edges can be compared one by one. They move by less than 3 ps against the half input period (109 ps) to which a period is judged. Both frequencies keep every change of the former plan, and at 3.9 GHz each one is seen with the periods on both sides of it. At the slow corner the former run took half the time of tt because the truncation tolerance of 1 let 61% of its 4.6 GHz steps reach 16 ps against none at tt. The cost of a time point was the same (7.4 to 8.2 ms).

The pump bench now measures the tuning curve at 0.45 V, mid-rail and vdd - 0.45 V. Kvco is a parabola through the three points nearest the lock, which were these three at every corner and sample, and the closed loop kept vtune between 0.51 and 0.68 V after release in every run of the table below, inside the span of the curve. The closed loop settles for 10 reference periods and measures over 10, where it settled for 30 and measured over 20. The waveforms of the clean-clone run, read again over every window from 5 to 30 settling periods, put the spur within 0.8 dB of its former figure at every corner. The hold keeps its 128 reference cycles, the length that the test of design review R3 names (96.3 s of CPU for the nominal run at tt with it, own run), though the feedback, 3% fast, slips a whole reference period in 34 cycles and the clean-clone hold waveforms reach their largest distances within the first 2 ns. A mismatch sample (``SIGNOFF_SEED`` not empty) skips the hold, because its rows take no samples, and ``signoff`` accepts such a sample for ``ref_spur_mismatch``.

The table compares ``signoff sim signoff/pll.toml pump --corner tt,slow,fast --samples 5 -j 2`` on the schematic with the clean-clone run of commit 8c6bdbd. With ``--corner`` the samples ran at every corner, and CI runs the five at tt only. Bank code, trim code and Kvco are the same in every run.

.. list-table::
   :header-rows: 1

   * - Pump bench, before and after
     - tt
     - slow
     - fast
   * - ref_spur_dbc
     - -67.67, -67.39
     - -70.54, -70.80
     - -63.90, -63.19
   * - kvco_mhz_per_v
     - 166.30, 166.30
     - 173.42, 173.42
     - 176.68, 176.68
   * - hold_vtune_mv, hold_c1_mv, hold_mid_mv, hold_pulses
     - 0.722, 0.064, 0.956, 0 (both)
     - 0.388, 0.051, 0.485, 0 (both)
     - 1.384, 0.084, 1.915, 0 (both)
   * - cpu_s
     - 136.5, 75.0
     - 137.4, 68.6
     - 149.4, 76.9

.. list-table::
   :header-rows: 1

   * - Sample at tt
     - 1
     - 2
     - 3
     - 4
     - 5
   * - ref_spur_dbc, before and after
     - -67.53, -66.52
     - -67.47, -67.48
     - -68.27, -67.80
     - -68.15, -67.59
     - -67.42, -66.63
   * - cpu_s, before and after
     - 152.9, 57.9
     - 154.7, 57.6
     - 149.7, 57.4
     - 158.1, 59.5
     - 167.8, 60.3

The spur moves by at most 1.0 dB against a margin of at least 21 dB to the -42 dBc limit, and the hold figures do not move. The samples at slow and fast gave -71.09 to -69.93 and -63.75 to -62.57 dBc in 52.6 to 72.2 s each. Over the three corners and the five samples at tt the bench takes 513 s of CPU in place of 1,206 s.

Bench CPU
---------

The vco, pn and startup benches were shortened to bring CI's CPU down. Each cut was run at tt, slow and fast with ``signoff sim signoff/pll.toml BENCH --corner X`` (schematic, each bench alone, beside up to three other ngspice runs on the machine) and compared with the clean-clone run of commit 8c6bdbd. No figure moved by more than a tenth of its margin to its limit.

The vco bench no longer runs the sensitivity run at code 13, mid-rail, because no vco row reads it. The pn bench prints the sensitivity to each slow source at its 4.0 and 4.2 GHz settings (``sens_vref_4p2ghz_mhz_per_v`` and the like), and those are the figures to quote. Every code's frequencies, swings, stress and follower share and every row printed exactly as before at all three corners.

The pn bench places 16 kicks in place of 20, one at each bias point. Its sensitivity run starts from the regulator's state at the end of the kick run, and in its 80 ns runs the segment after the varactor bias's move up lasts 50 ns and the one after its return 30 ns, so that run lasts 330 ns in place of 410 ns. The return's fitted time constants are 1.9 to 8.2 ns. The sensitivity to the varactor bias reads up to 7% under the clean-clone run at slow (-132.6 against -142.8 MHz/V at 4.0 GHz), while its share stays 15 dB under the total. The 4.2 GHz setting's segments, sized from the first setting's regulator, are 39, 80 and 36 ns at tt, slow and fast. The model bench calls ``pn.kick_run`` with 20 kicks, as before.

The startup bench raises enable at 2 ns in place of 20 ns, stops 0.49 us after it in place of 0.55 us, and fits the frequency's drift from 0.43 us in place of 0.45 us. The varactor bias's start pulse ends by 0.31 us after enable at slow, so the fit still starts after it. The fit at fast finds no firm slope, so its error there changes sign within 0.1 MHz.

.. list-table::
   :header-rows: 1

   * - Figure, before / after
     - tenth of the margin
     - tt
     - slow
     - fast
   * - vco: f_low_ghz, f_high_ghz, overlap_pct, swing_spread_pct, lv_stress_v
     - 11 MHz, 44 MHz, 20 %, 1.3 %, 8.6 mV
     - unchanged
     - unchanged
     - unchanged
   * - vco: ``cpu_s``
     - \-
     - 693 / 366
     - 641 / 376
     - 712 / 420
   * - pn: total at 1 MHz, the worse setting (dBc/Hz)
     - 0.1 dB
     - -107.16 / -107.19
     - -106.60 / -106.61
     - -107.33 / -107.36
   * - pn: total at 4.0 GHz (dBc/Hz)
     - \-
     - -108.09 / -108.08
     - -107.46 / -107.44
     - -108.28 / -108.32
   * - pn: core devices at 4.2 GHz (dBc/Hz)
     - \-
     - -111.32 / -111.35
     - -111.71 / -111.72
     - -110.52 / -110.58
   * - pn: regulator at 4.2 GHz (dBc/Hz)
     - \-
     - -110.18 / -110.22
     - -108.91 / -108.90
     - -111.49 / -111.49
   * - pn: varactor bias at 4.2 GHz (dBc/Hz)
     - \-
     - -122.82 / -122.69
     - -121.84 / -122.42
     - -122.96 / -122.91
   * - pn: sensitivity to vref at 4.2 GHz (MHz/V)
     - \-
     - -1,372 / -1,366
     - -1,162 / -1,162
     - -1,526 / -1,526
   * - pn: ``cpu_s``
     - \-
     - 755 / 645
     - 865 / 730
     - 692 / 682
   * - startup: vref_settle_ns
     - 20.7 ns
     - 161.7 / 161.7
     - 189.6 / 189.4
     - 222.9 / 222.9
   * - startup: drop across the bias filter at 0.43 us (mV)
     - \-
     - -0.069 / -0.081
     - -3.058 / -3.066
     - 1.173 / 1.172
   * - startup: frequency from its settled value at 0.43 us (MHz)
     - \-
     - 0.02 / 0.03
     - 0.73 / 0.88
     - -0.06 / 0.06
   * - startup: ``cpu_s``
     - \-
     - 310 / 268
     - 300 / 257
     - 346 / 296

The 'before' CPU comes from the CI run, which shared the machine with up to three other ngspice runs, so part of each drop is the quieter machine. The pn runs of the table had a load average of 5 to 8 on the 8 cores, and their kick runs took 81 to 112 s of CPU against 74 s on a quieter machine, so their ``cpu_s`` is high. A slow run with the same 330 ns sensitivity runs whose kick runs took 73 and 76 s gave 615.9 s, against 640 s for 30 ns after the return alone and 864.6 s in the clean-clone run. The vco and startup figures come from quieter runs.

Against the budgets of 400 s for the vco bench, 600 s for the pn bench and 300 s for the startup bench a corner, the vco bench is 20 s over at fast and the pn bench about 16 s over at slow. The design failures ("Oscillator benches over their CPU budgets") give what is left.

Earlier runs
------------

The pump's detector release was moved to the reference's falling edge (design review L4), and its offset current is cut while the filter is held, which holds vtune within 2 mV of vdd / 2 (``hold_mid``). Before the loop filter of the dithered release, ref_spur read -70.0, -73.2 and -65.9 dBc. The pump bench fails unless the first pulse after release is UP.

The clean-clone run of commit b624e10 took 5,995 s and 530 minutes of CPU, with its decks side by side inside each bench. The run of commit eacad77 passed in 6,458 s. The run of commit aa5dc38 ended ``SIGNOFF FAIL`` because the C1 fault, then on the model bench, was not caught at slow, where the patched loop's event model missed one divided edge by 0.013 cycles at N = 27.49375 and the model bench exited with an error.

Full transistor loop
--------------------

``make loop-full`` runs the whole loop on transistors at the typical corner after a held start (detector and filter held for 100 ns, released on a reference edge, MASH released with them), with ``sweeps/loop_full.toml``, and writes a plot of vtune and the phase error. The span after release is 3 us unless ``FULL_SPAN_US`` gives another. The bench fits the oscillator and measures the pump's currents as the loop bench does, and after the run it replays the start on the event model. The model starts from the run's vtune at release (a 2 ns mean), its first phase error and the ratio that the run's divider was given for each period, with the pump currents, the run's own reset pulse and the filter at the corner. Over every reference edge of the run after release::

    full_model_error_pct = 100 max |e_t[k] - e_m[k]| / max |e_t[k]|

where e_t is the run's phase error and e_m the model's. The peak error stands in for the step of the loop bench's comparison, because a held start has no step of its own and its frequency error at release sets the peak. ``benches/loop_full.py --table FILE`` judges an earlier run's waveform again without a new run.

.. list-table::
   :header-rows: 1

   * - Figure (``make loop-full``, typical corner, schematic)
     - 3 us run
     - 1.6 us run
   * - Initial phase error at release
     - -122 ps
     - -158.1 ps
   * - vtune at release (2 ns mean)
     - \-
     - 0.553 V
   * - Settling time to 10 ppm after release
     - 2.54 us
     - not settled within 1.6 us
   * - Frequency error over the last 128 cycles
     - -6.4 ppm
     - \-
   * - Mean phase error over the last 128 cycles
     - 455 ps
     - \-
   * - vtune at the end (settling run: 0.668 V)
     - 0.656 V
     - 0.646 V
   * - Divided periods off their commanded count
     - \-
     - 0 of 237
   * - Peak phase error after release
     - \-
     - 1,245 ps
   * - full_model_error_pct over the edges after release
     - \-
     - 9.56 (238 edges)
   * - Time points, ngspice CPU
     - 933,880, 9,957 s
     - 507,705, 4,778 s


The 3 us run locked, but only 4 ppm inside the 10 ppm bound, because the span leaves the 128-cycle window little time after settling. The vtune trace carries the MASH pattern's ripple on top of the settled voltage. The 1.6 us run (``make loop-full FULL_SPAN_US=1.6``, on the sources of this release) was made for the model comparison, which it covers through the peak and most of the acquisition. It ends before the loop settles, so it prints ``full_locked = 0``. Its figures were printed again by ``--table`` on the same waveform after the model's start voltage became a 2 ns mean (9.77% with a single sample).

.. image:: lock_transient_full.png
   :alt: Full transistor loop lock transient


