Design failures
===============

Each entry gives what failed, its cause and the fix. The entries are in the order they were met.

Loop and co-simulation
----------------------

Late co-simulation events in the settling run
   With the divider written in Verilog inside the co-simulation, the settling run printed "time reversal in Icarus Shim VPI" and an oscillator edge reached the divider up to 37 ps late. Icarus cannot step back when ngspice rejects a time step, and the transistor pump and detector make ngspice reject about one step in seven. The divider is now an XSPICE state machine, which steps back with ngspice, and the co-simulation only computes the MASH's code, which the divider reads 1.9 ns after its edge. The benches count the late events and fail a run where one exceeds 1 ns.

Two Icarus co-simulations in one deck
   A deck with two d_cosim instances of Icarus stopped with "This VVP simulation has already run and can not be reused", because the Icarus library holds one simulation a process. Every deck now holds one co-simulation top.

Phase disturbance in the behavioural loop
   With a 50 ps largest time step the behavioural loop showed a 45 ps phase disturbance long after lock, which read as 33 ppm in a 64-cycle window. The XSPICE oscillator integrates its phase over the analog time steps, so a coarse step moved its edges. A 20 ps largest step removed the disturbance (frequency error 0.25 ppm, settling 2.25 us against the linear model's 1.91 us).

Cycle slip at release
   The divider ran through the detector's hold at the integer ratio, so the first divided edge after release fell anywhere in the reference period and the loop slipped a cycle while acquiring. The divider is now preset and starts counting on the release edge, so the initial phase error is the ratio's difference over one period (about 180 ps).

Detector released before a feedback edge
   The first transistor run released the detector 0.2 ns after a reference edge, but in the settled state the feedback edge trails the reference by about 450 ps (the pump's offset current), so the detector saw that feedback edge first and pumped down for a whole period, and vtune fell by 60 mV a cycle. The detector is now released on the reference's falling edge, between the last feedback edge and the first reference edge that counts.

MASH held through the transistor warm-up
   In the first CI run the transistor check's lag fell from 622 ps to -194 ps in ten cycles, so vtune moved down and the correction read as wrong at tt and slow. The MASH was held through the warm-up, so the divider ran at the integer ratio 27 for the first periods after the detector's release, each 180 ps short of the settled pattern. The MASH now runs from the start of the transistor run, and the deliberate lag is 300 ps, more than the pattern's 180 ps swing.

A 1 ps print step
   A transient with a 1 ps step set ngspice's largest step to 1 ps and took 1.2 million points. A 20 ps step gives the same edges in a twentieth of the time.

MASH timing
   The first MASH chained both accumulators and the output adder in one div_clk cycle, with 0.52 ns of setup slack in a synthesis estimate at the slow corner. The second stage now adds the first stage's registered residue and the output is built from registered carries, which gives 1.79 ns in the same estimate and delays the sequence by two edges.

Unread NINT bit
   NINT[4] was not read, which a structure check of the netlist would flag. The clamp of the divider code to 9 to 14 now uses it.

Operating point of the transistor loop at the fast corner
   In the first clean-clone CI run the loop bench at the fast corner ran into its 100-minute time-out, and CI took 112 minutes. At ff and -40 C the single-phase flip-flops leave nodes floating, gmin and source stepping failed, and ngspice fell back to a transient operating point. The transistor decks now carry the divider deck's 1 Gohm shunt on every node. The fast corner's transistor run then took 590 s of CPU for both parts and locked, and a clean-clone ``.ci/run`` took 38 minutes.

Full transistor loop past its time limit
   The first run of ``make loop-full`` on the current sources was cut off by the target's 150-minute limit after 139 minutes of ngspice CPU. The second run's 3 us took 933,880 time points at about 11 ms each, more than the plan's estimate of 40 to 60 minutes. The target now has 240 minutes, and the second run took 9,957 s of CPU and locked.

Lock judged on an eight-cycle pattern
   The loop bench averaged the phase error over eight reference cycles at each end of its 128-cycle window, which cancels the MASH's dither only when its sequence repeats every eight cycles (N = 27.75). At other fractions the residue of the pattern read as tens of ppm. The bench now subtracts the MASH's accumulated phase, replayed from the Python MASH and aligned to the run, and fits a straight line over the window. Over the last 128 cycles of the loop bench's settling run at tt (schematic), the phase error spreads 112 ps rms and the residue 0.2 ps rms.

Settling run sized without the start's phase error
   The settling run's length came from the linear model's response to a frequency step, so a start with a large phase error could settle after the run's hold window had begun. The run is now planned on the event model from the start's phase and frequency error together, planned again from the measured start after the run, and repeated once with the longer span when the measured start needs it.

Transistor cycles released early
   To keep the pump's leak from pulling vtune during the 30 ns held warm-up (about 70 mV at the slow corner), the detector was released after an 8 ns warm-up. At tt the transistor oscillator then ran 2,100 ppm above N fref at release, the lag fell from 772 to 288 ps over the ten cycles and vtune fell 53 mV, which read as a wrong correction. With a 16 ns warm-up and the filter's preset shifted by 20 mV so that the oscillator ran at N fref at release, an own run of the cycles deck still gave -28 mV, with lags from 785 to 151 ps. The ten raw phase errors carry the MASH pattern (66 to 785 ps in that run), so their mean lag lies below the settled phase even when the first one lies 300 ps above it. In the loop the transistor oscillator also runs 780 to 930 ppm above its fitted curve at the same vtune. The 30 ns warm-up is kept, and the bench prints the oscillator's frequency at release. Placing the lag against the MASH pattern is still needed before the ten cycles judge the loop alone.

Phase-integrator divider in the settling run
   A settling run with the oscillator and divider as one accumulated phase (an XSPICE pwl of the fitted curve into an XSPICE integrator, and the divided clock as a pwl of that phase) and a 200 ps largest step stopped at 0.52 us with "timestep too small" on the detector's reference input. Up to there it took 55 s of CPU, no less a microsecond than the XSPICE oscillator with its 20 ps largest step, because the detector and pump set the step. The settling run keeps the XSPICE oscillator and state-machine divider.

Held warm-up pulled by the pump's leak
   While the detector is held, the pump's idle leak (7.3 to 10.4 uA over the corners) is the only current into the filter. Over the 30 ns held warm-up it pulled vtune by -36, -26 and -46 mV at tt, slow and fast (2 ns means of the clean-clone run's waveforms), so the ten transistor cycles began off lock and vtune's rise of 79 to 108 mV over them mostly undid the pull. The filter now starts from a preset that the leak brings to the settled voltages at release, worked out from the measured leak on the filter's modes at the corner. The loop bench then puts C1 within 0.6 mV of its settled voltage at release at every corner. The transistor oscillator still starts 1,206 to 2,353 ppm above N fref, partly from the R3 C3 mode that the preset leaves out and partly from its offset against the fitted curve.

Divided edges moved by the filter's preset
   The first preset run took the divided edges from a warm-up started at the settled voltages and moved them by the preset's predicted frequency offset (-75 ps at slow). The divider's first edge came two oscillator cycles earlier than that, because the number of tank cycles before the divider's first edge depends on the tank's start, and the first lag read 311 ps instead of 790 ps. The held warm-up now runs from the same preset as the cycles run, so both are the same deck up to the release.

vtune read from one sample
   vtune carries about 50 mV peak to peak at the oscillator's frequency through the varactor, so its value at one instant is no measure of its level. At slow the bench printed -44.5 mV at release where the 2 ns mean was -25.6 mV. The loop benches now read the filter's nodes as 2 ns means.

Full-loop bench shadowed by the model bench
   ``benches/loop_full.py`` put only ``benches/`` on the path, so ``import lockcheck`` found ``benches/model.py`` before the package ``model`` and ``make loop-full`` stopped at once with a circular import. The bench now puts the root first, as ``benches/loop.py`` does.

Settling run at N = 27.21 planned at 44 us
   ``make loop-fraction`` at tt planned a settling run of 43.8 us, about seven times the run at N = 27.75, and was stopped. At fractions whose MASH sequence is long, the sequence's slow content moves the oscillator's frequency over a 64-cycle window by up to 10 to 16 ppm after settling (event model on the straight-line plant: 3.9 ppm rms and 9.8 ppm peak at N = 27.21, 3.7 and 12.3 ppm at N = 26.67), so the model's last window outside 10 ppm comes late. At N = 26.80 the planner then stopped with a traceback before it printed a plan, because the model's 20 us run ended with a 64-cycle window above 10 ppm. See the next entry for the fix.

Settling judged on the loop's own response to the MASH
   Judged over the 128-cycle hold window instead, the plan at N = 26.80 came to about 5 us, but the dithered MASH at N = 28.00 sends sparse 29, 27 pairs, and the loop's answer to each moves a 128-cycle window by up to 12.5 ppm in lock (event model on the straight-line plant), so the loop bench planned a 16.9 us settling run there. The planner now runs the event model twice with the same MASH sequence, once from the start and once in lock, and judges the difference of the two phase errors over 128-cycle windows. The loop bench subtracts the model's locked response to the run's own aligned sequence in the same way before it judges settling and the hold window. On the straight-line plant (Kvco 164.6 MHz/V, Icp 162 uA) every start of ±1 and ±2 ns, with 0 or -4,700 ppm of frequency error, at N = 26.67, 26.80, 27.21, 27.75 and 28.00 then settles in 1.7 to 3.0 us. A plan or replay that fails now ends the bench with one line that gives the reason.

MASH replay aligned only at N = 27.75
   The first settling runs at N = 26.67, 27.21 and 28.00 on the dithered MASH all asked for a longer run (two of them "the loop has not settled by the end of the run") and were stopped. In the settling run the MASH's sequence starts four divided edges after release, and the edges before it count NINT, but the replay searched only offsets of 0 to 63 edges into the sequence. At N = 27.75 the sequence repeats every eight edges, so an offset of 4 stood in for -4 and the residue was 0.2 ps rms. At the other ratios no offset fitted (about 125 ps rms at best) and the pattern read as up to 15 ppm. The replay now also tries a start up to eight edges into the run, with NINT before it. Judged again on the stopped runs' waveforms, all four then found -4 and settled in 1.9 to 2.5 us, and the hold window read 0.13 to 0.54 ppm (straight-line plant at the fitted Kvco for the model's response).

Divided edge prediction stopped at a breakpoint
   Over about 4,000 start-ups of the event model at the slow corner one stopped with "the divided edge prediction did not converge". vtune sat on a breakpoint of the fitted curve, where the exact piecewise integral and the stepped fallback differed by 9e-5 cycles, so the phase jumped with the span and Newton's method alternated between two spans 22 fs apart. The exact integral was also taken whenever a span ended on the piece where it started, so an excursion over a breakpoint inside the span was integrated on the wrong slope. A constructed case (vtune on a kink, pulled 21 mV above it and back) jumped by 0.22 cycles there. The exact integral is now taken only where the filter's modes, each monotonic over the span, bound vtune to one straight run of the curve. The edge is found by Newton steps inside a bracket that halves at least every second step, so it lands on any remaining jump. An edge left more than 1e-3 cycles from its count is counted on the loop (``edge_misses``) and never raises.

vtune below ground with the reference stopped
   With the reference absent the detector holds DN on, and the model drove vtune to -0.1 to -0.18 V. The pump node was clipped to its range only at the end of each integration step, while C1 and C3 followed it beyond the range within the step. The pump node is now held on its rail (the plant's vtune_low and vtune_high, 0.1 V from ground and from vdd in the loop bench) once it reaches it, and C1 and C3 then discharge into the rail on their own time constants, until the filter draws more than the pump carries. With the reference stopped vtune now ends at the rail and never below it.

Settling run stopped on a resolved singular matrix
   In a clean-clone CI run the loop bench stopped at tt and slow with "singular matrix" in the settling run's log, after the varactor bias gained its start path and R1 became 10.9 kohm. The settling run had finished its 352,739 points: ngspice met the singular matrix at the pump node's R1 during true gmin stepping of the starting point, and source stepping then completed. The command benches took any singular-matrix line as an error. They now take it as one only when no later stepping of the same point completes, and tests cover both logs.

Fitted curve below the transistor oscillator in the loop
   The transistor deck at tt, held at code 18 with the filter at mid-rail, ran at 4.16422 GHz at a vtune of 0.6026 V, where the loop bench's fit gave 4.16095 GHz, 786 ppm low (own runs from the same regulator state, 37.5 ns after the start). Two things set the decks apart, and neither was the bias or the loads. The transistor decks carry a 1 Gohm shunt on every node for the fast corner's operating point, which pulls vref 1.0 mV down through its 520 kohm filter and vcore 3 mV down. Added to the fit's deck, the shunt raised it by 449 ppm. The trapezoidal rule also runs the tank slow by about (2π f h)² / 12 at step h, and the transistor deck's logic, detector and divider edges cut its steps to a time-weighted rms of 4.2 ps against the fit's 5 ps. That gave the transistor deck another 474 ppm over a deck of the pll's own blocks, filter and wire loads with the shunt, which itself stayed within about 120 ppm of the fit's deck with the shunt. Static divider codes of 27 and 28 gave the same frequency within 1 ppm. The fit now runs each point of the chosen code with the shunt and a largest step of 4.2 ps, and gives 4.16431 GHz at 0.6026 V. The loop bench prints the fit's miss against the held warm-up (``fit_miss_ppm``). Over the ten transistor cycles the oscillator still runs above the new curve, see the next entry.

Transistor cycles above their fitted curve
   With the fit above, the loop bench's first frequency check of the ten transistor cycles read the oscillator 107 to 180 ppm above N fref over cycles 3 to 10 at tt, after its move along the fitted curve from the settled vtune was taken out, against the 100 ppm required. As run, the cycles read 1,055 to 2,736 ppm above N fref, because the loop's answer to the 300 ps lag raises vtune by 58 mV over the ten cycles. The straight pieces of the curve between points 175 mV apart missed its bend by up to 50 ppm, so the move is now taken along the parabola through the three points nearest the settled vtune. Each code tried also gets its own settled regulator state, since a code-16 state had left the fit's deck drifting by about 40 ppm over its first 40 ns at code 18. With both, the cycles read 141 to 191 ppm at tt, -160 to -173 ppm at slow and 573 to 622 ppm at fast, and the held warm-up 342, -104 and 837 ppm (``signoff sim signoff/pll.toml loop --corner X``, schematic). The seeding runs lack the shunt, so the seeded state is not that of the fit's points. The cause of the rest is not found. The figure is printed as ``transistor_frequency_error_ppm`` and does not gate ``locked`` until it is met.

Transistor warm-up of 15 ns
   To cut the transistor runs' CPU, the held warm-up was shortened from 30 to 15 ns. At tt the bench then stopped with "no divided edge of the warm-up puts the release near its planned time". The bench takes the divided edge nearest the planned release from those more than two reference periods after the first placement, and with 15 ns the edge at 16.5 ns fell under that bound, so the nearest one left lay 4.1 ns from the plan. The 30 ns warm-up is kept.

Ten transistor cycles started at the held oscillator's N fref
   To meet 100 ppm over cycles 3 to 10 as run, the ten cycles were started with no lag at the locked phase that the MASH pattern gives the first released edge, and every filter node was moved by the vtune step that brought the held warm-up's oscillator (28 to 40 ns) to N fref along the fitted curve scaled by its miss. The correction's sign was judged from the charge that the pump gave each cycle against that cycle's phase error, which the MASH spreads over about 320 ps. Replayed on the recorded fit and settling runs of commit 8c6bdbd with new transistor runs, the first phase error landed within 8 ps of plan (364 against 368 ps at tt, 341 against 349 ps at fast), vtune moved 0.3 and -5.0 mV over the ten cycles, and the charge gave 139 and 173 uA against the pump's 162 and 192 uA. The oscillator still read -689 ppm at tt and -640 ppm at fast over cycles 3 to 10, after a held figure of 796 and 1,354 ppm and a step of -19.7 and -31.5 mV. At almost the same vtune the oscillator therefore runs about 700 ppm slower over cycles 3 to 10 (52 to 99 ns) than over the held window, which points at a drift after the tank's start (the regulator's settling) rather than at the curve. This is the first of the three attempts. The change is not in the bench, and ``locked`` is judged as before.

Ten transistor cycles started from the oscillator's own run
   Probe runs at tt showed that the regulator does not cause the miss of the first attempt. The oscillator with its regulator, bias and loads, run alone at a fixed vtune with the shunt and a 4.2 ps step, moved by 10 ppm from 30 to 60 ns, and the whole loop deck with the detector and filter held moved by about 25 ppm from 30 to 150 ns. The held window is no steady state. The leak pulls the pump node down by about 2.5 mV/ns there, so vtune's mean over the window lies 10.7 mV above the settled vtune at which the cycles run (about 420 ppm at tt), and the varactor's gates, AC-coupled through their 5 kohm feeds, trail the falling vtune and run the oscillator 200 to 300 ppm fast. The second attempt therefore read the oscillator in a 40 ns run of its own at the settled vtune (with the shunt and the 4.2 ps step), moved every filter voltage by the step of vtune that brings it to N fref along the fitted curve, seeded the transistor decks with that run's regulator state and judged cycles 3 to 10 together, since in lock the MASH moves single cycles by about 120 ppm. With the 30 ns warm-up the bench read +20 ppm at tt (worst single cycle +150 ppm) and +564 ppm at fast over cycles 3 to 10 as run (``signoff sim signoff/pll.toml loop --corner X``, schematic), and a run of the cycles alone from the clean-clone record of commit 8c6bdbd read -61 ppm at slow, where the loop's answer to a growing lag lifted vtune by about 5 mV (-295 ppm less that move). At fast the in-loop oscillator runs about 635 ppm above the oscillator's own run at the same vtune, and the cause is not found. The loads differ (the divider's first stage and the clock buffer against their stand-ins) and so do the time steps. The change also raised the transistor part's CPU from 535 to 704 s at tt on a loaded machine, and with no lag the sign check can stop the bench when the ten phase errors spread by less than 20 ps (sparse MASH pairs at N = 28.00), which the make targets at other ratios were not run to test. It is not in the bench. This is the second of the three attempts. A third could read the held oscillator in the whole loop deck at a steady vtune, or measure its offset within the cycles run, within the transistor part's CPU.

Settling run planned too short at bank code 10
   After the bank's larger fixed capacitor the loop bench runs at bank code 10. In the clean-clone runs of commits c0484d7 and 9b88c23 the transistor loop settled in 2.273 us at tt and 2.133 us at fast, 20 to 24% later than the event model's plan, so the measured settling and the 128-cycle hold window did not fit in the span that the 10% margin gave, and the settling run ran a second time (``settle_extended`` 1). That took 877 and 895 s of CPU at tt and fast in the second run, against 399 and 370 s in the run of commit 0f15c8e, and the whole CI run printed 237.1 minutes. The plan's margin is now 25%, and in the clean-clone run of commit 27ae888 each settling run ran once (421, 508 and 434 s of CPU at tt, slow and fast), and the CI run printed 200.9 minutes.

Oscillator
----------

No start-up at vtune
   The first oscillator runs stopped with "timestep too small": the vtune node had only a resistor and a few femtofarads. The bench now feeds vtune through rppd into a 0.5 pF cap_cmim, standing in for the filter's last capacitor.

Large start kick
   A 0.3 V differential .ic across the DC-coupled coil put about 230 mA into the coil, and the regulator railed in the operating point. The tank now starts from 10 mV either side of ct, with the regulator's nodes seeded from the operating point or from the previous code.

Follower too slow for the hv gate
   The lv follower (about 0.5 mS) could not drive the hv device's gate (0.6 to 0.9 pF) at 4 GHz, since its pole sat near 100 MHz, and code 31 did not oscillate. A cap_cmim from the opposite tank node to each hv gate carries the fast part of the drive.

No oscillation at the slow corner
   The replica current set by vdd/R fell 14% at the slow corner, and hot devices are weak, so the core did not start. The replica now takes a constant-gm current, and the pair is wider.

Slow regulator
   The regulator crossed over at 2.7 MHz and took about 150 ns to settle. A 200 uA second stage and a 0.2 pF Miller capacitor with a nulling resistor moved the crossover to 7 to 19 MHz with about 80 degrees of margin.

Gap in the bank
   The bank's carries left a gap between codes 15 and 16 (-2% overlap), because every bit carries the same switch parasitics. The lower bits are drawn 1 to 15% above binary.

Overlap at the slow corner
   Adjacent codes overlapped by 3.7% at the slow corner. The bank was scaled to 0.8 and the varactor enlarged.

Varactor tuning in the lower half only
   The varactor's gate sat on the tank at ct (about 0.47 V), so its channel inverted only when vtune was about a threshold below the tank. Kvco was 105 to 179 MHz/V in the lower half of the window and 11 to 77 MHz/V in the upper half, and the upward reach from mid-rail at the slow corner was 0.18 bank steps against 1.3. The gates are now AC-coupled through cap_cmim and biased at about 1.0 V from a divider that returns to ct, which centres the C-V step in the window at every corner.

Kvco read low with stepped vtune
   The first vco bench stepped vtune within one transient. The varactor's gates settle only through their feeds and the bias filter (0.4 us and 2 us), so each step coupled about 15% into the gates and stayed, and Kvco read up to 25% low. Each tuning voltage now runs as its own transient from its own operating point, and the feeds were cut to 5 kohm, which also moved a pole-zero doublet near 350 kHz out of the loop's band.

Regulator state depends on vtune
   Starting a tuning point from another point's regulator state left about 10 MHz of drift over 30 ns. Each point is now seeded from the same point of the previous code.

vref filter pole
   The vref filter was meant to sit at 200 kHz, but 52 kohm and 2.4 pF put its pole at 1.28 MHz, so vref carried 41 nV/√Hz at 1 MHz and the pn bench gave -87 dBc/Hz from vref alone at the typical corner. The filter is now 520 kohm and 30 pF with its pole near 10 kHz, which leaves about 1.1 nV/√Hz.

Phase noise still missed
   Attempt 1 is the vref filter above. With it the pn bench gives -90.6, -100.3 and -91.5 dBc/Hz at tt, slow and fast (clean-clone CI run, schematic, estimate) against -112, and vref's share falls to -119 to -133 dBc/Hz. The regulator's own 29 nV/√Hz on ct at tt, through the frequency's sensitivity to ct, then sets the total, and the core devices alone give -108 to -109 dBc/Hz.

   Attempt 2 makes the regulator's first stage quiet. .noise of the bench at its DC point showed that the 20 uA pair and its mirror, all four at thermal noise, gave nearly all of the 29 nV/√Hz. The stage now runs 1 mA through a 2400 um hv pair. .noise gives 3.2, 4.4 and 2.5 nV/√Hz on ct at tt, slow and fast, against 28.7, 38.6 and 22.1 before. The pn bench gives -105.7, -107.4 and -104.9 dBc/Hz (``signoff sim signoff/pll.toml pn --corner X``, schematic, estimate), with the regulator's share at -111.0, -118.4 and -111.5 dBc/Hz. The product of the noise on ct and the sensitivity to ct fell by 20.3 dB at tt and 19.9 dB at fast. The core devices now set the total at every corner (-107.7, -108.3 and -106.4 dBc/Hz). The vco bench at tt met every row, with the lowest and highest frequency at 3.798 and 4.601 GHz (3.797 and 4.597 before). The vco bench was run at slow and fast only after attempt 3.

   Attempt 3 makes the core quieter. The lv follower gave about 80% of the core's noise at 1 MHz as flicker, so it is now 32 by 0.5 um in place of 8 by 0.13 um, and the hv gate's coupling capacitor is 0.6 pF in place of 1.18 pF. The pn bench gives -106.2, -108.0 and -106.0 dBc/Hz at tt, slow and fast (``signoff sim signoff/pll.toml pn --corner X``, schematic, estimate), with the core's share at -109.1, -109.6 and -108.3 dBc/Hz and its 1/f³ corner at 227, 357 and 173 kHz. The core's white part, about -110 dBc/Hz at tt, and the regulator's share (-110.2, -115.5 and -111.1 dBc/Hz) keep the total above -112. The smaller capacitor raised the sensitivity to vref at the 4.2 GHz setting, so against attempt 1 the product of the noise on ct and the sensitivity fell by 19.5 dB at tt and 19.5 dB at fast, against the more than 20 dB that was wanted. The conversion of amplitude into frequency is not reduced. The vco bench meets every row at tt, slow and fast with the curves 60 to 95 MHz higher, and the power deck gives 32.3 mW at tt.

pn bench's harmonic method and its settling check
   A first method that read the core's and the coil's noise at the offset and at f0 to 8 f0 and weighted each by the matching Fourier coefficient of the kick sensitivity agreed with a coil tank at Q 10 and a noiseless tanh limiter within 0.1 dB (-127.10 against -127.16 dBc/Hz). On the oscillator it gave -106.95 and -107.12 dBc/Hz at tt and fast (``signoff sim signoff/pll.toml pn --corner X``, schematic, estimate). It required each slow source's frequency to be read after five fitted time constants of the regulator, which is about 30 ns at slow, so a 150 ns segment failed the check and a 175 ns segment (about 25 minutes a corner) was not run to its end. The same runs showed that kicks spaced for 4.1 GHz all land at one phase near 4.08 GHz, which put the tank case 20 dB off. The kicks are now spaced for the frequency measured at the setting, and the bench fails when they leave more than a tenth of the cycle unsampled.

   A single exponential fitted from 6 ns after each move then replaced the five time constants. In scratch runs of the sensitivity run at code 16 on the schematic, at slow it did not describe the regulator's answer to the old 40 mV fall of vref (0.5 MHz rms, and the later half alone moved the value by 10 to 22% of the move), because the first nanoseconds and the tail have different time constants. Each source now moves up by 20 mV and back, the fit starts 15 ns after the move, and each segment lasts 80 ns, so the fit spans 65 ns, about twice the longest time constant fitted at slow (32 ns). At tt and fast the regulator settles within 15 ns, and a single exponential then followed a drift of 1 to 2 kHz/ns with a time constant of up to 1.4 us and extrapolated it by about 0.9 MHz. The fit now keeps its time constant within the span and, where that fails the check, adds a straight line that is read at the instant between the up and the back segment.

Core's 1/f³ corner counted its flat noise
   The first runs of the harmonic method gave a 1/f³ corner of 3.3, 1.9 and 4.6 MHz at tt, slow and fast, because the whole mean coefficient's part at the offset was counted as flicker. A .noise sweep of the core at the rising crossing (tt, 4.2 GHz setting) gives 2.15e-20 A²/Hz at 1 MHz but a flat 1.1e-20 to 1.2e-20 from 4 to 20 MHz, so about half of the reading at the offset is not flicker. The core is now read at 10 MHz as well, and only the part that falls tenfold counts toward the corner. The phase noise at 1 MHz does not change.

pn bench's code search out of tries
   With a trial follower of 32 by 1 um the frequencies moved down by about 200 MHz, and the pn bench's search for the 4.2 GHz code went from code 16 to 6 and then 4 and stopped after its three tries with "no run settled the code". The search now has five tries.

Regulator held off by its own Miller capacitor
   The first quiet regulator kept the 200 uA second stage with its 5.2 kohm load and scaled the Miller capacitor with the pair's gm to 21.6 pF. A 40 mV fall of vref in the pn bench's sensitivity run then left ct 33 mV high for 25 ns. n1 fell faster than the load could lift pg, so the capacitor dragged pg down and turned the pass device further on. With 5.4 pF the loop rang instead. The second stage now runs about 1 mA into a 1.2 kohm load, and the capacitor is 15 pF, which keeps the first stage's gain-bandwidth near the old one. ct then follows the same ±20 mV steps as fast as with the old regulator. The second stage's device is 400 um wide because at 200 um its gate sat at 0.99 V at the slow corner, which left the pair 37 mV across drain and source, and ct sat 37 mV under vref.

Model filter fit lost after the vref filter change
   In the clean-clone CI run the model bench's five-element filter missed the AC run of lpf by 0.2 dB and 3 to 12 degrees at every corner, so it printed no lock time or fractional spur. The filter deck returned the varactor network's bias divider to vref, and that divider's current from vdd_osc, through the 520 kohm of vref's new filter, lifted vref to 1.84 V at tt. The varactor then sat at the wrong bias behind a high-impedance common mode. With ct held at 0.47 V by an ideal source the same deck fitted within 0.17 dB and 2.0 degrees, which confirmed the cause. The filter deck now loads vtune with the whole oscillator at code 16, so the regulator holds ct at vref as it does in the loop, and the fit misses by 0.03 dB and 0.5 degrees or less at tt (scratch run of the filter deck on the schematic).

First kick read the start-up drift
   In the pn bench's kick run the first kick's step came out at 2.7 ps against 0.2 to 0.3 ps for its neighbours in phase, because its fit reached back into the first periods after the seeded start, while the period was still moving. The first kick now looks back only as far as the kicks' spacing, and the kicks begin 15 ns into the run.

Stress read at the seeded start
   Taking lv stress over each whole seeded run gave 1.60 V on the varactor's gate at code 0, 0.28 ns into the run, against 1.45 V in the run from the DC point. The peak comes from starting the tank from .ic, not from the circuit. Stress is now read over the whole start-up run from the DC point and over each seeded run after its start.

Varactor gate over its rating when cold and slow
   At ss, -40 C, 1.26 V and 2.625 V the vco bench gives 1.687 V from the varactor's gate to its bulk, against 1.65 V. The swing, which follows twice ct, reaches 1.06 to 1.10 V there, and the gate bias takes 0.28 of vdd_osc. After the core change for phase noise the same run gives 1.703 V with a swing of 1.07 to 1.12 V. Not fixed yet: the gate bias must come without the 2.5 V supply and the swing must be bounded when cold.

Varactor bias started 4.7 mV low
   In the first transient of the tuning subcircuit alone at tt, the start divider brought vbias to 4.7 mV under its settled value, because its PMOS supply switch (20 um) dropped 31 mV in series with the top resistor. The switch is now 40 um wide and the top resistor 0.2 um shorter, which also makes up for the output switch's channel charge. The startup bench at tt now gives 0.26 mV of drop across the filter resistor at 0.43 us.

Start pulse of the varactor bias ending inside the first count
   With 500 um of rppd in its delay the pulse lasted 0.41 us at slow in the subcircuit alone, so vbias would have been released just before the first count's window. The delay resistor is now 375 um and the pulse lasts 0.22 to 0.31 us over the corners.

Coarser steps in the pn bench's runs
   To cut the pn bench's CPU, scratch copies of the bench ran the slow sources' runs at a 10 ps step in place of 5 ps and the kick run at 4 ps in place of 2 ps (``signoff sim signoff/pll.toml pn --corner tt``, schematic, 4.0 GHz setting). The 10 ps step read the sensitivity to vref 4% low, which moved vref's and the regulator's shares by 0.34 dB, and because each time point then took more iterations the three runs took 327 s of CPU against 441 s. The 4 ps kick run, with 16 or with 20 kicks, put the core's share 0.4 dB low and ran 2.5 MHz lower, as trap's frequency error grows with the square of the step. Both steps stay as they were.

Sensitivity run with the sources moved in turn
   A single sensitivity run that moved vref, the varactor's bias and vdd_osc up one after another and took all three back together read the bias's share 0.6 dB low against a run for each source (scratch copy of the pn bench at tt, schematic, 4.0 GHz setting). Once vref has moved, its divider to ct drags the varactor's bias through the bias filter for far longer than a segment, and the level at the end of the next segment counted that drift as part of the bias's own move. The bias now moves up and back before vref moves, and vref and vdd_osc then move up together and go back one at a time.

pn bench over its CPU budget
   CI's CPU budget allows the pn bench 400 s of CPU a corner. With its decks side by side it took 1,408 s at tt, and with one ngspice at a time, a single sensitivity run in place of three and the code search reusing its runs it took 1,367, 1,284 and 1,141 s at tt, slow and fast, on a machine shared with other jobs. Each corner makes about 251,000 time points of 4 to 6 ms each on the full oscillator with its loads, and the sensitivity runs make two thirds of them, because each move needs 80 ns to settle at slow. The coarser steps tried above moved the figures by more than the 0.3 dB that a cut may move them. Not fixed yet.

Code sweep in one run a tuning voltage
   To save CPU, the vco bench was tried with the bank stepped through every code in one transient at each tuning voltage, each code getting 3.5 ns. At the fast corner the codes after a change of many bits (7 to 8, 15 to 16, 23 to 24) read up to 13 MHz low, and code 16 read 25 mV low in swing, against runs of their own. The bank's step disturbs the varactor's gate feeds, which settle over about 10 ns, and the next codes start from that state. Each point keeps its own run from its own operating point.

Oscillator runs at coarser steps
   Steps longer than 5 ps were tried on the oscillator to save CPU. At 8 ps the trapezoidal rule read the tank about 12 MHz lower near 4.5 GHz at the fast corner (vco bench, code 1), and every step took more iterations, so a nanosecond of simulation cost only about 17% less. At 15 ps the sensitivity run for the varactor's bias at the fast corner and the start-up run at tt both stopped with "timestep too small" on vtune. At 12 ps the start-up run finished, but the drop across the varactor bias's filter resistor at 0.43 us moved from -0.07 to -0.66 mV and the frequency error there from 0.02 to -1.01 MHz, so coarse steps also move the varactor's mean charge. The vco, pn and startup benches keep 5 ps. Only the pump bench's tuning curve runs at 8 ps, where its reference spur moved by 0.4 dB against a margin of 22 dB.

Shorter kick spacing in the pn bench
   Kicks eight periods apart in place of ten, which leaves three settled crossings on each side of a kick, put the core's share at the 4.0 GHz setting 0.40 dB lower at tt (-112.74 against -112.34 dBc/Hz, ``signoff sim signoff/pll.toml pn --corner tt``, schematic, estimate) and left the coil's within 0.01 dB. Refitting the ten-period kick runs of tt and slow with only three crossings on each side had moved the core's share by 0.03 dB at most. In those refits the crossings before a kick lay seven to ten periods after the one before, but in the eight-period run they lie five to eight periods after it, where the amplitude is probably still recovering. The kicks stay ten periods apart.

Shortened sensitivity run stopped early
   The first run that sized the 4.2 GHz setting's sensitivity run from the regulator's time constant gave segments of 38.8 ns, and the bench rejected the run as stopped early (tt, schematic). The deck prints the stop time to four digits, so the run ended more than the allowed 1 ps away from the planned stop near 204.04 ns. The bench then reran the setting with 80 ns segments, as it does whenever a shortened run fails. Segment lengths are now rounded up to whole nanoseconds.

Short return segment inside a shortened sensitivity run
   With the segment after the varactor bias's return cut to 30 ns, the 4.2 GHz setting's run at fast, sized at 38 ns a segment, failed its later-half check on that segment (299 kHz against 200 kHz) and was rerun with 80 ns segments, so the pn bench took 827 s of CPU at fast against 692 s before (``signoff sim signoff/pll.toml pn --corner fast``, schematic). The figure moved by 0.04 dB. The 30 ns return segment now applies only to full 80 ns runs, and a shortened run keeps its own length there, as before the cut. Run again at fast after that change, the 4.2 GHz setting kept its 38 ns segments, the figure read -107.36 dBc/Hz and the bench took 657.6 s of CPU.

Short segment after the varactor bias's move up
   Cutting the segment after the bias's move up to 30 ns as well put the sensitivity to the bias at slow 19 and 15% under the clean-clone run of commit 8c6bdbd (-115.0 and -121.1 against -142.8 MHz/V at 4.0 GHz, ``signoff sim signoff/pll.toml pn --corner slow``, schematic), with the run started from the kick run's end and 10 ns and then 30 ns of rest before the move. The move up leaves a tail of about 8 ns at slow that a 15 ns fit does not resolve, while the return settles within 2 ns. The total moved by 0.04 dB at most, because the bias's share lies 15 dB under it. That segment now lasts 50 ns, which leaves the sensitivity 7% low, as the 30 ns return segment alone had.

Start-up drift fitted from earlier
   Refitting the clean-clone start-up runs with the frequency's drift fit starting at 0.35 us in place of 0.45 us put the frequency's error at 0.43 us at 5.38 MHz at slow against 0.73 MHz, because the varactor bias's start pulse lasts until 0.31 us after enable there and its end is still in the fit. The fit now starts at 0.43 us.

vref read at its move up
   To save a segment of the pn bench's sensitivity run, vref and vdd_osc could each be read where they move up. Rereading the clean-clone runs of commit 8c6bdbd, the sensitivity to vref from its move up differed from the move back by -0.15 and -0.23 dB at slow and by up to 0.1 dB at tt and fast, which would move the total by about 0.1 dB at slow. The run keeps its five moves.

vdd_osc bounded in place of its own segment
   To cut the pn bench's sensitivity runs, vdd_osc was no longer moved, because its 20 mV step moves f by only 40 to 200 kHz, under the fit's 200 kHz floor. Its sensitivity was bounded from two AC runs of the bench at its DC point as the sensitivity to vref times the larger ratio of the supply's gain to vref's gain on ct and vcore, plus the sensitivity to the varactor's bias times the supply's gain to the bias, all at 1 MHz. The bound read 20 to 39 MHz/V against -1.9 to -10.4 MHz/V from the step, because the regulator rejects the supply at 1 MHz about ten times less than after settling, and it put the supply's share at -131 to -137 dBc/Hz, which moved the total by 0.02 dB at most. With vref going back straight after the segment that follows its move up, each run had four segments. At tt every other figure stayed within 0.03 dB and the sensitivities within 0.7% of the bench before the change, run beside it, with 22% fewer time points in the sensitivity runs. At slow the sensitivity to vref read 2.3 to 2.5% low (-1136.1 against -1162.3 MHz/V at 4.2 GHz) and the total 0.12 dB low (-106.73 against -106.61 dBc/Hz), because the regulator's tail of about 31 ns is still in the fit of the segment after the move up, as when vref is read at its move up (above). Holding vref up for a second segment in runs of 80 ns segments put slow back within 0.03 dB (-106.58 dBc/Hz, -1166.6 MHz/V), but then slow runs as long as before, and at fast the longest time constant after vref's moves (13.4 ns) sized the 4.2 GHz run at 54 ns a segment against 36 ns before. ``signoff sim signoff/pll.toml pn --corner X``, schematic, estimate. The bench keeps its five moves.

Start-up kicks with merged time points
   The startup bench printed the three start kicks' times to five digits, so the second and third kicks' points at 140 and 200 ns rounded onto each other and ngspice warned of non-increasing PWL time points. The times are now printed to seven digits.

Oscillator benches over their CPU budgets
   CI's budget allows the vco bench 400 s, the pn bench 600 s and the startup bench 300 s of CPU a corner. After the cuts in the document "Verification" (section "Bench CPU") they take 366 to 420 s, about 616 s at slow on a quiet machine and 645 to 730 s on a loaded one, and 257 to 296 s. Every vco point is a run of its own, and each one's operating point from the seeded state takes dynamic gmin stepping, about 0.7 s of its 4 s. In the pn bench at slow the two sensitivity runs take about 190 and 200 s and the two kick runs about 75 s each. The vref and vdd_osc moves need 80 ns each at slow and at the first setting, and reading them at their moves up would move the total by about 0.1 dB (above). The vco bench at fast and the pn bench at slow are not fixed yet, and the startup bench at fast is within 4 s of its budget.

Band's low end lost with bcs passives when hot
   With ss devices and bcs passives at 125 C, vdd 1.14 V and vdd_osc 2.375 V, the vco bench gave 4.0190 GHz at code 31 with vtune at 0.3 V and 4.0566 GHz at mid-rail, so the bank search ended at code 31 with its count above the target and raised cal_fail for every N below about 27.05. The fixed capacitor had been sized at the three corners, where the slow corner's wcs capacitors hid the 10% spread of cap_cmim: the bcs capacitors raised code 31 by 4.8% over the slow corner. At the other passive crossing, ff devices with wcs passives at -40 C, code 0 sat at 4.5203 GHz at mid-rail (1.14 V, 2.375 V), so the band had room to move down. The fixed capacitor xcf is now 10.9 by 10.9 um (about 180 fF) in place of 6.4 by 6.4 um (62 fF). A first size of 11.3 by 11.3 um put code 31 at 3.9069 GHz at mid-rail at the low end's crossing but code 0 at 4.2562 GHz at the high end's (ff, wcs, -40 C, 1.26 V, 2.625 V), 40 MHz above the 4.2164 GHz that the search needs there against 78 MHz of room at the low end, so the capacitor was cut to split the room. The search needs code 31's mid-rail frequency one count (15.2 MHz) under 4.0 GHz and code 0's one count (16.4 MHz) over 4.2 GHz. With 10.9 um the vco bench gives code 31 at 3.9214 GHz and code 0 at 4.2795 GHz at mid-rail at those two crossings, 64 and 63 MHz past those bounds (``signoff sim sweeps/crossings.toml vco --corner ss_bcs,ff_wcs``, schematic). The fault went unseen because the vco bench ran only at the project's three corners; the crossings configuration now runs it, and the model bench, at the passive crossings and the supply and temperature ends. At a given frequency the tank's total capacitance, the bank step and Kvco stay as they were, so the bandwidth and phase margin move only with the codes: 1.273, 1.098 and 1.731 MHz and 54.9, 53.7 and 55.4 degrees at tt, slow and fast (``signoff sim sweeps/crossings.toml model --corner X``, schematic) against 1.284, 1.088 and 1.724 MHz and 55.3, 54.0 and 55.6 degrees in the clean-clone CI run of commit 446ad64. The pn bench gives -107.31, -106.90 and -107.50 dBc/Hz (``signoff sim signoff/pll.toml pn --corner X``, schematic, estimate) against -107.17, -106.61 and -107.38 in that run, and lv_stress at ss, -40 C, 1.26 V and 2.625 V stays at 1.702 V (own runs before and after).

vco bench stopped on its first step at a crossing
   With ff devices and wcs passives at 125 C, 1.26 V and 2.625 V the vco bench stopped at code 2 with vtune at 0.3 V: ngspice gave "Timestep too small" on vtune 50 fs into the seeded run. The same deck ran without the tank's kick, and with 10 Gohm from every node to ground (``.option rshunt=1e10``, as the power deck has), which draws under 1 nA a node. A point that stops on its time step now runs once more with that shunt, and the bench names such points and prints their count (``shunted_points``). Any other failure, or a second stop, still fails the bench.

Divider
-------

CML latches at the slow corner
   Three stacked levels (tail, clock, data) do not fit in 1.14 V with the kit's thresholds, so the latches barely switched. The clock transistors are now the latch tails, biased as mirrors of the reference diode.

Swallow gate levels
   The first swallow gate's levels were too low. It now sums currents into unequal rppd loads (1.2 kohm and 420 ohm), which set the threshold between none and one input high.

Converter missing pulses
   An AC-coupled, self-biased converter let its bias follow the signal over the long divide-by-3 cycle and missed pulses; a cross-coupled keeper added to it latched at the slow corner. The converter is now DC-coupled.

Floating nodes at DC
   The single-phase flip-flops leave nodes floating in the operating point, which failed at the slow and fast corners. The divider deck adds a 1 Gohm shunt on every node.

Second div_clk pulse at the slow corner
   In the first CMOS cell the modulus flip-flop takes modin and out, and modin falls only one clock-to-output delay of the next cell after out rises. At ss, 125 C and 1.14 V those two delays added to 440 ps against a 435 ps clock period, so modin was still high at the next edge and div_clk pulsed twice a period (41 wrong periods in the divider bench). The stages in that loop were widened, which gives 333 ps within the 415 ps period at 4.65 GHz.

Double swallow at some input frequencies
   In the transistor loop at 4.17 GHz every period with p0 set counted one cycle too many, although the divider bench at 4.6 GHz passed. S (modin and p0) rises 367 ps but falls 456 ps after the first flip-flop switches, so at some input periods one modin pulse reached two swallow points. No single timing point avoids this over 3.8 to 4.65 GHz at every corner. A swallow detector now clears the held p0 from the state that follows a swallow until modin falls, and the divider bench runs at 3.9 GHz as well as 4.6 GHz.

Unjudged periods before a change
   The divider count judged the first ten periods of each ratio, and the plan holds most ratios for eleven, so the last period before a change, in which the late ratio bits move, went unjudged at 7 of the 10 changes inside a span (clean-clone run of commit 8c6bdbd, every corner). A late bit taken in that period would have passed. The count now judges every period of each ratio and needs at least ten at 4.6 GHz and three at 3.9 GHz.

First drawing of the first CML cell
   The first drawing placed every device of the cell in one row under a routing channel, 326.7 by 87.3 um with 729 fF of extracted wiring and 12 to 31 fF on each latch output, against the 3 to 5 fF that the schematic had estimated. Extracted, it divided at tt and fast but gave no output at 4.65 GHz at slow, and the divider bench at slow lost div_clk. With every extracted capacitor halved it still missed swallows at slow, so the schematic itself had too little speed margin for real wiring. The drawing was not taken into the benches. A resized schematic with a stronger hold tail in each latch passed the cml bench at every corner with 15 fF on each latch output and 30 fF on each clock line. Its first compact drawing (135.2 by 42.7 um, 366.7 fF) still gives one wrong period at 4.65 GHz at slow, because the outputs of latches 2 and 4 carry 21 to 36 fF, so neither is in the benches yet. A load resistor drawn three times its length, first meant as the layout fault, is caught by LVS here, which compares the resistors' lengths.

Output buffer
-------------

No gain from inverters at the slow corner
   A chain of self-biased inverters did not amplify at ss, 125 C and 1.14 V, where an lv inverter at its threshold gains about 1.4 at 4.2 GHz, and a fanout-of-3 taper lost swing and gave 37% duty. Two CML stages, fanout-one gain stages and a fanout-of-2 taper fixed it.

Duty drift
   DC-coupled stages with slow edges amplified their offsets and the duty drifted to 64% at the slow corner. One stage in the middle of the chain is re-centred by its own feedback resistor.

Divider cell as a load
   The divider cell's input coupling capacitors cut the oscillator buffer's swing at the slow corner, and the output swing fell to 85%. The second CML stage restored it.

No clock at the slow corner's supplies when cold
   With ss devices and 1.14 V the buffer passed no clock at -40 C and kept 10 of 25 pulses at 27 C, and with bcs passives it stopped at 125 C too (buffer bench on the crossings, schematic). The slow corner itself, at 125 C, passed. An inverter held at its own threshold draws only 8 uA at ss, -40 C and 1.14 V, where both of its devices sit below threshold, and gains less than one at 4.2 GHz. The two self-biased inverters still passed the clock, but the DC-coupled stages after them could not overcome their own offsets, and the duty cycle collapsed along the taper. Re-centring every inverter on its own threshold did not help, because the swing then shrank from stage to stage. A differential pair with a mirror load now converts the CML swing. Its tail current does not depend on the inverters' thresholds, so its output slews through most of the supply. One self-biased inverter re-centres that output and a taper drives the load, and the second CML stage is no longer needed. Over tt, ss and ff devices, ss with bcs and ff with wcs passives, 1.14 and 1.26 V and -40, 27 and 125 C the swing is at least 100.4% and the duty cycle 47.6 to 51.1% (``make crossings``, schematic). Driven by the oscillator itself at code 16 with vtune held near mid-rail (the power deck with clk_out recorded, schematic), the output swings 104.3% of vdd at ss, -40 C and 1.14 V (4.17 GHz), 103.3% at 27 C and 100.0% with bcs passives at 125 C (4.34 GHz). The row clock_out_cold keeps the slow corner's supplies at -40 and 27 C in CI.

Operating point of the power deck
   The power deck's operating point failed at mid-rail and at the fast corner, and without the regulator's .ic it settled with the regulator off. The detector is held through the operating point, a 10 Gohm shunt is set on every node, and the regulator keeps its .ic.

Pump
----

Mirror output resistance
   A plain lv NMOS mirror changed 14% over the vtune window even at L = 4 um. The sources are now cascoded weak-inversion units with a wide-swing bias.

Long reset pulses
   The first reset chain gave 0.94 ns reset pulses. A two-inverter delay with stronger gates gives 0.29 ns.

Mis-trimmed UP current
   A DC sweep counted the offset current inside the UP current, so the UP base came out 4.7% high. Currents are now measured against the state with both switches off.

Hold switch leakage path
   With a 1.5 kohm hold switch the pump's offset current put vtune 13.9 mV off vmid in hold, against 10 mV. The switch is now about 250 ohm (3.7 mV).

Pump bench's lock at the fast corner
   After the varactor was AC-coupled, the pump bench's integer lock at the fast corner did not settle within its run: vtune fell to 0.07 V within 70 ns of the release, stayed there for about 500 ns and recovered only after about 600 ns, so the coherent ripple was not measured. The detector is released 0.2 ns after a reference edge, but the settled feedback edge trails that edge by about 0.43 ns, so the detector pairs the feedback edge with the next reference edge and pumps down for most of a period. At the fast corner the next feedback edge misses the reset and the wrong pairing persists. The detector is now released 0.2 ns after the reference's falling edge, as in the loop bench, and the bench fails unless the first pulse after release is UP. With that, the pump bench at the fast corner settles and gives -65.9 dBc and 2.7 mV of hold error (schematic, ``signoff sim signoff/pll.toml pump --corner fast``).

Slow settling in the pump bench
   Holding the detector for three periods let the offset current pull the pump node down by 100 mV. The detector is released after one period, starting with the phase lag that the offset current needs.

Logic
-----

Watchdog blind in lock
   The first watchdog sampled a reference-domain toggle on div_clk. In lock the MASH puts the divided edges alternately just before and just after the reference edges, so the sampled toggle read the same value at every edge, and the watchdog raised lol about 27 cycles after release. The watchdog now samples a two-bit Gray count of reference cycles, which moves by two between such samples.

Loss of lock during acquisition
   With the slip and monitor rules armed from the release, 250 of the 534 start-ups of the sweep raised lol while acquiring. The divider keeps counting NINT for the first few periods after release while the MASH's run signal crosses into div_clk and fills its pipeline, so the divided edges gain up to about 0.3 of a reference cycle. The detector's proportional kick then takes vtune out of the monitor's window for some tens of cycles (0.63 V to 0.2 V on the fast table at N = 27.995). The slip and monitor rules are now armed 256 cycles after release, and before that a slip or a trip only restarts the lock count. Every start-up of the sweep then locks without lol, and the railed loop still raises lol 256 cycles after release with the monitor and 462 cycles after release without it.

Lock claimed through a recalibration
   On a recalibration the bank moved to code 16 on the same edge that the sequencer left tracking, half a cycle before hold rose, and locked stayed high for that half cycle. The bank now returns to code 16 one cycle after hold has risen, and locked is gated by hold.

Asynchronous resets that never acted
   The reset test first started with rst_n low at time zero, which makes no falling edge, so the divided-clock flip-flops kept unknown values until their first clock and the bank went unknown in the search. In the verilated bench the reset synchronisers start at zero, so their outputs made no edge either and the MASH began from p = 0 in the first run of each instance. Both benches now release the synchronisers and then take rst_n low, as a real reset pulse does. The RTL was not changed, because a real asynchronous reset acts on its level.

Lock flag after 16 us
   With a single count of 1024 stable cycles, ``locked`` could rise no earlier than edge 2,404 after the sequencer's start, about 16.04 us after reset release, although the frequency was within 10 ppm by 12.0 to 12.9 us. A count that starts within the 256-cycle acquisition window now needs 576 cycles, which bounds the rise at 14.77 us and still exceeds the 500-cycle run between slips of a loop railed 0.4% off. After a loss of lock the count stays at 1024.

Ratio taken outside the range
   Only NINT was checked when written, so any N from 26.0 to 28.99998 was taken and the loop could lock outside 4.0 to 4.2 GHz. Checking each register write against the ratio it forms with the other register would refuse some changes in either order (28.00 to 26.80, for example), so the NFRAC write now takes the written NINT with it and refuses a pair outside 26.67 to 28.00 with a sticky flag.

STATUS locked while the pin was low
   STATUS bit 0 read the detector's state before the gating by hold, so a read in the cycle after a recalibration or a disable showed locked while the pin was already low. It now reads the pin's state.

Low end of the ratio range above 4.000 GHz
   The low end was the NFRAC step nearest 26.67 (NINT 26, NFRAC 43909, 4000.5 MHz), so a request for 4.000 GHz was refused and the loop stayed at its last good ratio. The end is now the step nearest 4.000 GHz with the dither (NFRAC 43691, 4000.0019 MHz), and the search's target takes the same dithered mean.

Fraction paired with a kept NINT
   A refused NINT write left the NINT in use pending, so the next NFRAC write formed a ratio that was never written (NINT 29 then NFRAC 0 over 27.75 locked at 4050 MHz). A refused NINT write or a refused pair now voids the pending NINT until NINT is written again.

Short relock count after an automatic recalibration
   The flag that selects the 576-cycle count was set whenever the sequencer left tracking, so the relock after an automatic recalibration needed only 576 cycles, not 1024. The flag is now cleared on a loss of lock and set only by reset, enable or a written recalibration.

Dither running at a whole ratio
   With the dithered MASH, NFRAC 0 gave ratios 27 to 29 with a mean of NINT + 2^-17, so 4.2 GHz ran 1.1 kHz high with MASH noise and sparse early carries, and the lock sweep took 16.9 us at N = 28.00. At NFRAC 0 the MASH now feeds 0 and holds its accumulators clear. A first Icarus check of the integer mode ran 400 edges and passed a copy whose mode was disabled, because a step of 1 from a clear accumulator first carries out of the second stage after about 512 edges. The check now runs 2,000 edges.

NINT read back the pending value
   NINT read the value last written, not the one in use, so NINT 26 written alone in SETTLE over 28.00 read 26 while the loop searched and locked at 28 (STATUS 0x0501). NINT now reads the ratio in use, as NFRAC does, and a NINT written alone does not read back until an NFRAC write takes it.

Make targets in a folder with a space
   ``mk/logic.mk`` named its targets and prerequisites from ``$(abspath ...)``, and make splits every name at a space, so ``make check`` stopped at once in a clone whose path had one ("No rule to make target"). The targets are now named from the project root, where make runs. The logic bench's Verilator build failed in the same folder, because Verilator's make refuses a build folder whose path has a space. The objects are now built in a temporary folder, and only the library and the build log are kept.

Loop model
----------

Phase margin under 50 degrees once the varactor loads vtune
   The model bench at tt gave 49.4 degrees at N = 28 on code 12, where the local Kvco is 181 MHz/V, and 50.0 degrees at fast (``signoff sim signoff/pll.toml model``, schematic, first filter). The varactor network adds 0.4 to 0.7 pF to the 1.0 pF drawn as C3, which pulls the third pole down, and the loop gain had been set for 150 MHz/V where the locked voltage gives 145 to 195 MHz/V. C3 is now drawn at 0.5 pF, so the total on vtune stays near 1 pF, and R1 is 9.9 kohm with C1 at 52.2 pF, which keeps the zero in place and lowers the loop gain by 10%.

Bench named like the model package
   ``benches/model.py`` shadowed the package ``model`` whenever ``benches/`` came first on the path, and ``model`` was then a namespace package, which loses to any plain module of the same name. The bench and the tests failed with a circular import. ``model`` now has an ``__init__.py``, the bench and ``tests/conftest.py`` put the root first, and every module imports ``model`` before ``pump``, which puts ``benches/`` first.

Filter fit with one free direction too many
   A fit of all five filter elements to the AC run traded C2 against C3 and ended at 0.04 pF for C3, because the transimpedance fixes only four numbers: the zero, the total capacitance and two pole terms. R3 is now tied to R1 by their drawn rppd sizes, and the fit stops at 50 MHz, above which the parts' own parasitics add a zero.

Search ending on a code without a curve
   At the slow corner the search at N = 26.67 ended on code 21, which had only its mid-rail point. The codes had been chosen on a plant whose mid-rail points came from short runs, and the whole-window runs moved those points by a few MHz. The choice is now repeated on the new plant, at most three times, and the bench fails if a chosen code still lacks its curve.

Jitter over the limit at tt and fast
   The model bench's jitter estimate gives 2.49 ps at tt and 2.41 ps at fast against 2.0 ps, while slow holds with 1.59 ps. The oscillator's share is 2.17 ps at tt and 1.55 ps at fast, because the pn estimate at the jitter's case is -90.7 and -91.6 dBc/Hz at 1 MHz, set by the regulator's noise on ct (see "Phase noise still missed"). At fast the MASH adds 1.80 ps through the widest loop (1.71 MHz). No change aimed at the jitter alone was made. Without the oscillator's share the other sources give 1.24 ps at tt and 1.84 ps at fast, so fast also needs less MASH noise through the loop, from a narrower loop or a smaller Kvco·Icp spread. The regulator's and the core's changes for phase noise (see "Phase noise still missed") then brought the oscillator to -106 to -108 dBc/Hz, and with the re-centred filter (R1 10.9 kohm) the model bench gives 1.58, 1.44 and 1.84 ps at tt, slow and fast (``signoff sim signoff/pll.toml model --corner X``, schematic, estimate).

Spur and jitter swept past the fractions k/2^m
   The model bench stepped N by 0.02 from 26.67, so its spur and MASH jitter sweeps reached only odd hundredths and never F = 1/2, 1/8, 3/8 or 1/16, where the undithered MASH 1-1 repeats in a few edges. At F = 1/8 its pattern gave a line of -9.55 dBc at 9.375 MHz before the loop, inside the loop's skirt. The MASH is now dithered (a 17-bit first accumulator fed with 2F + 1), and both sweeps take every NINT + k/128 and both ends as well.

Sparse carries after release with the dithered MASH
   With the dithered accumulators cleared on hold, the model bench at tt gave 16.9 us of lock time at N = 27.000 and 28.000 against 15 us. At F = 0 the second stage then carries only every few hundred edges at first, and each lone carry moves the frequency by about 28 ppm. Loading the first accumulator with 2^14 cured those ratios but left N = 27.75 unsettled in the event model, because at F = k/2^m the second stage's gain over one pattern is 2^m times the start value plus 2^16. The first accumulator is now loaded with 0x0aaaa, near a third of full scale, which keeps that gain about 2^17/6 or more from zero for every m.

Planner's divided edge off its count at N = 28.00
   With the integer mode, ``make loop-high-early`` (N = 28.00, start lag -1,530 ps) ran its settling run and then stopped in the re-plan with "1 divided edges of the planning runs missed their count". The start pulls vtune down to 0.27 V, past the curve's first breakpoint at 0.25 V. Inside a Gauss-Legendre step the kink cost up to 0.003 cycles, and that error changed whenever the edge search moved its span across a change of step count, so the phase jumped near the root. The event model now cuts a step where vtune crosses onto another straight run of the curve, found by bisection on the filter's modes, so every part is smooth. On the run's own plant the re-plan then gave 4.91 us, and a unit test holds the phase within 1e-7 cycles across changes of step count next to a kink.

C1 fault lost at slow through a counted edge miss
   In the clean-clone run of commit aa5dc38 the C1 fault (``lpf_c1_area``, C1 at a tenth of its area) was caught at tt and fast but not at slow, so the run ended with ``SIGNOFF FAIL``. With the patched filter the phase margin falls to about 10 degrees, and at slow one of the lock sweep's 267 start-ups (N = 27.49375) had a divided edge 0.013 cycles off its count in the event model. The sweep counted that case as never locking, and the bench then exited with an error, so signoff discarded every figure of that corner, phase_margin among them. The bench now leaves lock_us out when a case never locks, so the lock_time row fails as not measured, and exits normally, as it already did when the filter fit missed. Why the event model misses that edge with the patched filter is not known yet.

Model bench over its share of the CI run's CPU
   With its block runs one at a time, ``signoff sim signoff/pll.toml model --corner tt`` took 1,648 s of CPU (schematic), and the C1 fault reran the bench at every corner, so the bench and its fault took about 7,800 s of the CI run's 12,000 s. Three causes stood out. The event model of the lock sweep bisected for every crossing of a breakpoint of the tuning curve in about fifty filter evaluations, and the driver integrated every span twice, once in the edge search and again when it advanced to the edge it had found. The bench ran every code at mid-rail, though the search reads about half of them. The reset run held eight periods, though every pulse from the second period on is the same within 0.01 ps. The crossing is now found by Newton steps from both ends of the bracket in about ten evaluations, the driver takes the edge search's last span, the search's codes alone get a mid-rail run, and the reset run holds three periods. Each start-up also stops 1,100 reference cycles after release instead of 1,500. Over 21 start-ups of the tt plant the faster event model gave the same lock times, and over the 267 start-ups every record length from 800 to 1,500 cycles gave the same lock time in every case (scratch runs of ``model/sequencer.py`` on the plant that the bench printed at tt). The C1 fault moved to the loop gain bench, which takes about two minutes a corner. The model bench then took 1,756, 1,344 and 1,574 s of CPU at tt, slow and fast on a machine loaded near its eight cores, with the same figures at tt as before. Of that, the pn estimate at the jitter's case took 669 to 741 s and the whole tuning curves 287 to 502 s, so the bench stays over its 500 s share until both are cheaper (see the design note, "Model bench").

Shorter oscillator runs for the tuning curves
   Cutting each curve point's start from 12 ns with 3 ns of settling to 6 ns with none moved code 26's frequencies by up to 2.9 MHz at tt and lowered its Kvco from 0.45 to 0.75 V by 4.5%, against 0.9% for a tenth of the bandwidth's room at slow. A start from a 0.4 V kick, near the tank's swing, stopped at the third point with "timestep too small". Neither cut was kept. A 30 ns start moved the same points by 0.08 to 0.89 MHz from the 12 ns start and raised that Kvco by 1.8%, so the curves' Kvco reads slightly low, which narrows the loop by about as much (scratch runs of ``run_vco`` at tt, schematic).

Middle curves dropped from the lock sweep
   Measuring whole curves only at N = 26.67 and 28.00, so that codes 20 and 21 borrowed the shape of a neighbour, raised the worst lock time over the 267 start-ups at tt from 12.33 to 12.59 us, and one case by 0.68 us (scratch run on the plant that the bench printed at tt). That is about a tenth of the room to 15 us at tt and more than a tenth at slow, so the curves at N = 27.335 stay.

Tuning curve points started from their neighbours
   To shorten the whole curves, each code's mid-rail point was run with the 12 ns start from code 16's state and every other point started from the end of its neighbour towards mid-rail. With a 4 ns start code 26 at tt moved by -1.05, -0.38, 0, -2.37 and -2.95 MHz over the window against the 12 ns starts, and with a 2 ns start by -0.68, 0.06, 0, -2.78 and -3.99 MHz. The Kvco from 0.45 to 0.75 V fell by 4.4 and 6.3%, against 0.9% for a tenth of the bandwidth's room at slow, while a 30 ns start raises it by 1.8% (see the entry above), so the chained points move the wrong way. The cause was not looked into further. The cut saved 40% of the curve's CPU (33 and 30 s against 54 s, scratch runs of ``run_vco`` at tt, schematic) and was not kept.

Mid-band codes left with their short mid-rail runs
   With the whole curves only for the codes the search ends on at N = 26.67 and 28.00, and the other codes' shapes interpolated between them, codes 20 and 21 at tt took their mid-rail points from the 6 ns runs, which read 0.2 and 0.7 MHz higher than the whole curves' 12 ns start. The worst lock time at tt rose from 12.320 to 12.587 us, a tenth of its room to 15 us, and 202 of the 267 start-ups moved by up to 1.4 us, because every search that tries or ends on those codes counts differently and releases at another phase (``signoff sim signoff/pll.toml model --corner tt``, schematic, model). With those codes' mid-rail points from the 12 ns start again, the same tt run gave 12.320 us, and no start-up moved by more than 0.06 us.

Divided edge missed on interpolated curves at fast
   With that fix, the fast corner's run gave one divided edge 4.9e-3 cycles off its count in the event model at N = 26.90731 (code 24), so the sweep counted that start-up as never locking and printed no lock time. Code 24 then took a shape interpolated between the whole curves of codes 16 and 27. On the nearest shape the same start-up locks in 11.04 us with no miss. Why the edge search misses on the interpolated curve was not found, as for the miss of the review's finding T6. The interpolated shapes were not kept. The bench keeps one whole curve at N = 27.335, the code the search ends on most often there, and the other codes borrow the nearest shape as before.

Pump node run past its rail for some spans
   In the clean-clone run of commit 7bfb7f8 the model bench's lock sweep at slow left one divided edge 0.0129 cycles off its count at N = 27.60403 (code 19), so the sweep counted that start-up as never locking and printed no lock time. The pump node reached the low rail 0.77 ns into the span with DN on. The stepped solution to that moment could leave the node a rounding error above the rail, where it did not count as held, and the span then ran on with the node free, down to 0.03 V. Whether it did changed from one span to the next in the last digits, so the phase jumped by 0.011 to 0.013 cycles as the edge search moved its span. The node is now put exactly on the rail it reaches. The same plant, measured again by the model bench's block runs at slow, gives no miss over the 267 start-ups and a lock time of 12.953 us, and ``tests/test_timedomain.py`` holds every span past the arrival on the rail with the node left 1 pV inside at its arrival.

Reset run stopped at its operating point when cold
   With ss devices and bcs passives at -40 C, 1.14 V and 2.375 V the model bench's reset deck stopped in its operating point ("Timestep too small", trouble with node xbias.ntail), so the bench gave no figures there. The same deck converges with 1 or 10 Gohm from every node to ground. The run is now repeated once with the 10 Gohm shunt when ngspice stops on its time step, and the bench says so in its output. Any other failure, or a second stop, still fails the bench.

Bias
----

Start pulse stuck at 0.2 V
   The first start pulse rose only to 0.2 V, so the leg barely charged vref. Its output node had been named nst, which is already the start-up reference's node in the bias cell, and the two nets merged. The pulse and delay nodes now have names of their own.

Start leg 4.4 mV under the replica
   The start leg brought vref to 4.4 mV under nrep at tt. The replica's diode carries the start-up leak (under 1 uA, about 3% of its current) as well as the mirror's 25 uA, and the leg had no leak. The leg now has eight copies of the leak, and the replica carries an always-on switch of an eighth of the leg's switch, so both see the same drop. The difference is now 0.4 mV.

vref pulled down as the pulse ended
   With the leg's current switch and the output switch driven from the same pulse, the current stopped first, nfast collapsed through the still-closed switch and took 1.6 mV off vref. The current switch is now driven one gate later than the output switch.
