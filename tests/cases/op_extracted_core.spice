* Core netlist in the extracted form: one device a finger, numbered names, Cw elements
.subckt lna_core vdd vss rfin ga gb cgd vcg vcas out vbl
X0 x ga vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 rfin vcg cgd vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 cgd vcg rfin vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 vss ga x vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 x gb vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X10 x vcas out vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X12 out vcas x vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X18 vss vss vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.35n ps=1.36m w=5u l=0.13u pre_layout=0
X20 x vbl sbl vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X21 sbl vdd vss rppd l=1.6u w=4u b=0
Cw0 cgd ga 1.561e-17
Cw1 x vss 5.7e-14
.ends
