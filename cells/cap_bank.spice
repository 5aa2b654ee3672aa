* Binary switched capacitor bank

.subckt cap_bank outp outn b0 b1 b2 b3 b4 vss

* fixed part of the tank capacitance, about 180 fF: it sets where the band sits, so that code 31 at
* mid-rail with ss devices and bcs passives at 125 C and code 0 at mid-rail with ff devices and
* wcs passives at -40 C lie about equally far outside 4.0 to 4.2 GHz
xcf outp outn cap_cmim w=10.9u l=10.9u

* the lower bits are drawn a few percent above binary, because each carries the same
* pull-down, bias resistors and wiring, which hold part of their capacitance off

* bit 0, the least significant
xc0p outp na0 cap_cmim w=5.36u l=5.36u
xc0n outn nb0 cap_cmim w=5.36u l=5.36u
xs0 na0 b0 nb0 vss sg13_lv_nmos w=17u l=0.13u ng=4
xd0p na0 b0 vss vss sg13_lv_nmos w=1u l=0.13u
xd0n nb0 b0 vss vss sg13_lv_nmos w=1u l=0.13u
* off, the resistors hold the switch at the tank common mode, so its gate stays below both ends
xr0p outp na0 vss rppd w=0.5u l=100u
xr0n outn nb0 vss rppd w=0.5u l=100u

* bit 1
xc1p outp na1 cap_cmim w=7.32u l=7.32u
xc1n outn nb1 cap_cmim w=7.32u l=7.32u
xs1 na1 b1 nb1 vss sg13_lv_nmos w=31u l=0.13u ng=7
xd1p na1 b1 vss vss sg13_lv_nmos w=1u l=0.13u
xd1n nb1 b1 vss vss sg13_lv_nmos w=1u l=0.13u
xr1p outp na1 vss rppd w=0.5u l=100u
xr1n outn nb1 vss rppd w=0.5u l=100u

* bit 2
xc2p outp na2 cap_cmim w=10.15u l=10.15u
xc2n outn nb2 cap_cmim w=10.15u l=10.15u
xs2 na2 b2 nb2 vss sg13_lv_nmos w=59u l=0.13u ng=13
xd2p na2 b2 vss vss sg13_lv_nmos w=1u l=0.13u
xd2n nb2 b2 vss vss sg13_lv_nmos w=1u l=0.13u
xr2p outp na2 vss rppd w=0.5u l=100u
xr2n outn nb2 vss rppd w=0.5u l=100u

* bit 3
xc3p outp na3 cap_cmim w=14.22u l=14.22u
xc3n outn nb3 cap_cmim w=14.22u l=14.22u
xs3 na3 b3 nb3 vss sg13_lv_nmos w=116u l=0.13u ng=26
xd3p na3 b3 vss vss sg13_lv_nmos w=1u l=0.13u
xd3n nb3 b3 vss vss sg13_lv_nmos w=1u l=0.13u
xr3p outp na3 vss rppd w=0.5u l=100u
xr3n outn nb3 vss rppd w=0.5u l=100u

* bit 4
xc4p outp na4 cap_cmim w=20.04u l=20.04u
xc4n outn nb4 cap_cmim w=20.04u l=20.04u
xs4 na4 b4 nb4 vss sg13_lv_nmos w=230u l=0.13u ng=51
xd4p na4 b4 vss vss sg13_lv_nmos w=1u l=0.13u
xd4n nb4 b4 vss vss sg13_lv_nmos w=1u l=0.13u
xr4p outp na4 vss rppd w=0.5u l=100u
xr4n outn nb4 vss rppd w=0.5u l=100u

* estimated wire load
cw0p na0 vss 2f
cw0n nb0 vss 2f
cw1p na1 vss 3f
cw1n nb1 vss 3f
cw2p na2 vss 4f
cw2n nb2 vss 4f
cw3p na3 vss 5f
cw3n nb3 vss 5f
cw4p na4 vss 6f
cw4n nb4 vss 6f
cw5p outp vss 10f
cw5n outn vss 10f
.ends cap_bank
