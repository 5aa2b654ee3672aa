* 2/3 divider cell, static CMOS

.subckt div_cmos clk modin p out modout vdd vss

* output flip-flop, d = nor(q1, q2 and s), single-phase clocked
* first stage x1 = q1 or (q2 and s), pulled up only while clk is low
xa1 na1 q1b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xa2 na2 q2b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xa3 na1 sb na2 vdd sg13_lv_pmos w=1.5u l=0.13u
xa4 x1 clk na1 vdd sg13_lv_pmos w=1.5u l=0.13u
xa5 x1 q1b na3 vss sg13_lv_nmos w=1u l=0.13u
xa6 na3 q2b vss vss sg13_lv_nmos w=1u l=0.13u
xa7 na3 sb vss vss sg13_lv_nmos w=1u l=0.13u
xa8 y1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xa9 y1 x1 na4 vss sg13_lv_nmos w=1u l=0.13u
xa10 na4 clk vss vss sg13_lv_nmos w=1u l=0.13u
xa11 q1b y1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
* doubled to speed out, part of the modout timing loop with the next cell
xa12 q1b clk na5 vss sg13_lv_nmos w=2u l=0.13u
xa13 na5 y1 vss vss sg13_lv_nmos w=2u l=0.13u

* out drives the next cell's clock
xa14 out q1b vdd vdd sg13_lv_pmos w=3u l=0.13u
xa15 out q1b vss vss sg13_lv_nmos w=1.5u l=0.13u

* delay flip-flop, d = q1
xb1 nb1 out vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2 x2 clk nb1 vdd sg13_lv_pmos w=1u l=0.13u
xb3 x2 out vss vss sg13_lv_nmos w=0.5u l=0.13u
xb4 y2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xb5 y2 x2 nb2 vss sg13_lv_nmos w=1u l=0.13u
xb6 nb2 clk vss vss sg13_lv_nmos w=1u l=0.13u
xb7 q2b y2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb8 q2b clk nb3 vss sg13_lv_nmos w=1u l=0.13u
xb9 nb3 y2 vss vss sg13_lv_nmos w=1u l=0.13u

* modulus flip-flop, d = modin and q1
* modin falls one clock-to-output delay of the next cell after out rises, and x3 must be back
* high before the following clock edge, else modout pulses a second time: out (2 stages here)
* plus modout (3 stages in the next cell) plus the x3 pull-up fit in 2 input periods only with
* the wider stage-1 pull-up, stage-2 pull-down and stage-3 pull-up (ss, 125 C, 1.14 V, 4.65 GHz)
xc1 nc1 modin vdd vdd sg13_lv_pmos w=2u l=0.13u
xc2 nc1 out vdd vdd sg13_lv_pmos w=2u l=0.13u
xc3 x3 clk nc1 vdd sg13_lv_pmos w=3u l=0.13u
xc4 x3 modin nc2 vss sg13_lv_nmos w=1u l=0.13u
xc5 nc2 out vss vss sg13_lv_nmos w=1u l=0.13u
xc6 y3 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xc7 y3 x3 nc3 vss sg13_lv_nmos w=2u l=0.13u
xc8 nc3 clk vss vss sg13_lv_nmos w=2u l=0.13u
xc9 mb y3 vdd vdd sg13_lv_pmos w=4u l=0.13u
xc10 mb clk nc4 vss sg13_lv_nmos w=1.5u l=0.13u
xc11 nc4 y3 vss vss sg13_lv_nmos w=1.5u l=0.13u

* modout drives the previous cell, and from the first instance also div_clk
xc12 modout mb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xc13 modout mb vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* program latch, holds p while modout is high
* p is taken at the rising modout edge, which in the first instance is the div_clk edge
* that also clocks the new p, so the input inverter and the latch closing on mb keep the old value
xd1 pi p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd2 pi p vss vss sg13_lv_nmos w=0.3u l=0.13u
xd3 pi mb pl vss sg13_lv_nmos w=0.5u l=0.13u
xd4 pi modout pl vdd sg13_lv_pmos w=0.5u l=0.13u
xd5 pr pl vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd6 pr pl vss vss sg13_lv_nmos w=0.3u l=0.13u

* swallow enable, sb = nand(modin, pr)
xe1 sb modin vdd vdd sg13_lv_pmos w=1u l=0.13u
xe2 sb pr vdd vdd sg13_lv_pmos w=1u l=0.13u
xe3 sb modin ne1 vss sg13_lv_nmos w=1u l=0.13u
xe4 ne1 pr vss vss sg13_lv_nmos w=1u l=0.13u

* estimated wire load
cw1 out vss 4f
cw2 modout vss 6f
cw3 q1b vss 1f
cw4 q2b vss 1f
cw5 mb vss 1f
cw6 sb vss 1f
cw7 clk vss 3f
cw8 x1 vss 0.5f
cw9 y1 vss 0.5f
cw10 pl vss 0.5f

.ends div_cmos
