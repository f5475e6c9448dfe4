* Output source follower

* Sizes come from tables/nmos_typ.csv (L = 0.13 um).
.subckt lna_follower vdd vss out vsf vsn rfout gsf gsf_gate

* coupling from the cascode output: 2 pF against about 100 fF of gate load, the bottom plate
* and its substrate network on the gate side
XCf out gsf vss cap_rfcmim w=36.5u l=36.5u

* gate bias feed, 10 kohm
XRsf vsf gsf vss rppd w=0.5u l=19u

* Follower: 34 mS at 5.3 mA, 63 uA/um, gm/ID 6.5, about 32.5 mS at the sink's 5.0 mA. Against
* the 120 um first cut, 84 um gave 0.4 dB more S21 at 7 GHz at slow with the core extracted,
* because its gate loads out less.
* The gate leaves the cell as gsf_gate, so that the top can put its resistance estimate in series.
XMsf vdd gsf_gate sfo vss sg13_lv_nmos w=84u l=0.13u ng=24 as=17.01p ad=15.96p ps=100.7u pd=93.12u

* current sink: 5.0 mA at 44 uA/um, V_dsat 0.24 V, so that it keeps 50 mV of margin under the
* narrower follower's larger V_GS; 1 um fingers make a one-finger replica cheap. 112 fingers
* against the first 120 take 0.43 mW off the supply for 0.03 dB of S21 at slow, so that power at
* typ stays within 20 mW with rppd at bcs, which raises the core current
XMsn sfo vsn vss vss sg13_lv_nmos w=112u l=0.13u ng=112 as=21.58p ad=21.28p ps=157.16u pd=154.56u

* output coupling into the 50 ohm mixer port: 5 pF is 6 ohm at 5 GHz, the bottom plate on rfout
XCo sfo rfout vss cap_rfcmim w=57.7u l=57.7u

.ends lna_follower
