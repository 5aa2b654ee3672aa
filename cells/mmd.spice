* Multi-modulus divider, ratio 16 + p

.subckt mmd clkp clkn p0 p1 p2 p3 div_clk iref vdd vss

* first cell, CML at the oscillator rate
xcml clkp clkn div_clk p0 o0p o0n mod0 iref vdd vss div_cml
xcnv o0p o0n c1 vdd vss cml2cmos

* CMOS cells, the last one with modin tied high
xd1 c1 m2 p1 c2 div_clk vdd vss div_cmos
xd2 c2 m3 p2 c3 m2 vdd vss div_cmos
xd3 c3 vdd p3 c4 m3 vdd vss div_cmos

* estimated wire load
cw1 o0p vss 5f
cw2 o0n vss 5f
cw3 c1 vss 5f
cw4 c2 vss 3f
cw5 c3 vss 3f
cw6 m2 vss 3f
cw7 m3 vss 3f
cw8 div_clk vss 10f
cw9 mod0 vss 1f
cw10 c4 vss 1f

.ends mmd
