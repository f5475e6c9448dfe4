LNA supply power after power-up, trim code 15, no RF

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

Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd 0 lna
.include circuits/lna.spice

.control
set noaskquit
save i(Vdd) v(vdd)
tran 1n 3u 0 5n
meas tran idd_avg avg i(Vdd) from=2.5u to=3u
meas tran idd_early avg i(Vdd) from=2u to=2.5u
meas tran vdd_end find v(vdd) at=3u
let p_mw = -1000*idd_avg*vdd_end
let drift_pct = 100*abs(idd_avg/idd_early - 1)
echo "p_mw = $&p_mw"
echo "idd_drift_pct = $&drift_pct"
.endc
.end
