LNA kick at out and x after power-up, trim code 15

* supply ramp and bench current
Vdd vdd 0 pwl(0 0 50n {vdd})
Iref 0 iref dc 100u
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

* 1 mA for 50 ps into out, then into x, once out has settled at slow_cold
.param kick_out = 0.7u
.param kick_x = 0.72u
Ikick_out 0 xlna.out pulse(0 1m {kick_out} 10p 10p 50p 1)
Ikick_x 0 xlna.xcore.x pulse(0 1m {kick_x} 10p 10p 50p 1)

Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd 0 lna
.include circuits/lna.spice

.control
set noaskquit
save v(xlna.out) v(xlna.xcore.x)
tran 1p 0.74u 0.69u 10p
linearize v(xlna.out) v(xlna.xcore.x)
wrdata kick.dat v(xlna.out) v(xlna.xcore.x)
.endc
.end
