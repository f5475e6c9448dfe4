* Wiring of the core's own nets

* Used only where the core is simulated from its schematic: scale is 1 there and 0 where the
* extracted core brings its own wiring. The values are the extracted core's capacitance of each
* port net to ground. The summing node x is inside the core and gets none here.
.subckt lna_core_wiring rfin ga gb cgd out vss scale=1
Xwrfin rfin vss cparasitic c={scale*10f}
Xwga ga vss cparasitic c={scale*30f}
Xwgb gb vss cparasitic c={scale*14f}
Xwcgd cgd vss cparasitic c={scale*10f}
Xwout out vss cparasitic c={scale*25f}
.ends lna_core_wiring
