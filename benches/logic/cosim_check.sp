Co-simulation check of the MASH with the behavioural divider

* oscillator at 4.1625 GHz
vcntl cntl 0 0.6
aosc cntl vco_clk oscillator
.model oscillator d_osc(cntl_array=[0 1.2] freq_array=[4.1625e9 4.1625e9] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

* reset and release
vrst rst_n 0 pwl(0 0 5n 0 5.03n 1.2)
vrun run 0 pwl(0 0 60n 0 60.03n 1.2)
aadc [rst_n run] [rst_n_d run_d] to_digital
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)

* state-machine divider of the settling run, its table written by the make target
ainv rst_n_d clear inverter
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
adiv [p3 p2 p1 p0] vco_clk clear [div_clk] divider
.model divider d_state(clk_delay=1e-12 reset_delay=1e-12 state_file="build/cosim/divider_states.txt" reset_state=32)

* MASH RTL, named from the project root
alogic [div_clk rst_n_d run_d] [p3 p2 p1 p0] loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["build/cosim/loop_logic.vvp"]
+ delay=200e-12

* clocks back to analog for the measures
adac [vco_clk div_clk] [vco_a div_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=10e-12 t_fall=10e-12)

.control
set num_threads=1
set numdgt=12
tran 20p 3.1u

* oscillator period over 10000 cycles
let vco_first = -1
let vco_last = -1
meas tran vco_first when v(vco_a)=0.6 rise=100
meas tran vco_last when v(vco_a)=0.6 rise=10100
let vco_period = (vco_last - vco_first) / 10000
print vco_period

let run_time = -1
meas tran run_time when v(run)=0.6 rise=1
print run_time

* every div_clk rising edge in order
let k = 1
while k <= 440
  let edge = -1
  meas tran edge when v(div_a)=0.6 rise=$&k
  print edge
  let k = k + 1
end
.endc
.end
