* Oscillator with bank, varactor, coil and regulator

.subckt vco outp outn vtune b0 b1 b2 b3 b4 vref en vdd_osc vss
x1 outp outn vcore vss vco_core
x2 outp outn b0 b1 b2 b3 b4 vss cap_bank
x3 outp outn vtune ct vdd_osc vss tuning
x4 outp outn ct vss coil q=10
x5 vdd_osc vcore ct vref en vss vco_reg
.ends vco

* varactor with its coupling and gate bias
.subckt tuning outp outn vtune ct vdd_osc vss
x1 gp gn vtune vss varactor

* varactor coupling, about six times the varactor's largest capacitance to keep most of its span
xccp outp gp cap_cmim w=36u l=36u
xccn outn gn cap_cmim w=36u l=36u

* gate feeds, 5 kohm each
* Keep them low. Their pole with the coupling capacitors then sits near 14 MHz, far above the loop
* bandwidth, so vtune steps reach the varactor whole. Their noise is estimated near -123 dBc/Hz at 1 MHz.
xrgp vbias gp vss rppd w=1u l=19u
xrgn vbias gn vss rppd w=1u l=19u

* gate bias, about 1.0 V at typical
* The divider returns to the tank common mode rather than to ground, so the bias follows the
* threshold across corners and takes only a quarter of the vdd_osc ripple.
xrt vdd_osc vdiv vss rppd w=0.5u l=340u
xrb vdiv ct vss rppd w=0.5u l=130u

* bias filter, pole near 80 kHz with the coupling capacitors
xrf vdiv vbias vss rppd w=0.5u l=385u
xcf vbias vss cap_cmim w=50u l=50u

* estimated wire load
cw1 gp vss 10f
cw2 gn vss 10f
cw3 vbias vss 5f
cw4 vdiv vss 3f
.ends tuning
