* Oscillator with bank, varactor, coil and regulator

.subckt vco outp outn vtune b0 b1 b2 b3 b4 vref en vdd_osc vss
x1 outp outn vcore vss vco_core
x2 outp outn b0 b1 b2 b3 b4 vss cap_bank
x3 outp outn vtune vss varactor
x4 outp outn ct vss coil q=10
x5 vdd_osc vcore ct vref en vss vco_reg
.ends vco
