* Noise-cancelling LNA core

* Sizes come from tables/nmos_typ.csv (L = 0.13 um, |VDS| = 0.6 V).
* CG noise cancels when gm_A*R_s = gm_B*R_CG (2.75 against 2.79 at typ, code 8).
.subckt lna_core vdd vss rfin ga gb cgd vcg vcas out

* common-gate match: gm+gmb = 20 mS at 1.9 mA, 26 uA/um, gm/ID 9.6
* 6 um fingers with the drain on the inner strips keep cgd under 45 fF
XMcg cgd vcg rfin vss sg13_lv_nmos w=72u l=0.13u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u

* CG load: 200 ohm (A_CG = 3.6), 4 um wide for 1.9 mA
XRcg vdd cgd vss rppd w=4u l=2.8u

* canceling device: gm_A = 55 mS at 4.35 mA (code 8), 12 uA/um, gm/ID 12.6
XMa x ga vss vss sg13_lv_nmos w=360u l=0.13u ng=36 as=71.4p ad=68.4p ps=394.3u pd=373.7u

* combining device: gm_B = 14 mS at 1.44 mA, 24 uA/um, gm/ID 9.7; 7 S/A left M_B under 20 mV of V_DS margin
XMb x gb vss vss sg13_lv_nmos w=60u l=0.13u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u

* cascode: 6.3 mA at 31 uA/um, V_dsat 0.21 V; wider lifts the Miller load on M_A less than it loads out
XMc out vcas x vss sg13_lv_nmos w=200u l=0.13u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

.ends lna_core
