* Phase-frequency detector

.subckt pfd ref fb hold up upb dn dnb vdd vss

* input buffers
xmri1p refa ref vdd vdd sg13_lv_pmos w=2u l=0.13u
xmri1n refa ref vss vss sg13_lv_nmos w=1u l=0.13u
xmri2p refc refa vdd vdd sg13_lv_pmos w=2u l=0.13u
xmri2n refc refa vss vss sg13_lv_nmos w=1u l=0.13u
xmfi1p fba fb vdd vdd sg13_lv_pmos w=2u l=0.13u
xmfi1n fba fb vss vss sg13_lv_nmos w=1u l=0.13u
xmfi2p fbc fba vdd vdd sg13_lv_pmos w=2u l=0.13u
xmfi2n fbc fba vss vss sg13_lv_nmos w=1u l=0.13u

* reference flip-flop, precharged node xu and its NAND yu
* xu floats high for at most half a reference period, short against its leakage even at 125 C.
xmu1 nu1 rst vdd vdd sg13_lv_pmos w=2u l=0.13u
xmu2 xu refc nu1 vdd sg13_lv_pmos w=2u l=0.13u
xmu3 xu rst vss vss sg13_lv_nmos w=2u l=0.13u
xmu4 yu xu vdd vdd sg13_lv_pmos w=2u l=0.13u
xmu5 yu refc nu2 vss sg13_lv_nmos w=2u l=0.13u
xmu6 nu2 xu vss vss sg13_lv_nmos w=2u l=0.13u
xmu7 upi yu vdd vdd sg13_lv_pmos w=4u l=0.13u
xmu8 upi yu vss vss sg13_lv_nmos w=2u l=0.13u

* feedback flip-flop
xmd1 nd1 rst vdd vdd sg13_lv_pmos w=2u l=0.13u
xmd2 xd fbc nd1 vdd sg13_lv_pmos w=2u l=0.13u
xmd3 xd rst vss vss sg13_lv_nmos w=2u l=0.13u
xmd4 yd xd vdd vdd sg13_lv_pmos w=2u l=0.13u
xmd5 yd fbc nd2 vss sg13_lv_nmos w=2u l=0.13u
xmd6 nd2 xd vss vss sg13_lv_nmos w=2u l=0.13u
xmd7 dni yd vdd vdd sg13_lv_pmos w=4u l=0.13u
xmd8 dni yd vss vss sg13_lv_nmos w=2u l=0.13u

* coincidence NAND
xma1 both upi vdd vdd sg13_lv_pmos w=1u l=0.13u
xma2 both dni vdd vdd sg13_lv_pmos w=1u l=0.13u
xma3 both upi na vss sg13_lv_nmos w=1u l=0.13u
xma4 na dni vss vss sg13_lv_nmos w=1u l=0.13u

* reset delay against the dead zone
* Coincidence to reset takes about 150 ps and both outputs stay high for about 0.3 ns, so the
* pump switches settle fully before reset.
xmr1p nr1 both vdd vdd sg13_lv_pmos w=1u l=0.13u
xmr1n nr1 both vss vss sg13_lv_nmos w=0.5u l=0.13u
xmr2p nr2 nr1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmr2n nr2 nr1 vss vss sg13_lv_nmos w=1u l=0.13u

* hold inverter
xmhp holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u
xmhn holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u

* reset, both outputs high after the delay or hold asserted
xmt1 rst nr2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmt2 rst holdb vdd vdd sg13_lv_pmos w=2u l=0.13u
xmt3 rst nr2 nt vss sg13_lv_nmos w=2u l=0.13u
xmt4 nt holdb vss vss sg13_lv_nmos w=2u l=0.13u

* output drivers, two inverters against one inverter and a pass gate
xmo1p upa upi vdd vdd sg13_lv_pmos w=2u l=0.13u
xmo1n upa upi vss vss sg13_lv_nmos w=1u l=0.13u
xmo2p up upa vdd vdd sg13_lv_pmos w=6u l=0.13u
xmo2n up upa vss vss sg13_lv_nmos w=3u l=0.13u
xmo3p upbx upi vdd vdd sg13_lv_pmos w=4u l=0.13u
xmo3n upbx upi vss vss sg13_lv_nmos w=2u l=0.13u
xmo4p upb vss upbx vdd sg13_lv_pmos w=6u l=0.13u
xmo4n upb vdd upbx vss sg13_lv_nmos w=3u l=0.13u
xmo5p dna dni vdd vdd sg13_lv_pmos w=2u l=0.13u
xmo5n dna dni vss vss sg13_lv_nmos w=1u l=0.13u
xmo6p dn dna vdd vdd sg13_lv_pmos w=6u l=0.13u
xmo6n dn dna vss vss sg13_lv_nmos w=3u l=0.13u
xmo7p dnbx dni vdd vdd sg13_lv_pmos w=4u l=0.13u
xmo7n dnbx dni vss vss sg13_lv_nmos w=2u l=0.13u
xmo8p dnb vss dnbx vdd sg13_lv_pmos w=6u l=0.13u
xmo8n dnb vdd dnbx vss sg13_lv_nmos w=3u l=0.13u

* estimated wire load
cw1 refa vss 1f
cw2 refc vss 2f
cw3 fba vss 1f
cw4 fbc vss 2f
cw5 xu vss 1f
cw6 xd vss 1f
cw7 yu vss 1f
cw8 yd vss 1f
cw9 upi vss 2f
cw10 dni vss 2f
cw11 both vss 1f
cw12 nr2 vss 1f
cw13 rst vss 3f
cw14 up vss 5f
cw15 upb vss 5f
cw16 dn vss 5f
cw17 dnb vss 5f
cw18 holdb vss 1f

.ends pfd
