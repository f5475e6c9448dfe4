* UWB noise-cancelling LNA, top level

* The leaf cells (lna_core, lna_bias, lna_follower) come from their own files or
* from signoff's netlist, so only the off-core coil model is included here.
.include coil.spice

.subckt lna rfin rfout iref code3 code2 code1 code0 vdd vss

* input coil to VSS: resonates the input near 4.5 GHz for NF at 3.1 GHz, 6.3 ohm DC
Xlin rfin vss coil l=2.0n

* gate couplings, 13 to 18 times the gate capacitance they drive
XCa rfin ga cap_cmim w=73u l=73u
XCb cgd gb cap_cmim w=25.8u l=25.8u

* load: 72 ohm sets gm_A*R_L = 4, 14 um wide for 6.3 mA
XRl vdd pk vss rppd w=14u l=3.6u
* shunt peaking: resonates the out node near 5 GHz to hold S21 up to 7 GHz
Xlpk pk out coil l=2.5n

Xcore vdd vss rfin ga gb cgd vcg vcas out lna_core
Xbias vdd vss iref code3 code2 code1 code0 vcg ga gb vcas vsf vsn lna_bias
Xfollower vdd vss out vsf vsn rfout lna_follower

* wire loads, estimated from the floorplan
Xwrfin rfin vss cparasitic c=30f
Xwga ga vss cparasitic c=10f
Xwcgd cgd vss cparasitic c=5f
Xwgb gb vss cparasitic c=5f
Xwout out vss cparasitic c=15f
Xwrfout rfout vss cparasitic c=20f

.ends lna
