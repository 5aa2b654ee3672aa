* Clock output buffer

.subckt out_buf inp inn out vdd vss

* CML stage, resistive loads
* the tail resistor sets about 0.6 mA from the input common mode, so no bias port is needed
xa1 ap inn ta vss sg13_lv_nmos w=12u l=0.13u ng=4
xa2 an inp ta vss sg13_lv_nmos w=12u l=0.13u ng=4
xla1 vdd ap vss rppd w=1u l=3.6u
xla2 vdd an vss rppd w=1u l=3.6u
xta ta vss vss rppd w=1u l=1.5u

* converter, pair with mirror load
* The pair steers its whole tail current, so the output slews at about 0.55 mA whatever the supply
* and temperature. An inverter held at its own threshold passes only 8 uA at ss, -40 C and 1.14 V,
* and gains less than one at 4.2 GHz there.
xm1 mir ap tc vss sg13_lv_nmos w=12u l=0.13u ng=6
xm2 conv an tc vss sg13_lv_nmos w=12u l=0.13u ng=6
xrt tc vss vss rppd w=3u l=3.7u
* the mirror equals the pair, so the output pulls up with the current that pulls it down
xm3 mir mir vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xm4 conv mir vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

* first inverter, re-centred on its own threshold by the feedback resistor
* The converter's output is large but not centred, so the coupling sets the duty cycle at the crossing.
* coupling capacitor about ten times the inverter's gate
* half as wide again as the 4 um inverter first tried here, which left the duty cycle at 62% at ss,
* -40 C and 1.14 V because it drove the taper short of the rails
xc1 conv g1 cap_cmim w=14u l=14u
xf1 g1 n1 vss rhigh w=0.5u l=4u
xn1 n1 g1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xp1 n1 g1 vdd vdd sg13_lv_pmos w=10.8u l=0.13u ng=2

* taper to the 200 fF clock tree
* the last two stages carry a wider pmos to even the rise and fall at the slow corner
xn2 n2 n1 vss vss sg13_lv_nmos w=8u l=0.13u ng=3
xp2 n2 n1 vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=3
xn3 n3 n2 vss vss sg13_lv_nmos w=16u l=0.13u ng=5
xp3 n3 n2 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6
xn4 out n3 vss vss sg13_lv_nmos w=24u l=0.13u ng=8
xp4 out n3 vdd vdd sg13_lv_pmos w=54u l=0.13u ng=10

* estimated wire load
cw1 ap vss 3f
cw2 an vss 3f
cw3 ta vss 2f
cw4 mir vss 2f
cw5 conv vss 3f
cw6 tc vss 2f
cw7 g1 vss 2f
cw8 n1 vss 3f
cw9 n2 vss 3f
cw10 n3 vss 3f
cw11 out vss 10f

.ends out_buf
