Divider chain at 4.6 GHz then 3.9 GHz from the oscillator buffer, ratios 25 to 30

.include cells/mmd.spice
.include sg13g2_stdcell.spice

* supplies, the divider chain on its own source for its current
vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}

* bias cell, enabled
xbias vdd 0 vdd iref_cp iref_div iref_buf vref bias
xpump iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u
* estimated load of the regulator input
cvref vref 0 50f

* tank-like drive, 0.8 V peak differential around 0.6 V, 100 ohm a side
* 4.6 GHz up to 412 ns, then 3.9 GHz with the phase continuous, because the swallow
* timing of the first cell depends on the input period
btp tp 0 v=0.6+0.4*sin(2*pi*(time < 412n ? 4.6g*time : 1895.2 + 3.9g*(time - 412n)))
btn tn 0 v=0.6-0.4*sin(2*pi*(time < 412n ? 4.6g*time : 1895.2 + 3.9g*(time - 412n)))
xrtp tp inp 0 rppd w=2u l=0.52u
xrtn tn inn 0 rppd w=2u l=0.52u

* oscillator buffer
xbuf inp inn clkp clkn iref_buf 0 vdd vco_buf

* output buffer on the same clock, into the 200 fF clock tree
xobuf clkp clkn clk_out vdd 0 out_buf
ctree clk_out 0 200f

* divider
xmmd clkp clkn p0 p1 p2 p3 div_clk iref_div vdiv 0 mmd

* phase detector load, 10 fF and a kit inverter
cpfd div_clk 0 10f
xpfd pfd_in div_clk vdd 0 sg13g2_inv_1
cpfdo pfd_in 0 2f

* logic clock input, a kit buffer
xlck lclk div_clk vdd 0 sg13g2_buf_1
clck lclk 0 5f

* ratio plan at the register inputs, p = 15 to start, then 9 14 10 13 11 12 (ratios 25 30 26 29 27 28)
* each value lasts at least ten div_clk periods at 4.6 GHz whatever the phase of its change
* The plan repeats from 412 ns at 3.9 GHz with each value held at least three periods. The
* cells are a state machine clocked by the input, so a change can only disturb the last period
* at the old value, in which the late bits move, and the first at the new one; the middle
* period shows the chain back in its steady cycle. Every change of the 4.6 GHz plan is seen
* again with both of those periods, and the count judges every period of each value.
vd0 d0 0 pwl(0 {vdd} 13.48n {vdd} 13.53n {vdd} 73.59n {vdd} 73.64n 0 142.5n 0 142.55n 0 204.02n 0 204.07n {vdd} 270.65n {vdd} 270.7n {vdd} 333.59n {vdd} 333.64n 0 412n 0 412.05n {vdd} 427.9n {vdd} 427.96n {vdd} 452.24n {vdd} 452.29n 0 474.75n 0 474.8n 0 498.8n 0 498.85n {vdd} 521.57n {vdd} 521.62n {vdd} 545.37n {vdd} 545.42n 0)
vd1 d1 0 pwl(0 {vdd} 13.48n {vdd} 13.53n 0 73.59n 0 73.64n {vdd} 142.5n {vdd} 142.55n {vdd} 204.02n {vdd} 204.07n 0 270.65n 0 270.7n {vdd} 333.59n {vdd} 333.64n 0 412n 0 412.05n {vdd} 427.9n {vdd} 427.96n 0 452.24n 0 452.29n {vdd} 474.75n {vdd} 474.8n {vdd} 498.8n {vdd} 498.85n 0 521.57n 0 521.62n {vdd} 545.37n {vdd} 545.42n 0)
vd2 d2 0 pwl(0 {vdd} 13.48n {vdd} 13.53n 0 73.59n 0 73.64n {vdd} 142.5n {vdd} 142.55n 0 204.02n 0 204.07n {vdd} 270.65n {vdd} 270.7n 0 333.59n 0 333.64n {vdd} 412n {vdd} 412.05n {vdd} 427.9n {vdd} 427.96n 0 452.24n 0 452.29n {vdd} 474.75n {vdd} 474.8n 0 498.8n 0 498.85n {vdd} 521.57n {vdd} 521.62n 0 545.37n 0 545.42n {vdd})
vd3 d3 0 pwl(0 {vdd} 584n {vdd})

* ratio register on div_clk, standing in for the MASH output register
* p0 and p1 change 100 ps after the logic clock, the earliest the register can
* p2 and p3 change 2.7 ns after it, the latest the logic promises (3 ns with the buffers)
abrc [lclk d0 d1 d2 d3] [dclk dd0 dd1 dd2 dd3] adc_in
.model adc_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
areg0 dd0 dclk null null q0 null reg_early
areg1 dd1 dclk null null q1 null reg_early
areg2 dd2 dclk null null q2 null reg_late
areg3 dd3 dclk null null q3 null reg_late
.model reg_early d_dff(clk_delay=100p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model reg_late d_dff(clk_delay=2.7n set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
adac [q0 q1 q2 q3] [pa0 pa1 pa2 pa3] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p)

* ratio bits through kit buffers
xbp0 p0 pa0 vdd 0 sg13g2_buf_1
xbp1 p1 pa1 vdd 0 sg13g2_buf_1
xbp2 p2 pa2 vdd 0 sg13g2_buf_1
xbp3 p3 pa3 vdd 0 sg13g2_buf_1
cwp0 p0 0 5f
cwp1 p1 0 5f
cwp2 p2 0 5f
cwp3 p3 0 5f

* the single-phase flip-flops leave nodes floating at DC, so a 1 Gohm shunt on every node
* lets the operating point converge (it is far too weak to matter within a clock period)
* reltol 2e-3 and a 16 ps largest step keep the run short, and a period is judged to half an input cycle
.option method=trap rshunt=1e9 reltol=2e-3
.tran 5p 584n 0 16p

.control
* keep trtol at its default of 7, which the XSPICE register would drop to 1 for the whole circuit
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata divider_wave.txt v(clkp) v(clkn) v(div_clk) v(p0) v(p1) v(p2) v(p3) i(vdiv)
.endc

.end
