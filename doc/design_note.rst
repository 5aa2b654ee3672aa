Design note: the oscillator against its reference design
=========================================================

The oscillator follows the Darlington-enhanced LC core of "A Darlington-Enhanced CMOS Oscillator Architecture" (IEEE Transactions on Circuits and Systems II; sections II to IV), a 130 nm design that covers 3015 to 5298 MHz from 2.8 V. That design keeps thin-oxide devices at low voltage while a thick-oxide device carries the tank current, and it regulates the core supply so that the swing holds across the coarse bank. This note lists every change made for SG13G2 and this product, with its reason.

Core
----

The cross-coupled NMOS pair and the composite PMOS stage are kept: on each side an sg13_hv PMOS carries the tank current from vcore and a small sg13_lv PMOS follower drives its gate from the opposite tank node (section III). Three things differ.

- The follower's drain sits on its own side's tank node and its n-well on its own source, so no terminal pair of the lv device sees more than its Vsg plus the swing. This keeps every sg13_lv device under its 1.65 V rating (SG13G2 Process Specification, sections 2.1 and 2.2) with margin at the fast corner, where the reference design's arrangement reached about 1.7 V.
- A cap_cmim from the opposite tank node to each hv gate carries the fast part of the drive. The follower alone has too little transconductance for the hv gate's 0.6 to 0.9 pF at 4 GHz, and without the capacitor the highest bank code did not oscillate.
- The pair is wide enough (160 um at 0.3 um) that it limits the swing near twice the tank's common mode. The swing then varies by 2 to 7% across the 32 codes instead of depending on the bank's loss.

Supply and reference
--------------------

The core is regulated from 2.5 V in place of 2.8 V, because the product's oscillator supply is 2.5 V within 5%. The regulator is kept as a two-stage op-amp of hv devices with an hv PMOS pass device (section IV), but it holds the coil's centre tap, the tank's common mode, at vref rather than a divided core voltage. vref is the gate voltage of a diode-connected lv NMOS replica of the pair carrying a constant-gm current, so the core current, not the gate voltage, is set across corners. vref is about 0.47 V and vcore settles at 1.98 to 2.05 V, which leaves 0.35 to 0.64 V across the pass device over the three corners.

Tuning
------

- The transformer band switch is dropped. The product needs 4.0 to 4.2 GHz, a 5% span, where the reference design covers an octave. A single coil with a binary bank covers 3.59 to 4.58 GHz over the corners and the crossings of passives, supplies and temperature, and a switched secondary winding would add loss and area for range that is not needed.
- The coarse bank is 5 binary bits of cap_cmim pairs with lv NMOS switches in place of 10 bits. Five bits give steps of about 25 MHz, which the varactor spans with overlap. The lower bits are drawn 1 to 15% above binary, because every bit carries the same switch, pull-down and bias parasitics that hold part of its capacitance off.
- The fine tuning element is an sg13_lv_nmos with rfmode=1 in place of the reference design's PMOS varactor and of the kit's svaricap, whose model stops a transient above 50 C.
- The varactor's gates are AC-coupled to the tank through cap_cmim (36 by 36 um) and biased at about 1.0 V through 5 kohm rppd feeds. With its gates on the tank's 0.47 V common mode, the device inverted only when vtune was a threshold below the tank, so it tuned almost only in the lower half of the window (105 to 179 MHz/V there, 11 to 77 MHz/V above mid-rail). The bias comes from an rppd divider from vdd_osc that returns to the tank's common mode, so it follows the threshold across corners and takes about a quarter of the supply's ripple; an rppd and cap_cmim filter puts its pole near 80 kHz. The feeds' pole with the coupling capacitors sits near 14 MHz, well above the loop bandwidth. The vco bench gives 131 to 167 MHz/V at both ends of the window for the codes that cover 4.0 to 4.2 GHz at tt, slow and fast, and at least 1.58 bank steps of reach each way from mid-rail at the slow corner (``signoff sim sweeps/crossings.toml vco --corner X``, schematic).

Coil
----

The kit has no inductor model, so the coil is a pi model in ``models/coil.spice``, outside every block: 1.0 nH differential with a centre tap, a series resistance that sets Q 10 at 4.1 GHz (Q 12 as a parameter), 40 fF from each end and 20 fF from the tap to the substrate.

Phase noise
-----------

The pn bench estimates the oscillator's phase noise at 1 MHz at the code and tuning voltage that give 4.0 GHz and at those that give 4.2 GHz, and prints the worse as ``pn_1mhz_dbc``. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure of this section is an estimate.

The coil and the core devices are taken through the impulse sensitivity function. A short run at the chosen code and tuning voltage gives the frequency. One transient then places 16 kicks of 30 fC into tankp, each 10 periods and a sixteenth of a period of that frequency after the one before, so together they step once round the cycle and land on the 16 bias points below. Called from the model bench, ``pn.phase_noise`` keeps its 20 kicks unless it is given a count. The step in the rising crossings at each kick gives the timing shift per coulomb at that phase, and the bench fails when the kicks leave more than two of their steps of the cycle unsampled. The sensitivity is interpolated to 16 bias points of one cycle. .noise of the core at each point, with the tank nodes and vcore held at their values of that instant, gives the noise current into tankp at the offset, at ten times the offset and at every harmonic from f0 to 8 f0, in two sweeps a point. .noise of the coil model, with the other side and the centre tap held, gives its noise at f0 to 8 f0 in one sweep.

Each reading is weighted by the matching Fourier coefficient of the sensitivity times the root of the density at each bias point, so a device that is noisy in only part of the cycle keeps its timing against the sensitivity. With c_n the amplitude of the n-th harmonic of Γ(φ)·√S(n f0, φ) over the cycle, where Γ is the timing shift per coulomb and S the density at bias point φ, the phase density is (f0/Δf)² (c_0² + c_1²/2 + ... + c_7²/2 + c_8²), with c_0 taken from the density at the offset Δf. The 16 bias points hold the eighth harmonic only as an alternating sign, so its whole square counts. The sum thus takes every harmonic that the bias points resolve, and where S is the same at every harmonic it equals the cycle's mean of (f0/Δf)² Γ²S. The bench also prints the sum stopped at 2 f0 (``pn_1mhz_to_2f0_dbc``, ``pn_core_to_2f0_dbc``), which an earlier version of the method used. The tankn side counts the same as tankp. The coil gives nothing at the offset, because its current held there only circulates in the winding. The core's reading at the offset also holds a flat part below the hv gate's pole near 20 MHz, so the core is read again at 10 MHz, the density is split into a flicker part that falls tenfold and a flat part, and the 1/f³ part is the share of c_0² that the flicker part gives. Noise that reaches the tank only through a capacitor (the bank's switches, the buffer) is left out.

The bench also prints the tank's own limit at the measured swing, kT / (Rp C² A² (2π Δf)²), with C from the frequency and the coil's 1 nH and Rp from the coil's Q at that frequency, and the core's noise factor. The noise factor is (coil + devices) / coil of the part that reaches the phase from near f0, both weighted by the sensitivity. A test deck (``tests/cases/tank_q10.spice``) holds the coil with ideal capacitors and a tanh current source, which ngspice treats as noiseless, and the same kicks, coil reading and weighting must give its closed-form figure within 1 dB. They give -126.27 against -126.46 dBc/Hz, and twice the kick charge, twice or half the density or a double-sideband reading each miss by more than 1 dB. The test and the bench combine the readings with the same function (``pn.tank_groups``). A unit test runs ``pn.phase_noise`` on stub readings and holds every group and the total to a hand sum within 0.1 dB, so it fails when the factor of 2 for either side of the tank or a harmonic's 1/2 is removed.

The slow sources reach the frequency through the tank's common mode. One run moves the varactor's bias up by 20 mV and back, then vref and vdd_osc up together, then vdd_osc back and last vref back, each move followed by 80 ns. The run starts from the regulator's state at the end of the kick run, because the short setting run leaves the regulator still settling (a time constant of 23 ns at slow). The frequency settles within 5 ns of the bias's return, so in its 80 ns runs the pn bench gives that segment 30 ns and the one after the bias's move up 50 ns, because at slow the move up leaves a tail of about 8 ns (``BIAS_SEGMENTS_NS``). A run shortened this way, or sized from the regulator's time constant as below, is repeated with 80 ns throughout when its fit fails. Each source's sensitivity is the step at the move where it goes back alone. The bias moves before vref does, because vref's move drags the bias through its divider to ct for far longer than a segment. The frequency over runs of four cycles is fitted from 15 ns after each move by an exponential, which gives the value the regulator settles to. Where the regulator has settled before the fit starts and only a much slower drift is left (1 to 2 kHz/ns at tt and fast), a straight line is added, and both sides of a move are read at the instant of the move, so the drift is neither extrapolated nor counted as part of the move. A drift that slow comes from a pole far below the 1 MHz offset. The fit fails the bench when the later half, refitted with the same time constant, moves the value by more than 5% of the move (never less than 200 kHz), when its residual exceeds that bound, or when more than the bound is left unsettled and the fit spans less than 1.5 of its own time constants. At slow the fitted time constant reaches 32 ns, and the fit spans 65 ns. .noise of the bench at its DC point gives the density at 1 MHz of vref and of the varactor's bias, and a second deck with a quiet source in place of the bias cell's output gives the regulator's own noise at ct. The regulator's share uses the sensitivity to vref, because the regulator holds ct at vref. The supply is outside the IP, so its density is taken as 10 nV/√Hz rather than simulated.

Another bench can call the estimate directly::

    pn.phase_noise(work, header, netlist, code, vtune, state=None, center=None, temperature=None, frequency=None)

It returns a dict with ``pn_dbc``, ``freq_hz``, ``amp_v``, ``tank_dbc``, ``noise_factor``, each group's phase density in rad²/Hz (``density_coil``, ``density_core``, ``density_vref``, ``density_regulator``, ``density_varactor_bias``, ``density_supply``), ``density_tank`` (coil and core) with its 1/f³ part ``flicker_core`` and its corner ``corner_hz``, each group's ``NAME_dbc``, ``sensitivity_NAME`` (Hz/V) and ``noise_NAME`` (V/√Hz) of each slow source, ``pn_short_dbc`` and ``core_short_dbc`` (the total and the core with the coil and the core summed to 2 f0 only), and the CPU seconds of the tank's and the slow sources' runs (``cpu_tank_s``, ``cpu_slow_s``). Without ``state`` it first runs 60 ns from the DC point, and without ``frequency`` it measures the setting first. Its runs go one after another, one ngspice at a time. The bench measures 4.0 GHz and then 4.2 GHz, each in a folder of its own (``4p0ghz``, ``4p2ghz``), and the code search starts from the start-up run and reuses the mid-rail runs of the first target. It prints its own CPU as ``cpu_s``.

On a machine shared with other jobs the bench took 1,367, 1,284 and 1,141 s of CPU at tt, slow and fast (``signoff sim signoff/pll.toml pn --corner X``, schematic), against 1,408 s at tt for the earlier bench that ran up to eight decks at once and a run for each slow source (held to two cores). The transients set the CPU. A corner took about 251,000 time points against 296,000, of which the sensitivity runs took 164,000 and the kick runs 65,000. The 4.2 GHz setting's sensitivity run is now sized from the 4.0 GHz run as four of the regulator's fitted time constants in whole nanoseconds, from 30 to 80 ns a segment, and is run again at 80 ns if its fit fails. That gives 38, 80 and 35 ns segments and about 209,000, 251,000 and 206,000 time points at tt, slow and fast. Every group at 4.2 GHz moved by 0.2 dB at most against the 80 ns run, except vdd_osc's (below), and slow is unchanged (``signoff sim signoff/pll.toml pn --corner X``, schematic, estimate). Against the same bench with a run for each slow source, at tt, every group moved by 0.02 dB at most except vdd_osc, whose sensitivity of -2.6 to -12 MHz/V moves f by 50 to 240 kHz, under the fit's 200 kHz floor, so its share moves by a few dB between any two runs and stays more than 30 dB under the total. Summed over every harmonic, the core's share is 0.01 to 0.02 dB above the sum to 2 f0 at every corner, and the total by 0.01 dB at most, so the core's pulses carry little noise above 2 f0. ``make pn-plot`` runs the bench at the typical corner and draws ``doc/plots/pn_sources.png`` from its ``pn_sources.csv``. The plot extends each slow source from 1 MHz with a 1/f² slope, which takes its density as flat.

The oscillator's figures are below. The tt, slow and fast columns of the pn and vco rows come from the clean-clone CI run of commit c0484d7 (``signoff run signoff/pll.toml``, schematic), and the crossing is the vco bench of the crossings configuration at ``--corner slow --at temp=-40 --at vdd=1.26 --at vdd_osc=2.625`` on the same design. The phase noise figures are estimates at the worse of 4.0 and 4.2 GHz, which is 4.2 GHz at every corner, from the harmonic method summed to 2 f0 with the sensitivity runs described above (575 to 768 s of CPU a corner). The sensitivity rows come from earlier runs, as the paragraph after the table says.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - ss, -40 C, 1.26 V, 2.625 V
   * - Phase noise at 1 MHz (dBc/Hz)
     - -107.31
     - -106.90
     - -107.50
     - not run
   * - Coil (dBc/Hz)
     - -125.50
     - -123.78
     - -126.38
     - not run
   * - Tank limit at the swing (dBc/Hz)
     - -126.58
     - -124.37
     - -127.80
     - not run
   * - Core devices (dBc/Hz)
     - -111.36
     - -111.98
     - -110.69
     - not run
   * - Core noise factor
     - 6.33
     - 5.50
     - 6.83
     - not run
   * - 1/f³ corner of coil and core (kHz)
     - 152
     - 120
     - 172
     - not run
   * - Regulator (dBc/Hz)
     - -110.42
     - -109.21
     - -111.68
     - not run
   * - vref (dBc/Hz)
     - -118.62
     - -119.55
     - -117.68
     - not run
   * - Varactor bias (dBc/Hz)
     - -122.83
     - -122.54
     - -122.77
     - not run
   * - vdd_osc at 10 nV/√Hz (dBc/Hz)
     - -144.38
     - -139.95
     - -147.44
     - not run
   * - Frequency against vref, code 13, mid-rail (MHz/V)
     - -1425
     - -555
     - -1671
     - -1258
   * - Frequency against vdd_osc (MHz/V)
     - -29.2
     - -150.7
     - -10.0
     - -54.4
   * - Frequency against the varactor's bias (MHz/V)
     - -175.7
     - -168.5
     - -167.9
     - -163.0
   * - Follower's share of the hv gate's drive (%)
     - 2.0 to 2.2
     - 1.1 to 1.4
     - 3.0 to 3.3
     - 2.9 to 3.2
   * - Lowest and highest frequency (GHz)
     - 3.735, 4.460
     - 3.697, 4.473
     - 3.769, 4.442
     - 3.645, 4.406
   * - Smallest code overlap (%)
     - 257.1
     - 215.3
     - 317.8
     - 226.7
   * - Swing spread (%)
     - 4.9
     - 12.8
     - 2.3
     - 3.7
   * - lv stress (V)
     - 1.522
     - 1.450
     - 1.564
     - 1.702

.. image:: plots/pn_sources.png
   :alt: Phase noise by source at 4.2 GHz, typical corner, estimate

The sensitivity rows come from the vco bench before the pn bench's method change, read 22 to 25 ns after each move. With the fitted settling the vco bench (``signoff sim signoff/pll.toml vco --corner X``, schematic, 830 to 939 s of CPU) gives -1440, -1189 and -1600 MHz/V against vref, -4.1, -16.3 and -5.2 MHz/V against vdd_osc and -170.2, -171.4 and -174.8 MHz/V against the varactor's bias at tt, slow and fast, and meets every vco row with the same figures as before. The early reading had understated the sensitivity to vref at slow by half. The vco bench no longer runs the sensitivity run, because no vco row reads it. The pn bench prints the sensitivity to each slow source at both of its settings (``sens_vref_4p0ghz_mhz_per_v`` and the like), and those are the figures to quote.

The plot comes from the pn bench's ``pn_sources.csv`` of the typical-corner run above, drawn by ``tools/plot_pn.py`` as ``make pn-plot`` does. The regulator gives the largest share at tt and slow and the core devices at fast, within 2.8 dB of each other, and the sum misses -112 dBc/Hz by 4.5 to 5.1 dB. The coil alone sits 0.6 to 1.4 dB above the tank limit at the swing, which takes the sensitivity of an ideal tank. The crossing misses the lv stress row on the varactor's gate-bulk voltage.

Changes for phase noise
-----------------------

The vref filter had its pole at 1.28 MHz, though its comment gave 200 kHz, and passed 41 nV/√Hz at 1 MHz. Against about -1.3 to -1.5 GHz/V from vref to the frequency that alone gave about -88 dBc/Hz. The filter is now 520 kohm of rppd (0.5 by 1000 um) and 30 pF of cap_cmim (141 by 141 um), with its pole near 10 kHz. Above its pole the filter leaves sqrt(4kT/R)/(2πCf) of its own noise, so the resistor was made large rather than the capacitor. vref now carries about 1.1 nV/√Hz at 1 MHz. No DC current flows in the resistor, so the operating point and the tuning curves stay where they were. With the new filter the power deck runs the oscillator at 4.1999 GHz at code 13 (vtune 0.620 V) and gives 28.3 mW at tt (``signoff sim signoff/pll.toml power --corner tt``, schematic). Alone, this filter would settle with a time constant of about 16 us after enable, so the bias cell charges it from a start leg, as described in the next section.

After the filter the regulator's own noise set the total. It put 29 nV/√Hz on ct at 1 MHz at tt, inside its 7 to 19 MHz loop, and the frequency follows ct at -0.3 to -1.7 GHz/V over the corners because the pair clamps the swing near twice ct. .noise of the bench at its DC point showed that nearly all of it was the thermal noise of the first stage, whose pair and mirror ran 10 uA a side at about 85 uS. The first stage now runs 1 mA, with 2400 by 0.5 um of hv PMOS in each half of the pair (7 mS, close to weak inversion) and a 100 by 1 um mirror. The Miller capacitor grew with the pair's transconductance to 15 pF (100 by 100 um), so the first stage's gain-bandwidth stays near 60 MHz. The second stage now runs about 1 mA into a 1.2 kohm load, because the old 5.2 kohm load could not recharge the larger capacitor and a 40 mV step of vref then dragged the pass gate the wrong way for 25 ns. The regulator leaves 3.2, 4.4 and 2.5 nV/√Hz on ct at 1 MHz at tt, slow and fast, against 28.7, 38.6 and 22.1 before (.noise at the DC point, code 13, mid-rail). It costs about 1.6 mA more from vdd_osc.

Two other ways were weighed and not taken. A loop that crosses below 1 MHz leaves vcore to its decoupling at 1 MHz, where the pass device's own noise and the supply then reach ct without correction, and it would still be settling after each bank step that the search counts. An RC filter inside the loop does not remove the amplifier's input noise inside the loop's bandwidth. Note that the wide pair puts 2.7 pF of gate capacitance on vref. A move of ct reaches vref by a few percent through the pair's source and decays with vref's 16 us filter.

The core devices then set the total. .noise of the core at the cycle's bias points showed that the lv follower, at 8 by 0.13 um, gave about 80% of the core's noise current at 1 MHz, nearly all of it flicker. The follower is now 32 by 0.5 um, with nearly the same W/L, so its drive is kept and its flicker falls with the sixteen times larger gate. Its gate adds capacitance to each tank node, so the coupling capacitor to the hv gate went from 28 by 28 um (1.18 pF) to 20 by 20 um (0.6 pF). That brings the frequencies back up, hangs less of the hv gate's nonlinear capacitance on the tank and leaves the follower a larger share of the drive. The core's 1/f³ corner at tt fell from 1.19 MHz to 0.23 MHz and its share from -107.7 to -109.1 dBc/Hz. Its white part, about -110 dBc/Hz at tt, now limits the oscillator. The tuning curves moved up by 60 to 95 MHz. The lowest and highest frequencies are now 3.861 and 4.686 GHz at tt (3.797 and 4.597 before), 3.832 and 4.722 GHz at slow (3.770 and 4.642) and 3.889 and 4.640 GHz at fast (3.820 and 4.546), and 4.2 GHz at tt moved from code 13 to code 16. The power deck then ran code 16, at 4.2052 GHz with vtune at 0.619 V, and gave 32.3 mW at tt against 28.3 mW before, most of the rise being the regulator's two stages (``signoff sim signoff/pll.toml power --corner tt``, schematic).

The conversion of amplitude into frequency was not reduced. With linear capacitors in place of the varactor the sensitivity to vref at code 13, mid-rail, was -1.09 GHz/V against -1.24 GHz/V with the varactor (own runs at tt with the quiet regulator), so most of the conversion comes from the capacitances of the pair, the hv devices and the bank, which were left as they are. The larger follower and the smaller coupling capacitor together raised the sensitivity to vref at tt, from -1.24 to -1.42 GHz/V at code 13, mid-rail, and from -1.25 to -1.37 GHz/V at the 4.2 GHz setting.

Start of the bias filters
-------------------------

The sequencer waits 64 reference cycles (0.43 us) after enable before the oscillator's first count, so vref must be within about 1 mV of its final value by then. The bias cell charges vref's 30 pF directly from a start leg while a pulse from the rising en lasts. The leg is the replica repeated eight times, with its mirror, its start-up leak and its diode, so its node nfast sits within 0.5 mV of nrep. A series PMOS switch cuts the leg's 200 uA outside the pulse, and the replica's own leg carries an always-on switch of an eighth of that size, so both legs lose the same drop. An NMOS switch (8 um) connects nfast to vref and charges the filter in about 0.1 us.

The pulse comes from a delay of rppd and cap_cmim on en (about 0.36 us) and a NAND gate. In transient runs of the bias cell alone it lasts 0.27 us at tt, 0.34 us at slow and 0.21 us at fast, so it always ends inside the wait. The output switch opens one gate delay before the leg's current stops, because nfast would otherwise drag vref down as it collapses. The switch's channel charge then moves vref by about 0.2 mV.

Once open, the switch has its gate at ground and nfast near 30 mV. Its leakage through the filter resistor puts vref 0.37 mV low at slow (125 C) and under 0.04 mV low at tt and fast. .noise of the bias cell alone gives 1.057, 1.055 and 1.090 nV/√Hz on vref at 1 MHz at tt, slow and fast, within 0.3% of the cell without the start leg, so the phase noise should not move. The pn bench was not run again after this change.

The varactor's gate bias (vbias in the oscillator's tuning subcircuit) comes from a divider between vdd_osc and ct through a filter of about 200 kohm, which alone settles with a time constant of 1.5 to 2.2 us. While its own start pulse lasts, the subcircuit connects a second divider of a tenth of the resistance to vbias, which then follows ct within a few tens of ns. A PMOS switch (40 um) feeds this divider from vdd_osc during the pulse only, so its 85 uA flow for about 0.26 us at tt. An NMOS switch (8 um) connects its tap to vbias. No current flows in that switch once vbias has settled, so its resistance sets no error. The top resistor is 0.2 um short of a tenth, which lifts the tap by about 2 mV and makes up for the PMOS switch's drop and the NMOS switch's channel charge at turn-off.

The pulse is made in the vdd_osc domain. en comes from the 1.2 V logic, so an NMOS with a weak PMOS load moves it to vdd_osc (the load draws 1 to 2 uA while en is high). Two inverters drive a delay of rppd and cap_cmim, and a NOR gate gives the pulse. In transient runs of the tuning subcircuit alone, with ct ramped to 0.43 V, the pulse lasts 0.26 us at tt, 0.31 us at slow and 0.22 us at fast. A second enable 1 us after a disable gives a pulse 2 to 9% shorter than the first, because the inverters recharge the delay. The weak load alone would need about 4 us by estimate.

Once open, the NMOS switch has its gate at ground and both ends at or above ct, and the PMOS switch has its gate at vdd_osc. .op of the subcircuit alone with en high and ct at 0.43 V puts vbias within 0.1 uV of the subcircuit without the start path at tt, slow and fast. .noise of the same deck gives 6.131, 6.550 and 5.928 nV/√Hz on vbias at 1 MHz at tt, slow and fast, against 6.134, 6.554 and 5.931 nV/√Hz without the start path, so the phase noise should not move. The pn bench was not run after this change. With the start path the vco bench at tt (``signoff sim signoff/pll.toml vco --corner tt``, schematic) meets every vco row, with 3.7992 to 4.6002 GHz, 267.3% overlap, 2.5% swing spread and 1.498 V of lv stress.

The startup bench (``signoff sim signoff/pll.toml startup --corner X``) runs the bias cell and the oscillator with their loads for 0.49 us from an enable edge of 30 ps through 100 ohm, at code 16 with vtune held at mid-rail. Three short current pulses across the tank start the oscillation, because a noiseless run does not start by itself. The bench prints the time after enable at which vref last leaves 1 mV of nrep's final value and vref's error at 0.43 us. The varactor's bias is judged by the drop across its filter resistor, which falls to zero as it settles. A straight-line fit of the frequency in 20 ns windows from 0.43 us on against that drop gives the settled frequency, and the bench prints the frequency's error at 0.43 us against it. The row ``startup_vref`` requires vref to settle within 430 ns.

.. list-table::
   :header-rows: 1

   * - Startup bench (schematic)
     - tt
     - slow
     - fast
   * - vref settled after enable (ns)
     - 157
     - 257
     - 105
   * - vref error at 0.43 us (mV)
     - -0.44
     - -0.47
     - -0.43
   * - Drop across the varactor bias's filter resistor at 0.43 us (mV)
     - 0.20
     - -3.04
     - 1.07
   * - Frequency at 0.43 us (GHz)
     - 4.1286
     - 4.1269
     - 4.1247
   * - Settled frequency, fitted (GHz)
     - 4.1287
     - 4.1261
     - 4.1247
   * - Frequency error at 0.43 us (MHz)
     - -0.03
     - 0.73
     - -0.04

The figures come from the tuning subcircuit with its start path. Before it, the drop was -48.4, -59.6 and -42.1 mV and the frequency error 9.75, 12.44 and 8.66 MHz at tt, slow and fast. vref's remaining error moves the frequency by less than 1 MHz through the sensitivities above. The error left at slow comes from the start divider's tap, which the subcircuit alone puts 2.2 mV under the bias divider's at slow and 0.7 mV over it at fast, most likely because the PMOS switch's drop changes over the corners (its drop was not read apart). A PMOS of a tenth of its size in series with the bias divider's top would make both drops equal. At fast the drop changes too little over the fit's windows to give a firm slope (the bench prints -0.04 MHz/mV against about -0.2 MHz/mV at tt and slow), so the drop of 1.07 mV bounds the error there near 0.2 MHz. After the pulse the drop grows slowly while the oscillation's swing builds up (to about +1.8 mV at 1.2 us at tt), and the fit reads the settled frequency at zero drop. The lock-time model does not carry the start-up drift yet.

MASH
----

The divider's control (``rtl/mash.sv``) is a MASH 1-1 on div_clk whose output y swings -1 to +2, so the ratio NINT + y spans 25 to 29 over the accepted settings, since NINT 28 is accepted only with NFRAC 0 in integer mode. Both accumulators are 17 bits wide and the first adds 2·NFRAC + 1 at every edge. Its input is therefore always odd, and the accumulator pair runs through 2^18 states before it repeats, at every NFRAC. The mean ratio is NINT + (2F + 1)/2^17, which is 2^-17 (0.28 ppm of N) above the NINT + F/2^16 that you program. At NFRAC 0 the MASH runs in integer mode instead: its input is 0 and both accumulators are held clear, so y is 0 on every edge and the ratio is exactly NINT. The second stage adds the first stage's registered residue and y is formed from registered carries, so one 17-bit adder sits in any div_clk cycle and the sequence runs two edges behind the textbook MASH.

The undithered MASH on 16 bits repeated every 2^m edges at F = k/2^m and put strong lines there. At F = 1/8 its pattern is 16 edges long, with a line of -9.55 dBc at 9.375 MHz before the loop. The dithered sequence at the same setting has no line above -37.0 dBc from 1 to 40 MHz and none above -47.9 dBc within 0.4 MHz of 9.375 MHz (``tests/test_noise.py``).

While held the carries are clear, so the ratio is NINT, and the first accumulator is loaded with 0x0aaaa (with 0 in integer mode). Before integer mode was added, the dither also ran at NFRAC 0. From zero, N = 27.000 and 28.000 took 16.9 us to lock in the model bench at tt, because at F = 0 the second stage then carries only every few hundred edges at first and each lone carry moves the frequency by about 28 ppm. At F = k/2^m the second stage gains 2^m times the start value plus 2^16 (mod 2^17) over one pattern, and the carries are sparse wherever that is near zero. An eighth of full scale left N = 27.75 unsettled in the event model for that reason. Near a third of full scale the gain stays about 2^17/6 or more from zero for every m.

``model/mash.py`` produces the same sequence bit for bit (``mash_output``, ``divider_ratios`` and ``divider_codes``), and ``mean_ratio`` gives the mean that the models and benches use. ``tests/test_mash.py`` compares the RTL in Icarus with the model at eight settings for 400 edges, at N = 27.75 over one whole period of 2^18 edges and at NFRAC 0 with NINT 26, 27 and 28 for 2,000 edges, and ``make cosim-check`` compares the RTL inside ngspice's co-simulation with the divider deck.

Time-domain model and start-up search
-------------------------------------

The loop's time-domain model (``model/timedomain.py``) steps the tri-state detector, the pump and the filter from edge to edge. Between events the pump current is constant, so the filter's three nodes are solved exactly from the modes of its RC network. While vtune stays on one linear piece of the current code's tuning curve, the oscillator's phase is the exact integral of that piece. A span that crosses a breakpoint is cut into steps of at most twice the fastest filter time constant, each step is cut again where vtune crosses onto another straight run (found by bisection on the modes), and the phase of every smooth part is taken at Gauss-Legendre points, and a pump node that reaches a rail is held there as the circuit holds it. The divided edge is then found by Newton steps kept inside a shrinking bracket. An edge that still lands off its count is counted in the loop's ``edge_misses``, and the settling planner stops with that count when any of its runs has one. The divider counts whole oscillator cycles and uses each ratio one divided period after the MASH sets it, as the transistor divider does. You build a ``Plant`` from one corner's block runs and drive a ``Loop`` from your own events, or call ``run`` with a ratio sequence.

While hold is asserted, the detector is reset and the pump node is tied to vmid through the switch alone. The mid-rail divider is taken as stiff. The pump's offset current is cut while the filter is held, because through the divider it pulled vtune 44 to 49 mV below vdd / 2, and the pump bench now holds vtune within 1 mV of vdd / 2 (``hold_mid_mv``).

The search in ``model/sequencer.py`` keeps a bit when the count is above the target less half a bank step, in integers, so the RTL can compare the same way::

    count · Nint · 2^16 > 256 · 2^16 · N - 1398101

N is the MASH's mean ratio, so 256 · 2^16 · N is 256 · (Nint · 2^16 + F) + 128 for every F but 0, where the integer mode makes it 256 · Nint · 2^16. The constant is 256 · 2^16 · 12.5 MHz / 150 MHz, half of a 25 MHz bank step. A search that ends at code 31 is judged on the count it took there. A search that ends at code 0 never tried code 0, so the sequence counts once more there (4 + 256 cycles) before it raises cal_fail. Lock time is judged on the oscillator's least-squares frequency over windows of 128 reference periods, because near N = 26.67 the MASH's in-band tone moves the frequency by 9 to 13 ppm over 64 periods even in lock. During the search the divided edges are counted from the oscillator's phase without events, which is exact while the detector is held.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Settling to 10 ppm after a 1000 ppm start, N = 28, 164.6 MHz/V, 162 uA
     - 1.48 us (linear model 1.47 us)
     - ``pytest tests/test_timedomain.py``, model
   * - Largest difference from the linear model after a 20 ps step, 150 MHz/V
     - 2.5% of the step
     - ``pytest tests/test_timedomain.py``, model
   * - Worst lock time over 48 cases, N = 26.67 to 28.00
     - 12.25 us at N = 27.519
     - ``make lock-sweep``, model, straight-line plant of the design values

Model bench
-----------

The model bench (``benches/model.py``, ``make bench-model CORNER=X``) measures the blocks that the loop model needs at the corner and then runs the model on them. Its block runs are in ``benches/blocks.py``:

.. list-table::
   :header-rows: 1

   * - Block run
     - What it gives the model
   * - Oscillator with its regulator, bias and real loads at mid-rail (6 ns start and 1.5 ns window), for every code that a search of the lock sweep or of the curve choice tries, and both neighbours of each code chosen at N = 26.67 and 28.00
     - The mid-rail frequency of each code the bank search reads
   * - The same with a 12 ns start, 3 ns of settling and a 2.5 ns window, over the whole window (0.3 V, 0.45 V, mid-rail, vdd - 0.45 V, vdd - 0.3 V), for each code the search ends on at N = 26.67 and 28.00, and for the code it ends on most often at N = 27.335
     - Tuning curves and the local Kvco at the locked voltage. Other codes borrow the shape of the nearest whole curve through their own mid-rail point.
   * - DC operating points of the pump at five output voltages, trim code 4
     - UP and DN currents and the constant offset current
   * - AC and .noise runs of lpf loaded by the whole oscillator at code 16 with its buffer and the buffer's loads, at the same five voltages
     - The transimpedance from the pump node to vtune, and the open-loop voltage noise on vtune, from 10 kHz to 1 GHz
   * - .noise of the pump's output current at the same five voltages, with both sources, UP alone, DN alone and neither on
     - The pump's noise in each state of a locked period
   * - Detector with the pump as its load, the feedback 200 ps late and then early, over three reference periods
     - The reset pulse width, the mean of the pulses after the first period
   * - The pn bench's kick run with ten kicks in place of twenty and its tank .noise at one locked case, one move of vref by 20 mV after a segment at rest, the pn bench's .noise of the slow sources at 1 MHz, and .noise sweeps of vref, the regulator's own noise at ct and the varactor's bias from 1 kHz to 1 GHz
     - The free-running oscillator's L(f)

The bench's own block runs go one at a time, because signoff already keeps every core busy and runs side by side cost more CPU through contention. The oscillator's noise runs after the sweeps, one deck at a time. The settling run at code 16 comes first, since the other oscillator runs start from its state. The codes that the bank search reads are then found on a plant whose codes without a run take a provisional frequency, with 1/f² linear in the code between measured codes. Each code that a search tries gets its mid-rail run, and the search is repeated until it tries no code without one. The codes that are never tried keep their provisional value, which no figure reads. The codes that the choice ends on then get their mid-rail point with the whole curve's start, and the choice is repeated on those points until it holds. Only then are the other four points of each chosen curve run, so a code that the choice passes through on the way costs one point. The choice is checked once more on the finished curves, and a code it adds gets the same runs. The bench prints its CPU by part and in all as ``cpu_s`` (``model_cpu_s`` is the same figure), with its wall time as ``model_wall_s``.

The table gives the CPU by part from ``signoff sim signoff/pll.toml model --corner X`` on the schematic, one corner at a time while other jobs kept the machine's eight cores nearly busy, which raises every part's CPU. The same command at tt before this arrangement took 1,648 s, with every code's mid-rail run (about 230 s), an eight-period reset run (about 50 s) and the pn estimate beside the sweeps. Every printed figure at tt was the same in both runs.

.. list-table::
   :header-rows: 1

   * - Part (CPU seconds)
     - tt
     - slow
     - fast
   * - Settling run at code 16
     - 75
     - 76
     - 76
   * - Pump currents, filter AC and noise, pump noise, detector reset
     - 90
     - 73
     - 101
   * - Mid-rail runs (codes read by the search)
     - 138 (13 codes)
     - 76 (12 codes)
     - 134 (15 codes)
   * - Whole tuning curves
     - 502 (5 codes)
     - 287 (4 codes)
     - 412 (5 codes)
   * - Lock sweep, MASH lines, spur and jitter in Python
     - 208
     - 160
     - 166
   * - pn estimate at the jitter's case (``pn.phase_noise`` and the shape runs)
     - 741
     - 669
     - 681
   * - Whole bench (``cpu_s``)
     - 1,756
     - 1,344
     - 1,574

The filter's load must hold the tank's common mode as the loop does. The varactor network returns its bias divider to ct, so a deck that ties ct to vref pulls vref up through vref's 520 kohm filter (to 1.84 V at tt) and detunes the varactor. The deck therefore carries the whole oscillator cell, whose regulator holds ct at vref. The tank rests at its balanced operating point, and the AC source drives both varactors alike, so the differential mode that oscillates is never excited. The bank code moves only the differential capacitance, so code 16 serves every run.

Bandwidth and phase margin come from the open-loop gain Icp·Kvco·Z(f)/(N·s) with the measured Z(f), interpolated to each case's locked voltage. The cases are every code that the search ends on at N = 26.67 and 28.00, over 16 seeded counter phases, each locked at the target and at both ends of the search's stated residual. The residual is half a bank step plus one count of the search (Nint·150 MHz/256, 15.2 to 16.4 MHz), because the count is uncertain by one, so each code is also locked at its mid-rail frequency plus and minus that bound, with the larger of its neighbouring steps. The bench fails when one of these voltages lies at or past the tuning window's end. It prints the bandwidth with the least room to 1 or 2 MHz, the smallest margin, the spread of Kvco·Icp over the cases, the largest residual the search reached and its share of the bound. The time-domain plant needs five element values, so a fit to the AC run gives them, with R3 tied to R1 by their drawn sizes, and it must match the run within 0.5 dB and 3 degrees up to 50 MHz. The lock time is the worst of 267 start-ups of ``model/sequencer.py`` on that plant, N from 26.67 to 28.00 in steps of 0.005 with a seeded counter phase each. Each start-up runs 1,000 reference cycles after release, which reaches past 15 us by a lock window when the search ends on a code above 0. A start-up counts as never locking when its search ends in cal_fail, when the event model fails on it, or when one of its divided edges lands more than 0.001 oscillator cycles from its count, because its lock time is then not the model's answer. One such case makes ``lock_us`` infinite and fails the lock_time row. The bench prints every case with its N and gives the counts ``lock_cal_fail_cases``, ``lock_model_fail_cases``, ``lock_edge_miss_cases`` and ``lock_edge_misses``, with the largest miss in ``lock_worst_edge_miss_cycles``. The fractional spur is the largest MASH line below 75 MHz through the widest case's closed loop, the worst over 235 settings of N: 26.67 to 28.00 in steps of 0.02, both ends, and every NINT + k/128 in between, which holds every fraction k/2^m with m up to 7. The bench prints it with its N (``frac_spur_ratio``). Each setting's lines come from one whole period of the RTL's sequence (2^18 divided periods), so they lie 572 Hz apart and the figure is the largest line of a dense comb. It contains the MASH alone, without the pump's nonlinearity.

Loop gain bench
---------------

The loop gain bench (``benches/loop_gain.py``) judges one locked case of the loop at every corner in about two minutes of CPU, so a fault in the filter, the pump or the oscillator's gain can be caught without the model bench. It runs the filter's AC deck at mid-rail with the whole oscillator on vtune, the pump's DC deck at mid-rail, and the oscillator at code 16 settled at mid-rail and then 0.15 V either side. The case is code 16 locked at mid-rail, with N its mid-rail frequency over 150 MHz. The two-point gain equals the slope that the model bench takes at mid-rail from the parabola through its three nearest points. The bench prints the phase margin of the exact open-loop gain Icp·Kvco·Z(f)/(N·s) on the measured Z(f) (``loop_gain.phase_margin_deg``, row ``loop_gain_margin``, at least 50 degrees), with the crossover, Kvco, Icp, N and ``cpu_s``. The C1 fault (``lpf_c1_area``, C1 drawn at a tenth of its area) is judged on this row. The table gives ``signoff sim signoff/pll.toml loop_gain --corner X`` on the schematic, and the same bench on a copy of the project with the fault's patch applied.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Phase margin (degrees)
     - 55.54
     - 54.20
     - 55.75
   * - Phase margin with C1 at a tenth (degrees)
     - 11.77
     - 12.75
     - 10.71
   * - CPU of the bench (s)
     - 113
     - 128
     - 140

Jitter
------

The bench prints ``jitter_ps`` from 10 kHz to 40 MHz, the worst over the cases above. It is an estimate: every source comes from .noise runs or from the pn bench's kick estimate, and no noiseless transient enters it. ``model/noise.py`` takes each source to the output through its own transfer:

.. list-table::
   :header-rows: 1

   * - Source
     - Taken from
     - Path to the output
   * - Reference
     - A floor of -150 dBc/Hz
     - N² times the closed loop's low-pass
   * - Pump
     - .noise of each state, weighted by its share of a locked period
     - 2πN/Icp times the low-pass
   * - Filter
     - .noise on vtune with the pump open, which holds the filter's resistors, the hold switch and the oscillator's load
     - Kvco/f times the high-pass
   * - Oscillator
     - The pn estimate at the case that the other sources make worst
     - The high-pass
   * - MASH
     - The lines of the RTL's sequence over one whole period, the worst over the spur's 235 settings of N for each case's loop
     - The low-pass, line by line

In a locked period both pump sources are on for the reset pulse, and the source that returns the offset current's charge is on alone for the offset's share of its current. The pump's broadband floor (its level above 75 MHz) adds in power by each state's share. Its slower noise, flicker and the bias lines' noise up to a few MHz, moves each pulse's charge as a whole, so it scales with the square of the share. One source's slow noise is the same in every state it conducts in, so the states' slow parts are added in amplitude, which bounds them from above.

The oscillator's L(f) keeps the 1/f² part of the coil and the core with its 1/f³ corner. Each slow source keeps the shape of its own .noise sweep about its 1 MHz value, which matters below 1 MHz because vref's filter pole sits near 10 kHz. The pn estimate is made once a corner, at the code and tuning voltage of the case with the largest jitter from the other sources, and it stands for the oscillator at every case. The log gives each case's jitter and each source's share, and the bench prints the worst case's shares as ``jitter_NAME_ps``.

The estimate takes the pn bench's kicks and tank .noise as they are, but its slow sources are read more cheaply than in the pn bench, which moves vref, the supply and the varactor's bias in five segments of 80 ns. Here vref alone moves up by 20 mV after a segment at rest, and both segments are fitted as the pn bench fits its own. The segments last 40 ns, which covers the regulator's settling at tt and fast. At slow the regulator's time constant is about 32 ns and the 40 ns fit fails, so slow starts with 80 ns segments. At any other corner a failed 40 ns fit repeats the run with 80 ns segments. The regulator's own noise on ct moves the frequency as vref does. The varactor's bias moves it as vtune does with the opposite sign, so its sensitivity is taken as the local Kvco, which lies 6 to 8% above the pn bench's reading at code 16 near the same voltage (172.5 against 161.0 MHz/V at tt). The supply's assumed 10 nV/√Hz is left out, because the pn bench puts it 34 to 47 dB under the total at 1 MHz.

With the dithered MASH every fraction gives close to the shaped noise of a second-order MASH, and the MASH's share differs by a few percent at most over the sweep. The model bench (``signoff sim signoff/pll.toml model --corner X``, schematic) gives the estimates below. The MASH's share is worst at N = 26.67188 at every corner, and the worst case is N = 28.00001 at code 16 locked at the target. The undithered MASH gave 1.44 ps at slow, with 1.31 ps from the MASH at the fractions of the 0.02 steps only. The slow column's jitter comes from a run after the pn bench's method change, which raised the oscillator's share at slow from 0.27 to 0.32 ps. The tt and fast jitter was not rerun.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Jitter, 10 kHz to 40 MHz (ps rms, estimate)
     - 1.57
     - 1.43
     - 1.83
   * - MASH's share (ps rms, estimate)
     - 1.47
     - 1.29
     - 1.76
   * - Largest fractional spur at the output (dBc), at N = 26.69001 and 2.53 MHz
     - -60.9
     - -61.4
     - -60.0

Loop filter
-----------

The varactor network adds 0.4 to 0.7 pF on vtune across the window, which the AC run sees in parallel with C3. The first filter drew the whole 1.0 pF as C3, and its loop gain assumed 150 MHz/V where the locked voltages give 145 to 195 MHz/V, so the margin came out at 49.4 degrees at tt. C3 was then drawn at 0.5 pF, with R1 at 9.9 kohm and C1 at 52.2 pF, which kept the zero at 308 kHz and lowered the loop gain by 10%.

The oscillator's change for phase noise moved the tuning curves up and lowered Kvco at the locked voltages to 120 to 180 MHz/V, and the model bench then gave a bandwidth of 1.01 MHz at slow. R1 is now 10.9 kohm and C1 47.4 pF, so the zero stays in place and the loop gain rises by 10%. The model bench (``signoff sim signoff/pll.toml model --corner X``, schematic) then gives 1.28, 1.09 and 1.72 MHz and 55.3, 54.0 and 55.6 degrees at tt, slow and fast, each the case with the least room over N = 26.67 and 28.00 and the search's residual.

.. list-table::
   :header-rows: 1

   * - Element
     - First filter
     - Now
   * - R1
     - 11 kohm (rppd 1 by 42.55 um)
     - 10.9 kohm (rppd 1 by 42.2 um)
   * - C1
     - 47 pF (cap_cmim 177 by 177 um)
     - 47.4 pF (cap_cmim 177.9 by 177.9 um)
   * - C2, R3
     - 2.35 pF, 10 kohm
     - unchanged
   * - C3 as drawn
     - 1.0 pF (cap_cmim 25.75 by 25.75 um)
     - 0.5 pF (cap_cmim 18.26 by 18.26 um)
