* UWB noise-cancelling LNA, top level

* The leaf cells (lna_core, lna_bias, lna_follower) come from their own files or
* from signoff's netlist, so only the off-core coil model is included here.
.include coil.spice
.include lna_core_wiring.spice

.subckt lna rfin rfout iref code3 code2 code1 code0 en lg vdd vss
* series input coil: with the input capacitance it forms a low-pass section that holds S11 at
* 7 GHz, where the substrate network of C_A's bottom plate adds about 31 fF, and it lets L_in
* grow for NF at 3.1 GHz. 0.35 nH: its 1.1 ohm of loss adds at the input, and 0.30 nH gave
* 0.03 dB less NF at slow but S11 -7.48 dB at fast, code 15
Xls rfin rfi coil l=0.35n

* input coil to VSS: the match is best near 3.7 GHz, for NF at 3.1 GHz, 7.9 ohm DC
Xlin rfi vss coil l=2.5n

* Gate couplings, 13 to 18 times the gate capacitance they drive. The bottom plates face ga and
* gb, with their substrate network to vss. A 20 um feed on C_A lowers its series resistance,
* whose noise adds at the input, from 0.76 to 0.33 ohm.
XCa rfi ga vss cap_rfcmim w=70u l=70u wfeed=20u
XCb cgd gb vss cap_rfcmim w=25.8u l=25.8u

* Load: 23.6 ohm in series with L_pk's 12.3 ohm, 14 um wide for 8 mA. The series resistance
* sets the gain at 3.1 GHz and lowers the Q of the tank; 2 ohm less than before leaves M_C
* (about 17 mV with L_pk's 0.3 ohm less) more V_DS at the same current.
XRl vdd pk vss rppd w=14u l=1.0u
* Peaking: 3.9 nH against about 0.2 pF at out, which holds S21 at 7 GHz up to S21 at 3.1 GHz
Xlpk pk out coil l=3.9n

* Damping in two parts, so that the band edges rise against the 5 GHz peak. Broadband, 733 ohm
* across the load. In band, a series trap from out: 8.3 nH, 158 fF (resonant near 4.4 GHz) and
* 461 ohm, 487 ohm with the coil's loss. At 5 GHz the two are about 290 ohm, so that S21 at
* 5 GHz at slow stays 0.3 dB under its value with the one 306 ohm, for IIP3 at slow; at 3.1 and
* 7 GHz the trap's reactance takes it out and the edges see 733 ohm. With L_pk and R_L retuned it
* gives 0.4 dB more least S21 and 0.7 dB less ripple at slow than the single 306 ohm
* (doc/design_notes.rst, Flatness).
XRd vdd out vss rppd w=2u l=5.4u
Xlt out trp coil l=8.3n
XCt trp trq vss cap_rfcmim w=10.2u l=10.2u
XRt trq vss vss rppd w=2u l=3.3u

* Gate resistance of the core devices, R_f = R_sq*W_f/(12*L) + R_c/4 a finger with two poly
* contacts at each end, divided by the finger count (R_sq = 3 ohm, 20 ohm for the PMOS bleed,
* R_c = 15 ohm, L = 0.13 um)
XRg_mcg vcg vcg_gate Rparasitic r=0.211
XRg_ma ga ga_gate Rparasitic r=0.255
XRg_mb gb gb_gate Rparasitic r=1.913
XRg_mc vcas vcas_gate Rparasitic r=0.134
XRg_mbl vbl vbl_gate Rparasitic r=3.674

* M_SF is not drawn: 24 fingers of 3.5 um, contacted like the core
XRg_msf gsf gsf_gate Rparasitic r=0.437

* local bypass of the cascode and bleed gates beside the core, so that their bias lines
* are AC ground at the core and not only at the bias cell
XCvcas vcas_gate vss cap_cmim w=80u l=80u
XCvbl vbl_gate vdd cap_cmim w=50u l=50u

Xcore vdd vss rfi ga_gate gb_gate cgd vcg_gate vcas_gate out vbl_gate lna_core
Xbias vdd vss iref code3 code2 code1 code0 en lg vcg ga gb vcas vsf vsn vbl lgb lna_bias
Xfollower vdd vss out vsf vsn rfout gsf gsf_gate lna_follower

* low gain
* With lg at 1 M_B is off and M_A runs at half its current, so M_A alone carries the signal and
* the CG's gain to M_B no longer sets the IM3; R_lg with the switch shunts out for the rest of the
* step. In triode at full V_SG the switch is about 80 ohm at typ beside R_lg's 55 ohm. Off, it
* loads out with its junction and overlap: 20 um costs 0.09 dB of the least S21 at slow and
* 0.45 dB at fast, and the 60 um switch that took the whole step behind M_B alone cost 0.65 dB at
* slow. A narrower switch lets the step spread past 10 to 14 dB over the corners,
* because its resistance follows the corner (doc/design_notes.rst, Low gain).
XMlg lgd lgb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=4p ad=3.8p ps=25.4u pd=23.8u
XRlg lgd out vss rppd w=4u l=0.8u

* wire loads outside the core, estimated from the floorplan
Xwrfin rfi vss cparasitic c=20f
Xwga ga vss cparasitic c=4f
Xwcgd cgd vss cparasitic c=3f
Xwgb gb vss cparasitic c=3f
Xwout out vss cparasitic c=8f
Xwrfout rfout vss cparasitic c=20f

* the core's own wiring, where the core is a schematic (core_wiring comes from the configuration)
Xwcore rfi ga_gate gb_gate cgd out vss lna_core_wiring scale={core_wiring}

.ends lna
