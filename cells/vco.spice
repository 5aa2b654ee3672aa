* Oscillator with bank, varactor, coil and regulator

.subckt vco outp outn vtune b0 b1 b2 b3 b4 vref en vdd_osc vss
x1 outp outn vcore vss vco_core
x2 outp outn b0 b1 b2 b3 b4 vss cap_bank
x3 outp outn vtune ct vdd_osc en vss tuning
x4 outp outn ct vss coil q=10
x5 vdd_osc vcore ct vref en vss vco_reg
.ends vco

* varactor with its coupling and gate bias
.subckt tuning outp outn vtune ct vdd_osc en vss
x1 gp gn vtune vss varactor

* varactor coupling, about six times the varactor's largest capacitance to keep most of its span
xccp outp gp cap_cmim w=36u l=36u
xccn outn gn cap_cmim w=36u l=36u

* gate feeds, 5 kohm each
* Keep them low. Their pole with the coupling capacitors then sits near 14 MHz, far above the loop
* bandwidth, so vtune steps reach the varactor whole. Their noise is estimated near -123 dBc/Hz at 1 MHz.
xrgp vbias gp vss rppd w=1u l=19u
xrgn vbias gn vss rppd w=1u l=19u

* gate bias, about 1.0 V at typical
* The divider returns to the tank common mode rather than to ground, so the bias follows the
* threshold across corners and takes only a quarter of the vdd_osc ripple.
xrt vdd_osc vdiv vss rppd w=0.5u l=340u
xrb vdiv ct vss rppd w=0.5u l=130u

* bias filter, pole near 80 kHz with the coupling capacitors
xrf vdiv vbias vss rppd w=0.5u l=385u
xcf vbias vss cap_cmim w=50u l=50u

* start pulse, about 0.26 us from the rising en (0.22 to 0.31 us over corners)
* en comes from the 1.2 V logic, so a ratioed stage moves it to the vdd_osc domain.
* Its weak load draws 1 to 2 uA while en is high.
xmle nenb en vss vss sg13_hv_nmos w=2u l=0.6u
xmll nenb vss vdd_osc vdd_osc sg13_hv_pmos w=0.5u l=20u

* buffer the delay's drive
* The weak load alone would take about 4 us to recharge the delay after a disable, so two inverters drive it.
xmsb1p nenh nenb vdd_osc vdd_osc sg13_hv_pmos w=1u l=0.5u
xmsb1n nenh nenb vss vss sg13_hv_nmos w=1u l=0.6u
xmsb2p nenbs nenh vdd_osc vdd_osc sg13_hv_pmos w=2u l=0.5u
xmsb2n nenbs nenh vss vss sg13_hv_nmos w=1u l=0.6u

* delay and NOR
xrsd nenbs ndelay vss rppd w=0.5u l=375u
xcsd ndelay vss cap_cmim w=32u l=32u
xmsi1p ndelayb ndelay vdd_osc vdd_osc sg13_hv_pmos w=1u l=0.5u
xmsi1n ndelayb ndelay vss vss sg13_hv_nmos w=1u l=0.6u
xmsa1p nnor nenb vdd_osc vdd_osc sg13_hv_pmos w=2u l=0.5u
xmsa2p npulse ndelayb nnor vdd_osc sg13_hv_pmos w=2u l=0.5u
xmsa1n npulse nenb vss vss sg13_hv_nmos w=1u l=0.6u
xmsa2n npulse ndelayb vss vss sg13_hv_nmos w=1u l=0.6u

* switch drive
xmsi2p npulseb npulse vdd_osc vdd_osc sg13_hv_pmos w=2u l=0.5u
xmsi2n npulseb npulse vss vss sg13_hv_nmos w=1u l=0.6u

* start divider, a tenth of the bias divider, on only while the pulse lasts
* It charges vbias with a time constant of a few tens of ns, against 1.5 to 2.2 us through the filter resistor.
* wide to keep its drop small, though the tap still moves -2.2 to +0.7 mV against the bias divider over corners
xmst nstt npulseb vdd_osc vdd_osc sg13_hv_pmos w=40u l=0.5u ng=8
* 0.2 um short of a tenth, which lifts the tap about 2 mV to make up for the switch's drop and the
* output switch's channel charge at turn-off
xrst nstt nst vss rppd w=0.5u l=33.8u
xrsb nst ct vss rppd w=0.5u l=13u
* The output switch sits at the tap, so it carries no current once vbias has settled and its
* resistance sets no error. Open, it has its gate at ground and both ends near or above ct.
xmss nst npulse vbias vss sg13_hv_nmos w=8u l=0.6u ng=2

* estimated wire load
cw1 gp vss 10f
cw2 gn vss 10f
cw3 vbias vss 5f
cw4 vdiv vss 3f
cw5 ndelay vss 2f
cw6 npulse vss 3f
cw7 nst vss 3f
cw8 nenb vss 2f
cw9 nenbs vss 2f
cw10 nenh vss 1f
cw11 ndelayb vss 1f
cw12 nnor vss 1f
cw13 npulseb vss 5f
cw14 nstt vss 3f
.ends tuning
