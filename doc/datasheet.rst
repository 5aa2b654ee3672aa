lakvane clock PLL datasheet
===========================

lakvane multiplies a 150 MHz reference to 4.0 to 4.2 GHz for the PHY of a wide stacked-memory interface. The oscillator runs from a regulated core supply taken from 2.5 V and every other block from 1.2 V, each within 5%, from -40 to 125 C. The frequency is N x 150 MHz with NINT from 26 to 28. With NFRAC above 0, N = NINT + (2 NFRAC + 1) / 131072, so one step of NFRAC is 2.29 kHz and the MASH's dither puts the output 1.14 kHz (0.28 ppm of N) above the NINT + NFRAC / 65536 that you program. With NFRAC = 0 the MASH runs in integer mode and N is exactly NINT. The logic accepts N from NINT 26 with NFRAC 43691 (4000.0019 MHz) to NINT 28 with NFRAC 0 (4200 MHz).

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
     - high ties the pump node to the filter's mid-rail divider and cuts the pump's offset current
   * - en
     - in
     - high enables the bias and the regulator, and its rising edge starts the 0.21 to 0.34 us pulse that charges vref's filter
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
   * - vtune_lo
     - out
     - high while vtune is below the monitor's low threshold
   * - vtune_hi
     - out
     - high while vtune is above the monitor's high threshold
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
     - 5-bit binary cap_cmim pairs with lv NMOS switches; the lower bits are drawn slightly above binary so adjacent codes overlap. A fixed cap_cmim of about 180 fF places the band between its two passive crossings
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
     - pump, divider and buffer currents set by vdd/3 across an rppd resistor; vref from a diode-connected lv NMOS replica of the pair, with a start leg of eight replica units that charges vref's filter after enable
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
     - current-steering pump with a unity-gain buffer on its dummy branch, 3-bit trim, two-bit level and a constant DN offset current that is cut while the filter is held
   * - lpf
     - none
     - R1 10.9 kohm and C1 47.4 pF, C2 2.35 pF, R3 10 kohm and C3 0.5 pF of rppd and cap_cmim (about 1 pF on vtune with the varactor network), with the hold switch to a mid-rail rppd divider
   * - out_buf
     - vdd
     - a CML stage, a differential pair with a mirror load, a self-biased inverter and a tapered inverter chain into 200 fF
   * - vtune_mon
     - vdd
     - two comparators on vtune against 0.2 vdd and 0.8 vdd from an rppd divider, each a differential pair, a gain stage and an inverter

Tuning range
------------

The bank search needs code 31's mid-rail frequency one count (15.2 MHz) under 4.0 GHz and code 0's one count (16.4 MHz) over 4.2 GHz, or it raises ``cal_fail`` at the band's ends. The bank's fixed capacitor splits the room between the two passive crossings: the least tank capacitance (ss devices, bcs passives, 125 C) sets code 31's highest frequency and the most (ff devices, wcs passives, -40 C) sets code 0's lowest. The figures below come from the vco bench of the crossings configuration on the schematic, every code at vtune 0.3 V, mid-rail and vdd - 0.3 V, run at each corner and crossing. The tt, slow and fast columns equal those of the clean-clone CI run of commit c0484d7. The crossings are tt, ss and ff devices, ss devices with bcs passives and ff devices with wcs passives, each at -40 and 125 C with vdd at 1.14 and 1.26 V and vdd_osc at 2.375 and 2.625 V (``signoff sim sweeps/crossings.toml vco``, as ``make crossings`` runs it).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - 40 crossings
   * - Lowest frequency, code 31 at 0.3 V (GHz)
     - 3.7346
     - 3.6971
     - 3.7693
     - 3.5922 to 3.8873
   * - Highest frequency, code 0 at vdd - 0.3 V (GHz)
     - 4.4597
     - 4.4731
     - 4.4419
     - 4.3344 to 4.5813
   * - Code 31 at mid-rail (GHz)
     - 3.7706
     - 3.7289
     - 3.8079
     - 3.6284 to 3.9214
   * - Code 0 at mid-rail (GHz)
     - 4.4072
     - 4.4265
     - 4.3816
     - 4.2795 to 4.5346
   * - Codes that reach 4.0 to 4.2 GHz
     - 7 to 20
     - 7 to 18
     - 6 to 21
     - 1 to 13 (ff, wcs, -40 C, 1.26 V, 2.625 V) up to 14 to 28 (ss, bcs, 125 C, 1.14 V, 2.375 V)
   * - Smallest overlap of adjacent codes (% of the step)
     - 257.1
     - 215.3
     - 317.8
     - 183.1 to 323.6

The window does not hold the search's largest residual everywhere. At ff devices, 125 C, vdd 1.14 V and vdd_osc 2.625 V code 17 reaches from 4.0430 GHz at mid-rail down to 4.0177 GHz at 0.3 V (the same vco bench runs, schematic), so a target at the search's stated residual bound, 27.7 MHz under its mid-rail frequency, would lock about 30 mV under 0.3 V. The varactor's gate bias follows vdd_osc while the window follows vdd, and the window's lower half tunes least when hot. This is open.

vtune monitor
-------------

The monitor tells the lock detector whether vtune lies inside its window. The loop can settle anywhere from 0.3 V to vdd - 0.3 V after the worst search residual, so both thresholds must lie at or outside that range after offset, at every corner. An rppd divider of five equal units sets the references at 0.2 vdd and 0.8 vdd (0.24 and 0.96 V at 1.2 V). vtune_lo is compared by a PMOS pair and vtune_hi by an NMOS pair, and each pair drives a gain stage and an inverter, so both outputs swing rail to rail into the logic. The comparators have no designed hysteresis, so you should synchronise both outputs in the logic before you use them. The monitor draws about 15 uA and loads vtune with about 12 fF, which adds to the filter's C3.

The ``vtune_mon`` bench drives the filter's pump node through 10 kohm and sweeps vtune from mid-rail down to 0 V, up to vdd and back at 0.04 V/us, with 0.5 pF of cap_cmim standing for the varactor and a kit inverter on each output. It reads each threshold in both directions and judges the worse one. The figures below come from the schematic, with ``signoff sim signoff/pll.toml vtune_mon --corner X``. The mismatch figures take five seeds at each corner, and the rows judge those at tt. The transistor loop carries the monitor in ``pll`` with a kit inverter on each output, but its bench has not been run with it yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Low threshold, falling and rising vtune (V)
     - 0.237, 0.245
     - 0.225, 0.234
     - 0.250, 0.256
   * - High threshold, rising and falling vtune (V)
     - 0.964, 0.957
     - 0.916, 0.908
     - 1.011, 1.005
   * - Margin to the window, low and high (mV)
     - 55, 57
     - 66, 68
     - 44, 45
   * - Least margin over five mismatch seeds, low and high (mV)
     - 47, 55
     - 59, 67
     - 35, 44
   * - Supply current at mid-rail, largest during the sweep (uA)
     - 15.6, 25.9
     - 13.1, 21.5
     - 19.1, 38.6
   * - Load on vtune at mid-rail (fF)
     - 12.4
     - 12.6
     - 12.4

Clock output
------------

clk_out is a CMOS clock for a 200 fF clock tree. The output buffer takes the oscillator buffer's differential output through one CML stage into a differential pair with a mirror load, whose tail current slews the single-ended output through most of the supply whatever the inverters' thresholds. A self-biased inverter centres that swing on its own threshold, and a tapered inverter chain drives the load. No duty-cycle corrector is built.

The figures below come from the buffer bench on the schematic: a 4.2 GHz sine of 0.8 V peak differential through 100 ohm a side drives vco_buf, whose other load is the first divider cell with its converter, and clk_out carries 200 fF. Swing is the smallest share of vdd between the low and high levels over 24 cycles. The tt, slow and fast columns come from the clean-clone CI run of commit 0f15c8e, and the crossings, run on the same cell, are tt, ss and ff devices, ss devices with bcs passives and ff devices with wcs passives, each at 1.14 and 1.26 V and at -40, 27 and 125 C (``make crossings``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - 30 crossings
   * - Swing (% of vdd)
     - 101.99
     - 101.17
     - 100.36
     - 100.36 to 104.43
   * - Duty cycle (%)
     - 49.27
     - 47.89
     - 49.58
     - 47.62 to 51.11
   * - Supply current (mA)
     - 4.50
     - 3.73
     - 5.12
     - 3.68 to 5.25

Start-up logic
--------------

The start-up logic ``pll_ctrl`` is RTL. Its ports, rules and bench results are in the document "Start-up logic".

After reset release the logic searches the bank, releases the loop and raises ``locked``. By the sequence's cycle counts ``locked`` rises at most 14.77 us after reset release at any ratio of the range, unless the loop loses lock after its 256-cycle acquisition window. After a loss of lock ``locked`` rises again only after 1,024 stable cycles, also when ``auto`` recalibrates. The bank code found at calibration is kept as the temperature changes, and the tuning window leaves room for the search's residual alone, so a large temperature change after calibration can take vtune out of the window and raise ``lol``. With ss devices and wcs passives each code's mid-rail frequency falls by 29 to 50 MHz from 125 C to -40 C, more than a bank step (vco bench with both supplies low and with both high, ``signoff sim sweeps/crossings.toml vco --corner slow``, schematic). Set ``auto`` (CTRL bit 2), or recalibrate after such a change. A recalibration that you write rearms the short count of 576 cycles. In the logic bench (``signoff sim signoff/pll.toml logic --corner tt``, RTL against the model plants of the slow and fast bank tables, N from 26.6667 in steps of 0.005 and then exactly 28.00) the latest first rise came 13.42 us after reset release. The same run passed all 5,556 checks of its 567 cases (``logic.failures`` 0), flagged both calibration failures (``logic.cal_fail_flagged`` 1) and left no output unknown after reset (``logic.reset_unknowns`` 0). It locked NINT 26 with NFRAC 43691 at 4000.0085 MHz and NINT 28 with NFRAC 0 at 4200.0001 MHz, and relocked 1,043.5 cycles after release following a loss of lock with ``auto`` set. STATUS bit 0 reads the same state as the pin.

.. list-table::
   :header-rows: 1
   :widths: 12 8 80

   * - Register
     - Addr
     - Fields
   * - CTRL
     - 0
     - bit 0 enable, bit 1 recalibrate, bit 2 recalibrate on loss of lock (relock after 1024 stable cycles; a written recalibration relocks after 576)
   * - NINT
     - 1
     - bits 4:0, 26 to 28, taken with the next NFRAC write. NINT reads the value in use, so a NINT written alone stays pending and reads back only once an NFRAC write has taken it. A value outside 26 to 28 sets the NINT error, and a write while the search runs or the loop tracks sets the setting error. A refused NINT write voids the pending NINT, so the next NFRAC write is refused too.
   * - NFRAC
     - 2
     - bits 15:0, 0 selects integer mode. The write takes NINT and NFRAC when NINT x 65536 + NFRAC lies from 1747627 (NINT 26, NFRAC 43691, 4000.0019 MHz) to 1835008 (NINT 28, NFRAC 0, 4200 MHz) and the pending NINT has not been voided. Otherwise it keeps the last good ratio and sets the ratio error. A refused NINT write or a refused pair voids the pending NINT, so you must write NINT again before NFRAC.
   * - BANK
     - 3
     - bits 4:0 override code, bit 5 override enable, bits 12:8 found code
   * - PUMP
     - 4
     - bits 1:0 pump level, bits 4:2 trim
   * - STATUS
     - 5
     - bit 0 locked, bit 1 lol, bit 2 cal_fail, bit 3 NINT error, bit 4 setting error, bit 5 recalibration error, bit 6 reference lost, bit 7 ratio error, bits 10:8 sequencer state; write 1 to bits 1, 3, 4, 5 or 7 to clear them

Figures
-------

The README's table gives every figure of the specification with the run that made it. Every figure there comes from the schematic; none comes from an extracted layout yet.
