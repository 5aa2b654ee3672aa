Whole analog chain at 4.2 GHz dividing by 28

* The detector and pump switch at 150 MHz against the divider's output while the filter's hold
* switch ties the pump node to a mid-rail source. The loop is open, and vtune stays near mid-rail
* through R3. Bank code 8 gives 4.21 GHz there at the typical corner, where the row holds.

.include cells/vco.spice
.include cells/mmd.spice

.option method=trap
* 10 Gohm from every node to ground lets the operating point converge at ff, and draws under 1 nA a node
.option rshunt=1e10

* supplies, each on its own source
vsup vdd 0 {vdd}
vosc vdd_osc 0 {vdd_osc}

* mid-rail source for the held filter, through 100 ohm
vmidsrc midsrc 0 {vdd/2}
rmid midsrc vmid 100

* reference, 150 MHz with 25 ps edges through 100 ohm
vrefsrc refsrc 0 pulse(0 {vdd} 1n 25p 25p 3.30833n 6.66667n)
rref refsrc ref 100

* references
xbias vdd 0 vdd iref_cp iref_div iref_buf vref bias

* oscillator at bank code 8, and its buffer
xvco tankp tankn vtune 0 0 0 vdd 0 vref vdd vdd_osc 0 vco
xvcobuf tankp tankn clkp clkn iref_buf 0 vdd vco_buf

* divider at ratio 28 (p = 12)
xmmd clkp clkn 0 0 vdd vdd div_clk iref_div vdd 0 mmd

* clock output into the clock tree, a plain capacitor because the tree is outside the IP
xout clkp clkn clk_out vdd 0 out_buf
ctree clk_out 0 200f

* detector held through the operating point and released at 5 ns, between reference edges
vholdsrc holdsrc 0 pwl(0 {vdd} 5n {vdd} 5.03n 0)
rhold holdsrc hold 1k
xpfd ref div_clk hold up upb dn dnb vdd 0 pfd
* pump at 160 uA with trim 4 and its leak on, held filter
xcp up upb dn dnb pump iref_cp 0 vdd 0 0 vdd 0 vdd 0 cp
xlpf pump vtune vdd vmid vdd 0 lpf

* estimated wire load between blocks and of the logic on div_clk
cw1 vtune 0 15f
cw2 clkp 0 10f
cw3 clkn 0 10f
cw4 div_clk 0 22f
cw5 pump 0 8f
cw6 vref 0 10f
cw7 iref_cp 0 8f
cw8 iref_div 0 8f
cw9 iref_buf 0 8f

* regulator near its running state and a small differential kick on the tank
* Without the regulator's nodes the operating point can settle with the regulator off.
.ic v(xvco.vcore)=2.02 v(xvco.x5.pg)=1.17 v(xvco.x5.n1)=0.89 v(xvco.x5.nz)=1.17
+ v(tankp)=0.48 v(tankn)=0.46

.control
* settle 60 ns, then keep four reference cycles from a reference edge
tran 5p 87.66667n 61n

* a hundred tank periods, so a stopped oscillator fails the run
let tank = v(tankp) - v(tankn)
meas tran tank_span_s trig tank val=0 rise=1 targ tank val=0 rise=101
let f_vco_ghz = 100 / tank_span_s / 1e9
meas tran vtune_v avg v(vtune) from=61n to=87.66667n
print f_vco_ghz vtune_v

* supply power averaged over the window on a uniform time grid
linearize v(vdd) v(vdd_osc) vsup#branch vosc#branch
let vdd_mw = -1000 * mean(v(vdd) * vsup#branch)
let vdd_osc_mw = -1000 * mean(v(vdd_osc) * vosc#branch)
let total_mw = vdd_mw + vdd_osc_mw
print vdd_mw vdd_osc_mw total_mw
.endc

.end
