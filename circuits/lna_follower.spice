* Output source follower

* Sizes come from tables/nmos_typ.csv (L = 0.13 um).
.subckt lna_follower vdd vss out vsf vsn rfout

* coupling from the cascode output: 2 pF against about 100 fF of gate load
XCf out gsf cap_cmim w=36.5u l=36.5u

* gate bias feed, 10 kohm
XRsf vsf gsf vss rppd w=0.5u l=19u

* follower: 45 mS at 5.9 mA, 49 uA/um, gm/ID 7.5; wider adds Cgd at out faster than gain
XMsf vdd gsf sfo vss sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u

* current sink: 5.9 mA at 74 uA/um, V_dsat 0.26 V
XMsn sfo vsn vss vss sg13_lv_nmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* output coupling into the 50 ohm mixer port: 5 pF is 6 ohm at 5 GHz
XCo sfo rfout cap_cmim w=57.7u l=57.7u

.ends lna_follower
