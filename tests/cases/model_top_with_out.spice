* A top cell that already has a port out
.subckt lna rfin out vdd vss
R1 rfin out 50
.ends lna
