* A small top cell for the probe test
.include coil.spice
.subckt lna rfin rfout iref vdd vss
Xcore rfin out vss core
R1 out rfout 10
+ tc1=0
.ends lna
