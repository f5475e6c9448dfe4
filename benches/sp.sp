LNA S-parameters at trim codes 8 and 15

* supply, bench current and code pins
Vdd vdd 0 {vdd}
Iref 0 iref dc 100u
Rref iref 0 10Meg
Vc3 c3 0 {vdd}
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Rc3 c3 code3 1k
Rc2 c2 code2 1k
Rc1 c1 code1 1k
Rc0 c0 code0 1k

* normal mode: on, full gain
Ren vdd en 1k
Rlg lg 0 1k

* 50 ohm ports
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd 0 lna
.include circuits/lna.spice
.include circuits/lna_bias.spice
.include circuits/lna_follower.spice

.control
set noaskquit

* band and stability sweeps at code 8, band curves into sp_band_code8.dat
sp lin 40 3.1e9 7e9 0
let s21_min = vecmin(db(s_2_1))
let s11_max = vecmax(db(s_1_1))
let s21_5g = db(s_2_1)[19]
let f_check = frequency[19]
if abs(f_check - 5e9) > 1
  echo "error: band sweep does not hit 5 GHz"
  quit 1
end
echo "s21_min_db_code8 = $&s21_min"
echo "s11_max_db_code8 = $&s11_max"
echo "s21_5g_db_code8 = $&s21_5g"
let s21_max = vecmax(db(s_2_1))
let s21_flatness = s21_max - s21_min
echo "s21_max_db_code8 = $&s21_max"
echo "s21_flatness_db_code8 = $&s21_flatness"
let s22_5g = db(s_2_2)[19]
echo "s22_5g_db_code8 = $&s22_5g"
wrdata sp_band_code8.dat db(s_2_1) db(s_1_1) db(s_2_2)
sp dec 20 1e8 3e10 0
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let qr = real(delta)*real(s_1_1) + imag(delta)*imag(s_1_1)
let qi = imag(delta)*real(s_1_1) - real(delta)*imag(s_1_1)
let mu = (1 - mag(s_1_1)^2)/(sqrt((real(s_2_2) - qr)^2 + (imag(s_2_2) - qi)^2) + mag(s_1_2*s_2_1))
let mu_min = vecmin(mu)
echo "mu_min_code8 = $&mu_min"

* code 15: all low bits high
let vsupply = @Vdd[dc]
alter Vc2 dc = $&vsupply
alter Vc1 dc = $&vsupply
alter Vc0 dc = $&vsupply
sp lin 40 3.1e9 7e9 0
let s21_min = vecmin(db(s_2_1))
let s11_max = vecmax(db(s_1_1))
let s21_5g = db(s_2_1)[19]
echo "s21_min_db_code15 = $&s21_min"
echo "s11_max_db_code15 = $&s11_max"
echo "s21_5g_db_code15 = $&s21_5g"
let s21_max = vecmax(db(s_2_1))
let s21_flatness = s21_max - s21_min
echo "s21_max_db_code15 = $&s21_max"
echo "s21_flatness_db_code15 = $&s21_flatness"
let s22_5g = db(s_2_2)[19]
echo "s22_5g_db_code15 = $&s22_5g"
wrdata sp_band_code15.dat db(s_2_1) db(s_1_1) db(s_2_2)
sp dec 20 1e8 3e10 0
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let qr = real(delta)*real(s_1_1) + imag(delta)*imag(s_1_1)
let qi = imag(delta)*real(s_1_1) - real(delta)*imag(s_1_1)
let mu = (1 - mag(s_1_1)^2)/(sqrt((real(s_2_2) - qr)^2 + (imag(s_2_2) - qi)^2) + mag(s_1_2*s_2_1))
let mu_min = vecmin(mu)
echo "mu_min_code15 = $&mu_min"

* worst of both codes
let s21_worst = min(sp1.s21_min, sp3.s21_min)
let s11_worst = max(sp1.s11_max, sp3.s11_max)
let mu_worst = min(sp2.mu_min, sp4.mu_min)
let s21_5g_worst = min(sp1.s21_5g, sp3.s21_5g)
echo "s21_min_db = $&s21_worst"
echo "s11_max_db = $&s11_worst"
echo "mu_min = $&mu_worst"
echo "s21_5g_db = $&s21_5g_worst"

* 5 GHz gain at code 15 over the least in-band gain of both codes
let gain_spread = sp3.s21_5g - s21_worst
echo "gain_spread_db = $&gain_spread"

* in-band ripple, maximum less minimum at one code, the larger of both codes
let s21_flatness_worst = max(sp1.s21_flatness, sp3.s21_flatness)
echo "s21_flatness_db = $&s21_flatness_worst"
.endc
.end
