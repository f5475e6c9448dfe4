CG bias loop step response, trim code 15

* supply ramp and a 5 % step of the bench current at 3 us
Vdd vdd 0 pwl(0 0 50n {vdd})
Iref 0 iref pwl(0 100u 3u 100u 3.01u 105u)
Rref iref 0 10Meg

* code 15 from the ramping supply
Rc3 vdd code3 1k
Rc2 vdd code2 1k
Rc1 vdd code1 1k
Rc0 vdd code0 1k

* normal mode: on, full gain
Ren vdd en 1k
Rlg lg 0 1k

* 50 ohm terminations, no RF
Rsource rfin 0 50
Rload rfout 0 50

Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd 0 lna
.include circuits/lna.spice

* Known second-order steps (zeta 0.5, 16.3 % overshoot), one up and one down, and a first-order
* one (no overshoot). The same measurement must read them right before it judges the loop.
Vknown_up up 0 pwl(0 0 3u 0 3.01u 1)
Rknown_up up up_l 31.62
Lknown_up up_l up_c 1u
Cknown_up up_c 0 1n
Vknown_down down 0 pwl(0 1 3u 1 3.01u 0)
Rknown_down down down_l 31.62
Lknown_down down_l down_c 1u
Cknown_down down_c 0 1n
Vknown_rc rc 0 pwl(0 0 3u 0 3.01u 1)
Rknown_rc rc rc_c 1k
Cknown_rc rc_c 0 100p

.control
set noaskquit
save v(xlna.vcg) v(xlna.xbias.dr) v(xlna.xbias.dref) v(up_c) v(down_c) v(rc_c)
+ @n.xlna.xcore.xmcg.nsg13_lv_nmos[ids]
tran 1n 6u 0 2n

* Overshoot of each node: the excursion past its final value against the size of the step,
* read on the side that the step moves to
meas tran before_loop avg v(xlna.vcg) from=2.8u to=2.99u
meas tran after_loop avg v(xlna.vcg) from=5.8u to=6u
meas tran highest_loop max v(xlna.vcg) from=3u to=6u
meas tran lowest_loop min v(xlna.vcg) from=3u to=6u
let step = after_loop - before_loop
if abs(step) < 1e-6
  echo "error: no step seen at xlna.vcg"
  quit 1
end
if step > 0
  let os_loop = max(0, 100*(highest_loop - after_loop)/step)
else
  let os_loop = max(0, 100*(after_loop - lowest_loop)/abs(step))
end
echo "overshoot_loop_pct = $&os_loop"

meas tran before_up avg v(up_c) from=2.8u to=2.99u
meas tran after_up avg v(up_c) from=5.8u to=6u
meas tran highest_up max v(up_c) from=3u to=6u
meas tran lowest_up min v(up_c) from=3u to=6u
let step = after_up - before_up
if abs(step) < 1e-6
  echo "error: no step seen at up_c"
  quit 1
end
if step > 0
  let os_up = max(0, 100*(highest_up - after_up)/step)
else
  let os_up = max(0, 100*(after_up - lowest_up)/abs(step))
end
echo "overshoot_up_pct = $&os_up"

meas tran before_down avg v(down_c) from=2.8u to=2.99u
meas tran after_down avg v(down_c) from=5.8u to=6u
meas tran highest_down max v(down_c) from=3u to=6u
meas tran lowest_down min v(down_c) from=3u to=6u
let step = after_down - before_down
if abs(step) < 1e-6
  echo "error: no step seen at down_c"
  quit 1
end
if step > 0
  let os_down = max(0, 100*(highest_down - after_down)/step)
else
  let os_down = max(0, 100*(after_down - lowest_down)/abs(step))
end
echo "overshoot_down_pct = $&os_down"

meas tran before_rc avg v(rc_c) from=2.8u to=2.99u
meas tran after_rc avg v(rc_c) from=5.8u to=6u
meas tran highest_rc max v(rc_c) from=3u to=6u
meas tran lowest_rc min v(rc_c) from=3u to=6u
let step = after_rc - before_rc
if abs(step) < 1e-6
  echo "error: no step seen at rc_c"
  quit 1
end
if step > 0
  let os_rc = max(0, 100*(highest_rc - after_rc)/step)
else
  let os_rc = max(0, 100*(after_rc - lowest_rc)/abs(step))
end
echo "overshoot_rc_pct = $&os_rc"

* the known steps must read 16.3 %, 16.3 % and 0 %
if abs(os_up - 16.3) > 1.5
  echo "error: known rising step reads $&os_up % instead of 16.3 %"
  quit 1
end
if abs(os_down - 16.3) > 1.5
  echo "error: known falling step reads $&os_down % instead of 16.3 %"
  quit 1
end
if abs(os_rc) > 0.5
  echo "error: first-order step reads $&os_rc % instead of 0 %"
  quit 1
end

* the loop itself
meas tran i_before avg @n.xlna.xcore.xmcg.nsg13_lv_nmos[ids] from=2.8u to=2.99u
meas tran i_after avg @n.xlna.xcore.xmcg.nsg13_lv_nmos[ids] from=5.8u to=6u
let half = 0.5*(before_loop + after_loop)
meas tran settle when v(xlna.vcg)=half cross=last
let i_step_pct = 100*(i_after/i_before - 1)
let last = length(time) - 1
let offset_mv = 1000*(v(xlna.xbias.dr)[last] - v(xlna.xbias.dref)[last])
let half_ns = 1e9*(settle - 3.01e-6)
echo "cg_loop_overshoot_pct = $&os_loop"
echo "cg_step_pct = $&i_step_pct"
echo "cg_loop_offset_mv = $&offset_mv"
echo "cg_loop_half_settle_ns = $&half_ns"
.endc
.end
