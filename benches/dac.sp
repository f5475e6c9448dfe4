LNA bias DAC sweep

.options method=gear reltol=1e-4

* supply and reference
Vdd vdd 0 {vdd}
Iref 0 iref 100u
Rref iref 0 1meg

* trim code counts from 0 to 15, one code every 2 us
Vcode0 drive0 0 pulse(0 {vdd} 2u 10n 10n 1.99u 4u)
Vcode1 drive1 0 pulse(0 {vdd} 4u 10n 10n 3.99u 8u)
Vcode2 drive2 0 pulse(0 {vdd} 8u 10n 10n 7.99u 16u)
Vcode3 drive3 0 pulse(0 {vdd} 16u 10n 10n 15.99u 32u)
Rcode0 drive0 code0 1k

* normal mode: on, full gain
Ren vdd en 1k
Rlg lg 0 1k
Rcode1 drive1 code1 1k
Rcode2 drive2 code2 1k
Rcode3 drive3 code3 1k

* 50 ohm terminations, no RF
Rsource rfin 0 50
Rload rfout 0 50

* the whole LNA, so that the DAC drives the core's own M_A at its own summing node
Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd 0 lna
.include circuits/lna.spice

.control
save @n.xlna.xcore.xma.nsg13_lv_nmos[ids]
tran 5n 32u

* sample I_A 5 ns before each code change
linearize
let current = @n.xlna.xcore.xma.nsg13_lv_nmos[ids]
let ia = vector(16)
let code = 0
while code < 16
  let ia[code] = current[(code + 1) * 400 - 1]
  let code = code + 1
end
print ia

* steps and span against code 8
let steps = vector(15)
let code = 0
while code < 15
  let steps[code] = (ia[code + 1] - ia[code]) / ia[8] * 100
  let code = code + 1
end
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let span_low_pct = (ia[0] / ia[8] - 1) * 100
let span_high_pct = (ia[15] / ia[8] - 1) * 100
let ia_code8_ma = ia[8] * 1e3

echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "span_low_pct = $&span_low_pct"
echo "span_high_pct = $&span_high_pct"
echo "ia_code8_ma = $&ia_code8_ma"
.endc

.end
