* First 2/3 divider cell, CML

.subckt div_cml clkp clkn modin p outp outn modout iref vdd vss

* bias diode, 50 uA in
* the clock transistors are the latch tails, biased as mirrors of this diode, because
* a separate tail leaves no headroom at 1.14 V and 125 C
xmd iref iref vss vss sg13_lv_nmos w=2u l=0.13u
xcir iref vss cap_cmim w=8u l=8u

* clock coupling onto the mirror bias, 0.25 mA a clock transistor at rest
xccp clkp ckp cap_cmim w=14u l=14u
xccn clkn ckn cap_cmim w=14u l=14u
xrcp ckp iref vss rppd w=0.5u l=38u
xrcn ckn iref vss rppd w=0.5u l=38u

* latch 1, master of the output flip-flop, transparent while clkp is low
xk1t c1t ckn vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xk1h c1h ckp vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xd1p a1n dp c1t vss sg13_lv_nmos w=8u l=0.13u ng=4
xd1n a1p dn c1t vss sg13_lv_nmos w=8u l=0.13u ng=4
xx1p a1n a1p c1h vss sg13_lv_nmos w=8u l=0.13u ng=4
xx1n a1p a1n c1h vss sg13_lv_nmos w=8u l=0.13u ng=4
xr1p vdd a1p vss rppd w=1u l=3u
xr1n vdd a1n vss rppd w=1u l=3u

* latch 2, slave of the output flip-flop, drives outp and outn
xk2t c2t ckp vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xk2h c2h ckn vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xd2p outn a1p c2t vss sg13_lv_nmos w=8u l=0.13u ng=4
xd2n outp a1n c2t vss sg13_lv_nmos w=8u l=0.13u ng=4
xx2p outn outp c2h vss sg13_lv_nmos w=8u l=0.13u ng=4
xx2n outp outn c2h vss sg13_lv_nmos w=8u l=0.13u ng=4
xr2p vdd outp vss rppd w=1u l=3u
xr2n vdd outn vss rppd w=1u l=3u

* latch 3, master of the delay flip-flop
xk3t c3t ckn vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xk3h c3h ckp vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xd3p a3n outp c3t vss sg13_lv_nmos w=8u l=0.13u ng=4
xd3n a3p outn c3t vss sg13_lv_nmos w=8u l=0.13u ng=4
xx3p a3n a3p c3h vss sg13_lv_nmos w=8u l=0.13u ng=4
xx3n a3p a3n c3h vss sg13_lv_nmos w=8u l=0.13u ng=4
xr3p vdd a3p vss rppd w=1u l=3u
xr3n vdd a3n vss rppd w=1u l=3u

* latch 4, slave of the delay flip-flop
xk4t c4t ckp vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xk4h c4h ckn vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xd4p q2n a3p c4t vss sg13_lv_nmos w=8u l=0.13u ng=4
xd4n q2p a3n c4t vss sg13_lv_nmos w=8u l=0.13u ng=4
xx4p q2n q2p c4h vss sg13_lv_nmos w=8u l=0.13u ng=4
xx4n q2p q2n c4h vss sg13_lv_nmos w=8u l=0.13u ng=4
xr4p vdd q2p vss rppd w=1u l=3u
xr4n vdd q2n vss rppd w=1u l=3u

* swallow gate d = nor(q1, q2 and s) on one level
* q1 and the gated q2 each steer one unit, and the three times larger load on dp
* sets the threshold between none and one input high (q1 and q2 are never high together)
xta ta iref vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xgap dp outp ta vss sg13_lv_nmos w=4u l=0.13u ng=2
xgan dn outn ta vss sg13_lv_nmos w=4u l=0.13u ng=2
xtb tb iref vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xgs gb s tb vss sg13_lv_nmos w=4u l=0.13u ng=2
xgsb dn sb tb vss sg13_lv_nmos w=4u l=0.13u ng=2
xgbp dp q2p gb vss sg13_lv_nmos w=4u l=0.13u ng=2
xgbn dn q2n gb vss sg13_lv_nmos w=4u l=0.13u ng=2
xrdp vdd dp vss rppd w=1u l=4.5u
xrdn vdd dn vss rppd w=1u l=1.5u

* program latch, takes p at the rising modin edge and holds it while modin is high
* modin is div_clk, the edge the ratio register also changes on, so the input inverter
* delays p to keep the old value, and the new one applies from the next cycle
xip1 pd p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xin1 pd p vss vss sg13_lv_nmos w=0.3u l=0.13u
xim1 modinb modin vdd vdd sg13_lv_pmos w=1u l=0.13u
xim2 modinb modin vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgn pd modinb pl vss sg13_lv_nmos w=0.5u l=0.13u
xtgp pd modin pl vdd sg13_lv_pmos w=0.5u l=0.13u
xip2 pr pl vdd vdd sg13_lv_pmos w=1u l=0.13u
xin2 pr pl vss vss sg13_lv_nmos w=0.5u l=0.13u

* swallow detector, q1 and q2 both low happens only in the cycle after a swallow
* it clears the held p until modin falls, so one modin pulse swallows exactly once
* modin arrives 1.5 to 3 input periods after q1 rises depending on corner, and without
* the clear a modin pulse that ends later than it starts can reach the next swallow point too
xw1 w1 outp wt vss sg13_lv_nmos w=2u l=0.13u
xw2 w1 q2p wt vss sg13_lv_nmos w=2u l=0.13u
* the series side is twice as wide to match one parallel device
xw3 w2 outn wm vss sg13_lv_nmos w=4u l=0.13u ng=2
xw4 wm q2n wt vss sg13_lv_nmos w=4u l=0.13u ng=2
* about 0.25 mA from the CML common mode
xrwt wt vss vss rppd w=1u l=10u
xw5 w1 w1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xw6 w2 w1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xw7 swd w2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xw8 swd w2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw9 swb swd vdd vdd sg13_lv_pmos w=1u l=0.13u
xw10 swb swd vss vss sg13_lv_nmos w=0.5u l=0.13u
* overrides the closed program latch, which holds the clear while modin stays high
xclr pl swb vdd vdd sg13_lv_pmos w=1u l=0.13u

* swallow enable, sb = nand(modin, pr), s its inverse
* doubled so s reaches the swallow gate early in the window
xnp1 sb modin vdd vdd sg13_lv_pmos w=2u l=0.13u
xnp2 sb pr vdd vdd sg13_lv_pmos w=2u l=0.13u
xnn1 sb modin nx vss sg13_lv_nmos w=2u l=0.13u
xnn2 nx pr vss vss sg13_lv_nmos w=2u l=0.13u
xis1 s sb vdd vdd sg13_lv_pmos w=3u l=0.13u
xis2 s sb vss vss sg13_lv_nmos w=1.5u l=0.13u

* modout carries the swallow window, the chain leaves it open
xio1 modout sb vdd vdd sg13_lv_pmos w=1u l=0.13u
xio2 modout sb vss vss sg13_lv_nmos w=0.5u l=0.13u

* estimated wire load
cw1 ckp vss 8f
cw2 ckn vss 8f
cw3 a1p vss 3f
cw4 a1n vss 3f
cw5 outp vss 5f
cw6 outn vss 5f
cw7 a3p vss 3f
cw8 a3n vss 3f
cw9 q2p vss 3f
cw10 q2n vss 3f
cw11 dp vss 3f
cw12 dn vss 3f
cw13 s vss 2f
cw14 sb vss 2f
cw15 iref vss 5f
cw16 pl vss 1f
cw17 modout vss 2f
cw18 w1 vss 1f
cw19 w2 vss 1f
cw20 wt vss 1f
cw21 swb vss 1f

.ends div_cml
