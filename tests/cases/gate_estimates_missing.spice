* M_U has no estimate
XRg_mt a a_gate Rparasitic r=5.67
Xcore a b core
