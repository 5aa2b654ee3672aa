Start-up logic
==============

The logic top ``pll_ctrl`` (``rtl/pll_ctrl.sv``) starts the loop, chooses the bank code, judges lock and holds the registers. It runs on two clocks. The reference domain (``clk_ref``, 150 MHz) holds the sequencer, the bank search, the lock detector and the registers. The divided-clock domain (``div_clk``) holds the MASH (``rtl/mash.sv``), a 10-bit counter of divided edges and a watchdog on the reference. Each domain has its own reset synchroniser, which asserts at once and releases on the domain's second edge.

Start-up
--------

After reset, or when you set ``enable``, the sequencer raises ``en`` and waits 64 reference cycles for the bias and the regulator. It then holds the bank at code 16 for 16 cycles with ``hold`` high, so the detector is reset and vtune sits at mid-rail. The search follows in five steps of 260 cycles. Each step sets the next bank bit from the top, waits 4 cycles and counts divided edges over 256 cycles while the MASH is held at NINT. The bit is kept when

   count x NINT x 2^16 > 256 x 2^16 x N - 1398101

where N is the MASH's mean ratio (see "Divider control") and 1398101 is half a 25 MHz bank step at 150 MHz in the same units. A set bit lowers the frequency, so the threshold lies below the target and the search ends on the code nearer the target. The count is taken from the divided-edge counter, which crosses to the reference domain in Gray code through two flip-flops, so the counted window trails the bank change by about two cycles.

A search that ends at code 31 with its last count above the target raises ``cal_fail``. A search that ends at code 0 never tried code 0, so it counts once more there and raises ``cal_fail`` when that count is below the target. After ``cal_fail`` the loop stays held and ``locked`` never rises.

Otherwise ``hold`` falls on the falling reference edge after the last count. The detector and the MASH both leave hold on that edge, and the first edge that the detector can see is a reference edge.

Lock detection
--------------

The detector compares the reference count with the synchronised divided count. Their difference is taken as a baseline when tracking starts and again after every disturbance. Lock is claimed when the difference has stayed within one of its baseline with both monitor inputs (``vtune_lo``, ``vtune_hi``) low for 576 cycles, if the count started within the first 256 cycles of tracking, or for 1024 cycles after a loss of lock. Any move by two or any monitor trip restarts the count and drops ``locked``. The shorter count is armed by reset, by enable and by a written recalibration only. A loss of lock disarms it, so the relock after an automatic recalibration also needs 1024 cycles.

The shorter first count bounds the flag's latency, which is what a PHY waits on. The sequencer's first edge comes at most three reference cycles after reset release, the search ends on edge 1,380, and the last restart that keeps the 576-cycle count falls on edge 1,636, so ``locked`` rises by edge 2,212, 14.77 us after reset release. A search that ends at code 0 counts once more (260 cycles), but code 0 lies above 4.5 GHz at every corner in the vco bench, so no ratio of the range reaches it. A loop railed 0.4% off moves the difference by one count every 250 cycles, so its count restarts at least every 500 cycles and it never claims lock, even with the monitor blind.

``lol`` is set when the difference moves by two, when vtune leaves the window, or when the watchdog sees the reference stop. The first two rules are armed 256 cycles after release, because the divider counts NINT for a few periods after release while the MASH starts, and the detector's kick can then take vtune out of the window for some tens of cycles. Before that, a slip or a monitor trip only restarts the lock count. ``lol`` stays set until you clear it or start a new calibration. It holds through a disable, so a loss stays visible when you read STATUS after disabling the loop, and it clears on the next enable.

The watchdog counts divided cycles in which a two-bit Gray count of reference cycles does not change. After eight such cycles it sets ``lol`` and drops ``locked`` directly from the divided-clock domain, because the reference domain has no clock left to do so.

With ``auto`` set in CTRL, a loss of lock starts a new calibration from the step at code 16. ``lol`` then stays set, so the loss remains visible, and ``locked`` rises again after the full count of 1024 cycles.

Divider control
---------------

The MASH reads NINT and NFRAC while it is held and runs from the release. With NFRAC above 0 it is dithered and the mean ratio is NINT + (2 NFRAC + 1) / 131072. With NFRAC 0 it runs in integer mode, with its input at 0 and both accumulators held clear, so the ratio is exactly NINT on every divided edge. The search's count target uses the same mean ratio, which adds 128 to 256 x (NINT x 2^16 + NFRAC) at every NFRAC but 0.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 8 77

   * - Port
     - Dir
     - Function
   * - clk_ref
     - in
     - 150 MHz reference, clocks the register port
   * - rst_n
     - in
     - asynchronous reset, active low
   * - div_clk
     - in
     - divided clock from the divider chain
   * - vtune_lo, vtune_hi
     - in
     - vtune monitor outputs, synchronised inside
   * - addr[2:0], wdata[15:0], wr
     - in
     - register write, taken on the rising edge of clk_ref
   * - rdata[15:0]
     - out
     - register at addr, registered one cycle after addr
   * - en
     - out
     - enables the bias, the regulator and the oscillator
   * - bank[4:0]
     - out
     - capacitor bank code, frequency falls as it rises
   * - hold
     - out
     - resets the detector and ties the filter to mid-rail, changes on the falling edge of clk_ref
   * - icp[1:0], trim[2:0]
     - out
     - pump level and UP/DN trim from PUMP
   * - p[3:0]
     - out
     - divider code, ratio - 16, registered on div_clk
   * - locked, lol, cal_fail
     - out
     - lock claimed, loss of lock, calibration failed

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 12 8 12 68

   * - Register
     - Addr
     - Reset
     - Fields
   * - CTRL
     - 0
     - 0x0001
     - bit 0 enable, bit 1 recalibrate (write 1, reads 0), bit 2 auto (recalibrate on loss of lock)
   * - NINT
     - 1
     - 28
     - bits 4:0, 26 to 28, taken with the next NFRAC write, reads the value in use
   * - NFRAC
     - 2
     - 0
     - bits 15:0, takes NINT and NFRAC together when N lies in the accepted range
   * - BANK
     - 3
     - 0x0010
     - bits 4:0 override code, bit 5 override enable, bits 12:8 found code (read only)
   * - PUMP
     - 4
     - 0x0012
     - bits 1:0 icp (80, 120, 160, 200 uA), bits 4:2 trim
   * - STATUS
     - 5
     - 0
     - bit 0 locked (as on the pin), bit 1 lol, bit 2 cal_fail, bit 3 NINT error, bit 4 setting error, bit 5 recalibration error, bit 6 reference lost, bit 7 ratio error, bits 10:8 sequencer state; write 1 to bits 1, 3, 4, 5 or 7 to clear them

Addresses 6 and 7 read zero. STATUS bit 0 reads the same state as the ``locked`` pin, so it reads 0 from the cycle after a recalibration or a disable. With the override enabled, the next calibration skips the search and uses the override code. A write to BANK takes effect at the next calibration. PUMP can be written at any time.

Register input that the logic cannot take gets a defined answer and a flag, and it never leads to a false lock:

* The ratio is checked when NFRAC is written, so you must write NINT first and NFRAC after it. The NFRAC write takes both when NINT x 65536 + NFRAC lies from 1747627 to 1835008. The lowest pair accepted is NINT 26 with NFRAC 43691, the step nearest 4.000 GHz (4000.0019 MHz with the dither), and the highest is NINT 28 with NFRAC 0 (exactly 4200 MHz in integer mode). Any other pair is refused, the loop keeps the last good ratio and the ratio error bit is set. NINT and NFRAC both read the ratio in use, so a NINT write that no NFRAC write follows has no effect on the loop and does not read back.
* NINT outside 26 to 28 is refused and the NINT error bit is set. The refused write also voids the pending NINT, so the next NFRAC write is refused with the ratio error and the loop keeps the last good ratio. A refused pair voids it in the same way. Write NINT again before NFRAC to set a new ratio.
* NINT or NFRAC written while the search runs or the loop tracks is refused and sets the setting error bit, because the MASH and the search target read them. A refused NINT write voids the pending NINT here too. You can write them while the loop is disabled, in the first 80 cycles after enable, or after ``cal_fail``, and then recalibrate. To change the ratio of a loop that tracks, disable it, write NINT and NFRAC and enable it again. The ratio is also taken in the 16 cycles of START that open every recalibration, written or automatic, because the search that follows reads it. Whether a write that follows a recalibration lands there depends on the bus's latency, so use the window only when you can place the write within 16 reference cycles of the recalibration.
* A recalibration requested while disabled or before the search has ended is ignored and sets the recalibration error bit. While tracking or after ``cal_fail`` it restarts from the step at code 16. ``hold`` rises first and the bank returns to code 16 one cycle later.

Verification
------------

The logic bench (``benches/logic/bench.py``) verilates ``pll_ctrl`` into a shared library and drives it edge by edge from the event-level loop model (``model/timedomain.py``). The model takes the RTL's ``bank``, ``hold`` and ``p`` and returns the divided edges and vtune, and the bench turns vtune into the monitor inputs at 0.25 V and vdd - 0.25 V. The bank tables are model plants, not corner runs. Each is a set of straight tuning lines. The slow table puts 4.2 and 4.0 GHz at mid-rail at codes 3.2 and 11.6 and the fast table at codes 20.0 and 27.6. The vco bench puts them near codes 3.0 and 11.4 with ff devices and wcs passives at -40 C, the circuit's lowest bank, and near codes 15.4 and 26.2 with ss devices and bcs passives at 125 C, its highest (``signoff sim sweeps/crossings.toml vco --corner ff_wcs,ss_bcs``, schematic). So the slow table matches the lowest bank within 0.2 codes and the fast table reaches past the highest.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 18 12

   * - Bank table
     - Kvco
     - Code 0 at mid-rail
     - Step
     - vdd
   * - slow
     - 135 MHz/V
     - 4.275 GHz
     - 23.75 MHz
     - 1.14 V
   * - fast
     - 180 MHz/V
     - 4.725 GHz
     - 26.25 MHz
     - 1.26 V
   * - typical
     - 150 MHz/V
     - 4.5 GHz
     - 25 MHz
     - 1.2 V

The sweep runs N from 26.6667 in steps of 0.005, and then exactly 28.00, against the slow and the fast table, with a seeded random phase of the divided clock, and closes every case to lock. Every search must end with the code's vtune inside 0.3 V to vdd - 0.3 V and within half a step plus one count of the target. Every loop must then claim lock, keep it for 300 cycles within 10 ppm, and never raise ``lol``. The bench prints ``first_lock_us``, the latest first rise of ``locked`` over the sweep, timed from reset release, which it takes 2.5 reference cycles before the sequencer's first edge. The other cases are named in the bench's output: the two calibration failures, the railed loop with and without the monitor, the stopped reference, hold through a recalibration, the register cases, the two monitor trips at the end of acquisition, the loss with auto set, the four ratio cases, the four voided pairs, the register rules, the START window and STATUS against the pin.

The monitor trips check the latency bound on the RTL. A one-cycle trip that reaches the detector on edge 1,636 must give ``locked`` on edge 2,212 without ``lol``, and one that reaches it on edge 1,637 must raise ``lol`` and give ``locked`` 1024 cycles later, on edge 2,661.

Without a restart, ``locked`` rises 575.5 or 1023.5 reference cycles after ``hold`` falls, and a restart inside the acquisition window can add up to 256 cycles. The case "hold follows the sequencer" checks the short count after a written recalibration. The case "loss with auto set" checks it on the first lock, trips the monitor for one cycle in lock and checks the full count on the relock that the automatic recalibration starts, with ``lol`` still set.

The ratio cases write NINT and NFRAC over a good ratio of 27.75 before the search, at NFRAC 43690 and 43691 with NINT 26 and at NFRAC 0 and 1 with NINT 28. Each reads the registers back, checks the error bits, runs to lock and checks the oscillator within 10 ppm of the ratio in use, and the two accepted ends also within 10 ppm of 4.000 and 4.200 GHz. The voided pairs write NINT 29 then NFRAC 0, and NINT 25 then NFRAC 49152, over 27.75, where both must be refused with the NINT and ratio errors. The third writes NINT 29 then NFRAC 0, and then NINT 26 and NFRAC 43691, which must be accepted. The fourth writes NINT 28 and NFRAC 5, a pair above the range, and then NFRAC 0 alone, which must be refused with the ratio error alone because the refused pair voided the pending NINT.

The register rule cases hold the rules above one at a time. NINT 26 written alone in SETTLE over 28.00 must read 28 in SETTLE, in the search and in lock, with no error bit, while the loop locks within 10 ppm of 28.00. NINT written in the search and in lock must set the setting error and not the NINT error, and after the write in lock an NFRAC written alone while disabled must be refused with the ratio error. After a one-cycle monitor trip in lock with ``auto`` clear, a written recalibration must clear ``lol`` and relock on the 576-cycle count. After the same trip, ``lol`` must read 1 on the pin and in STATUS through 48 cycles of disable, clear on the next enable and stay clear while the loop relocks on the 576-cycle count. The START window cases write NINT 28 and NFRAC 0 over 27.75, 2 and 20 cycles after a written and after an automatic recalibration. The writes 2 cycles after must be taken with no flag and the loop must relock at 28.00. Those 20 cycles after fall in the search, so they must be refused with the setting error while the loop relocks at 27.75. The STATUS cases read STATUS on every reference edge from a locked loop through a recalibration, or a disable and a new enable, to the next lock claim, and compare bit 0 with the pin as it stood before each edge. The Icarus reset test (``benches/logic/pll_ctrl_reset_tb.sv``) counts unknown outputs after reset with the clocks stopped, with the reference alone, during the search and after a reset with both clocks running.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Figure
     - Value
     - Run
   * - logic.failures
     - 0
     - ``signoff sim signoff/pll.toml logic --corner tt``, RTL against model plants
   * - logic.cal_fail_flagged
     - 1
     - same run
   * - logic.reset_unknowns
     - 0 in 522 checks
     - same run
   * - cases (sweep start-ups closed to lock), checks
     - 567 (536), 5556
     - same run
   * - worst search residual
     - 0.98 steps
     - same run, model plants
   * - worst lock claim after hold fell
     - 4.20 us
     - same run, model plants
   * - logic.first_lock_us, latest first rise of locked after reset release
     - 13.42 us (bound 14.77 us)
     - same run, model plants
   * - monitor trip at the end of acquisition, locked after reset release
     - 14.763 us (edge 2,212)
     - same run
   * - ratio cases and voided pairs
     - refused and accepted as stated, NINT 26 with NFRAC 43691 at 4000.0085 MHz, NINT 28 with NFRAC 0 at 4200.0001 MHz
     - same run, model plants
   * - loss with auto set, locked after hold fell
     - first lock 575.5 cycles, relock 1,043.5 cycles, ``lol`` still set
     - same run, model plants
   * - written recalibration, locked after hold fell
     - 596.5 cycles
     - same run, model plants
   * - written recalibration after a loss, locked after hold fell
     - 594.5 cycles, ``lol`` cleared
     - same run, model plants
   * - NINT 26 written alone over 28.00, NINT read in SETTLE, in the search and in lock
     - 28 each time (STATUS 0x0501 in lock), locked 0.01 ppm off N = 28
     - same run, model plants
   * - NINT written in the search and in lock
     - setting error alone and NINT kept at 27, then NFRAC written alone while disabled refused with the ratio error
     - same run
   * - ``lol`` through a disable
     - set on the pin and in STATUS for 48 cycles of disable, clear 1 cycle after the enable, relock 575.5 cycles after hold fell
     - same run, model plants
   * - ratio written 2 and 20 cycles after a written and an automatic recalibration
     - taken at 2 cycles (relocked at 28.00), refused with the setting error at 20 cycles (relocked at 27.75)
     - same run, model plants
   * - STATUS reads that differ from the pin
     - 0 of 3929
     - same run
   * - railed loop 0.4% high, lol after release
     - 256 cycles (415 with the monitor blind), never locked
     - same run, model plants
   * - stopped reference, lol after the last edge
     - 68 ns
     - same run
   * - CPU time of the bench (``cpu_s``, with the Verilator build and the reset test)
     - 262 s (with ``make check`` running beside it)
     - same run
   * - Verilator lint with -Wall
     - no warning
     - ``make logic-lint``
   * - Yosys generic synthesis
     - 1669 cells, no latch, check clean
     - ``make logic-synth``
   * - threshold fault, logic.failures
     - 246 (210 residuals, 29 codes out of the window, 7 never locked), no first_lock_us
     - the same bench on a patched copy

You can run the pieces with ``make logic-lint`` (Verilator lint), ``make logic-synth`` (Yosys with its built-in ``read_slang``), ``make logic-reset`` (the reset test alone) and ``make logic-bench``. The fault ``logic_threshold`` in ``signoff/pll.toml`` moves the threshold half a step above the target, and the bench must fail with it.
