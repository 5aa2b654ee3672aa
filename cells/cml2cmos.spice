* CML to CMOS converter

.subckt cml2cmos inp inn out vdd vss

* input pair, DC-coupled so the decision is taken at the crossing whatever the duty cycle
* the resistor tail sets about 0.35 mA from the CML common mode
xm1 d1 inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xm2 d2 inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xrt tail vss vss rppd w=1u l=3.7u

* mirror load, d2 follows inp
xm3 d1 d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm4 d2 d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* restoring inverter
xp1 e d2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn1 e d2 vss vss sg13_lv_nmos w=2u l=0.13u

* output driver
xp2 out e vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn2 out e vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* estimated wire load
cw1 d1 vss 1f
cw2 d2 vss 2f
cw3 tail vss 1f
cw4 e vss 2f
cw5 out vss 5f

.ends cml2cmos
