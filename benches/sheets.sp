Kit resistor values at the corner's sheets

* one resistor of each family across the supply
Vhigh high 0 {vdd}
Vppd ppd 0 {vdd}
Vsil sil 0 {vdd}
XRhigh high 0 0 rhigh w=1u l=10u
XRppd ppd 0 0 rppd w=1u l=10u
XRsil sil 0 0 rsil w=1u l=10u

.control
set noaskquit
op
let r_high = -v(high)/i(Vhigh)
let r_ppd = -v(ppd)/i(Vppd)
let r_sil = -v(sil)/i(Vsil)
echo "r_rhigh_ohm = $&r_high"
echo "r_rppd_ohm = $&r_ppd"
echo "r_rsil_ohm = $&r_sil"
.endc
.end
