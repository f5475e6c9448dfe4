* M_T's estimate twice the value from the finger table
XRg_mt a a_gate Rparasitic r=11.35
XRg_mu b b_gate Rparasitic r=3.81
