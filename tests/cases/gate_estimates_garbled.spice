* An estimate with one node
XRg_mt a Rparasitic r=5.67
XRg_mu b b_gate Rparasitic r=3.81
