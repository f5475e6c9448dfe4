Poly resistor thermal noise against 4kTR

* test resistors fed 1 nA from a noiseless 1 Gohm, so v = R * 1 nA and the noise is the resistor's
Vin in 0 dc 1 ac 1
Rfeed_ppd in ppd 1e9 noisy=0
Rfeed_high in high 1e9 noisy=0
XRppd ppd 0 0 rppd w=1u l=10u
XRhigh high 0 0 rhigh w=1u l=10u

* temperature as a node voltage
Btemp temperature 0 v = temper

.control
set noaskquit
op
let kelvin_now = v(temperature) + 273.15
let r_ppd = v(ppd)*1e9
let r_high = v(high)*1e9
noise v(ppd) Vin lin 2 1e9 2e9
setplot previous
let density_ppd = onoise_spectrum[0]
noise v(high) Vin lin 2 1e9 2e9
setplot previous
let density_high = onoise_spectrum[0]
let ratio_ppd = noise1.density_ppd^2/(4*1.380649e-23*op1.kelvin_now*op1.r_ppd)
let ratio_high = noise3.density_high^2/(4*1.380649e-23*op1.kelvin_now*op1.r_high)
echo "r_ppd_ohm = $&op1.r_ppd"
echo "r_high_ohm = $&op1.r_high"
echo "rppd_noise_ratio = $&ratio_ppd"
echo "rhigh_noise_ratio = $&ratio_high"
.endc
.end
