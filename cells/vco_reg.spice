* Oscillator core regulator

.subckt vco_reg vdd_osc vcore ct vref en vss

* amplifier bias, about 20 uA
xmb0 nb nb vdd_osc vdd_osc sg13_hv_pmos w=10u l=1u ng=2
xrb nb nbs vss rppd w=0.5u l=180u
xmbe nbs en vss vss sg13_hv_nmos w=4u l=0.6u

* first stage, vref on the mirror diode side
xmt ncom nb vdd_osc vdd_osc sg13_hv_pmos w=10u l=1u ng=2
xm1 nd1 vref ncom ncom sg13_hv_pmos w=20u l=1u ng=4
xm2 n1 ct ncom ncom sg13_hv_pmos w=20u l=1u ng=4
xm3 nd1 nd1 vss vss sg13_hv_nmos w=4u l=1u
xm4 n1 nd1 vss vss sg13_hv_nmos w=4u l=1u

* second stage, 200 uA so its pole on the pass gate sits well above crossover
* the resistor load holds the pass device off while en is low
xm5 pg n1 nse vss sg13_hv_nmos w=80u l=1u ng=8
xm5e nse en vss vss sg13_hv_nmos w=80u l=0.6u ng=8
xrl vdd_osc pg vss rppd w=1u l=20u

* miller compensation with a nulling resistor
xcc n1 nz cap_cmim w=12u l=12u
xrz nz pg vss rppd w=1u l=2u

* pass device, about 25 ohm when fully on
xmp vcore pg vdd_osc vdd_osc sg13_hv_pmos w=400u l=0.5u ng=40

* core supply decoupling, the loop crosses at 7 to 19 MHz with about 80 degrees of margin
xcd vcore vss cap_cmim w=70u l=70u

* estimated wire load
cw1 pg vss 20f
cw2 n1 vss 5f
cw3 vcore vss 20f
cw4 ct vss 10f
.ends vco_reg
