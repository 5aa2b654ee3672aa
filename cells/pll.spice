* Clock PLL, analog top

* hold resets the detector and hold_filter closes the filter's mid-rail switch; the
* logic drives both from its hold output, and a bench may hold the detector alone
.subckt pll ref p0 p1 p2 p3 hold hold_filter en b0 b1 b2 b3 b4 icp0 icp1 trim0 trim1 trim2
+ div_clk clk_out vtune vtune_lo vtune_hi vdd vdd_osc vss

* references
xbias vdd vss en iref_cp iref_div iref_buf vref bias

* oscillator and its buffer
xvco tankp tankn vtune b0 b1 b2 b3 b4 vref en vdd_osc vss vco
xvbuf tankp tankn clkp clkn iref_buf vss vdd vco_buf

* divider
xmmd clkp clkn p0 p1 p2 p3 div_clk iref_div vdd vss mmd

* clock output
xout clkp clkn clk_out vdd vss out_buf

* detector, pump and filter
xpfd ref div_clk hold up upb dn dnb vdd vss pfd
xcp up upb dn dnb pump iref_cp icp0 icp1 trim0 trim1 trim2 hold_filter vdd vss cp
xlpf pump vtune hold_filter vmid vdd vss lpf

* tuning window monitor for the lock detector
xmon vtune vtune_lo vtune_hi vdd vss vtune_mon

* estimated wire load between blocks
cw1 vtune vss 15f
cw2 clkp vss 10f
cw3 clkn vss 10f
cw4 div_clk vss 12f
cw5 pump vss 8f
cw6 vref vss 10f
cw7 iref_cp vss 8f
cw8 iref_div vss 8f
cw9 iref_buf vss 8f

.ends pll
