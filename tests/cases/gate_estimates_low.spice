* M_U's estimate half the value from the finger table
XRg_mt a a_gate Rparasitic r=5.67
XRg_mu b b_gate Rparasitic r=1.9
