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
Rcode1 drive1 code1 1k
Rcode2 drive2 code2 1k
Rcode3 drive3 code3 1k

Xbias vdd 0 iref code3 code2 code1 code0 vcg va vb vcas vsf vsn lna_bias

* M_A copy, drain held at 0.3 V
XMa xa va 0 0 sg13_lv_nmos w=360u l=0.13u ng=36 as=71.4p ad=68.4p ps=394.28u pd=373.68u
Vxa xa 0 0.3

* M_B copy
XMb xb vb 0 0 sg13_lv_nmos w=60u l=0.13u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
Vxb xb 0 0.3

* M_CG copy over the input coil's 6.3 ohm
XMcg dcg vcg scg 0 sg13_lv_nmos w=72u l=0.13u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
Rcoil scg 0 6.3
Vdcg dcg 0 0.8

* M_C copy
XMc dc vcas xc 0 sg13_lv_nmos w=200u l=0.13u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
Vdc dc 0 0.7
Vxc xc 0 0.3

* follower loads vsf and vsn
Xfollower vdd 0 out vsf vsn rfout lna_follower
Vout out 0 0.7
Rload rfout 0 50

.control
tran 5n 32u

* sample I_A 5 ns before each code change
linearize
let current = -i(Vxa)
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
