* Estimates with unit suffixes
XRg_mt a a_gate Rparasitic r=5673m
XRg_mu b b_gate Rparasitic R=3.814
