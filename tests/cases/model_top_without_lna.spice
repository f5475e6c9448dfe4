* A top file that holds no subcircuit lna
.subckt lna_other rfin rfout vdd vss
R1 rfin rfout 50
.ends lna_other
