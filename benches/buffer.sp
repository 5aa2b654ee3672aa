Clock output buffer at 4.2 GHz into the clock tree

* out_buf has its own supply source, so its current can be read. It is driven by vco_buf, which
* shares its outputs with the first divider cell. The tank is a 4.2 GHz sine of 0.8 V peak
* differential at 0.6 V through 100 ohm a side.

.option method=trap

* supplies
vsup vdd 0 {vdd}
vbuf vddbuf 0 {vdd}

* tank
vtankp tankp 0 sin(0.6 0.4 4.2g)
vtankn tankn 0 sin(0.6 -0.4 4.2g)
rtankp tankp inp 100
rtankn tankn inn 100

* bias, the pump input diode stands in for the pump
xbias vdd 0 vdd iref_cp iref_div iref_buf vref bias
xpumpdiode iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u

* oscillator buffer and its two loads
xvcobuf inp inn clkp clkn iref_buf 0 vdd vco_buf
xdiv clkp clkn 0 0 divp divn divmod iref_div vdd 0 div_cml
xconv divp divn divclk vdd 0 cml2cmos
cdivclk divclk 0 5f
xdut clkp clkn out vddbuf 0 out_buf

* clock tree, a plain capacitor because the tree is outside the IP
ctree out 0 200f

.control
* settle 9 ns, then keep 25 cycles
tran 2p 14.9524n 9n
let buffer_current_ma = -1000 * i(vbuf)
meas tran buffer_ma avg buffer_current_ma from=9n to=14.9524n
unset wr_singlescale
unset wr_vecnames
wrdata buffer_out.txt v(out) v(vddbuf)
.endc

.end
