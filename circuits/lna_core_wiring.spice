* Wiring of the core's own nets

* Used only where the core is simulated from its schematic: scale is 1 there and 0 where the
* extracted core brings its own wiring. Each value is the extracted core's capacitance of a port
* net to the AC-ground nets (vss, vdd, vcg, vcas, vbl). The coupling of the CG drain to rfin is
* kept as its own element because both ends carry the signal. Couplings to the summing node x,
* which is inside the core, have no counterpart here.
.subckt lna_core_wiring rfin ga gb cgd out vss scale=1
Xwrfin rfin vss cparasitic c={scale*4.6f}
Xwga ga vss cparasitic c={scale*26.2f}
Xwgb gb vss cparasitic c={scale*6.7f}
Xwcgd cgd vss cparasitic c={scale*5.1f}
Xwout out vss cparasitic c={scale*7.4f}
Xwcgdrfin cgd rfin cparasitic c={scale*9.2f}
.ends lna_core_wiring
