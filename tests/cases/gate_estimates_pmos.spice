* Gate-resistance estimates with M_U on the PMOS card (R_sq 20 ohm/sq)
XRg_mt a a_gate Rparasitic r=5.6
XRg_mu b b_gate Rparasitic r=18.3
