# lakvane

lakvane is a clock PLL IP for the PHY of a wide stacked-memory interface, in IHP SG13G2. It synthesises 4.0 to 4.2 GHz from a 150 MHz reference as a fractional-N charge-pump loop. The oscillator is a Darlington-enhanced LC core on a regulated supply taken from 2.5 V, tuned by a 5-bit binary cap_cmim bank and a MOS varactor. Everything else runs from 1.2 V. A second-order MASH in SystemVerilog dithers a four-cell 2/3 divider chain, with a CML first cell and CMOS cells after it.

The circuits are hand-written SPICE subcircuits on the kit's devices, one block a file under `cells/`. This release has every analog block as a first-cut schematic, with the vtune monitor, and the start-up logic (`pll_ctrl`: sequencer, bank search, lock detection, registers and the MASH) as RTL, described in the document "Start-up logic". The logic's OpenROAD flow and the drawn CML cell are not built yet. `signoff/pending` lists them with every figure that is not met.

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

Every figure below comes from the rows of one run of `.ci/run` on a clean clone of commit 0f15c8e (`signoff run signoff/pll.toml`, last line `SIGNOFF OPEN`), on the schematic, since no block is drawn yet. The model rows are figures of the loop model on block runs at that corner. The logic rows come from the RTL in Verilator and Icarus around model plants of the slow and fast bank tables, at no process corner (567 cases, 5,556 checks). The phase noise and jitter are estimates from kick sensitivities and .noise runs, never from a noiseless transient. A row that is not built or not met stands in `signoff/pending` with its best figure.

| Row | Limit | tt | slow | fast | Bench, source |
|---|---|---|---|---|---|
| lock_typical | >= 1  | 1 | - | - | loop, schematic |
| lock_corners | >= 1  | 1 | 1 | 1 | loop, schematic |
| model_agreement | <= 20 % | 6.92 | 7.37 | 8.32 | loop, schematic |
| bandwidth | >= 1.0 and <= 2.0 MHz | 1.2836 | 1.0882 | 1.7240 | model, schematic |
| phase_margin | >= 50 deg | 55.267 | 54.04 | 55.551 | model, schematic |
| lock_time | <= 15 us | 12.433 | 12.953 | 12.013 | model, schematic |
| jitter | <= 2.0 ps rms | - | 1.4341 | - | model, schematic |
| jitter_every_corner (stretch) | <= 2.0 ps rms | 1.5617 | 1.4341 | 1.8214 | model, schematic |
| frac_spur (stretch) | <= -45 dBc | -60.89 | -61.44 | -60.01 | model, schematic |
| phase_noise | <= -112 dBc/Hz | -107.17 | -106.61 | -107.38 | pn, schematic |
| range_low | <= 4.0 GHz | 3.8647 | 3.8362 | 3.8895 | vco, schematic |
| range_high | >= 4.2 GHz | 4.6874 | 4.7267 | 4.6429 | vco, schematic |
| code_overlap | >= 10 % | 254.2 | 210.3 | 314.3 | vco, schematic |
| swing_spread | <= 25 % | 4.3 | 11.7 | 2.0 | vco, schematic |
| lv_stress | <= 1.65 V | 1.522 | 1.451 | 1.564 | vco, schematic |
| divider | <= 0  | 0 | 0 | 0 | divider, schematic |
| clock_out | >= 90 % | 101.99 | 101.17 | 100.36 | buffer, schematic |
| ref_spur | <= -42 dBc | -67.35 | -70.8 | -63.15 | pump, schematic |
| ref_spur_mismatch | <= -42 dBc | -67.82 to -66.48 (5 samples) | - | - | pump, schematic |
| power | <= 50 mW | 31.63 | - | - | power, schematic |
| logic_bench | <= 0  | 0 | - | - | logic, RTL |
| calibration_failure | >= 1  | 1 | - | - | logic, RTL |
| reset_unknowns | <= 0  | 0 | - | - | logic, RTL |
| logic_routed | <= 0  | not built | - | - | flow |
| logic_setup | >= 0 ns | not built | - | - | flow |
| logic_hold | >= 0 ns | not built | - | - | flow |
| loop_gain_margin | >= 50 deg | 55.535 | 54.201 | 55.747 | loop_gain, schematic |
| hold_vtune | <= 10 mV | 0.722 | 0.388 | 1.384 | pump, schematic |
| hold_c1 | <= 10 mV | 0.064 | 0.051 | 0.084 | pump, schematic |
| hold_mid | <= 10 mV | 0.956 | 0.485 | 1.915 | pump, schematic |
| hold_pulses | <= 0  | 0 | 0 | 0 | pump, schematic |
| clock_out_cold | >= 90 % | - | 104.41 | - | buffer, schematic |
| startup_vref | <= 430 ns | 161.6 | 189.4 | 222.9 | startup, schematic |
| vtune_mon_lo | >= 0 V | 0.0550 | 0.0662 | 0.0437 | vtune_mon, schematic |
| vtune_mon_hi | >= 0 V | 0.0566 | 0.0683 | 0.0450 | vtune_mon, schematic |
| vtune_mon_lo_mismatch | >= 0 V | 0.0474 to 0.0604 (5 samples) | - | - | vtune_mon, schematic |
| vtune_mon_hi_mismatch | >= 0 V | 0.0551 to 0.0617 (5 samples) | - | - | vtune_mon, schematic |
| vtune_mon_current | <= 30 uA | 15.55 | 13.12 | 19.09 | vtune_mon, schematic |
| first_lock | <= 15 us | 13.423 | - | - | logic, RTL |

The loop rows use the two-run form at every corner: a settling run with the oscillator and dividers fitted to their transistor runs, then ten reference cycles on transistors. The document "Verification" (`doc/verification.rst`) describes every bench and holds the loop runs, the model's and the phase noise's detailed figures and their history.

## Set-up and use

The project needs ngspice 45 with XSPICE and its Icarus co-simulation libraries, Icarus Verilog, Verilator, GNU make, Python 3.11 with pip, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every bench against the specification's limits. Only the last line of `signoff run`, `SIGNOFF PASS`, is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, two commands do all the set-up. The first installs the Python packages, builds the co-simulation library and runs the closed loop at the typical corner, printing its figures:

```
make loop
```

The second installs the same packages, builds from source and passes the project's tests:

```
make check
```

Both work from a clone in a folder whose name has a space or a capital letter. Other targets run one bench at one corner (`make bench-vco CORNER=slow`, and likewise `bench-pn`, `bench-startup`, `bench-divider`, `bench-buffer`, `bench-pump`, `bench-power`, `bench-vtune_mon`, `bench-model`, `bench-loop_gain`, `bench-loop`), every check of the configuration (`make signoff`), the behavioural loop (`make loop-behavioural`), the full transistor loop (`make loop-full`, `FULL_SPAN_US` sets its span after release, 3 us unless given), the loop bench at a second ratio (`make loop-fraction`) or a late start (`make loop-late`), and the crossings of supply, temperature and passives outside CI (`make crossings`). `.ci/run` runs `make check`, then `signoff run` on each configuration in `signoff/`, prints the CPU of every bench run and `signoff/pending`.

## Continuous integration

`.ci/run` on a clean clone of commit 0f15c8e, with an empty HOME and nothing else running, exited 0 after 1,871 s (31 minutes) of wall time on this 8-core machine and printed 199.6 minutes of CPU (197.7 user, 1.9 system). `make check` took 102 s of CPU (662 passed), the rows 1,584 s of wall time (33 of 37 items passed, the four failing all on the pending list) and the faults 188 s (all four caught).

The table gives each bench run's seconds as the run printed them: the command benches' own CPU (`cpu_s`, the bench and every ngspice run it started) and the decks' wall time, which at least equals a single-threaded run's CPU.

| Bench | tt | slow | fast | Faults |
|---|---|---|---|---|
| loop | 1,209 | 1,068 | 1,348 | - |
| model | 538 | 533 | 612 | - |
| pn | 536 | 551 | 841 | - |
| vco | 392 | 365 | 406 | - |
| divider (deck, wall time) | 299 | 277 | 353 | - |
| startup | 261 | 244 | 274 | - |
| pump | 118, samples 66 to 73 | 108 | 131 | - |
| loop_gain | 73 | 67 | 72 | 66, 63, 68 (C1 fault) |
| logic | 142 | - | - | 186 (threshold fault) |
| power (deck, wall time) | 185 | - | - | - |
| buffer (deck, wall time) | 16 | 16, and 14 at -40 and 27 C | 19 | 12, 12, 12 (driver fault) |
| vtune_mon (deck, wall time) | 2, samples 2 to 3 | 2 | 2 | 2, 2, 2 (tap fault) |

This run meets the aim of 200 minutes of CPU, which a two-core machine needs to finish inside CI's 120 minutes, by 0.4 minutes only. The run of commit 7bfb7f8 before it printed 213.2 minutes and that of commit 52fdf55 293.0 minutes, with benches that did the same work, because the CPU a run takes on this machine grows with the runs beside it (the loop bench's ten transistor cycles took 457 to 795 s here against 719 to 1,095 s in the run of 52fdf55). `review_W6` in `signoff/pending` stays open for that reason, and a cut is judged only by a clean-clone run.

## Documents

- `doc/datasheet.rst`: ports, registers, blocks and their figures
- `doc/design_note.rst`: what changed from the 130 nm design of "A Darlington-Enhanced CMOS Oscillator Architecture" and why
- `doc/verification.rst`: every bench, the loop runs and the detailed figures of the model and the phase noise
- `doc/design_review.rst`: the review's findings with their tests
- `doc/failures.rst`: each design failure met, with its cause and fix
- `doc/logic.rst`: the start-up logic
