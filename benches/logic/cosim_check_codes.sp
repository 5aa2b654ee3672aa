Co-simulation check of the divider codes

* div_clk at the shortest period through 100 ohm and a real edge
vclk clk_src 0 pulse(0 1.2 2n 25p 25p 2.675n 5.4n)
rclk clk_src div_clk 100
cclk div_clk 0 5f

* reset and release
vrst rst_n 0 pwl(0 0 5n 0 5.03n 1.2)
vrun run 0 pwl(0 0 40n 0 40.03n 1.2)
aadc [div_clk rst_n run] [div_clk_d rst_n_d run_d] to_digital
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)

* loop logic, named from the project root, with a register's clock-to-output
* as its delay
alogic [div_clk_d rst_n_d run_d] [p3 p2 p1 p0] loop_logic
.model loop_logic d_cosim simulation="ivlng"
+ sim_args=["build/cosim/loop_logic.vvp" "+nint=28" "+nfrac=12345"] delay=200e-12

* code back to analog for the measures
adac [p3 p2 p1 p0] [p3_a p2_a p1_a p0_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)

.control
set num_threads=1
set numdgt=12
tran 20p 1.2u

let run_time = -1
meas tran run_time when v(run)=0.6 rise=1
print run_time

* each rising edge and the code half a period later
let code_a = (8 * v(p3_a) + 4 * v(p2_a) + 2 * v(p1_a) + v(p0_a)) / 1.2
let k = 1
while k <= 210
  let edge = -1
  meas tran edge when v(div_clk)=0.6 rise=$&k
  let sample = edge + 2.7e-9
  let code = -1
  meas tran code find code_a at=$&sample
  print edge
  print code
  let k = k + 1
end
.endc
.end
