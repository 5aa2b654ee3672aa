* Coil tank at Q 10 with a noiseless limiter

* the oscillator's own coil, its centre tap held
xcoil tankp tankn ct 0 coil q=10
vct ct 0 0

* ideal capacitors that put the tank near 4.1 GHz with the coil's own 40 fF
ctp tankp 0 2.97p
ctn tankn 0 2.97p

* Limit the swing with a behavioural tanh conductance, because ngspice gives a B source no noise.
* 2.7 mA into about 260 ohm holds near 0.9 V differential peak.
bneg tankp tankn i = -2.7m * tanh((v(tankp) - v(tankn)) / 0.1)
