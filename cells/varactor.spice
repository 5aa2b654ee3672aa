* MOS tuning varactor

.subckt varactor outp outn vtune vss

* gate on the tank, source and drain on vtune, so the frequency rises with vtune
* the channel inverts only while the tank is more than a threshold above vtune, so most of the
* tuning falls in the lower half of the window
xvp vtune outp vtune vss sg13_lv_nmos w=70u l=0.5u ng=35 rfmode=1
xvn vtune outn vtune vss sg13_lv_nmos w=70u l=0.5u ng=35 rfmode=1

* estimated wire load
cw1 vtune vss 5f
.ends varactor
