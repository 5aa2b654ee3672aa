* Darlington LC oscillator core

.subckt vco_core outp outn vcore vss

* cross-coupled pair
* wide enough that the swing is clamped by the pair near twice the tank common mode at every corner,
* which keeps the swing nearly equal over the codes
xmn1 outp outn vss vss sg13_lv_nmos w=160u l=0.3u ng=80
xmn2 outn outp vss vss sg13_lv_nmos w=160u l=0.3u ng=80

* composite pmos, outp side
* the hv device is wide for headroom, and its drain capacitance is part of the tank
* the lv follower's n-well sits on its source, so its gate-bulk voltage is only its Vsg
* The follower's drain current goes straight into the tank, so it is drawn at l=0.5u. At minimum
* length its flicker noise set the core's 1/f^3 corner near 1 MHz.
xmp1 outp gp vcore vcore sg13_hv_pmos w=600u l=0.5u ng=120
xmp2 outp outn gp gp sg13_lv_pmos w=32u l=0.5u ng=4
xrg1 vcore gp vss rppd w=0.5u l=48u
* the follower alone cannot drive the hv gate at 4 GHz, so the far node also reaches it through a capacitor
* At 0.6 pF the capacitor still carries about 97% of the hv gate's drive at the fundamental (98 to 99%
* at 1.18 pF), and it hangs less of the hv gate's nonlinear capacitance on the tank.
xcf1 outn gp cap_cmim w=20u l=20u

* composite pmos, outn side
xmp3 outn gn vcore vcore sg13_hv_pmos w=600u l=0.5u ng=120
xmp4 outn outp gn gn sg13_lv_pmos w=32u l=0.5u ng=4
xrg2 vcore gn vss rppd w=0.5u l=48u
xcf2 outp gn cap_cmim w=20u l=20u

* estimated wire load
cw1 outp vss 8f
cw2 outn vss 8f
cw3 gp vss 3f
cw4 gn vss 3f
cw5 vcore vss 10f
.ends vco_core
