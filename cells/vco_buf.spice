* Oscillator buffer

.subckt vco_buf inp inn outp outn iref vss vdd

* input coupling, top plate on the gate side
xcp inp gp cap_cmim w=12u l=12u
xcn inn gn cap_cmim w=12u l=12u

* gate bias, 20 kohm each side keeps the tank load small
xrbp gp vb vss rppd w=0.5u l=38u
xrbn gn vb vss rppd w=0.5u l=38u

* common-mode divider, vb about 0.68 vdd
xrv1 vdd vb vss rppd w=0.5u l=12u
xrv2 vb vss vss rppd w=0.5u l=26u
xcvb vb vss cap_cmim w=10u l=10u

* tail mirror, 50 uA in, 1.2 mA tail
xmd iref iref vss vss sg13_lv_nmos w=2u l=0.5u
xmt tail iref vss vss sg13_lv_nmos w=48u l=0.5u ng=24
xcir iref vss cap_cmim w=8u l=8u

* pair
xm1 outn gp tail vss sg13_lv_nmos w=12u l=0.13u ng=6
xm2 outp gn tail vss sg13_lv_nmos w=12u l=0.13u ng=6

* loads, about 420 ohm
xrlp vdd outp vss rppd w=2u l=3u
xrln vdd outn vss rppd w=2u l=3u

* estimated wire load
cw1 outp vss 8f
cw2 outn vss 8f
cw3 gp vss 2f
cw4 gn vss 2f
cw5 tail vss 3f
cw6 iref vss 5f
cw7 vb vss 2f

.ends vco_buf
