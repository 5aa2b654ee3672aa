* Centre-tapped coil pi model

* The kit has no inductor model, so the inductance and its series loss are
* ideal elements here. The series resistance gives the stated Q at 4.1 GHz.
.subckt coil outp outn ct sub q=10
.param lhalf=0.5n
.param rhalf='2*3.14159265*4.1e9*lhalf/q'
.param cend=40f
.param ctap=20f

* half windings
l1 outp n1 {lhalf}
r1 n1 ct {rhalf}
l2 outn n2 {lhalf}
r2 n2 ct {rhalf}

* shunt capacitance to substrate
c1 outp sub {cend}
c2 outn sub {cend}
c3 ct sub {ctap}
.ends coil
