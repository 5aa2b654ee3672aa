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

Every figure below comes from the rows of one run of `.ci/run` on a clean clone of commit 27ae888 (`signoff run signoff/pll.toml`, last line `SIGNOFF OPEN`), on the schematic, since no block is drawn yet. The model rows are figures of the loop model on block runs at that corner. The logic rows come from the RTL in Verilator and Icarus around model plants of the slow and fast bank tables, at no process corner (567 cases, 5,556 checks). The phase noise and jitter are estimates from kick sensitivities and .noise runs, never from a noiseless transient. A row that is not built or not met stands in `signoff/pending` with its best figure.

| Row | Limit | tt | slow | fast | Bench, source |
|---|---|---|---|---|---|
| lock_typical | >= 1  | 1 | - | - | loop, schematic |
| lock_corners | >= 1  | 1 | 1 | 1 | loop, schematic |
| model_agreement | <= 20 % | 6.88 | 6.33 | 8.38 | loop, schematic |
| bandwidth | >= 1.0 and <= 2.0 MHz | 1.2734 | 1.0982 | 1.7314 | model, schematic |
| phase_margin | >= 50 deg | 54.919 | 53.706 | 55.387 | model, schematic |
| lock_time | <= 15 us | 12.300 | 12.867 | 11.920 | model, schematic |
| jitter | <= 2.0 ps rms | - | 1.4319 | - | model, schematic |
| jitter_every_corner (stretch) | <= 2.0 ps rms | 1.5700 | 1.4319 | 1.8264 | model, schematic |
| frac_spur (stretch) | <= -45 dBc | -60.77 | -61.39 | -59.95 | model, schematic |
| phase_noise | <= -112 dBc/Hz | -107.31 | -106.90 | -107.50 | pn, schematic |
| range_low | <= 4.0 GHz | 3.7346 | 3.6971 | 3.7693 | vco, schematic |
| range_high | >= 4.2 GHz | 4.4597 | 4.4731 | 4.4419 | vco, schematic |
| code_overlap | >= 10 % | 257.1 | 215.3 | 317.8 | vco, schematic |
| swing_spread | <= 25 % | 4.9 | 12.8 | 2.3 | vco, schematic |
| lv_stress | <= 1.65 V | 1.522 | 1.450 | 1.564 | vco, schematic |
| divider | <= 0  | 0 | 0 | 0 | divider, schematic |
| clock_out | >= 90 % | 101.99 | 101.17 | 100.36 | buffer, schematic |
| ref_spur | <= -42 dBc | -67.23 | -70.84 | -63.07 | pump, schematic |
| ref_spur_mismatch | <= -42 dBc | -67.81 to -66.82 (5 samples) | - | - | pump, schematic |
| power | <= 50 mW | 31.47 | - | - | power, schematic |
| logic_bench | <= 0  | 0 | - | - | logic, RTL |
| calibration_failure | >= 1  | 1 | - | - | logic, RTL |
| reset_unknowns | <= 0  | 0 | - | - | logic, RTL |
| logic_routed | <= 0  | not built | - | - | flow |
| logic_setup | >= 0 ns | not built | - | - | flow |
| logic_hold | >= 0 ns | not built | - | - | flow |
| loop_gain_margin | >= 50 deg | 56.091 | 54.948 | 56.142 | loop_gain, schematic |
| hold_vtune | <= 10 mV | 0.722 | 0.388 | 1.384 | pump, schematic |
| hold_c1 | <= 10 mV | 0.064 | 0.051 | 0.084 | pump, schematic |
| hold_mid | <= 10 mV | 0.956 | 0.485 | 1.915 | pump, schematic |
| hold_pulses | <= 0  | 0 | 0 | 0 | pump, schematic |
| clock_out_cold | >= 90 % | - | 104.41 | - | buffer, schematic |
| startup_vref | <= 430 ns | 162.1 | 189.6 | 223.5 | startup, schematic |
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

`.ci/run` on a clean clone of commit 27ae888, with an empty HOME and nothing else running, exited 0 after 1,951 s (33 minutes) of wall time on this 8-core machine and printed 200.9 minutes of CPU (199.1 user, 1.9 system). `make check` took 101 s of CPU (673 passed), the rows 1,650 s of wall time (33 of 37 items passed, the four failing all on the pending list) and the faults 194 s (all four caught).

The table gives each bench run's seconds as the run printed them: the command benches' own CPU (`cpu_s`, the bench and every ngspice run it started) and the decks' wall time, which at least equals a single-threaded run's CPU.

| Bench | tt | slow | fast | Faults |
|---|---|---|---|---|
| loop | 1,147 | 1,091 | 1,305 | - |
| model | 664 | 613 | 688 | - |
| pn | 538 | 596 | 779 | - |
| vco | 378 | 352 | 375 | - |
| divider (deck, wall time) | 272 | 231 | 314 | - |
| startup | 256 | 252 | 276 | - |
| pump | 132, samples 83 to 94 | 120 | 144 | - |
| loop_gain | 62 | 57 | 66 | 69, 67, 66 (C1 fault) |
| logic | 123 | - | - | 189 (threshold fault) |
| power (deck, wall time) | 155 | - | - | - |
| buffer (deck, wall time) | 14 | 13, and 12 and 13 at -40 and 27 C | 13 | 15, 13, 15 (driver fault) |
| vtune_mon (deck, wall time) | 2, samples 2 | 2 | 2 | 2, 2, 2 (tap fault) |

This run misses the aim of 200 minutes of CPU, which a two-core machine needs to finish inside CI's 120 minutes, by 0.9 minutes. The two runs before it, of commits c0484d7 and 9b88c23, printed 224.6 and 237.1 minutes, because their loop bench ran its settling run twice at tt and fast; its plan now has a 25% margin. The CPU a run takes on this machine also grows with the runs beside it. `review_W6` in `signoff/pending` stays open, and a cut is judged only by a clean-clone run.

## Documents

- `doc/datasheet.rst`: ports, registers, blocks and their figures
- `doc/design_note.rst`: what changed from the 130 nm design of "A Darlington-Enhanced CMOS Oscillator Architecture" and why
- `doc/verification.rst`: every bench, the loop runs and the detailed figures of the model and the phase noise
- `doc/design_review.rst`: the review's findings with their tests
- `doc/failures.rst`: each design failure met, with its cause and fix
- `doc/logic.rst`: the start-up logic
