* A top cell whose core instance is missing
.subckt lna rfin rfout iref vdd vss
R1 rfin rfout 50
.ends lna
