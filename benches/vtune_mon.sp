Tuning voltage monitor thresholds, slow sweep of vtune down, up and down

.include sg13g2_stdcell.spice

* power the monitor from its own source to read its current
vdd vdd 0 {vdd}
vmon vdd_mon 0 {vdd}

* sweep the pump's node through 10 kohm
* mid-rail, down to 0 V, up to vdd, back to mid-rail, 0.04 V/us on the ramps
* The comparators take about 100 ns to decide at 10 mV of overdrive, so a faster ramp reads
* the thresholds late in each direction.
vbase base 0 dc 0 ac 1
vsweep src base pwl(0 {vdd/2} 2u {vdd/2} 17u 0 18u 0 48u {vdd} 49u {vdd} 64u {vdd/2})
xrsrc src pump 0 rppd w=1u l=38.7u

* load vtune with the filter, hold open
xlpf pump vtune 0 vmid vdd 0 lpf

* stand in for the varactor with 0.5 pF
xcvar vtune 0 cap_cmim w=18.25u l=18.25u
cw1 vtune 0 15f

* read the monitor's input current through a 0 V source
vsense vtune vtune_in 0
xmon vtune_in lo hi vdd_mon 0 vtune_mon

* load each output with a kit inverter as the logic's input
xlolog lo_q lo vdd 0 sg13g2_inv_1
xhilog hi_q hi vdd 0 sg13g2_inv_1
cw2 lo 0 10f
cw3 hi 0 10f

.option method=trap

.control
set num_threads=1

* measure the load on vtune at mid-rail and 100 kHz
ac lin 1 100k 100k
let admittance = i(vsense) / v(vtune)
let vtune_load_ff = imag(admittance) / (2 * pi * 1e5) * 1e15
print vtune_load_ff

* sweep slowly
tran 10n 64u 0 10n
let supply = v(vdd)[0]
let half = supply / 2
let current = -1e6 * i(vmon)

* read the supply current at mid-rail and its peak
meas tran mon_current_ua avg current from=1u to=2u
meas tran mon_peak_ua max current from=0 to=64u

* find lo asserted on the way down and released on the way up
meas tran lo_down_v find v(vtune) when v(lo)=$&half rise=1
meas tran lo_up_v find v(vtune) when v(lo)=$&half fall=1

* find hi asserted on the way up and released on the way down
meas tran hi_up_v find v(vtune) when v(hi)=$&half rise=1
meas tran hi_down_v find v(vtune) when v(hi)=$&half fall=1

* judge the worse direction against the window
let lo_threshold_v = max(lo_down_v, lo_up_v)
let hi_threshold_v = min(hi_down_v, hi_up_v)
let lo_margin_v = 0.3 - lo_threshold_v
let hi_margin_v = hi_threshold_v - (supply - 0.3)
print lo_threshold_v hi_threshold_v lo_margin_v hi_margin_v
.endc

.end
