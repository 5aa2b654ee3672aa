* Current-steering charge pump

.subckt cp up upb dn dnb out iref icp0 icp1 trim0 trim1 trim2 hold vdd vss

* Every current source is a unit of 20 uA: NMOS w=16u l=2u ng=2 under a w=16u l=0.5u cascode,
* PMOS w=48u l=1u ng=8 under a w=48u l=0.5u cascode. Both bottoms run in weak inversion, so
* the cascoded pair stays saturated with 0.3 V across it at 125 C.

* iref mirror, wide-swing reference
xmnrc iref vbnc nr1 vss sg13_lv_nmos w=16u l=0.5u ng=2
xmnrb nr1 iref vss vss sg13_lv_nmos w=16u l=2u ng=2

* cascode bias legs
* The first leg hangs on iref alone, so the bias cannot rest with every leg off.
xmna pa iref vss vss sg13_lv_nmos w=16u l=2u ng=2
xmpa pa pa vdd vdd sg13_lv_pmos w=48u l=1u ng=8
xmpb vbnc pa vdd vdd sg13_lv_pmos w=48u l=1u ng=8
* diode at 1/8 of the cascode's W/L puts about 0.13 V across the NMOS bottoms
xmncb vbnc vbnc vss vss sg13_lv_nmos w=4u l=1u
xmnd vbpc iref vss vss sg13_lv_nmos w=16u l=2u ng=2
* diode at 1/5 of the cascode's W/L puts about 0.13 V across the PMOS bottoms
xmpcb vbpc vbpc vdd vdd sg13_lv_pmos w=20u l=1u

* PMOS reference, wide-swing
xmncb2 nc1 iref vss vss sg13_lv_nmos w=16u l=2u ng=2
xmncc2 vbp vbnc nc1 vss sg13_lv_nmos w=16u l=0.5u ng=2
xmpcc vbp vbpc pc1 vdd sg13_lv_pmos w=48u l=0.5u ng=8
xmpcb2 pc1 vbp vdd vdd sg13_lv_pmos w=48u l=1u ng=8

* bias line decoupling
xcbn iref vss cap_cmim w=20u l=20u
xcbnc vbnc vss cap_cmim w=20u l=20u
xcbp vbp vdd cap_cmim w=20u l=20u
xcbpc vbpc vdd cap_cmim w=20u l=20u

* control inverters
xmi0p icp0b icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi0n icp0b icp0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi1p icp1b icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi1n icp1b icp1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmt0p trim0b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmt0n trim0b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmt1p trim1b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmt1n trim1b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmt2p trim2b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmt2n trim2b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmhp holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u
xmhn holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u

* level gates: a cascode gate goes to its bias when the bit is set, else to the rail
xmgn0a gn0 icp0 vbnc vss sg13_lv_nmos w=1u l=0.13u
xmgn0b gn0 icp0b vbnc vdd sg13_lv_pmos w=1u l=0.13u
xmgn0c gn0 icp0b vss vss sg13_lv_nmos w=1u l=0.13u
xmgn1a gn1 icp1 vbnc vss sg13_lv_nmos w=1u l=0.13u
xmgn1b gn1 icp1b vbnc vdd sg13_lv_pmos w=1u l=0.13u
xmgn1c gn1 icp1b vss vss sg13_lv_nmos w=1u l=0.13u
xmgp0a gp0 icp0 vbpc vss sg13_lv_nmos w=1u l=0.13u
xmgp0b gp0 icp0b vbpc vdd sg13_lv_pmos w=1u l=0.13u
xmgp0c gp0 icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmgp1a gp1 icp1 vbpc vss sg13_lv_nmos w=1u l=0.13u
xmgp1b gp1 icp1b vbpc vdd sg13_lv_pmos w=1u l=0.13u
xmgp1c gp1 icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u

* trim gates
xmgt0a gt0 trim0 vbpc vss sg13_lv_nmos w=1u l=0.13u
xmgt0b gt0 trim0b vbpc vdd sg13_lv_pmos w=1u l=0.13u
xmgt0c gt0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmgt1a gt1 trim1 vbpc vss sg13_lv_nmos w=1u l=0.13u
xmgt1b gt1 trim1b vbpc vdd sg13_lv_pmos w=1u l=0.13u
xmgt1c gt1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmgt2a gt2 trim2 vbpc vss sg13_lv_nmos w=1u l=0.13u
xmgt2b gt2 trim2b vbpc vdd sg13_lv_pmos w=1u l=0.13u
xmgt2c gt2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* DN source, 4 units always on, 2 units on icp0, 4 units on icp1
xmdb0 nb0 iref vss vss sg13_lv_nmos w=64u l=2u ng=8
xmdc0 nx vbnc nb0 vss sg13_lv_nmos w=64u l=0.5u ng=8
xmdb1 nb1 iref vss vss sg13_lv_nmos w=32u l=2u ng=4
xmdc1 nx gn0 nb1 vss sg13_lv_nmos w=32u l=0.5u ng=4
xmdb2 nb2 iref vss vss sg13_lv_nmos w=64u l=2u ng=8
xmdc2 nx gn1 nb2 vss sg13_lv_nmos w=64u l=0.5u ng=8

* UP source, the same units with 3.375 in the base
* The trim adds 1, 2 and 4 eighths of a unit (2.5 uA steps) around code 4. The base carries one
* eighth less than 3.5 units because the PMOS side measured 1.7% above DN at mid-rail.
xmub0 pb0 vbp vdd vdd sg13_lv_pmos w=162u l=1u ng=27
xmuc0 px vbpc pb0 vdd sg13_lv_pmos w=162u l=0.5u ng=27
xmub1 pb1 vbp vdd vdd sg13_lv_pmos w=96u l=1u ng=16
xmuc1 px gp0 pb1 vdd sg13_lv_pmos w=96u l=0.5u ng=16
xmub2 pb2 vbp vdd vdd sg13_lv_pmos w=192u l=1u ng=32
xmuc2 px gp1 pb2 vdd sg13_lv_pmos w=192u l=0.5u ng=32
xmut0 pt0 vbp vdd vdd sg13_lv_pmos w=6u l=1u
xmutc0 px gt0 pt0 vdd sg13_lv_pmos w=6u l=0.5u
xmut1 pt1 vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=2
xmutc1 px gt1 pt1 vdd sg13_lv_pmos w=12u l=0.5u ng=2
xmut2 pt2 vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xmutc2 px gt2 pt2 vdd sg13_lv_pmos w=24u l=0.5u ng=4

* offset leak, 3/8 of a unit at a higher drain voltage, about 8 uA
* The constant DN leak (5% of 160 uA) puts the locked feedback edge about 0.45 ns behind the
* reference, more than the MASH's phase excursion of one oscillator period (0.24 ns). The pump
* then never crosses zero, so its UP/DN mismatch cannot fold that noise in band.
xmleak out iref nleak vss sg13_lv_nmos w=6u l=2u
* The leak is cut while the filter is held, because it would otherwise flow through the hold
* switch into the mid-rail divider and pull vtune about 45 mV below vdd / 2. The switch is wide
* so its drop (about 3 mV) barely degenerates the leak.
xmlks nleak holdb vss vss sg13_lv_nmos w=4u l=0.13u

* steering switches
xmsuo out upb px vdd sg13_lv_pmos w=10u l=0.13u
xmsud dummy up px vdd sg13_lv_pmos w=10u l=0.13u
xmsdo out dn nx vss sg13_lv_nmos w=4u l=0.13u
xmsdd dummy dnb nx vss sg13_lv_nmos w=4u l=0.13u

* dummy follower, NMOS-input half for the upper window
xmftn ftn iref vss vss sg13_lv_nmos w=16u l=2u ng=2
xmfn1 fn1 out ftn vss sg13_lv_nmos w=8u l=0.5u
xmfn2 dummy dummy ftn vss sg13_lv_nmos w=8u l=0.5u
xmfn3 fn1 fn1 vdd vdd sg13_lv_pmos w=4u l=1u
xmfn4 dummy fn1 vdd vdd sg13_lv_pmos w=4u l=1u

* dummy follower, PMOS-input half for the lower window
xmftp ftp vbp vdd vdd sg13_lv_pmos w=48u l=1u ng=8
xmfp1 fp1 out ftp vdd sg13_lv_pmos w=16u l=0.5u
xmfp2 dummy dummy ftp vdd sg13_lv_pmos w=16u l=0.5u
xmfp3 fp1 fp1 vss vss sg13_lv_nmos w=2u l=1u
xmfp4 dummy fp1 vss vss sg13_lv_nmos w=2u l=1u

* dummy reservoir, keeps the dummy within tens of mV while a pulse is on
xcdum dummy vss cap_cmim w=36.5u l=36.5u

* estimated wire load
cw1 out vss 10f
cw2 dummy vss 5f
cw3 px vss 5f
cw4 nx vss 5f
cw5 iref vss 5f
cw6 vbp vss 5f
cw7 vbpc vss 5f
cw8 vbnc vss 5f
cw9 up vss 2f
cw10 upb vss 2f
cw11 dn vss 2f
cw12 dnb vss 2f
cw13 holdb vss 1f
cw14 nleak vss 1f

.ends cp
