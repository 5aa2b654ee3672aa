* Tuning voltage window monitor

.subckt vtune_mon vtune lo hi vdd vss

* divide vdd at 0.2 and 0.8 for the references
* Five equal 60 kohm units keep the ratio on matched pieces and draw 4 uA at 1.2 V.
xrd1 vdd ref_hi vss rppd w=0.5u l=115u
xrd2 ref_hi nd1 vss rppd w=0.5u l=115u
xrd3 nd1 nd2 vss rppd w=0.5u l=115u
xrd4 nd2 ref_lo vss rppd w=0.5u l=115u
xrd5 ref_lo vss vss rppd w=0.5u l=115u

* bias the pmos mirrors, about 3 uA in the diode
* The diode runs in weak inversion, so its Vsg and the current move little over the corners.
xmb0 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xrb vbp vss vss rppd w=0.5u l=440u

* mirror half the diode current into the nmos bias
xmb1 vbn vbp vdd vdd sg13_lv_pmos w=4u l=1u
xmb2 vbn vbn vss vss sg13_lv_nmos w=2u l=1u

* compare low on a pmos pair, because its inputs sit 0.25 V above ground
xmlt nlt vbp vdd vdd sg13_lv_pmos w=4u l=1u
* 2 um2 a side holds the threshold's mismatch sigma near 5 mV with 12 fF on vtune
xml1 nlm ref_lo nlt vdd sg13_lv_pmos w=2u l=1u
xml2 nlo vtune nlt vdd sg13_lv_pmos w=2u l=1u
xml3 nlm nlm vss vss sg13_lv_nmos w=1u l=2u
xml4 nlo nlm vss vss sg13_lv_nmos w=1u l=2u

* amplify, twice the mirror so the stage balances at the tail current
xml5 nlo2 nlo vss vss sg13_lv_nmos w=2u l=2u
xmls nlo2 vbp vdd vdd sg13_lv_pmos w=4u l=1u

* drive lo
xml6 lo nlo2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xml7 lo nlo2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* compare high on an nmos pair, because its inputs sit 0.25 V below vdd
xmht nht vbn vss vss sg13_lv_nmos w=2u l=1u
xmh1 nhm vtune nht vss sg13_lv_nmos w=2u l=1u
xmh2 nhi ref_hi nht vss sg13_lv_nmos w=2u l=1u
* wide load keeps its Vsg low, so the pair keeps Vds at the slow corner
xmh3 nhm nhm vdd vdd sg13_lv_pmos w=4u l=1u
xmh4 nhi nhm vdd vdd sg13_lv_pmos w=4u l=1u

* amplify
xmh5 nhi2 nhi vdd vdd sg13_lv_pmos w=8u l=1u
xmhs nhi2 vbn vss vss sg13_lv_nmos w=2u l=1u

* drive hi
xmh6 hi nhi2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmh7 hi nhi2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* add the estimated wire load
cw1 vtune vss 3f
cw2 ref_lo vss 3f
cw3 ref_hi vss 3f
cw4 vbp vss 5f
cw5 vbn vss 3f
cw6 nlo vss 2f
cw7 nhi vss 2f
cw8 nlo2 vss 2f
cw9 nhi2 vss 2f
cw10 lo vss 2f
cw11 hi vss 2f

.ends vtune_mon
