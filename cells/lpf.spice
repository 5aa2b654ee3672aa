* Loop filter with hold switch

.subckt lpf in vtune hold vmid vdd vss

* zero, 10.9 kohm and 47.4 pF
* R1 and C1 keep the zero in place while the loop gain follows Kvco at the locked voltage, 120 to
* 180 MHz/V over the corners, so the bandwidth sits in the middle of its 1 to 2 MHz window.
xr1 in nc1 vss rppd w=1u l=42.2u
xc1 nc1 vss cap_cmim w=177.9u l=177.9u

* ripple pole, 2.35 pF
xc2 in vss cap_cmim w=39.55u l=39.55u

* third pole, 10 kohm and 0.5 pF drawn
* The varactor network adds 0.4 to 0.7 pF on vtune across the window, which makes up the 1 pF.
xr3 in vtune vss rppd w=1u l=38.7u
xc3 vtune vss cap_cmim w=18.26u l=18.26u

* mid-rail divider, 5 kohm seen from vmid
* A low source impedance recharges C1 through R1 within about a microsecond of hold.
xrm1 vdd vmid vss rppd w=1u l=38.7u
xrm2 vmid vss vss rppd w=1u l=38.7u

* hold inverter
xmhp holdb hold vdd vdd sg13_lv_pmos w=2u l=0.13u
xmhn holdb hold vss vss sg13_lv_nmos w=1u l=0.13u

* hold switch, pump node to vmid
* About 250 ohm, so the pump's constant leak drops under 3 mV across it while held. Open, it
* leaks well under 0.1 uA at 125 C, far below the pump's offset current.
xmsn in hold vmid vss sg13_lv_nmos w=8u l=0.13u
xmsp in holdb vmid vdd sg13_lv_pmos w=16u l=0.13u

* estimated wire load
cw1 in vss 10f
cw2 nc1 vss 10f
cw3 vtune vss 10f
cw4 vmid vss 5f
cw5 holdb vss 2f

.ends lpf
