* MOS tuning varactor

.subckt varactor outp outn vtune vss

* outp and outn are the gates, which reach the tank through the oscillator's coupling capacitors
* and sit at a bias about a threshold above mid-rail, so the inversion step falls in the middle of
* the tuning window
* 38 um of gate sets about 150 MHz/V at 4.1 GHz with that coupling
xvp vtune outp vtune vss sg13_lv_nmos w=38u l=0.5u ng=19 rfmode=1
xvn vtune outn vtune vss sg13_lv_nmos w=38u l=0.5u ng=19 rfmode=1

* estimated wire load
cw1 vtune vss 5f
cw2 outp vss 3f
cw3 outn vss 3f
.ends varactor
