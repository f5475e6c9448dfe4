* Noise-cancelling LNA core

* Sizes come from tables/nmos_typ.csv and pmos_typ.csv (L = 0.13 um, |VDS| = 0.6 V).
* CG noise cancels when gm_A*R_s = gm_B*R_CG; code 15 sits above the balance on purpose.
* Every gate is split into fingers contacted at both ends, so that the NMOS gate resistance
* estimates in lna.spice stay under 0.3 ohm (M_B's 1.9 ohm sits behind R_CG) and each bias
* replica is one or two whole fingers.
.subckt lna_core vdd vss rfin ga gb cgd vcg vcas out vbl

* common-gate match: gm+gmb = 20 mS at 1.9 mA, 26 uA/um, gm/ID 9.6
* 2 um fingers with the drain on the inner strips keep cgd under 45 fF
XMcg cgd vcg rfin vss sg13_lv_nmos w=72u l=0.13u ng=36 as=14.28p ad=13.68p ps=90.28u pd=85.68u

* CG load: 216 ohm (A_CG = 3.9), 4 um wide for 1.9 mA
XRcg vdd cgd vss rppd w=4u l=3.1u

* canceling device: gm_A = 57 mS at 5.1 mA (code 8), 14 uA/um, gm/ID 11.2. Sixty 6 um fingers
* carry less gate wiring onto the input than seventy-two 5 um ones, for 0.07 ohm more gate resistance.
XMa x ga vss vss sg13_lv_nmos w=360u l=0.13u ng=60 as=70.2p ad=68.4p ps=395.4u pd=382.8u

* combining device: gm_B = 19 mS at 2.05 mA, 26 uA/um, gm/ID 9.4. 80 um keeps 50 mV of V_DS margin
* at slow, where vcas and so x cannot rise further. Ten 8 um fingers load the CG drain through C_B
* with far less gate wiring and finger-end capacitance than forty 2 um ones, and the 1.9 ohm gate
* estimate is small beside R_CG.
XMb x gb vss vss sg13_lv_nmos w=80u l=0.13u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u

* Cascode: 6.5 to 8 mA at code 15, 46 uA/um, gm/ID 7.3. Carrying nearly all of I_A + I_B keeps
* gm_C high, so that the x pole and M_C's own noise stay out of the band.
* 200 um lowered V_GS by too little to be worth its capacitance. 2.5 um fingers keep the group
* short enough that the bleed above it still lands on the M_A group's x bar.
XMc out vcas x vss sg13_lv_nmos w=160u l=0.13u ng=64 as=31.15p ad=30.4p ps=189.92u pd=184.32u

* Bleed into the summing node: about 0.65 mA of M_A and M_B bypass R_L and L_pk, so that M_C and
* x stay where they were before M_A's current was raised. 40 uA/um, gm/ID 5.5 (pmos_typ, L 0.13).
* Its drain noise adds at x like M_A's and is not cancelled, so it is kept small (120 ohm
* degeneration, 8 fingers).
XMbl x vbl sbl vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XRbl vdd sbl vss rppd w=4u l=1.6u

.ends lna_core
