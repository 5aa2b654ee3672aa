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

A 1 ps print step
   A transient with a 1 ps step set ngspice's largest step to 1 ps and took 1.2 million points. A 20 ps step gives the same edges in a twentieth of the time.

MASH timing
   The first MASH chained both accumulators and the output adder in one div_clk cycle, with 0.52 ns of setup slack in a synthesis estimate at the slow corner. The second stage now adds the first stage's registered residue and the output is built from registered carries, which gives 1.79 ns in the same estimate and delays the sequence by two edges.

Unread NINT bit
   NINT[4] was not read, which a structure check of the netlist would flag. The clamp of the divider code to 9 to 14 now uses it.
