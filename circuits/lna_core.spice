* Noise-cancelling LNA core

* Sizes come from tables/nmos_typ.csv and pmos_typ.csv (L = 0.13 um, |VDS| = 0.6 V).
* CG noise cancels when gm_A*R_s = gm_B*R_CG; code 15 sits above the balance on purpose.
* Every gate is split into narrow fingers, contacted at both ends, so that the NMOS gate
* resistance estimates in lna.spice stay under 0.4 ohm and each bias replica is one whole finger.
.subckt lna_core vdd vss rfin ga gb cgd vcg vcas out vbl

* common-gate match: gm+gmb = 20 mS at 1.9 mA, 26 uA/um, gm/ID 9.6
* 2 um fingers with the drain on the inner strips keep cgd under 45 fF
XMcg cgd vcg rfin vss sg13_lv_nmos w=72u l=0.13u ng=36 as=14.28p ad=13.68p ps=90.28u pd=85.68u

* CG load: 216 ohm (A_CG = 3.9), 4 um wide for 1.9 mA
XRcg vdd cgd vss rppd w=4u l=3.1u

* canceling device: gm_A = 63 mS at 5.1 mA (code 8), 14 uA/um, gm/ID 12.4
XMa x ga vss vss sg13_lv_nmos w=360u l=0.13u ng=72 as=69.9p ad=68.4p ps=397.96u pd=387.36u

* combining device: gm_B = 17 mS at 1.7 mA, 21 uA/um, gm/ID 9.7. 40 fingers rather than 36 keep
* 50 mV of V_DS margin at slow, where vcas and so x cannot rise further.
XMb x gb vss vss sg13_lv_nmos w=80u l=0.13u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u

* Cascode: 6.5 to 8 mA at code 15, 51 uA/um, gm/ID 7.1. Carrying nearly all of I_A + I_B keeps
* gm_C high, so that the x pole and M_C's own noise stay out of the band.
* 200 um lowered V_GS by too little to be worth its capacitance.
XMc out vcas x vss sg13_lv_nmos w=150u l=0.13u ng=75 as=28.8p ad=28.8p ps=180.8u pd=180.8u

* Bleed into the summing node: 0.4 to 0.6 mA of M_A and M_B bypass R_L and L_pk, which leaves the
* cascode output 30 mV more downswing at slow_cold. 31 uA/um, gm/ID 6.2 (pmos_typ, L 0.13).
* Its drain noise adds at x like M_A's and is not cancelled, so it is kept small (120 ohm
* degeneration, 8 fingers).
XMbl x vbl sbl vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XRbl vdd sbl vss rppd w=4u l=1.6u

.ends lna_core
