* Oscillator core regulator

.subckt vco_reg vdd_osc vcore ct vref en vss

* amplifier bias, about 20 uA
xmb0 nb nb vdd_osc vdd_osc sg13_hv_pmos w=10u l=1u ng=2
xrb nb nbs vss rppd w=0.5u l=180u
xmbe nbs en vss vss sg13_hv_nmos w=4u l=0.6u

* first stage, vref on the mirror diode side
* The pair's input noise appears on ct inside the loop, so the stage runs 1 mA and the pair is
* wide enough to sit near weak inversion (about 3 nV/rtHz at ct at 1 MHz, typical).
xmt ncom nb vdd_osc vdd_osc sg13_hv_pmos w=500u l=1u ng=100
xm1 nd1 vref ncom ncom sg13_hv_pmos w=2400u l=0.5u ng=240
xm2 n1 ct ncom ncom sg13_hv_pmos w=2400u l=0.5u ng=240
* mirror at l=1u, so the pole of its gate capacitance on nd1 stays far above crossover
xm3 nd1 nd1 vss vss sg13_hv_nmos w=100u l=1u ng=10
xm4 n1 nd1 vss vss sg13_hv_nmos w=100u l=1u ng=10

* second stage, about 1 mA
* The load must recharge the large compensation capacitor faster than n1 drags pg, or a 40 mV step
* on vref turns the pass device further on for tens of ns. It also holds the pass device off while en is low.
xm5 pg n1 nse vss sg13_hv_nmos w=400u l=1u ng=40
xm5e nse en vss vss sg13_hv_nmos w=400u l=0.6u ng=40
xrl vdd_osc pg vss rppd w=1u l=4.4u

* miller compensation with a nulling resistor
* 15 pF holds the first stage's gain-bandwidth near 60 MHz
xcc n1 nz cap_cmim w=100u l=100u
xrz nz pg vss rppd w=2u l=2u

* pass device, about 25 ohm when fully on
xmp vcore pg vdd_osc vdd_osc sg13_hv_pmos w=400u l=0.5u ng=40

* core supply decoupling
xcd vcore vss cap_cmim w=70u l=70u

* estimated wire load
cw1 pg vss 20f
cw2 n1 vss 5f
cw3 vcore vss 20f
cw4 ct vss 10f
cw5 ncom vss 30f
cw6 nd1 vss 20f
.ends vco_reg
