* Clock output buffer

.subckt out_buf inp inn out vdd vss

* first CML stage, resistive loads
* each tail resistor sets about 0.6 mA from its input common mode, so no bias port is needed
xa1 ap inn ta vss sg13_lv_nmos w=12u l=0.13u ng=4
xa2 an inp ta vss sg13_lv_nmos w=12u l=0.13u ng=4
xla1 vdd ap vss rppd w=1u l=3.6u
xla2 vdd an vss rppd w=1u l=3.6u
xta ta vss vss rppd w=1u l=1.5u

* second CML stage
* at the slow corner a single stage leaves too little swing when the tank runs 25% low
* a shorter tail resistor because this stage's input sits about 0.3 V below vdd
xb1 bp an tb vss sg13_lv_nmos w=12u l=0.13u ng=4
xb2 bn ap tb vss sg13_lv_nmos w=12u l=0.13u ng=4
xlb1 vdd bp vss rppd w=1u l=3.6u
xlb2 vdd bn vss rppd w=1u l=3.6u
xtb tb vss vss rppd w=1u l=1u

* self-biased inverter, held at its own threshold by the feedback resistor
* coupling capacitor about ten times the inverter's gate
xc1 bp g1 cap_cmim w=8.5u l=8.5u
xf1 g1 n1 vss rhigh w=0.5u l=4u
xn1 n1 g1 vss vss sg13_lv_nmos w=2u l=0.13u
xp1 n1 g1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u

* equal load on the other side
xcd bn gd cap_cmim w=8.5u l=8.5u
xfd gd nd vss rhigh w=0.5u l=4u
xnd nd gd vss vss sg13_lv_nmos w=2u l=0.13u
xpd nd gd vdd vdd sg13_lv_pmos w=3.6u l=0.13u

* gain stages at fanout one, the second one self-biased again
* at ss, 125 C and 1.14 V an inverter at its threshold gains only about 1.4 at 4.2 GHz,
* and re-centring halfway keeps the duty cycle from drifting before the edges are sharp
xn2 n2 n1 vss vss sg13_lv_nmos w=2u l=0.13u
xp2 n2 n1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u
xc3 n2 g3 cap_cmim w=8.5u l=8.5u
xf3 g3 n3 vss rhigh w=0.5u l=4u
xn3 n3 g3 vss vss sg13_lv_nmos w=2u l=0.13u
xp3 n3 g3 vdd vdd sg13_lv_pmos w=3.6u l=0.13u
xn4 n4 n3 vss vss sg13_lv_nmos w=2u l=0.13u
xp4 n4 n3 vdd vdd sg13_lv_pmos w=3.6u l=0.13u

* taper to the 200 fF clock tree
* a step of two per stage, because a step of three leaves the edges too slow at the slow corner
xn5 n5 n4 vss vss sg13_lv_nmos w=4u l=0.13u
xp5 n5 n4 vdd vdd sg13_lv_pmos w=7.2u l=0.13u
xn6 n6 n5 vss vss sg13_lv_nmos w=8u l=0.13u ng=3
xp6 n6 n5 vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=3
xn7 n7 n6 vss vss sg13_lv_nmos w=16u l=0.13u ng=5
xp7 n7 n6 vdd vdd sg13_lv_pmos w=28.8u l=0.13u ng=5
xn8 out n7 vss vss sg13_lv_nmos w=24u l=0.13u ng=8
xp8 out n7 vdd vdd sg13_lv_pmos w=43.2u l=0.13u ng=8

* estimated wire load
cw1 ap vss 3f
cw2 an vss 3f
cw3 ta vss 2f
cw4 bp vss 3f
cw5 bn vss 3f
cw6 tb vss 2f
cw7 g1 vss 2f
cw8 gd vss 2f
cw9 g3 vss 2f
cw10 n1 vss 3f
cw11 nd vss 3f
cw12 n2 vss 3f
cw13 n3 vss 3f
cw14 n4 vss 3f
cw15 n5 vss 3f
cw16 n6 vss 3f
cw17 n7 vss 3f
cw18 out vss 10f

.ends out_buf
