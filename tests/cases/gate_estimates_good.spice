* Gate-resistance estimates within 10 % of the finger table
XRg_mt a a_gate Rparasitic r=5.6
XRg_mu b b_gate Rparasitic
+ r=3.9
