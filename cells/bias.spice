* Bias currents and oscillator reference

.subckt bias vdd vss en iref_cp iref_div iref_buf vref

* start-up reference for the amplifier tail
* en low opens the leg, so the amplifier and every mirror go off
xmr0 ntail ntail vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xre0 ntail nst vss rppd w=0.5u l=60u
xmr1 nst en vss vss sg13_lv_nmos w=2u l=0.5u

* supply fraction, one third of vdd
* the unit resistor is the master resistor repeated, so the fraction and the current track
xrd1 vdd nd1 vss rppd w=1u l=77u
xrd2 nd1 nfrac vss rppd w=1u l=77u
xrd3 nfrac vss vss rppd w=1u l=77u

* loop amplifier, pmos pair because its inputs sit at vdd/3
xma0 ncom ntail vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xma1 nda nx ncom vdd sg13_lv_pmos w=10u l=0.5u ng=2
xma2 ngate nfrac ncom vdd sg13_lv_pmos w=10u l=0.5u ng=2
xma3 nda nda vss vss sg13_lv_nmos w=2u l=2u
xma4 ngate nda vss vss sg13_lv_nmos w=2u l=2u

* dominant pole on the mirror gate
xcc ngate vdd cap_cmim w=26u l=26u

* master current, vdd/3 across the master resistor, 20 uA
xm0 nx ngate vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xr0 nx vss vss rppd w=1u l=77u

* mirror outputs
xmcp iref_cp ngate vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xmdiv iref_div ngate vdd vdd sg13_lv_pmos w=10u l=2u ng=5
xmbuf iref_buf ngate vdd vdd sg13_lv_pmos w=10u l=2u ng=5

* disable pulls the mirror gate to vdd
xmoff ngate en vdd vdd sg13_lv_pmos w=1u l=0.13u

* pair replica, 1/80 of the core pair at its length
* its current comes from a constant-gm loop rather than the master, because a vdd/R current
* starves the pair at the slow corner and overdrives it at the fast one
xmn nrep nrep vss vss sg13_lv_nmos w=2u l=0.3u
xmk nk nrep nks vss sg13_lv_nmos w=8u l=0.3u ng=4
* about 25 uA, which puts vref near 0.47 V
xrk nks nke vss rppd w=1u l=14u
xmke nke en vss vss sg13_lv_nmos w=4u l=0.13u
xmkp nk nk vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmkr nkr nk vdd vdd sg13_lv_pmos w=4u l=1u ng=2
* always on, an eighth of the start leg's switch so both legs see the same drop
xmkrs nrep vss nkr vdd sg13_lv_pmos w=4u l=0.13u
* start-up leak, under 1 uA
xmks nrep vss vdd vdd sg13_lv_pmos w=0.5u l=20u

* start pulse, about 0.27 us from the rising en (0.21 to 0.34 us over corners)
xrsd en ndelay vss rppd w=0.5u l=500u
xcsd ndelay vss cap_cmim w=36.5u l=36.5u
xmsi1p ndelayb ndelay vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmsi1n ndelayb ndelay vss vss sg13_lv_nmos w=0.5u l=0.5u
xmsa1p npulseb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmsa2p npulseb ndelayb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmsa1n npulseb en nnand vss sg13_lv_nmos w=1u l=0.13u
xmsa2n nnand ndelayb vss vss sg13_lv_nmos w=1u l=0.13u
xmsi2p npulse npulseb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmsi2n npulse npulseb vss vss sg13_lv_nmos w=0.5u l=0.13u
* the leg is switched from one gate later than the output switch, so the switch opens
* before nfast collapses and vref keeps its charge
xmsi3p nlegb npulse vdd vdd sg13_lv_pmos w=1u l=0.13u
xmsi3n nlegb npulse vss vss sg13_lv_nmos w=0.5u l=0.13u

* start leg, eight replica units that charge the vref filter during the pulse
* Every device is eight times its partner in the replica, the start-up leak included, so nfast
* lands within 0.5 mV of nrep and vref needs no settling through the filter resistor.
xmkf nkf nk vdd vdd sg13_lv_pmos w=32u l=1u ng=16
xmksf nkf vss vdd vdd sg13_lv_pmos w=4u l=20u ng=8
xmkfs nfast nlegb nkf vdd sg13_lv_pmos w=32u l=0.13u ng=8
xmnf nfast nfast vss vss sg13_lv_nmos w=16u l=0.3u ng=8
* wide so the 30 pF follows nfast within a few ns, its channel charge moves vref only 0.2 mV
xmsf nfast npulse vref vss sg13_lv_nmos w=8u l=0.13u ng=2

* vref filter, pole near 10 kHz
* The oscillator turns vref into frequency at about 1.3 GHz/V, so vref must stay near 1 nV/rtHz at 1 MHz.
* Above its pole the filter leaves sqrt(4kT/R)/(2 pi C f) of its own noise, so a large R serves as well
* as a large C. Only the open start switch's leakage flows in the resistor: 0.64 nA (0.45 mV) at slow,
* but 12.5 nA (5.9 mV) at ff, 125 C and 1.14 V.
* Alone the filter would settle with a 16 us time constant,
* so the start leg above charges vref directly while the pulse lasts.
xrf nrep vref vss rppd w=0.5u l=1000u
xcf vref vss cap_cmim w=141u l=141u

* estimated wire load
cw1 ngate vss 5f
cw2 nx vss 3f
cw3 nrep vss 3f
cw10 nk vss 2f
cw4 vref vss 5f
cw5 iref_cp vss 10f
cw6 iref_div vss 10f
cw7 iref_buf vss 10f
cw8 nfrac vss 2f
cw9 nda vss 2f
cw11 ndelay vss 2f
cw12 npulse vss 3f
cw13 nlegb vss 3f
cw14 nfast vss 5f
cw15 nkf vss 3f
cw16 nkr vss 1f

.ends bias
