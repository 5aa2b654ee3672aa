# lakvane

lakvane is a clock PLL IP for the PHY of a wide stacked-memory interface, in IHP SG13G2. It synthesises 4.0 to 4.2 GHz from a 150 MHz reference as a fractional-N charge-pump loop. The oscillator is a Darlington-enhanced LC core on a regulated supply taken from 2.5 V, tuned by a 5-bit binary cap_cmim bank and a MOS varactor. Everything else runs from 1.2 V. A second-order MASH in SystemVerilog dithers a four-cell 2/3 divider chain, with a CML first cell and CMOS cells after it.

The circuits are hand-written SPICE subcircuits on the kit's devices, one block a file under `cells/`. This release has every analog block as a first-cut schematic, with the vtune monitor, and the start-up logic (`pll_ctrl`: sequencer, bank search, lock detection, registers and the MASH) as RTL, described in the document "Start-up logic". The logic's OpenROAD flow and the drawn CML cell are not built yet; `signoff/pending` lists them with every figure that is not met.

## Block diagram

```
                        vdd_osc (2.5 V)
                             |
   vref (replica) ------> vco_reg --vcore--> vco_core + coil + cap_bank + varactor
        ^                                        | tank                 ^ bank[4:0]   ^ vtune
        |                                     vco_buf                                 |
      bias --iref_buf--------------------------+  |                                   |
        |                                         +--> out_buf --> clk_out (200 fF)   |
        +--iref_div--> div_cml --> cml2cmos --> div_cmos x3 --> div_clk               |
        |                 ^ p0            ^ p1..p3                 |                  |
        |                 +---- p[3:0] <---- MASH (RTL, on div_clk) |                  |
        |                                                          v                  |
        +--iref_cp--> cp <--up/dn-- pfd <--- ref (150 MHz)        fb                  |
                      |               ^ hold                                          |
                      +--> lpf (R1 C1, C2, R3 C3; hold to vmid) -----------------------+
```

## Results

Every figure below comes from the schematic (no block is drawn yet), from the rows of one run of `.ci/run` on a clean clone of commit b624e10 (`signoff run signoff/pll.toml`). The loop tables below name their own runs. A row marked "not built" stands in `signoff/pending` with the part it waits for.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| range_low | <= 4.0 GHz | 3.863 | 3.835 | 3.891 | vco |
| range_high | >= 4.2 GHz | 4.690 | 4.727 | 4.643 | vco |
| code_overlap | >= 10 % | 257 | 208 | 327 | vco |
| swing_spread | <= 25 % | 3.8 | 11.2 | 1.9 | vco |
| lv_stress | <= 1.65 V | 1.521 | 1.447 | 1.564 | vco |
| phase_noise (note 3) | <= -112 dBc/Hz | -107.12 (estimate) | -106.72 (estimate) | -107.27 (estimate) | pn |
| divider (4.6 and 3.9 GHz) | 0 errors | 0 | 0 | 0 | divider |
| clock_out | >= 90 % | 101.5 | 98.9 | 100.2 | buffer |
| ref_spur | <= -42 dBc | -67.7 | -70.8 | -64.0 | pump |
| ref_spur_mismatch, 5 samples | <= -42 dBc | -68.3 to -67.6 | - | - | pump |
| power | <= 50 mW | 32.2 | - | - | power |
| bandwidth (model, note 2) | 1 to 2 MHz | 1.28 | 1.09 | 1.72 | model |
| phase_margin (model, note 2) | >= 50 deg | 55.3 | 54.0 | 55.6 | model |
| lock_time (model, note 2) | <= 15 us | 12.32 | 12.92 | 12.01 | model |
| jitter (model, estimate, note 2) | <= 2.0 ps rms | - | 1.43 | - | model |
| lock_typical | 1 | 1 | - | - | loop |
| lock_corners | 1 | 1 | 1 | 1 | loop |
| model_agreement | <= 20 % | 7.00 | 7.82 | 8.28 | loop |
| logic_bench | 0 failures | 0 | - | - | logic |
| calibration_failure | 1 | 1 | - | - | logic |
| reset_unknowns | 0 | 0 | - | - | logic |
| first_lock | <= 15 us | 13.42 | - | - | logic |
| logic rows of the flow (routing, setup, hold) | | not built | - | - | flow |
| hold_vtune (own row) | <= 10 mV | 0.72 | 0.39 | 1.38 | pump |
| hold_c1 (own row) | <= 10 mV | 0.06 | 0.05 | 0.08 | pump |
| hold_mid (own row) | <= 10 mV | 0.96 | 0.49 | 1.92 | pump |
| hold_pulses (own row) | 0 | 0 | 0 | 0 | pump |
| startup_vref (own row) | <= 430 ns | 162 | 190 | 223 | startup |
| vtune_mon_lo (own row) | >= 0 V | 0.055 | 0.066 | 0.044 | vtune_mon |
| vtune_mon_hi (own row) | >= 0 V | 0.057 | 0.068 | 0.045 | vtune_mon |
| vtune_mon_lo_mismatch, 5 samples (own row) | >= 0 V | 0.047 to 0.061 | - | - | vtune_mon |
| vtune_mon_hi_mismatch, 5 samples (own row) | >= 0 V | 0.055 to 0.062 | - | - | vtune_mon |
| vtune_mon_current (own row) | <= 30 uA | 15.6 | 13.1 | 19.1 | vtune_mon |
| jitter_every_corner (stretch, model, estimate) | <= 2.0 ps rms | 1.56 | 1.43 | 1.82 | model |
| frac_spur (stretch, model) | <= -45 dBc | -60.9 | -61.4 | -60.0 | model |

The logic rows come from the RTL in Verilator and Icarus with model plants for the slow and fast bank tables, at no process corner, in the same clean-clone run, with 557 cases and 5,478 checks.

Note 2: the model rows come from the model bench of the clean-clone run, with the dithered MASH and its integer mode, on the schematic, with R1 at 10.9 kohm and C1 at 47.4 pF. In an earlier clean-clone run the bench's five-element filter missed the AC run of the filter by 0.2 dB and 3 to 12 degrees, so it gave no lock time and no fractional spur. The filter deck had returned the varactor network's bias to vref, which its divider's current pulled to 1.84 V through vref's 520 kohm filter. The deck now carries the whole oscillator, whose regulator holds the tank's common mode at vref, and the fit misses by 0.03 dB and 0.5 degrees at most. These are figures of the loop model on block runs at that corner, not of a closed transistor loop. The bandwidth is the one with the least room to its limits over every code that the search ends on at N = 26.67 and 28.00, locked at the target and at both ends of the search's stated residual. The lock time is the worst of 267 start-ups from reset release over N = 26.6667 to 28.00, none with a divided edge off its count in the event model. The fractional spur and the MASH's share of the jitter are the worst over 235 settings of N, which hold every NINT + k/128 and both ends of the range besides the steps of 0.02. The fractional spur is the largest MASH line through the linear loop, at N = 26.69001 and 2.53 MHz from the carrier at every corner, without the pump's nonlinearity. The dithered sequence repeats every 2^18 divided periods, so this is the largest line of a comb 572 Hz apart. The MASH's share of the jitter is worst at N = 26.67188 at every corner, and the other sources give their largest total at N = 28.00000 (NINT 28 in integer mode). The jitter row adds the MASH's worst share to that total. The jitter is an estimate from .noise runs and the pn bench's kick estimate (see the design note, "Jitter"). The oscillator's share comes from the pn bench's harmonic method.

| Model figure | tt | slow | fast |
|---|---|---|---|
| Bandwidth over the cases (MHz) | 1.28 to 1.55 | 1.09 to 1.46 | 1.42 to 1.72 |
| Kvco, local slope at the locked voltages (MHz/V) | 132 to 172 | 120 to 175 | 138 to 179 |
| Kvco x Icp over the cases (Hz A/V) | 21,409 to 27,982 | 16,366 to 23,944 | 26,412 to 34,480 |
| Largest search residual, share of its bound (MHz) | 4.9, 0.19 | 7.6, 0.28 | 16.9, 0.70 |
| Jitter by source: reference, pump, filter, oscillator, MASH (ps, estimate) | 0.09, 0.42, 0.13, 0.30, 1.47 | 0.09, 0.50, 0.16, 0.32, 1.29 | 0.09, 0.36, 0.10, 0.27, 1.76 |
| Oscillator L(1 MHz) at the jitter's case (dBc/Hz, estimate) | -107.1 | -106.8 | -107.3 |
| Icp, UP and DN at mid-rail (uA) | 162.3, 162.3 | 137.2, 136.6 | 192.1, 192.7 |
| Pump offset current (uA) | -8.51 | -7.04 | -10.23 |
| Detector reset pulse (ps) | 290 | 404 | 210 |
| Start-ups that raised cal_fail | 0 of 267 | 0 of 267 | 0 of 267 |

The pump rows come from later runs than the rest of the table: `signoff sim signoff/pll.toml pump --corner X` at each corner on the schematic, after the detector's release was moved to the reference's falling edge (design review L4), and again with the loop filter of this release (before it, ref_spur read -70.0, -73.2 and -65.9 dBc). The bench now fails unless the first pulse after release is UP, and at the fast corner its integer lock settles, with a static phase of 440 ps, Icp 193 uA and Kvco 192 MHz/V at the locked voltage. The pump rows at each corner were run once more after the pump's offset current was cut while the filter is held, which holds vtune within 2 mV of vdd / 2 (`hold_mid`). The mismatch row was rerun then too, with `--samples 5` at tt.

The vtune_mon rows come from `signoff sim signoff/pll.toml vtune_mon --corner X` at each corner on the schematic. The monitor was added to `pll` after the loop runs below, which were not repeated with it.

In the clean-clone run the loop bench locked at every corner, with settling times of 1.75, 2.85 and 1.81 us, model_error_pct of 7.00, 7.82 and 8.28% and whole-bench CPU of 2,225, 2,161 and 2,257 s (tt, slow, fast, beside the other benches). The table below comes from earlier runs at tt and slow, `signoff sim signoff/pll.toml loop --corner X` on the schematic, before the loop filter was resized and the monitor was added:

| Figure | tt | slow |
|---|---|---|
| Bank code chosen by the fit, Kvco as the local slope at the locked voltage (MHz/V) | 15, 164.6 | 15, 170.5 |
| Pump UP, DN and leak at the locked voltage (uA) | 162.2, 162.5, 8.86 | 137.1, 136.8, 7.30 |
| Settling run: initial phase error (ps), frequency error at release (ppm) | 353.7, -4722 | 347.6, -4667 |
| Settling run: planned and re-planned span before the step (us) | 5.30, 4.71 | 6.12, 5.52 |
| Settling run: settling time after release (us) | 2.40 | 2.89 |
| Settling run: frequency error over the 128 cycles before the step (ppm) | 0.067 | -0.071 |
| Settling run: settled phase (ps), reset pulse (ps) | 472.2, 297.8 | 491.5, 413.2 |
| Settling run: time points, CPU (s) | 376,030, 892 | 406,348, 938 |
| Model comparison after the 500 ps step: model_error_pct | 11.96 | 12.10 |
| Transistor run: lag at the first and the tenth cycle (ps) | 772 to 550 | 791 to 631 |
| Transistor run: vtune change over ten cycles (mV), oscillator at release (ppm) | +43.2, -425 | +48.9, -623 |
| CPU of the fit, the transistor run and the whole bench (s) | 134, 460, 1,489 | 124, 334, 1,398 |

The transistor cycles now start from a filter preset against the pump's leak (see Verification). The table compares them with the clean-clone run, whose cycles started from the settled voltages. The new runs are of commit 0872628 (the bench locked at every corner), and both come from `signoff sim signoff/pll.toml loop --corner X` on the schematic. The clean-clone figures at release are 2 ns means read again from that run's waveforms, because it printed single samples (-39.3, -44.5 and -82.3 mV).

| Transistor cycles (schematic) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| vtune at release less settled (mV) | -36.3 | +12.2 | -25.6 | +18.6 | -46.0 | +17.5 |
| pump node, C1 at release less settled (mV) | - | -11.4, +0.3 | - | -4.5, +0.3 | - | -9.8, +0.6 |
| oscillator at release against N fref (ppm) | -391 | +1,809 | -812 | +1,206 | -811 | +2,353 |
| lag at the first and the tenth cycle (ps) | 770 to 521 | 770 to 461 | 790 to 617 | 791 to 554 | 738 to 475 | 738 to 397 |
| vtune change over ten cycles (mV) | +86.7 | +34.8 | +79.0 | +8.9 | +108.3 | +32.0 |
| settling, model_error_pct, locked | 2.41 us, 7.64, 1 | 2.41 us, 7.64, 1 | 3.01 us, 7.22, 1 | 3.01 us, 7.22, 1 | 1.87 us, 7.99, 1 | 1.87 us, 7.99, 1 |
| CPU of the transistor part and the whole bench (s) | 453, 1,381 | 439, 1,393 | 345, 1,290 | 312, 1,302 | 520, 1,339 | 592, 1,432 |

The C1 node ends within 0.6 mV of its settled voltage at every corner, so the filter's charge starts in lock. The pump node and vtune keep the R3 C3 mode that the preset leaves out, which dies within a few ns of release. The transistor oscillator still runs more than 1,000 ppm above N fref at release. Up to half of that is the R3 C3 mode on vtune. The rest is the transistor oscillator running above its fitted curve at the same vtune in the loop, which the preset does not see (see the design failures), so the cycles do not yet start in lock in frequency. The ten raw phase errors carry the MASH pattern, so the lag at the tenth cycle is one sample of it.

`make loop-late` at tt (same bench, first divided edge 800 ps later) gave an initial phase error of 1,150.0 ps, settling in 2.25 us within a planned 5.02 us (re-planned 4.37 us, no extension, no slip), -0.113 ppm over the 128 cycles before the step and model_error_pct 7.51. Its transistor part started at a lag of 770.0 ps with C1 0.3 mV and the pump node -11.4 mV from settled, kept every count and moved vtune up by 34.9 mV, so it printed `locked = 1` (1,294 s of CPU, 768 s of it the settling run).

The loop bench has locked at N = 27.21, 26.67 and 28.00, from about a nanosecond of initial phase error of either sign at the two ends of the range. Each row below is one run at tt on the schematic, with `make loop-fraction`, `make loop-low-early`, `make loop-low-late`, `make loop-high-early`, `make loop-high-late` and the default bench (`signoff sim signoff/pll.toml loop --corner tt`). The runs at 27.21 and 27.75 are of commit 9b29d4b. The runs at the ends are of this release, at NINT 26 with NFRAC 43691 (the accepted ratio nearest 4.000 GHz) and at NINT 28 with NFRAC 0 in the MASH's integer mode: the late start at 28.00 and both starts at 26.67 of commit 1d85029, and the early start at 28.00 of commit cd76b44. Its first run, of commit 1d85029, stopped in the re-plan after its settling run with a divided edge of the event model off its count, and the rerun followed the cut of the model's steps at the curve's breakpoints (see the design failures). Their CPU times were taken with other jobs on the machine. No run was extended or slipped a cycle, and every transistor part kept its counts and corrected in the right direction.

| Ratio, start lag (ps) | Initial phase error (ps) | Planned, re-planned run (us) | Settling (us) | Hold window, less the model and less the replay alone (ppm) | model_error_pct | locked | CPU (s) |
|---|---|---|---|---|---|---|---|
| 27.21, 0 | 409.7 | 5.91, 4.07 | 1.93 | 0.291, -1.939 | 7.13 | 1 | 1,684 |
| 26.67, -1370 | -794.1 | 6.41, 5.00 | 2.37 | 0.149, -0.279 | 6.86 | 1 | 1,778 |
| 26.67, 630 | 1,205.8 | 5.57, 4.03 | 2.35 | 0.174, -2.388 | 6.92 | 1 | 1,648 |
| 28.00, -1530 | -1,339.6 | 6.32, 4.91 | 2.53 | -0.119, -0.119 | 6.73 | 1 | 2,145 |
| 28.00, 810 | 1,000.4 | 5.30, 4.68 | 2.33 | 0.048, 0.048 | 6.73 | 1 | 1,630 |
| 27.75, 0 (default bench) | 136.1 | 5.82, 3.87 | 1.76 | -0.000, -0.340 | 6.79 | 1 | 1,640 |

At 28.00 the integer mode leaves no sequence to take out, so both hold-window figures agree. With the dithered MASH at NFRAC 0 the same starts had given -0.937 and -1.144 ppm less the model and -5.967 and -4.025 ppm less the replay alone.

Earlier attempts at these ratios failed on the plan and on the replay's alignment (see the design failures).

Other figures of the runs in the first loop table: Kvco 137 to 177 MHz/V for the codes that cover 4.0 to 4.2 GHz, as slopes averaged over the lower and the upper half of the tuning window, and at least 1.64 bank steps of reach each way from mid-rail at the slow corner (vco); the divider chain draws 3.7 mA at tt (divider); the output buffer's duty cycle is 49.95, 48.2 and 50.5% (buffer); the whole chain draws 15.8 mW from 2.5 V and 12.5 mW from 1.2 V at tt with the oscillator at 4.200 GHz, with bank code 13 and vtune held at mid-rail (power); Icp is 162 and 137 uA and the detector's reset pulse 294 and 410 ps at tt and slow (pump).

## Set-up and use

The project needs ngspice 45 with XSPICE and its Icarus co-simulation libraries, Icarus Verilog, GNU make, Python 3.11 with pip, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every bench against the specification's limits. Only the last line of `signoff run`, `SIGNOFF PASS`, is a sign-off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, two commands do all the set-up. The first installs the Python packages, builds the co-simulation library and runs the closed loop at the typical corner, printing its figures:

```
make loop
```

The second installs the same packages, builds from source and passes the project's tests:

```
make check
```

Other targets run one bench at one corner (`make bench-vco CORNER=slow`, and likewise `bench-divider`, `bench-buffer`, `bench-pump`, `bench-power`, `bench-startup`, `bench-model`, `bench-loop`), every check of the configuration (`make signoff`), the behavioural loop (`make loop-behavioural`), the full transistor loop (`make loop-full`, `FULL_SPAN_US` sets its span after release, 3 us unless given), and the loop bench at a second ratio (`make loop-fraction`) or a late start (`make loop-late`). `.ci/run` runs `make check`, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

`.ci/run` took 99.9 minutes (5,995 s) of wall time and 530 minutes of CPU (526 user, 4 system) on a clean clone of commit b624e10 on this 8-core machine, with one other worker running up to two ngspice runs beside it throughout. Its rows took 4,804 s and passed 31 of 35 items, the four failing all on the pending list, and its faults took 1,102 s and caught all four, so its last line was `SIGNOFF OPEN`. Against the run of commit aa5dc38 (6,090 s, rows 4,054 s, faults 1,917 s, run beside four loop bench runs for its first minutes) the faults took 815 s less, because the model bench, which the C1 fault reruns at every corner two at a time, now runs its oscillator noise beside its sweeps and the pn method's runs side by side (1,047 to 1,175 s of wall time a corner in the rows, 538 to 658 s in the fault). The rows did not get shorter. They are bound by CPU (about 25,000 s over 8 cores) and by the loop bench (2,161 to 2,257 s of CPU a corner), which signoff starts after the vco, pn, divider, buffer, pump, power and model benches, so it runs last with most cores idle. Earlier runs: commit eacad77 passed in 6,458 s and commit aa5dc38 ended `SIGNOFF FAIL` because the C1 fault was not caught at slow, where the patched loop's event model missed one divided edge by 0.013 cycles at N = 27.49375 and the model bench exited with an error; the bench now leaves lock_us unprinted in that case and exits normally (see the design failures).

Note 3: the phase_noise row and the table below come from the pn bench of the clean-clone run, on the schematic, and like every phase noise figure it is an estimate. The bench weights the noise of the coil and of the core devices at the offset, at f0 and at 2 f0 by the matching Fourier coefficients of the kick sensitivity, and reads each slow source's frequency from a checked fit of its settling. The worse setting is 4.2 GHz at every corner. Each slow source now has a run of its own, and the figures moved by 0.04 dB at most against the single run that moved the three in turn. The core's noise near 3 f0 and above is not counted. For a device that conducts over a third to a half of the cycle, a case with a sinusoidal sensitivity loses 0.5 to 2.8 dB by this against the sum over every harmonic (design review, V1), so the core's share and the total may be optimistic by up to that much.

| pn figure at 4.2 GHz, estimate | tt | slow | fast |
|---|---|---|---|
| Total at 1 MHz (dBc/Hz) | -107.12 | -106.72 | -107.27 |
| Coil (dBc/Hz) | -125.45 | -123.58 | -126.23 |
| Tank limit at the swing, kT / (Rp C² A² (2π Δf)²) (dBc/Hz) | -126.55 | -124.27 | -127.78 |
| Core devices (dBc/Hz) | -111.22 | -111.70 | -110.42 |
| Core noise factor, (coil + devices) / coil near f0 | 6.31 | 5.49 | 6.81 |
| Regulator (dBc/Hz) | -110.19 | -109.11 | -111.47 |
| vref (dBc/Hz) | -118.39 | -119.45 | -117.48 |
| Varactor bias (dBc/Hz) | -122.64 | -121.84 | -122.80 |
| vdd_osc, assumed 10 nV/√Hz (dBc/Hz) | -150.80 | -138.66 | -149.38 |

## Verification

Each bench prints the figures of its rows as `name = value`, and `signoff` runs it at the three corners of `signoff/pll.limits.toml`: typical (27 C, 1.2 V and 2.5 V), slow (ss, 125 C, 1.14 V and 2.375 V) and fast (ff, -40 C, 1.26 V and 2.625 V).

| Bench | What it simulates |
|---|---|
| vco | every bank code in one transient each, stepping vtune through 0.3 V, mid-rail and vdd - 0.3 V, with the regulator, bias and the real buffer, divider cell and output buffer as loads |
| pn | phase noise at 1 MHz at 4.0 and 4.2 GHz, an estimate from charge kicks, .noise of the core and the coil at the offset, f0 and 2 f0 at the cycle's bias points, and the settled sensitivity to each slow source |
| divider | the buffer and the divider chain through ratios 25 to 30 from a tank-like drive |
| buffer | the output buffer at 4.2 GHz into 200 fF |
| pump | integer lock at N = 28 around a behavioural oscillator fitted to the transistor oscillator, the trim search, the coherent 150 MHz ripple, and the hold case |
| power | the whole analog chain, open loop at code 13 near 4.2 GHz, with the detector and pump switching against the divider and the filter held |
| startup | bias and oscillator with their loads for 1.2 us from the enable edge: vref's settling, the drop across the varactor bias's filter resistor and the frequency's drift |
| model | the oscillator at every code, the pump's currents, an AC run of the filter with the varactor network and the detector's reset pulse, then the loop model on them |
| loop | the settling run and ten reference cycles on transistors |

The loop bench uses the two-run form at every corner, because a full transistor run takes well over an hour. It first fits the oscillator: it picks the bank code that puts 27.75 x 150 MHz nearest mid-rail and runs the transistor oscillator, with its real loads, at five tuning voltages. It then measures the pump's UP, DN and leak currents at the locked voltage with the pump bench's DC deck. These, the filter scaled to the kit's resistor and capacitor corner, and the detector's reset pulse form the event model's plant at that corner.

The settling run closes the loop with the transistor detector, pump, filter and bias around an XSPICE oscillator that follows the fitted tuning curve and an XSPICE state-machine divider, with the MASH RTL co-simulated in Icarus. The detector and filter are held for 100 ns and released on a reference edge. The event model plans the run from the start's phase and frequency error: twice its settling time to 10 ppm, and at least settling plus 128 reference cycles, with a 10% margin. The divider's own start error is known only after the run, so the first plan takes the later of two starts 1 ns either side of the requested lag (the divider adds 0.2 to 0.6 ns to the lag at N = 26.67 to 28.00). The model judges its own settling as the bench does (below), on the difference between a run from the start and a run in lock with the same MASH sequence. The reference is then delayed by a 500 ps phase step, and 150 reference cycles follow. After the run the plan is made again from the measured initial phase error and the fitted curve's frequency error at the measured held vtune. When that plan is longer, or the measured settling plus 128 cycles does not fit before the step, the run is repeated once with the longer span (`settle_extended = 1`). The bench fails when the span before the step is shorter than settling plus the 128-cycle hold window.

Lock is judged on the 128 reference cycles before the step. The MASH's own accumulated quantisation phase is replayed from `model/mash.py` for the run's NINT and NFRAC and aligned to the run by the offset that leaves the straightest residue. The offset runs from -8 to 63 divided edges, because in the settling run the sequence starts four edges after release and the edges before it count NINT. The loop's own answer to the sequence is taken out as well: the event model runs in lock on the corner's plant with the same aligned sequence, and its phase error less the same replay is subtracted from the run's. What is left is the start's transient, so the judgement holds at any fraction. Before the integer mode this mattered most at N = 28.00, where the dithered MASH sent sparse 29, 27 pairs and the loop's answer moved a 128-cycle window by up to 12.5 ppm in lock (event model, straight-line plant). At NFRAC 0 the sequence is now constant and every alignment fits alike, so the replay takes the offset nearest 0. The frequency error is the least-squares slope of the remainder over the window, and the settling time ends with the last 128-cycle window outside 10 ppm. The bench also prints the error less the replay alone (`settle_replay_frequency_error_ppm`). A plan or replay that fails ends the bench with one line that gives the reason.

The model comparison replays the phase step on the event model (`model/timedomain.py`). The model starts 256 reference cycles before the step with the settling run's vtune, phase error and MASH sequence, and its reference takes the same step. With e_t the settling run's phase error (divided edge minus reference edge), e_m the model's, and each taken relative to its own mean over the 64 edges before the step,

    model_error_pct = 100 max |e_t[k] - e_m[k]| / 500 ps

over the 150 edges from the step (`model/compare.py`). The MASH pattern is in both records and cancels. A difference in static phase is left out by the reference to each record's own mean.

The transistor run starts every block from the settling run's settled state with the detector held and the MASH running. While the detector is held, the pump's leak is the only current into the filter, so the filter starts from a preset that the leak brings to the settled voltages at 30 ns. The preset comes from the measured leak on the filter's modes at the corner. It leaves out the R3 C3 mode, which would need a preset many times its size and decays within a few ns of release. A held warm-up from this preset finds where the divider's edges fall. The run is then repeated with the reference placed 300 ps ahead of the settled phase and the detector released on the reference's falling edge nearest 30 ns. Both runs keep the same preset, because the divider's first edge moves by whole oscillator cycles with the tank's start. The bench prints the filter's distance from the settled state at release (`transistor_c1_at_release_mv`, `transistor_pump_at_release_mv` and `transistor_vtune_at_release_mv`) and the transistor oscillator's frequency at release against N x 150 MHz (`transistor_warm_up_ppm`). Each is a 2 ns mean, because vtune carries about 50 mV peak to peak at the oscillator's frequency through the varactor. Over ten reference cycles every divided period must hold the commanded number of oscillator cycles and vtune must move the way that reduces the lag. `loop.locked` is 1 only when the settling run holds 10 ppm over its 128 cycles before the step and the transistor run passes both checks. The bench prints the CPU seconds of each part (fit, pump, settle, model, transistor) and their total.

`benches/loop.py` takes the ratio as `--nint` and `--nfrac` (in 65536ths, 27 and 49152 unless given). `make loop-fraction` runs the bench at the typical corner at N = 27.21 (NFRAC 13763, `sweeps/loop_fraction.toml`), a fraction whose MASH sequence does not repeat within the run.

`make loop-late` runs the same bench at the typical corner with the first divided edge 800 ps later (`sweeps/loop_late.toml`), a start with about a nanosecond of phase error. `make loop-low-early`, `loop-low-late`, `loop-high-early` and `loop-high-late` run it at N = 26.67 and 28.00 with a start lag chosen for about a nanosecond of initial phase error either way (`sweeps/loop_start.toml`, lags in the Makefile). Each of these targets writes to its own folder under `build/`.

## Full transistor loop

`make loop-full` runs the whole loop on transistors at the typical corner after a held start (detector and filter held for 100 ns, released on a reference edge, MASH released with them), with `sweeps/loop_full.toml`, and writes a plot of vtune and the phase error. The span after release is 3 us unless `FULL_SPAN_US` gives another. The bench fits the oscillator and measures the pump's currents as the loop bench does, and after the run it replays the start on the event model. The model starts from the run's vtune at release (a 2 ns mean), its first phase error and the ratio that the run's divider was given for each period, with the pump currents, the run's own reset pulse and the filter at the corner. Over every reference edge of the run after release,

    full_model_error_pct = 100 max |e_t[k] - e_m[k]| / max |e_t[k]|

where e_t is the run's phase error and e_m the model's. The peak error stands in for the step of the loop bench's comparison, because a held start has no step of its own and its frequency error at release sets the peak. `benches/loop_full.py --table FILE` judges an earlier run's waveform again without a new run.

| Figure (`make loop-full`, typical corner, schematic) | 3 us run | 1.6 us run |
|---|---|---|
| Initial phase error at release | -122 ps | -158.1 ps |
| vtune at release (2 ns mean) | - | 0.553 V |
| Settling time to 10 ppm after release | 2.54 us | not settled within 1.6 us |
| Frequency error over the last 128 cycles | -6.4 ppm | - |
| Mean phase error over the last 128 cycles | 455 ps | - |
| vtune at the end (settling run: 0.668 V) | 0.656 V | 0.646 V |
| Divided periods off their commanded count | - | 0 of 237 |
| Peak phase error after release | - | 1,245 ps |
| full_model_error_pct over the edges after release | - | 9.56 (238 edges) |
| Time points, ngspice CPU | 933,880, 9,957 s | 507,705, 4,778 s |

The 3 us run locked, but only 4 ppm inside the 10 ppm bound, because the span leaves the 128-cycle window little time after settling. The vtune trace carries the MASH pattern's ripple on top of the settled voltage. The 1.6 us run (`make loop-full FULL_SPAN_US=1.6`, on the sources of this release) was made for the model comparison, which it covers through the peak and most of the acquisition. It ends before the loop settles, so it prints `full_locked = 0`. Its figures were printed again by `--table` on the same waveform after the model's start voltage became a 2 ns mean (9.77% with a single sample).

![Full transistor loop lock transient](doc/lock_transient_full.png)

## Documents

- `doc/datasheet.rst`: ports, blocks and their figures
- `doc/design_note.rst`: what changed from the 130 nm design of "A Darlington-Enhanced CMOS Oscillator Architecture" and why
- `doc/design_review.rst`: the review's findings with their tests
- `doc/failures.rst`: each design failure met, with its cause and fix
