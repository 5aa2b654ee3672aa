lakvane clock PLL datasheet
===========================

lakvane multiplies a 150 MHz reference to 4.0 to 4.2 GHz for the PHY of a wide stacked-memory interface. The oscillator runs from a regulated core supply taken from 2.5 V and every other block from 1.2 V, each within 5%, from -40 to 125 C. The frequency is N x 150 MHz with N = NINT + NFRAC / 65536, NINT from 26 to 28, so one step of NFRAC is 2.29 kHz.

Analog top
----------

The analog top is the subcircuit ``pll`` in ``cells/pll.spice``. The logic drives ``hold`` and ``hold_filter`` from the same output; they are separate ports so that a bench can hold the detector while the filter keeps a preset state.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 150 MHz reference
   * - p0 to p3
     - in
     - divider code, ratio = 16 + p, registered by the MASH on div_clk; a code set after one div_clk edge sets the period after the next edge
   * - hold
     - in
     - high resets both detector flip-flops
   * - hold_filter
     - in
     - high ties the pump node to the filter's mid-rail divider
   * - en
     - in
     - high enables the bias and the regulator
   * - b0 to b4
     - in
     - bank code; a set bit adds capacitance, so the frequency falls as the code rises
   * - icp0, icp1
     - in
     - pump level: 80, 120, 160 or 200 uA for icp1:icp0 = 00, 01, 10, 11 (the loop is designed at 160 uA)
   * - trim0 to trim2
     - in
     - pump UP/DN trim, code 4 at the centre
   * - div_clk
     - out
     - divided clock to the logic and the detector
   * - clk_out
     - out
     - CMOS clock for a 200 fF clock tree
   * - vtune
     - out
     - tuning voltage, for test
   * - vdd, vdd_osc, vss
     - supply
     - 1.2 V, 2.5 V and ground

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Supply
     - Design
   * - vco_core
     - vcore
     - lv NMOS cross-coupled pair; on each side an sg13_hv PMOS carries the tank current and its gate is driven by a small sg13_lv common-drain device from the opposite tank node, with a cap_cmim from that node to the gate for speed
   * - cap_bank
     - none
     - 5-bit binary cap_cmim pairs with lv NMOS switches; the lower bits are drawn slightly above binary so adjacent codes overlap
   * - varactor
     - none
     - lv NMOS with rfmode=1 on each tank node
   * - coil
     - none
     - pi model in ``models/coil.spice``, 1.0 nH differential with a centre tap, Q 10 at 4.1 GHz (12 as a variant)
   * - vco_reg
     - vdd_osc
     - two-stage op-amp of hv devices with an hv PMOS pass device; holds the coil's centre tap at vref
   * - bias
     - vdd
     - pump, divider and buffer currents set by vdd/3 across an rppd resistor; vref from a diode-connected lv NMOS replica of the pair
   * - vco_buf
     - vdd
     - AC-coupled CML buffer, 1.2 mA
   * - div_cml
     - vdd
     - first 2/3 cell in CML, the clock transistors acting as latch tails
   * - cml2cmos
     - vdd
     - CML-to-CMOS converter
   * - div_cmos
     - vdd
     - 2/3 cell with single-phase clocked flip-flops, three instances
   * - pfd
     - vdd
     - tri-state detector with a reset delay and a hold input
   * - cp
     - vdd
     - current-steering pump with a unity-gain buffer on its dummy branch, 3-bit trim, two-bit level and a constant DN offset current
   * - lpf
     - none
     - R1 9.9 kohm and C1 52.2 pF, C2 2.35 pF, R3 10 kohm and C3 0.5 pF of rppd and cap_cmim (about 1 pF on vtune with the varactor network), with the hold switch to a mid-rail rppd divider
   * - out_buf
     - vdd
     - two CML stages, a self-biased inverter and a tapered inverter chain into 200 fF

Planned blocks
--------------

These parts are not built yet. Their rules are given here so that the design that comes next meets them.

vtune monitor (``vtune_mon``)
   Two comparators flag vtune below and above its window. The loop may settle anywhere in the 0.3 V to vdd - 0.3 V tuning window after the worst search residual (1.1 bank steps at the lowest Kvco), so the thresholds must lie at or outside that window after comparator offset, at about 0.25 V and vdd - 0.25 V. Locked must still be asserted at the worst residual, 1.14 V and the lowest Kvco.

Start-up logic (``pll_ctrl``)
   The sequencer waits 64 reference cycles for the bias and regulator, enables the oscillator at code 16 with the detector and vtune held at mid-rail, and runs five search steps. Each step sets one bank bit from the top, waits 4 cycles, and counts div_clk for 256 reference cycles at the ratio NINT with the MASH held. Because a set bit lowers the frequency, the bit is kept while the count is above the threshold, and the threshold is the target count 256 N / NINT minus half a bank step, so the search ends on the code nearer the target. A search that ends at code 0 or 31 with the count still beyond the threshold raises cal_fail and never asserts locked. The detector and the MASH are released together on a reference edge. Lock is claimed when the running difference of reference and divided-clock counts has stayed within one for 1024 cycles with vtune inside the monitor's window; lol is set when that difference moves by two, when vtune leaves the window, or when a watchdog on div_clk sees the reference stop.

Figures
-------

The README's table gives every figure of the specification with the run that made it. Every figure there comes from the schematic; none comes from an extracted layout yet.
