* LNA bias generator

* Device notes quote tables/nmos_typ.csv and pmos_typ.csv.
.subckt lna_bias vdd vss iref code3 code2 code1 code0 en lg vcg va vb vcas vsf vsn vbl lgb

* reference input
* 100 uA at 1.4 uA/um, gm/ID 10 (nmos_typ, L 4). The 250 mV on Rin and Rp cuts the error of the
* 1:5 copy that the 0.35 V swing of the Mp drain over the supply range would cause.
XMin iref iref sin vss sg13_lv_nmos w=72u l=4u ng=10 as=15.84p ad=13.68p ps=90.8u pd=75.8u
XRin sin fin vss rppd w=5u l=47.92u
XMp pm iref sp vss sg13_lv_nmos w=14.4u l=4u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u
XRp sp fp vss rppd w=1u l=48.38u

* Core reference, no rhigh
* Mpgt, a copy of Mpm, feeds Mgt 20 uA of the bench current at 5 uA/um, near its zero-TC density
* (V_GS 0.48 V at typ and 0.52 V at slow and slow_cold, nmos tables, L 2). Mgt's 8 um2 holds the
* reference's mismatch near 0.6 % sigma (1.4 mV of V_GS against the 0.25 V on Rpt).
XMpgt gt pm vdd vdd sg13_lv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMgt gt gt vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Mpt hangs on Mgt's gate at 0.1 uA/um, in weak inversion, where V_GS falls with temperature, so
* Rpt carries a V_GS difference that rises with it. The current is a device voltage over rppd,
* which makes gm_A times R_L a ratio of like quantities: 19.7 uA at typ, 24.2 at slow and 15.9 at
* slow_cold. Mgt's density sets the slope.
XMpt pt gt tpt vss sg13_lv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XRpt tpt fpt vss rppd w=1u l=50.6u

* PMOS master and branch sources
* 2.5 uA per 5 um finger: 0.5 uA/um, gm/ID 12, gm/gds 270 (pmos_typ, L 2)
XMpm pm pm vdd vdd sg13_lv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* master of the core reference, the same device
XMpmt pt pt vdd vdd sg13_lv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* M_B at 168 uA a finger at typ, 21 uA/um, gm/ID 9.9 (nmos_typ, L 0.13). At slow the core
* reference raises it to 25 uA/um, where V_dsat is 0.21 V (nmos_slow), and 350 um keeps M_B
* 64 mV over it.
XMpb nb pt vdd vdd sg13_lv_pmos w=350u l=2u ng=70 as=67.7p ad=66.5p ps=385.5u pd=376.1u
XMpsn vsn pm vdd vdd sg13_lv_pmos w=100u l=2u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
* Cascode gate source, wide enough to run in triode at every corner (V_SD 26 to 52 mV), so that
* vcas sits just under VDD. x then follows the supply (about 0.33, 0.43 and 0.52 V at 1.08, 1.2
* and 1.32 V, tt) rather than the core reference, which gives M_A and M_B their V_DS at slow.
* L 1 keeps its gate area, the largest load on pt, at 300 um2, so that pt settles within 0.41 us
* of power-up at slow_cold.
XMpcas vcas pt vdd vdd sg13_lv_pmos w=300u l=1u ng=60 as=58.5p ad=57p ps=333.4u pd=322.8u
XMpdref vk pt vdd vdd sg13_lv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
XMpn nn pm vdd vdd sg13_lv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* NMOS sinks
* 20 uA into a 1 uA/um diode, gm/ID 16 (nmos_typ, L 1)
XMnn nn nn vss vss sg13_lv_nmos w=20u l=1u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
* The reference sink is cascoded from the DAC's vk, 4 uA/um like Mk (nmos_typ, L 0.5), so that
* its V_DS stays near the diode's and the reference drop does not follow the supply.
XMkref dref vk dk vss sg13_lv_nmos w=13u l=0.5u ng=13 as=2.62p ad=2.62p ps=19.24u pd=19.24u
XMsref dk nn vss vss sg13_lv_nmos w=52.5u l=1u ng=21 as=10.35p ad=10.35p ps=63.28u pd=63.28u
XMsbl vbl nn vss vss sg13_lv_nmos w=80u l=1u ng=32 as=15.95p ad=15.2p ps=97.76u pd=92.16u

* CG gate loop
* The replica is one 2 um finger of M_CG with 36 times R_CG in its drain and 36 times L_in's DC
* resistance in its source, so its V_DS follows M_CG's over the supply. A diode cannot hold that
* drain, so an OTA sets vcg until the replica drop equals 52.5 uA in an equal reference resistor.
XRrep vdd dr vss rppd w=0.5u l=14.76u
XMrcg dr vcg scg vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRcgs scg vss vss rppd w=2u l=1.51u
XRref vdd dref vss rppd w=0.5u l=14.76u
* Equal rhigh dividers bring both drops down to 0.6 of the drain voltage, where a PMOS pair
* still has room at 1.08 V and the output can reach vcg at fast.
XRdr1 dr tr vss rhigh w=0.5u l=18.5u
XRdr2 tr fdr vss rhigh w=0.5u l=27.8u
XRdf1 dref tf vss rhigh w=0.5u l=18.5u
XRdf2 tf fdf vss rhigh w=0.5u l=27.8u
* OTA: 5 uA a side, pair at 0.5 uA/um (pmos_typ, L 0.5), mirror at 1 uA/um (nmos_typ, L 1)
XMptail tail pm vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMo1 o1 tr tail vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMo2 vcg tf tail vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMo3 o1 o1 vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMo4 vcg o1 vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* The bypass of the CG gate is also the loop's dominant pole.
XCcg vcg vss cap_cmim w=51.6u l=51.6u

* M_B gate
* One 8 um finger of M_B at 205 uA, under four cascode fingers on vcas so that its V_DS follows x
XMrcb nb vcas xb vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
XMrb xb nb vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCb nb vss cap_cmim w=36.5u l=36.5u
XRb nb vb vss rppd w=0.5u l=19.42u

* sink gate
* One 1 um finger of M_SN at 50 uA, 50 uA/um, gm/ID 7.3 (nmos_typ, L 0.13)
XMrsn vsn vsn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCsn vsn vss cap_cmim w=36.5u l=36.5u

* cascode gate
* One 2.5 um finger of M_C. With vcas just under VDD it carries about 118 uA at typ, near M_C's
* density at code 15, and its source resistor holds x near 0.42 V there and 0.27 V at slow, where
* M_B keeps 61 mV.
XMrc vcas vcas sx vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XRx sx vss vss rppd w=0.5u l=6.85u
XCcas vcas vss cap_cmim w=51.6u l=51.6u

* bleed gate
* One 2 um finger of M_BL at 80 uA over 8 times its degeneration
XMrbl vbl vbl srbl vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRrbl vdd srbl vss rppd w=0.5u l=1.6u
XCbl vbl vdd cap_cmim w=36.5u l=36.5u

* follower gate at vdd, 20 ns RC
XRsf vdd vsf vss rppd w=0.5u l=19.42u
XCsf vsf vss cap_cmim w=36.5u l=36.5u

* DAC reference
* cascode bias: 40 uA at 1.7 uA/um, gm/ID 18 (nmos_typ, L 0.5)
XMkr vk vk nd vss sg13_lv_nmos w=24u l=0.5u ng=24 as=4.86p ad=4.56p ps=35.72u pd=33.12u
* twenty units in one device, 40 uA, so that the unit gate line settles within 0.2 us of power-up
XMdref nd nd vss vss sg13_lv_nmos w=80u l=10u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
* Shared cascode at 4 uA/um (code 8). It holds s about 50 mV below nd, which leaves 70 mV of
* saturation margin to the units at slow and to Mk at slow_cold.
XMk nsum vk s vss sg13_lv_nmos w=16u l=0.5u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u

* DAC units
* 2 uA at 0.5 uA/um, gm/ID 10.5 (nmos_typ, L 10). With the kit's per-device 3.9 mV*um for VT and
* 0.5 %*um for beta, and gm/ID up to 12.4 (slow_cold, fast), a 4 um by 10 um unit has 0.8 % sigma.
* The switches sit at the drains so that they add no source degeneration.

* 23 base units. With 24, M_A's span at fast fell to +19.0 % and -22.1 % (code 15 and code 0
* against code 8, bounds 19 % and -22 %): the 23 give +22.6 % and -25.8 % by count, 31 units at
* code 8 and 38 at code 15
XMu_base0 d_base0 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base0 s vdd d_base0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base1 d_base1 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base1 s vdd d_base1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base2 d_base2 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base2 s vdd d_base2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base3 d_base3 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base3 s vdd d_base3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base4 d_base4 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base4 s vdd d_base4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base5 d_base5 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base5 s vdd d_base5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base6 d_base6 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base6 s vdd d_base6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base7 d_base7 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base7 s vdd d_base7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base8 d_base8 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base8 s vdd d_base8 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base9 d_base9 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base9 s vdd d_base9 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base10 d_base10 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base10 s vdd d_base10 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base11 d_base11 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base11 s vdd d_base11 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base12 d_base12 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base12 s vdd d_base12 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base13 d_base13 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base13 s vdd d_base13 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base14 d_base14 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base14 s vdd d_base14 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base15 d_base15 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base15 s vdd d_base15 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base16 d_base16 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base16 s vdd d_base16 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base17 d_base17 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base17 s vdd d_base17 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base18 d_base18 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base18 s vdd d_base18 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base19 d_base19 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base19 s vdd d_base19 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base20 d_base20 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base20 s vdd d_base20 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base21 d_base21 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base21 s vdd d_base21 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_base22 d_base22 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_base22 s vdd d_base22 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* code0, 1 unit
XMu_code0_0 d_code0_0 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_code0_0 s code0 d_code0_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* code1, 2 units
XMu_code1_0 d_code1_0 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_code1_0 s code1 d_code1_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_code1_1 d_code1_1 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_code1_1 s code1 d_code1_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* code2, 4 units
XMu_code2_0 d_code2_0 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_code2_0 s code2 d_code2_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_code2_1 d_code2_1 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_code2_1 s code2 d_code2_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_code2_2 d_code2_2 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_code2_2 s code2 d_code2_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_code2_3 d_code2_3 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_code2_3 s code2 d_code2_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* code3, 8 units
XMu_code3_0 d_code3_0 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_code3_0 s code3 d_code3_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_code3_1 d_code3_1 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_code3_1 s code3 d_code3_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_code3_2 d_code3_2 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_code3_2 s code3 d_code3_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_code3_3 d_code3_3 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_code3_3 s code3 d_code3_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_code3_4 d_code3_4 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_code3_4 s code3 d_code3_4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_code3_5 d_code3_5 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_code3_5 s code3 d_code3_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_code3_6 d_code3_6 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_code3_6 s code3 d_code3_6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu_code3_7 d_code3_7 nd vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs_code3_7 s code3 d_code3_7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* A gate
* DAC sum mirrored 17:46, 62 uA to 168 uA at code 8: 0.75 uA/um, gm/ID 13 (pmos_typ, L 1).
* 46 fingers against 45 make up most of the base unit taken out: code 15 carries 0.4 % less.
* L 1 keeps nsum high enough for Mk at slow_cold.
XMpd nsum nsum vdd vdd sg13_lv_pmos w=85u l=1u ng=17 as=16.9p ad=16.9p ps=96.76u pd=96.76u
XMpa na nsum vdd vdd sg13_lv_pmos w=230u l=1u ng=46 as=45.2p ad=43.7p ps=258.08u pd=247.48u
* two M_C fingers near M_C's density hold the drain of Mra 20 to 40 mV under x, near M_A's V_DS
XMrca na vcas xa vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
* two 6 um fingers of M_A: 14 uA/um, gm/ID 11.2 (nmos_typ, L 0.13)
XMra xa na vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XCa na vss cap_cmim w=36.5u l=36.5u
* 6 kohm gate feed: ga settles with C_A in about 50 ns
XRa na va vss rppd w=0.5u l=11.54u
* M_A off in power-down: nsum at vdd stops Mpd and Mpa, and na at vss holds M_A's gate. M_A stays
* on in low gain, so both follow en alone.
XMpd_off nsum en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMra_off na enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* low gain
* M_B off: nb near vss takes gb down through Rb. Mpb's 0.2 mA flows into the pull-down, whose
* 4 um holds nb at 20 to 53 mV (fast, slow).
XMb_off nb lg vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* M_A at half current: a second replica, equal to Mra under its own cascode finger, joins the
* diode when lg closes the switch above it, so that na sees twice the replica width and the ratio
* holds over the corners. The switch sits at the top, so that with lg low the replica's own
* conduction holds its nodes at vss; with the switch at the foot they floated between off
* devices, and one mismatch sample of trim_mc found no operating point at 85 C.
XMsa_lg na lg da_lg vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.4p ad=3.4p ps=28u pd=21u
XMrca_lg da_lg vcas xa_lg vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMra_lg xa_lg na vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* power-down
* Feet of the reference input, 5:1 like the currents, so that both drops match
XMfin fin en vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMfp fp en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Foot of the core reference. Mpt's 200 um leaked 0.35 uA at slow with its gate held at vss; the
* 40 um foot adds about 0.2 % to Rpt.
XMfpt fpt en vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* Feet of the CG loop's dividers, equal so that the 0.6 division still matches
XMfdr fdr en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfdf fdf en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS masters and the bleed gate to vdd
XMhpm pm en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhpt pt en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhbl vbl en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NMOS diode gates and the CG gate to vss
XMhgt gt enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhnn nn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhnd nd enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhvk vk enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhsn vsn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhnb nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhcas vcas enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhcg vcg enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mode logic
* Static CMOS inverters from the pins: enb is power-down and lgb the normal gain. At 1 um and 2 um
* by 0.13 um they switch the pull-downs and pull-ups of the bias nodes and the low-gain shunt's
* gate.
XMen_n enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMen_p enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlg_n lgb lg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlg_p lgb lg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends lna_bias
