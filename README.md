# lakvane

lakvane is a clock PLL IP for the PHY of a wide stacked-memory interface, in IHP SG13G2. It synthesises 4.0 to 4.2 GHz from a 150 MHz reference as a fractional-N charge-pump loop. The oscillator is a Darlington-enhanced LC core on a regulated supply taken from 2.5 V, tuned by a 5-bit binary cap_cmim bank and a MOS varactor. Everything else runs from 1.2 V. A second-order MASH in SystemVerilog dithers a four-cell 2/3 divider chain, with a CML first cell and CMOS cells after it.

The circuits are hand-written SPICE subcircuits on the kit's devices, one block a file under `cells/`. This release has every analog block as a first-cut schematic and the MASH as RTL. The start-up logic (sequencer, bank search, lock detection, registers), the vtune monitor, the phase-noise and model benches and the drawn CML cell are not built yet; `signoff/pending` lists them with every figure that is not met.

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

RESULTS_TABLE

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

Other targets run one bench at one corner (`make bench-vco CORNER=slow`, and likewise `bench-divider`, `bench-buffer`, `bench-pump`, `bench-power`, `bench-loop`), every check of the configuration (`make signoff`), the behavioural loop (`make loop-behavioural`) and the full transistor loop (`make loop-full`). `.ci/run` runs `make check`, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

CI_TIME

## Verification

Each bench prints the figures of its rows as `name = value`, and `signoff` runs it at the three corners of `signoff/pll.limits.toml`: typical (27 C, 1.2 V and 2.5 V), slow (ss, 125 C, 1.14 V and 2.375 V) and fast (ff, -40 C, 1.26 V and 2.625 V).

| Bench | What it simulates |
|---|---|
| vco | every bank code in one transient each, stepping vtune through 0.3 V, mid-rail and vdd - 0.3 V, with the regulator, bias and the real buffer, divider cell and output buffer as loads |
| divider | the buffer and the divider chain through ratios 25 to 30 from a tank-like drive |
| buffer | the output buffer at 4.2 GHz into 200 fF |
| pump | integer lock at N = 28 around a behavioural oscillator fitted to the transistor oscillator, the trim search, the coherent 150 MHz ripple, and the hold case |
| power | the whole analog chain at 4.2 GHz dividing by 28 |
| loop | the settling run and ten reference cycles on transistors |

The loop bench uses the two-run form at every corner, because a full transistor run takes well over an hour. It first fits the oscillator: it picks the bank code that puts 27.75 x 150 MHz nearest mid-rail and runs the transistor oscillator, with its real loads, at five tuning voltages. The settling run then closes the loop with the transistor detector, pump, filter and bias around an XSPICE oscillator that follows the fitted tuning curve and an XSPICE state-machine divider, with the MASH RTL co-simulated in Icarus. The detector and filter are held for 100 ns and released on a reference edge, and the run lasts at least twice the linear model's settling time and at least settling plus 128 reference cycles. The transistor run starts every block from the settled filter voltages with the detector held and the MASH running, finds where the divider's edges fall, and is then repeated with the reference placed 300 ps ahead of the settled phase and the detector released on the reference's falling edge before it. Over ten reference cycles every divided period must hold the commanded number of oscillator cycles and vtune must move the way that reduces the lag. `loop.locked` is 1 only when the settling run holds 10 ppm over its last 128 cycles and the transistor run passes both checks.

FULL_LOOP

## Documents

- `doc/datasheet.rst`: ports, blocks and their figures
- `doc/design_note.rst`: what changed from the 130 nm design of "A Darlington-Enhanced CMOS Oscillator Architecture" and why
- `doc/design_review.rst`: the review's findings with their tests
- `doc/failures.rst`: each design failure met, with its cause and fix
